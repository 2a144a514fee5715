# ==============================================================================
# nsd_block_nwell_ring.toml
# nSD.block across the n+ ring.
# ==============================================================================

# The kit's LVS takes n+ as Activ less pSD and nSD.block, so the blocked stretch is no n+ ring.
cell    = "swfet_4"
flag    = true
finding = "guard ring open: swfet_4 nwell"
within  = [-7.715, 5.000, -7.145, 5.500]

# across the n+ ring's left arm
[[edit]]
do    = "add"
layer = "nSD.block"
box   = [ -7.800,   5.000,  -7.000,   5.500]
