# ==============================================================================
# nsd_block_nwell_ring_partial.toml
# nSD.block over the n+ ring, 1 nm left.
# ==============================================================================

# A 1 nm strip of n+ is left, so the ring is narrowed but closed.
cell = "swfet_4"
flag = false

# over the n+ ring's left arm, 1 nm short of its inner edge
[[edit]]
do    = "add"
layer = "nSD.block"
box   = [ -7.800,   5.000,  -7.146,   5.500]
