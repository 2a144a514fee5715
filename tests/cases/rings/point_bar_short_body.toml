# ==============================================================================
# point_bar_short_body.toml
# Body ring bar shortened by the ring width.
# ==============================================================================

# The right bar of the p+ body ring stops at the upper bar's inner edge, and the upper bar at the
# right bar's inner edge. The two bars meet at (7.835, 8.880) only.
cell    = "swfet_2_3x2"
flag    = true
finding = "guard ring open: swfet_2_3x2 body"
within  = [7.835, 8.880, 7.835, 8.880]

# the upper right corner square, 0.30 um, the ring's width
[[edit]]
do    = "cut"
layer = "Activ"
box   = [  7.835,   8.880,   8.135,   9.180]
