* ==============================================================================
* ind.sp
* L, Q, series R and self-resonance of ind_0n8 and ind_1n.
* ==============================================================================
* Each spiral is driven at A with B and VSS at AC ground. Z = V(A) / I(A)
* gives L = Im(Z) / omega and Q = Im(Z) / Re(Z). The series branch alone is
* V(A) over the current out of B, since B's shunt to the substrate then holds
* no voltage; its real part is the series R.
X08   a08 b08 0   ind_0n8
Va08  a08 0   dc  0 ac 1
Vb08  b08 0   dc  0
X1n   a1n b1n 0   ind_1n
Va1n  a1n 0   dc  0 ac 1
Vb1n  b1n 0   dc  0
.control

* ngspice 45 makes one point of "ac lin 2", so three are asked for (2.45,
* 3.725 and 5 GHz).
ac lin 3 2.45g 5g
let omega = 2 * pi * frequency
let z08 = -1 / i(va08)
let z1n = -1 / i(va1n)
let l08 = imag(z08) / omega * 1e9
let l1n = imag(z1n) / omega * 1e9
let q08 = imag(z08) / real(z08)
let q1n = imag(z1n) / real(z1n)
let r08 = real(1 / i(vb08))
let r1n = real(1 / i(vb1n))

* spot values
let l_0n8_2g45_nh = l08[0]
let l_0n8_5g_nh = l08[2]
let q_0n8_2g45 = q08[0]
let q_0n8_5g = q08[2]
let r_0n8_2g45_ohm = r08[0]
let r_0n8_5g_ohm = r08[2]
let l_1n_2g45_nh = l1n[0]
let l_1n_5g_nh = l1n[2]
let q_1n_2g45 = q1n[0]
let q_1n_5g = q1n[2]
let r_1n_2g45_ohm = r1n[0]
let r_1n_5g_ohm = r1n[2]
echo "l_0n8_2g45_nh = $&l_0n8_2g45_nh"
echo "l_0n8_5g_nh = $&l_0n8_5g_nh"
echo "q_0n8_2g45 = $&q_0n8_2g45"
echo "q_0n8_5g = $&q_0n8_5g"
echo "r_0n8_2g45_ohm = $&r_0n8_2g45_ohm"
echo "r_0n8_5g_ohm = $&r_0n8_5g_ohm"
echo "l_1n_2g45_nh = $&l_1n_2g45_nh"
echo "l_1n_5g_nh = $&l_1n_5g_nh"
echo "q_1n_2g45 = $&q_1n_2g45"
echo "q_1n_5g = $&q_1n_5g"
echo "r_1n_2g45_ohm = $&r_1n_2g45_ohm"
echo "r_1n_5g_ohm = $&r_1n_5g_ohm"

* self-resonance, where Im(Z) first falls through zero
ac dec 400 1g 200g
let x08 = imag(-1 / i(va08))
let x1n = imag(-1 / i(va1n))
meas ac srf08 when x08=0 fall=1
meas ac srf1n when x1n=0 fall=1
let srf_0n8_ghz = srf08 / 1e9
let srf_1n_ghz = srf1n / 1e9
echo "srf_0n8_ghz = $&srf_0n8_ghz"
echo "srf_1n_ghz = $&srf_1n_ghz"
.endc
.end
