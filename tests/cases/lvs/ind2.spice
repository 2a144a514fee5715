* ind2.spice
* The same cell's schematic, the kit's spiral device with the deck's sizes.
.subckt ind2 A B VSS
XL1 A B VSS inductor w=6u s=2.1u d=84.3u nr_r=1
.ends
