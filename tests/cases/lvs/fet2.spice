* ==============================================================================
* fet2.spice
* Schematic netlist of a two-finger test switch.
* ==============================================================================

.subckt fet2 D S G VDD VSS
*.PININFO D:B S:B G:I VDD:B VSS:B
XM0 D gate S body sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XXRg0 gate Rg_1 VSS rppd w=0.5e-6 l=2.16e-6 m=1 b=0
XXRg1 Rg_1 G VSS rppd w=0.5e-6 l=2.16e-6 m=1 b=0
XXRb0 body VSS VSS rppd w=0.5e-6 l=4.595e-6 m=1 b=0
XXRn0 nwell VDD VSS rppd w=0.5e-6 l=9.46e-6 m=1 b=0
XD1 body nwell VSS isolbox l=23.32u w=13.82u
.ends
