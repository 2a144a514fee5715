# ==============================================================================
# point_straight_joined_1nm.toml
# Staggered halves sharing a 1 nm edge.
# ==============================================================================

# The two halves share an edge from x = -6.155 to -6.154 at y = 6.000, which joins them. The
# narrowed ring is closed, one database unit past the point contact.
cell = "swfet_4"
flag = false

# outer half of the left arm
[[edit]]
do    = "cut"
layer = "Activ"
box   = [ -6.400,   5.000,  -6.155,   6.000]

# inner half of the left arm, 1 nm short of the first cut
[[edit]]
do    = "cut"
layer = "Activ"
box   = [ -6.154,   6.000,  -5.900,   7.000]
