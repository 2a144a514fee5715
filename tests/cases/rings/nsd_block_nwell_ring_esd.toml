# ==============================================================================
# nsd_block_nwell_ring_esd.toml
# nSD.block across an ESD well's n+ ring.
# ==============================================================================

# The kit's LVS takes n+ as Activ less pSD and nSD.block, so the blocked stretch is no n+ ring.
cell    = "esd_ant"
flag    = true
finding = "guard ring open: esd_ant nwell"
within  = [-5.640, 10.000, -5.070, 10.500]

# across the first well's left n+ arm
[[edit]]
do    = "add"
layer = "nSD.block"
box   = [ -5.700,  10.000,  -5.000,  10.500]
