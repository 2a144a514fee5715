* unit: switch unit cell sw_unit_12x2 (W = 12 x 2 um = 24 um, the 24 below): on-resistance and gate capacitance per um
* Ron: DC, Vds = 10 mV, gate at {vdd}, source and body at 0 V.
* Cg: gate charge over a 0 -> {vdd} ramp of 1 ns (S, D, B at 0 V), Cg = Qg / {vdd}: the charge a gate driver moves.
Xdut d g s b sw_unit_12x2
Vd d 0 dc 10m
Vg g 0 dc {vdd} pwl(0 0 10p 0 1.01n {vdd} 2n {vdd})
Vs s 0 0
Vb b 0 0
.control
op
let ron = 0.01 / abs(i(vd))
let ron_um = ron * 24
echo "ron_ohm_um = $&ron_um"
alter vd dc = 0
tran 5p 1.5n
meas tran qg integ i(vg) from=0 to=1.5n
let cg = abs(qg) / op1.v(g) * 1e15 / 24
echo "cg_ff_per_um = $&cg"
.endc
.end
