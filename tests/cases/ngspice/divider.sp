* ==============================================================================
* divider.sp
* Resistor divider, 1 V over 1 kOhm and 3 kOhm.
* ==============================================================================
V1 a 0 dc 1
R1 a b 1k
R2 b 0 3k
.control
op
let vb = v(b)
echo "vb = $&vb"
.endc
.end
