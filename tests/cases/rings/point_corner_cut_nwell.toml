# ==============================================================================
# point_corner_cut_nwell.toml
# N+ ring corner cut to a point contact.
# ==============================================================================

# The left arm and the upper arm of the n+ ring meet at one corner, (-7.145, 38.340).
cell    = "swfet_8"
flag    = true
finding = "guard ring open: swfet_8 nwell"
within  = [-7.145, 38.340, -7.145, 38.340]

# cut across the left arm, flush with both arms' inner edges
[[edit]]
do    = "cut"
layer = "Activ"
box   = [ -7.800,  38.340,  -7.145,  39.000]
