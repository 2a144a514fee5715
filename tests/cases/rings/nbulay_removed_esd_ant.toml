# ==============================================================================
# nbulay_removed_esd_ant.toml
# esd_ant without its nBuLay.
# ==============================================================================

# esd_ant is in the Makefile's WELLS, so the check is told it must hold isolated wells.
cell    = "esd_ant"
flag    = true
finding = "no isolated well: esd_ant"

# every nBuLay shape
[[edit]]
do    = "clear"
layer = "nBuLay"
