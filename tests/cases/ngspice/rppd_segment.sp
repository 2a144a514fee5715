* ==============================================================================
* rppd_segment.sp
* One kit rppd segment, 0.5 x 4.595 um, at 1 V.
* ==============================================================================
V1 a 0 dc 1
XR1 a 0 sub rppd w=0.5e-6 l=4.595e-6 m=1 b=0
Rsub sub 0 1m
.control
op
let r_ohm = 1 / abs(i(v1))
echo "r_ohm = $&r_ohm"
.endc
