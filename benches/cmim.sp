* ==============================================================================
* cmim.sp
* Capacitance of cmim_200f at 1 GHz, T against B.
* ==============================================================================
* 1 V AC at T, B at AC ground; the current into Vb is j omega C, so the
* plates' own capacitance to the substrate stays out of the figure.
Xdut t b cmim_200f
Vt t 0 dc 0 ac 1
Vb b 0 dc 0
.control
ac lin 1 1g 1g
let c = imag(i(vb)) / (2 * pi * 1e9) * 1e15
echo "c_ff = $&c"
.endc
.end
