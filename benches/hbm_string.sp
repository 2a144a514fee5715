* ==============================================================================
* hbm_string.sp
* The ESD string alone under one HBM zap.
* ==============================================================================
* The cell is unpowered, with VDD and VSS at 0 V, and ANT takes the project's
* HBM source through a 0 V meter. The run prints the peak current through the
* meter and the peak |V(ANT)|, as magnitudes. The characterisation over sizes
* (python -m arnside.esdchar) replaces the cell's name and writes a copy of
* this deck at -2 kV, so that a zap without a solution keeps the other's
* figures.
.param zap = 2000
Xdut  antd 0    vdd  esd_ant
Xzap  zap  0    hbm_source voltage={zap} delay=1n
Vmeas zap  antd dc   0
Vdd   vdd  0    dc   0
.include "$ROOT/benches/hbm.inc"

* As in benches/esd.sp, gmin stepping runs from the start.
.options noopiter method=gear
.control

* The current into a short peaks 8.8 ns after the step and then decays with
* 150 ns, so 40 ns holds the peak.
tran 20p 40n
let current = abs(i(vmeas))
let volts = abs(v(antd))
let i_peak = vecmax(current)
let v_peak = vecmax(volts)
echo "i_ant_a = $&i_peak"
echo "v_ant_v = $&v_peak"
.endc
.end
