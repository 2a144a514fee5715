# ==============================================================================
# point_bar_short_nwell.toml
# ESD n+ ring bar shortened by the ring width.
# ==============================================================================

# The n+ ring of esd_ant's first well loses its lower right corner square, so its lower and right
# bars meet at (6.330, -5.475) only.
cell    = "esd_ant"
flag    = true
finding = "guard ring open: esd_ant nwell"
within  = [6.330, -5.475, 6.330, -5.475]

# the first well's lower right corner square, 0.57 um, the ring's width
[[edit]]
do    = "cut"
layer = "Activ"
box   = [  6.330,  -6.045,   6.900,  -5.475]
