# ==============================================================================
# nsd_block_body_ring.toml
# nSD.block across the p+ body ring.
# ==============================================================================

# The kit's LVS takes p+ as Activ and pSD whatever nSD.block says, so the body ring stays closed.
cell = "swfet_4"
flag = false

# across the body ring's left arm
[[edit]]
do    = "add"
layer = "nSD.block"
box   = [ -6.400,   5.000,  -5.900,   5.500]
