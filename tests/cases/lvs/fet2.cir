* ==============================================================================
* fet2.cir
* Layout netlist of a two-finger test switch.
* ==============================================================================

.SUBCKT fet2 G nwell body S gate D VDD VSS
M$1 S gate D body sg13_lv_nmos L=0.13u W=2u AS=0.68p AD=0.38p PS=4.68u
+ PD=2.38u rfmode=0
M$2 D gate S body sg13_lv_nmos L=0.13u W=2u AS=0.38p AD=0.68p PS=2.38u
+ PD=4.68u rfmode=0
D$3 body nwell VSS isolbox a=322.2824p p=74.28u
R$4 G \$5 VSS rppd w=0.5u l=2.16u ps=0u b=0 m=1
R$5 gate \$5 VSS rppd w=0.5u l=2.16u ps=0u b=0 m=1
R$6 body VSS VSS rppd w=0.5u l=4.595u ps=0u b=0 m=1
R$7 nwell VDD VSS rppd w=0.5u l=9.46u ps=0u b=0 m=1
.ENDS fet2
