# ==============================================================================
# nbulay_removed_swfet_4.toml
# swfet_4 without its nBuLay.
# ==============================================================================

# swfet_4 is in the Makefile's WELLS, so the check is told it must hold an isolated well.
cell    = "swfet_4"
flag    = true
finding = "no isolated well: swfet_4"

# every nBuLay shape
[[edit]]
do    = "clear"
layer = "nBuLay"
