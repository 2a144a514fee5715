* ==============================================================================
* unit.sp
* On-resistance and gate capacitance per um of sw_unit_12x2.
* ==============================================================================
* The cell is 12 fingers of 2 um, so 24 um wide, the 24 below.
Xdut d g s b sw_unit_12x2
Vd d 0 dc 10m
Vg g 0 dc {vdd} pwl(0 0 10p 0 1.01n {vdd} 2n {vdd})
Vs s 0 0
Vb b 0 0
.control
* on-resistance at Vds = 10 mV
op
let ron = 0.01 / abs(i(vd))
let ron_um = ron * 24
echo "ron_ohm_um = $&ron_um"
* gate charge over a 1 ns ramp from 0 V
* Cg is Qg / vdd over the full swing, the charge a gate driver moves, not a
* small-signal capacitance.
alter vd dc = 0
tran 5p 1.5n
meas tran qg integ i(vg) from=0 to=1.5n
let cg = abs(qg) / op1.v(g) * 1e15 / 24
echo "cg_ff_per_um = $&cg"
.endc
.end
