# ==============================================================================
# gate_beside_nwell_ring.toml
# GatPoly bar beside the n+ ring, not over it.
# ==============================================================================

# The gate touches the n+ ring but covers none of its Activ.
cell = "swfet_4"
flag = false

# on the NWell ring, flush with the n+ ring's inner edge
[[edit]]
do    = "add"
layer = "GatPoly"
box   = [ -7.145,   5.000,  -6.950,   5.130]
