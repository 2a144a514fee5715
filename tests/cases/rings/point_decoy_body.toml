# ==============================================================================
# point_decoy_body.toml
# Decoy bar butted flush against a body ring gap.
# ==============================================================================

# The decoy touches the ring's two ends at (-6.305, 5.000) and (-6.305, 5.500) only, so the gap
# stays open.
cell    = "swfet_4"
flag    = true
finding = "guard ring open: swfet_4 body"
within  = [-6.305, 5.000, -6.305, 5.500]

# a 0.5 um gap across the left arm
[[edit]]
do    = "cut"
layer = "Activ"
box   = [ -6.400,   5.000,  -5.900,   5.500]

# decoy beside the gap, flush with its ends
[[edit]]
do    = "add"
layer = "Activ"
box   = [ -6.600,   5.000,  -6.305,   5.500]

# pSD over the decoy, so it is p+
[[edit]]
do    = "add"
layer = "pSD"
box   = [ -6.630,   4.970,  -6.305,   5.530]
