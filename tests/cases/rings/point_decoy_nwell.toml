# ==============================================================================
# point_decoy_nwell.toml
# Decoy bar butted flush against an n+ ring gap.
# ==============================================================================

# The decoy lies on the NWell ring and touches the n+ ring's two ends at (-5.070, 10.000) and
# (-5.070, 11.000) only.
cell    = "esd_ant"
flag    = true
finding = "guard ring open: esd_ant nwell"
within  = [-5.070, 10.000, -5.070, 11.000]

# a 1 um gap across the first well's left n+ arm
[[edit]]
do    = "cut"
layer = "Activ"
box   = [ -5.700,  10.000,  -5.000,  11.000]

# decoy inside the gap, flush with its ends
[[edit]]
do    = "add"
layer = "Activ"
box   = [ -5.070,  10.000,  -4.900,  11.000]
