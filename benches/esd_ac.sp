* ==============================================================================
* esd_ac.sp
* Capacitance at ANT and line loss of esd_ant.
* ==============================================================================
* The string hangs at ANT between a 50 Ohm source and a 50 Ohm load. A source
* EMF of twice the bias sets ANT to the bias, and the AC EMF of 1 V gives
* S21 = 2 V(ant), so the bare line reads 0 dB. The characterisation over sizes
* (python -m arnside.esdchar) replaces the cell's name.
Xdut  antd 0    vdd esd_ant
Vsrc  src  0    dc  0 ac 1
Rsrc  src  ant  50
Rload ant  0    50
Vmeas ant  antd dc  0
Vdd   vdd  0    dc  {vdd}

* Direct Newton on this netlist meets zero pivots (0.3 Ohm of wiring beside
* junctions that carry picoamperes), so gmin stepping runs from the start.
.options noopiter
.control

* ngspice 45 makes one point of "ac lin 2", so three are asked for (2.45,
* 3.725 and 5 GHz). C is read at 5 GHz from the current into the string.

* at 0 V, with the loss
ac lin 3 2.45g 5g
let y = i(vmeas) / v(antd)
let c = imag(y) / (2 * pi * frequency) * 1e15
let loss = -20 * log10(abs(2 * v(ant)))
let c_zero = c[2]
let loss_2g45 = loss[0]
let loss_5g = loss[2]
echo "c_ant_0v_ff = $&c_zero"
echo "il_2g45_db = $&loss_2g45"
echo "il_5g_db = $&loss_5g"

* The string is no pure capacitance: its conductance doubles the loss at
* 2.45 GHz. Both parts at both frequencies, for the hand check of the loss.
let g = real(y) * 1e6
let g_2g45 = g[0]
let g_5g = g[2]
let c_2g45 = c[0]
echo "g_ant_0v_2g45_us = $&g_2g45"
echo "g_ant_0v_5g_us = $&g_5g"
echo "c_ant_0v_2g45_ff = $&c_2g45"

* at +1.41 V, the peak of 13 dBm
alter vsrc dc = 2.82
ac lin 3 2.45g 5g
let y = i(vmeas) / v(antd)
let c = imag(y) / (2 * pi * frequency) * 1e15
let c_pos = c[2]
echo "c_ant_pos_ff = $&c_pos"

* at -1.41 V
alter vsrc dc = -2.82
ac lin 3 2.45g 5g
let y = i(vmeas) / v(antd)
let c = imag(y) / (2 * pi * frequency) * 1e15
let c_neg = c[2]
echo "c_ant_neg_ff = $&c_neg"
.endc
.end
