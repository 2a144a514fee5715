# ==============================================================================
# xschemrc
# The kit's xschem set-up, then the project's cells.
# ==============================================================================
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set netlist_type spice
set top_is_subckt 1
set spiceprefix 1
