* ==============================================================================
* ind2.cir
* A spiral cell as kpex's LVS stage writes it.
* ==============================================================================
* Each lead's net carries both the port's label and the deck's LA or LB.
.SUBCKT ind2 A|LA B|LB VSS
L$1 A|LA B|LB VSS inductor w=6u s=2.1u d=84.3u nr_r=1
.ENDS ind2
