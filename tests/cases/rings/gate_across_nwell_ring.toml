# ==============================================================================
# gate_across_nwell_ring.toml
# GatPoly bar across the n+ ring.
# ==============================================================================

# Activ under GatPoly is a channel, not ring, so the gate cuts the n+ ring.
cell    = "swfet_4"
flag    = true
finding = "guard ring open: swfet_4 nwell"
within  = [-7.715, 5.000, -7.145, 5.130]

# a 0.13 um gate across the n+ ring's left arm
[[edit]]
do    = "add"
layer = "GatPoly"
box   = [ -7.800,   5.000,  -7.000,   5.130]
