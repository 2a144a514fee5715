# ==============================================================================
# activ_notch_body.toml
# Half-width notch in the body ring.
# ==============================================================================

# The ring narrows to 0.15 um over 0.5 um and stays closed.
cell = "swfet_4"
flag = false

# outer half of the left arm
[[edit]]
do    = "cut"
layer = "Activ"
box   = [ -6.400,   5.000,  -6.155,   5.500]
