* ind2.cir
* An inductor cell as kpex's LVS stage writes it: the deck's spiral device, its
* leads' nets named by both the port label and the deck's LA and LB labels.
.SUBCKT ind2 A|LA B|LB VSS
L$1 A|LA B|LB VSS inductor w=6u s=2.1u d=84.3u nr_r=1
.ENDS ind2
