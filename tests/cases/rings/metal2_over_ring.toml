# ==============================================================================
# metal2_over_ring.toml
# Metal2 box over both rings.
# ==============================================================================

# Metal2 is no part of a ring.
cell = "swfet_4"
flag = false

# across the NWell, n+ and body rings' left arms
[[edit]]
do    = "add"
layer = "Metal2"
box   = [ -8.000,   5.000,  -5.000,   6.000]
