# ==============================================================================
# gate_over_nwell_ring_partial.toml
# GatPoly over the n+ ring, 1 nm left.
# ==============================================================================

# A 1 nm strip of n+ is left beside the gate, so the ring is narrowed but closed.
cell = "swfet_4"
flag = false

# over the n+ ring's left arm, 1 nm short of its inner edge
[[edit]]
do    = "add"
layer = "GatPoly"
box   = [ -7.800,   5.000,  -7.146,   5.130]
