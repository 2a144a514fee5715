* ==============================================================================
* hbm.inc
* Human-body-model zap source for the ESD benches.
* ==============================================================================

* -- HBM source ----------------------------------------------------------------

* 100 pF charged to voltage (V, either sign) discharges into pin at delay
* through 3 uH and 1.5 kOhm, and ground is the zapper's return.
*
* The charged capacitor is a voltage step behind an uncharged 100 pF, the same
* circuit for t > 0, so a bench needs no uic and keeps its operating point
* until delay. The 3 uH is the study's (doc/study-review2.md, 4.4). Over
* 1.5 kOhm it is a 2 ns time constant, which gives a 10-90 % rise of 3.8 ns
* into a short, inside JS-001's 2 to 10 ns.
.subckt hbm_source pin ground voltage=2000 delay=1n
.param edge = 10p

* source network
Vcharge charge ground pwl(0 0 {delay} 0 {delay + edge} {voltage})
Chbm    charge plate  100p
Lhbm    plate  coil   3u
Rhbm    coil   pin    1.5k
.ends hbm_source
