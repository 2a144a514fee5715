# ==============================================================================
# gate_across_body_ring_esd.toml
# GatPoly bar across an ESD well's body ring.
# ==============================================================================

# Activ under GatPoly is a channel, not ring, so the gate cuts the 1.26 um wide body ring.
cell    = "esd_ant"
flag    = true
finding = "guard ring open: esd_ant body"
within  = [-4.230, 10.000, -2.970, 10.130]

# a 0.13 um gate across the first well's left body arm
[[edit]]
do    = "add"
layer = "GatPoly"
box   = [ -4.300,  10.000,  -2.900,  10.130]
