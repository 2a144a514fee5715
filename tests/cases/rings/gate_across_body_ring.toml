# ==============================================================================
# gate_across_body_ring.toml
# GatPoly bar across the p+ body ring.
# ==============================================================================

# Activ under GatPoly is a channel, not ring, so the gate cuts the body ring.
cell    = "swfet_4"
flag    = true
finding = "guard ring open: swfet_4 body"
within  = [-6.305, 5.000, -6.005, 5.130]

# a 0.13 um gate across the body ring's left arm
[[edit]]
do    = "add"
layer = "GatPoly"
box   = [ -6.400,   5.000,  -5.900,   5.130]
