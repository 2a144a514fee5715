# ==============================================================================
# point_straight_staggered_body.toml
# Body ring arm cut in two staggered halves.
# ==============================================================================

# The two halves left in the p+ body ring's left arm meet at (-6.155, 6.000) only.
cell    = "swfet_4"
flag    = true
finding = "guard ring open: swfet_4 body"
within  = [-6.155, 6.000, -6.155, 6.000]

# outer half of the left arm
[[edit]]
do    = "cut"
layer = "Activ"
box   = [ -6.400,   5.000,  -6.155,   6.000]

# inner half of the left arm, one step up
[[edit]]
do    = "cut"
layer = "Activ"
box   = [ -6.155,   6.000,  -5.900,   7.000]
