* ==============================================================================
* res.sp
* DC resistance of rppd_5k, 1 V across A-B.
* ==============================================================================
Xdut a b rppd_5k
Va a 0 dc 1
Vb b 0 0
.control
op
let r = 1 / abs(i(va))
echo "r_ohm = $&r"
.endc
.end
