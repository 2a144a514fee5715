# ==============================================================================
# point_straight_staggered_nwell.toml
# N+ ring arm cut in two staggered halves.
# ==============================================================================

# The two halves left in the n+ ring's lower arm meet at (3.000, -3.585) only.
cell    = "swfet_1"
flag    = true
finding = "guard ring open: swfet_1 nwell"
within  = [3.000, -3.585, 3.000, -3.585]

# outer half of the lower arm
[[edit]]
do    = "cut"
layer = "Activ"
box   = [  2.000,  -3.950,   3.000,  -3.585]

# inner half of the lower arm, one step right
[[edit]]
do    = "cut"
layer = "Activ"
box   = [  3.000,  -3.585,   4.000,  -3.200]
