# ==============================================================================
# nbulay_removed_swfet_1_unnamed.toml
# swfet_1 without nBuLay, not named by --wells.
# ==============================================================================

# The check runs without --wells, as for a size-route cell. The drawn NWell ring around the
# switch's gates still tells it the well should be isolated.
cell    = "swfet_1"
flag    = true
named   = false
finding = "well not isolated: swfet_1"

# every nBuLay shape
[[edit]]
do    = "clear"
layer = "nBuLay"
