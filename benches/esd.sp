* ==============================================================================
* esd.sp
* Conduction onset of esd_ant in each direction.
* ==============================================================================
* The onset is V(ANT) with 1 uA forced into the string, the esd_leak row's
* limit, so the two rows speak of one current. The characterisation over sizes
* (python -m arnside.esdchar) replaces the cell's name.
Xdut   ant 0   vdd esd_ant
Iforce 0   ant dc  0
Vdd    vdd 0   dc  {vdd}

* Direct Newton on this netlist meets zero pivots (0.3 Ohm of wiring beside
* junctions that carry picoamperes), so gmin stepping runs from the start.
.options noopiter
.control

* Each analysis makes a plot of its own, so figures wanted later are kept in
* variables.

* positive, the stack from ANT conducts
alter iforce dc = 1u
op
let onset_pos = v(ant)
echo "onset_pos_v = $&onset_pos"
set onset_pos = "$&onset_pos"

* negative
alter iforce dc = -1u
op
let onset_neg = -v(ant)
echo "onset_neg_v = $&onset_neg"

* the smaller
let onset_min = min($onset_pos, onset_neg)
echo "onset_min_v = $&onset_min"
.endc
.end
