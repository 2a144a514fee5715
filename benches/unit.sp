* ==============================================================================
* unit.sp
* Ron, Coff, port C, gate charge and rise of swfet_4.
* ==============================================================================
* swfet_4 is 4 cells of 12 fingers of 2 um, so 96 um wide. The characterisation
* (python -m arnside.unitcell) runs this deck on other sizes, and replaces these
* three lines: the cell, its total width, and the transient's length.
Xdut d s g vdd 0 swfet_4
.csparam width_um = 96
.csparam tstop    = 3n
Vd d 0 dc 10m ac 0
Vs s 0 dc 0 ac 0
Vg g 0 dc {vdd} pwl(0 0 100p 0 110p {vdd} 3n {vdd})
Vdd vdd 0 dc {vdd}

* The isolation box's diodes are modelled in reverse only, and without these
* hints the operating point at the ss corners settles at body -0.75 V and NWell
* 8.5 V, a state the silicon has no path to.
.nodeset v(xdut.nwell)={vdd} v(xdut.body)=0
.control

* on-resistance at Vds = 10 mV, gate at vdd
op
let vsupply = v(vdd)
let ron = 0.01 / abs(i(vd))
let ron_um = ron * width_um
echo "ron_ohm_um = $&ron_um"

* off capacitance at 5 GHz, gate at 0 V through its resistors
* 1 V AC at D, S at AC ground; the current into Vs is j omega Coff.
* D's capacitance to VSS is what D draws beyond the current to S. VDD, G
* and the sources' returns are AC ground, so "VSS" is all of them.
alter vd dc = 0
alter vd acmag = 1
alter vg dc = 0
ac lin 1 5g 5g
let omega = 2 * pi * 5e9
let coff = imag(i(vs)) / omega * 1e15 / width_um
let cd_off = imag(-i(vd) - i(vs)) / omega * 1e15 / width_um
echo "coff_ff_per_um = $&coff"
echo "cd_off_ff_per_um = $&cd_off"

* S's capacitance to VSS, off, with D at AC ground
alter vd acmag = 0
alter vs acmag = 1
ac lin 1 5g 5g
let omega = 2 * pi * 5e9
let cs_off = imag(-i(vs) - i(vd)) / omega * 1e15 / width_um
echo "cs_off_ff_per_um = $&cs_off"

* on state at 5 GHz, gate at vdd
* The series element is 1 / i(vs) with 1 V at D; its real part is Ron.
alter vs acmag = 0
alter vd acmag = 1
alter vg dc = op1.vsupply
ac lin 1 5g 5g
let omega = 2 * pi * 5e9
let ron_5g = real(1 / i(vs)) * width_um
let cd_on = imag(-i(vd) - i(vs)) / omega * 1e15 / width_um
echo "ron_5g_ohm_um = $&ron_5g"
echo "cd_on_ff_per_um = $&cd_on"

alter vd acmag = 0
alter vs acmag = 1
ac lin 1 5g 5g
let omega = 2 * pi * 5e9
let cs_on = imag(-i(vs) - i(vd)) / omega * 1e15 / width_um
echo "cs_on_ff_per_um = $&cs_on"
alter vs acmag = 0
alter vg dc = 0

* gate charge and rise after a 10 ps step at 100 ps
* The supply is read from the op plot, since each analysis makes a plot of its own.
* Cg is Qg / vdd over the full swing, the charge the driver moves.
tran 5p $&tstop
meas tran qg integ i(vg) from=0 to=$&tstop
let cg = abs(qg) / op1.vsupply * 1e15 / width_um
echo "cg_ff_per_um = $&cg"
let v10 = 0.1 * op1.vsupply
let v90 = 0.9 * op1.vsupply
meas tran a0 when v(xdut.gate0)=$&v10 rise=1
meas tran b0 when v(xdut.gate0)=$&v90 rise=1
meas tran a1 when v(xdut.gate1)=$&v10 rise=1
meas tran b1 when v(xdut.gate1)=$&v90 rise=1
meas tran a2 when v(xdut.gate2)=$&v10 rise=1
meas tran b2 when v(xdut.gate2)=$&v90 rise=1
meas tran a3 when v(xdut.gate3)=$&v10 rise=1
meas tran b3 when v(xdut.gate3)=$&v90 rise=1
let rise = max(max(b0 - a0, b1 - a1), max(b2 - a2, b3 - a3)) * 1e12
echo "rise_ps = $&rise"
.endc
.end
