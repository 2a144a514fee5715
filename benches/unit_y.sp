* ==============================================================================
* unit_y.sp
* Two-port admittance of swfet_4 between D and S.
* ==============================================================================
* swfet_4 is 4 cells of 12 fingers of 2 um, so 96 um wide. The characterisation
* (python -m arnside.unity) runs this deck on other sizes through the swaps of
* python -m arnside.unitcell, so these three lines stand as in benches/unit.sp.
* The transient length is unused here.
Xdut d s g vdd 0 swfet_4
.csparam width_um = 96
.csparam tstop    = 3n
Vd d 0 dc 0 ac 0
Vs s 0 dc 0 ac 0
Vg g 0 dc {vdd}
Vdd vdd 0 dc {vdd}

* The isolation box's diodes are modelled in reverse only, and without these
* hints the operating point at the ss corners settles at body -0.75 V and NWell
* 8.5 V, a state the silicon has no path to.
.nodeset v(xdut.nwell)={vdd} v(xdut.body)=0
.control

* -- Runs ----------------------------------------------------------------------

* Each run sweeps the grid of 0.05 GHz steps from 0.1 to 5 GHz, the grid of
* arnside.model, and the figures are read at its points by index. One sweep
* per run solves one operating point, where a run per frequency would solve
* twelve, and grid_error_ppm prints how far the points read lie from their
* frequencies, so a grid that ngspice lays out otherwise shows.
* The plots are ac1 to ac4 in the order of the runs below.

* on, gate at vdd, 1 V at D with S at AC ground
alter vd acmag = 1
ac lin 99 0.1g 5g
let y11 = -vd#branch

* on, 1 V at S with D at AC ground
alter vd acmag = 0
alter vs acmag = 1
ac lin 99 0.1g 5g
let y12 = -vd#branch
let y22 = -vs#branch

* The pi between D and S, per um, in mS per mm (uS per um).
let y_ds = -y12 / width_um * 1e6
let y_d  = (ac1.y11 + y12) / width_um * 1e6
let y_s  = (y22 + y12) / width_um * 1e6

* off, gate at 0 V through its resistors, the same two runs
alter vs acmag = 0
alter vg dc = 0
alter vd acmag = 1
ac lin 99 0.1g 5g
let y11 = -vd#branch

alter vd acmag = 0
alter vs acmag = 1
ac lin 99 0.1g 5g
let y12 = -vd#branch
let y22 = -vs#branch
let y_ds = -y12 / width_um * 1e6
let y_d  = (ac3.y11 + y12) / width_um * 1e6
let y_s  = (y22 + y12) / width_um * 1e6

* -- Figures -------------------------------------------------------------------

* Each label names a frequency in GHz, g for the point, at the grid index
* beside it in points.
compose points  values 0     3      8     18  28  38  48  58  68  78  88  98
compose targets values 0.1e9 0.25e9 0.5e9 1e9 1.5e9 2e9 2.5e9 3e9 3.5e9 4e9 4.5e9 5e9
set unit = _ms_per_mm
let n    = 0
let grid = 0
foreach label 0g1 0g25 0g5 1g0 1g5 2g0 2g5 3g0 3g5 4g0 4g5 5g0
  let k    = points[n]
  let grid = max(grid, abs(real(frequency[k]) / targets[n] - 1) * 1e6)

  let ds_re = real(ac2.y_ds[k])
  let ds_im = imag(ac2.y_ds[k])
  let d_re  = real(ac2.y_d[k])
  let d_im  = imag(ac2.y_d[k])
  let s_re  = real(ac2.y_s[k])
  let s_im  = imag(ac2.y_s[k])
  echo "y_ds_on_re_$label$unit = $&ds_re"
  echo "y_ds_on_im_$label$unit = $&ds_im"
  echo "y_d_on_re_$label$unit = $&d_re"
  echo "y_d_on_im_$label$unit = $&d_im"
  echo "y_s_on_re_$label$unit = $&s_re"
  echo "y_s_on_im_$label$unit = $&s_im"

  let ds_re = real(ac4.y_ds[k])
  let ds_im = imag(ac4.y_ds[k])
  let d_re  = real(ac4.y_d[k])
  let d_im  = imag(ac4.y_d[k])
  let s_re  = real(ac4.y_s[k])
  let s_im  = imag(ac4.y_s[k])
  echo "y_ds_off_re_$label$unit = $&ds_re"
  echo "y_ds_off_im_$label$unit = $&ds_im"
  echo "y_d_off_re_$label$unit = $&d_re"
  echo "y_d_off_im_$label$unit = $&d_im"
  echo "y_s_off_re_$label$unit = $&s_re"
  echo "y_s_off_im_$label$unit = $&s_im"

  let n = n + 1
end
echo "grid_error_ppm = $&grid"
.endc
.end
