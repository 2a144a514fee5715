# ==============================================================================
# nbulay_one_removed_esd_ant.toml
# esd_ant with one of eight wells unburied.
# ==============================================================================

# The seven wells left would pass, so the NWell ring without nBuLay under it must be found.
cell    = "esd_ant"
flag    = true
finding = "well not isolated: esd_ant"
within  = [16.050, 13.945, 16.050, 13.945]

# the second well's nBuLay
[[edit]]
do    = "cut"
layer = "nBuLay"
box   = [  9.000,  -6.500,  23.000,  35.000]
