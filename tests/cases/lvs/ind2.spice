* ==============================================================================
* ind2.spice
* The spiral cell's schematic netlist.
* ==============================================================================
.subckt ind2 A B VSS
XL1 A B VSS inductor w=6u s=2.1u d=84.3u nr_r=1
.ends
