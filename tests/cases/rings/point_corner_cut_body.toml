# ==============================================================================
# point_corner_cut_body.toml
# Body ring corner cut to a point contact.
# ==============================================================================

# The left arm and the lower arm of the p+ body ring meet at one corner, (-6.005, -2.160).
cell    = "swfet_4"
flag    = true
finding = "guard ring open: swfet_4 body"
within  = [-6.005, -2.160, -6.005, -2.160]

# cut across the left arm, flush with both arms' inner edges
[[edit]]
do    = "cut"
layer = "Activ"
box   = [ -6.400,  -2.600,  -6.005,  -2.160]
