* ==============================================================================
* lone.sp
* Ron and Coff per um of the lone unit cell sw_unit_12x2.
* ==============================================================================
* The cell is 12 fingers of 2 um, so 24 um wide. Gate and body are held through
* 5 and 10 kOhm, as the design review measured its 0.68 fF/um (M1).
Xdut d g s b sw_unit_12x2
Rg gate g 5k
Rb b 0 10k
Vd d 0 dc 10m ac 0
Vs s 0 dc 0
Vg gate 0 dc {vdd}
.control

* on-resistance at Vds = 10 mV
op
let ron = 0.01 / abs(i(vd))
let ron_um = ron * 24
echo "ron_ohm_um = $&ron_um"

* off capacitance at 5 GHz
alter vd dc = 0
alter vd acmag = 1
alter vg dc = 0
ac lin 1 5g 5g
let coff = imag(i(vs)) / (2 * pi * 5e9) * 1e15 / 24
echo "coff_ff_per_um = $&coff"
.endc
.end
