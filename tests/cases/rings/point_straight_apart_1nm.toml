# ==============================================================================
# point_straight_apart_1nm.toml
# Staggered halves 1 nm apart.
# ==============================================================================

# The two halves are 1 nm apart, one database unit short of the point contact.
cell    = "swfet_4"
flag    = true
finding = "guard ring open: swfet_4 body"
within  = [-6.156, 6.000, -6.155, 6.000]

# outer half of the left arm
[[edit]]
do    = "cut"
layer = "Activ"
box   = [ -6.400,   5.000,  -6.155,   6.000]

# inner half of the left arm, overlapping the first cut by 1 nm
[[edit]]
do    = "cut"
layer = "Activ"
box   = [ -6.156,   6.000,  -5.900,   7.000]
