* ==============================================================================
* esd_leak.sp
* Leakage of esd_ant at +-1.41 V.
* ==============================================================================
* 1.41 V is the peak of 13 dBm on 50 Ohm. The characterisation over sizes
* (python -m arnside.esdchar) replaces the cell's name.
Xdut ant 0   vdd esd_ant
Vant ant 0   dc  0
Vdd  vdd 0   dc  {vdd}

* Direct Newton on this netlist meets zero pivots (0.3 Ohm of wiring beside
* junctions that carry picoamperes), so gmin stepping runs from the start.
.options noopiter
.control

* Each analysis makes a plot of its own, so figures wanted later are kept in
* variables.

* positive
alter vant dc = 1.41
op
let leak_pos = abs(i(vant)) * 1e6
echo "i_leak_pos_ua = $&leak_pos"
set leak_pos = "$&leak_pos"

* negative
alter vant dc = -1.41
op
let leak_neg = abs(i(vant)) * 1e6
echo "i_leak_neg_ua = $&leak_neg"

* the larger
let leak_max = max($leak_pos, leak_neg)
echo "i_leak_max_ua = $&leak_max"
.endc
.end
