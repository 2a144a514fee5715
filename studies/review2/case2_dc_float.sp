* case 2 (issue 7): TX-mode line with blocking capacitors and no DC path to VSS.
* Lumped SPDT of kit devices (cells.inc), tt, 27 C, vdd 1.2 V: S_TX 8 cells on (VCTX = 1.2 V through 5 kOhm per
* cell), S_RX 8 cells off, H_TX 1 cell off (VCRX = 0 V through 5 kOhm), H_RX 1 cell on, bodies to VSS through
* 10 kOhm, 100 fF at ANT. 50 Ohm source at TX, 50 Ohm loads at ANT and RX.
* Three port set-ups:
*   cap    : blocking capacitor at TX, ANT and RX, nothing else (the case): 100 pF at 0.1 GHz (-j16 Ohm),
*            10 pF at 2.45 GHz (-j6.5 Ohm); 10 pF at 0.1 GHz would be -j159 Ohm, a mismatch of its own
*   bleed  : as cap, plus an rppd resistor (w = 0.5 um, l = lbl, about 30 kOhm) from TX and from ANT to VSS
*   dc     : ports DC-coupled (the benches' set-up; blocking capacitors bypassed by 1 mOhm)
* One .tran per set-up, level and frequency, from 0 V; the source starts at t = 0. At 13 dBm, cap and bleed run
* 5 time constants of the bleed (30 kOhm x 2 Cblk): 30 us at 0.1 GHz, 3 us at 2.45 GHz; the rest run shorter.
* Figures (name = value): <setup>_<f>_<level>_vdc_tx_v, _vdc_ant_v: mean line voltage (inside the capacitors)
* over the last 10 cycles; _vdc_tx_mid_v: the same at half time (drift check); _vtx_min_v, _vtx_max_v: the TX line's
* extremes over the last 10 cycles; _gain_db: fundamental power in the ANT load over the available power;
* _idc_ma: mean current out of the block through the 50 Ohm ports (the rectified current, in the dc set-up);
* _comp_db = gain(-7 dBm) - gain(13 dBm); dc_f0g1_sweep_pin<P>dbm_comp_db: compression at P dBm, 0.1 GHz,
* DC-coupled ports (the level where the benches' set-up reaches 1 dB at 0.1 GHz).
* Diagnosis (not a circuit option): cap set-up, 0.1 GHz, 13 dBm, 10 us, with VCRX at 0 V and at -1.5 V (H_TX and
* S_RX held hard off; -1.5 V overstresses their gates): diag_vcrx<0|m1v5>_vdc_tx_v. What remains at -1.5 V is the on
* S_TX's own rectification (its gate, fixed at 1.2 V at 0.1 GHz, lets it conduct on negative swings only).
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include cells.inc
.temp 27
.param f0=1e8 vinc=1.4125 rcap=1e12 rbl_s=1e12 lbl=59u cblk=10p vcrx_dc=0

Xsw txi rxi anti vctx vcrx spdt cs_tx=8 cs_rx=8 ch_tx=1 ch_rx=1 nfh_tx=12 nfh_rx=12 cesd=100f
Vctx vctx 0 dc 1.2
Vcrx vcrx 0 dc {vcrx_dc}
* source: 50 Ohm, open-circuit amplitude 2 x incident
Vs src 0 dc 0 sin(0 {2*vinc} {f0} 0 0 0)
Rs src txo 50
Cbt txo txi {cblk}
Rbt txo txi {rcap}
Cba anti antl {cblk}
Rba anti antl {rcap}
Rl antl 0 50
Cbr rxi rxl {cblk}
Rbr rxi rxl {rcap}
Rlr rxl 0 50
* bleed resistors (rppd); rbl_s = 1 mOhm puts them in, 1 TOhm leaves them out
XRbt txi bt1 0 rppd w=0.5e-6 l={lbl} m=1 b=0
Rbts bt1 0 {rbl_s}
XRba anti ba1 0 rppd w=0.5e-6 l={lbl} m=1 b=0
Rbas ba1 0 {rbl_s}
* a copy of the bleed resistor on its own, to print its value
XRt tst 0 0 rppd w=0.5e-6 l={lbl} m=1 b=0
Vtst tst 0 dc 1

.control
set num_threads=1
set rndseed=1
* the bleed resistor's value at DC (a copy of it, on its own, 1 V across)
op
let rbl = 1 / abs(i(vtst))
echo bleed_r_ohm = $&rbl
* set-up 0 = cap, 1 = bleed, 2 = dc
foreach f 1e8 2.45e9
  if $f < 1e9
    set fl = f0g1
    alterparam cblk = 100p
  else
    set fl = f2g45
    alterparam cblk = 10p
  end
  foreach s 0 1 2
    if $s = 0
      set setup = cap
      alterparam rcap = 1e12
      alterparam rbl_s = 1e12
    end
    if $s = 1
      set setup = bleed
      alterparam rcap = 1e12
      alterparam rbl_s = 1e-3
    end
    if $s = 2
      set setup = dc
      alterparam rcap = 1e-3
      alterparam rbl_s = 1e12
    end
    foreach lvl -7 13
      let vi = sqrt(2 * 50 * 1e-3 * 10^($lvl / 10))
      alterparam vinc = $&vi
      alterparam f0 = $f
      reset
      let per = 1 / $f
      if $f < 1e9
        let tstep = per / 50
        let tstop = 2e-6
        if $lvl > 0
          if $s < 2
            let tstop = 30e-6
          end
        end
      else
        let tstep = per / 25
        let tstop = 0.5e-6
        if $lvl > 0
          if $s < 2
            let tstop = 3e-6
          end
        end
      end
      set stop = $&tstop
      set step = $&tstep
      set vis = $&vi
      save v(txi) v(anti) v(antl) v(txo) v(rxl)
      tran $step $stop 0 $step
      let per = 1 / $f
      let vi = $vis
      let tstop = $stop
      let tw = 10 * per
      let t1 = tstop - tw
      let t0 = tstop / 2 - tw
      let t0e = tstop / 2
      meas tran vtx integ v(txi) from=$&t1 to=$&tstop
      meas tran vant integ v(anti) from=$&t1 to=$&tstop
      meas tran vtxm integ v(txi) from=$&t0 to=$&t0e
      meas tran vmin min v(txi) from=$&t1 to=$&tstop
      meas tran vmax max v(txi) from=$&t1 to=$&tstop
      let iout = (v(txo) + v(antl) + v(rxl)) / 50
      meas tran qout integ iout from=$&t1 to=$&tstop
      let cc = v(antl) * cos(2 * pi * $f * time)
      let ss = v(antl) * sin(2 * pi * $f * time)
      meas tran ic integ cc from=$&t1 to=$&tstop
      meas tran is integ ss from=$&t1 to=$&tstop
      let a1 = 2 * ic / tw
      let b1 = 2 * is / tw
      let pout = (a1^2 + b1^2) / (2 * 50)
      let pav = vi^2 / (2 * 50)
      let gain = 10 * log10(pout / pav)
      let vdc_tx = vtx / tw
      let vdc_ant = vant / tw
      let vdc_txm = vtxm / tw
      let idc = qout / tw * 1000
      if $lvl > 0
        set ll = p13dbm
        let comp = $gsss - gain
      else
        set ll = m7dbm
      end
      set pre = {$setup}_{$fl}_{$ll}
      echo {$pre}_vdc_tx_v = $&vdc_tx
      echo {$pre}_vdc_tx_mid_v = $&vdc_txm
      echo {$pre}_vdc_ant_v = $&vdc_ant
      echo {$pre}_vtx_min_v = $&vmin
      echo {$pre}_vtx_max_v = $&vmax
      echo {$pre}_idc_ma = $&idc
      echo {$pre}_gain_db = $&gain
      if $lvl > 0
        echo {$setup}_{$fl}_comp_db = $&comp
      else
        set gsss = $&gain
      end
      destroy all
    end
  end
end
* compression vs level, DC-coupled ports (the benches' set-up), 0.1 GHz: where does it reach 1 dB?
alterparam rcap = 1e-3
alterparam rbl_s = 1e12
alterparam f0 = 1e8
set pl = -7
set pc = 0
set found = 0
foreach lvl -7 1 4 5 6 7 10
  let vi = sqrt(2 * 50 * 1e-3 * 10^($lvl / 10))
  alterparam vinc = $&vi
  reset
  set vis = $&vi
  save v(antl)
  tran 0.2n 0.3u 0 0.2n
  let vi = $vis
  let cc = v(antl) * cos(2 * pi * 1e8 * time)
  let ss = v(antl) * sin(2 * pi * 1e8 * time)
  meas tran ic integ cc from=0.2u to=0.3u
  meas tran is integ ss from=0.2u to=0.3u
  let a1 = 2 * ic / 0.1u
  let b1 = 2 * is / 0.1u
  let gain = 10 * log10(((a1^2 + b1^2) / 100) / (vi^2 / 100))
  if $lvl < -5
    set g0 = $&gain
  else
    let comp = $g0 - gain
    echo dc_f0g1_sweep_pin{$lvl}dbm_comp_db = $&comp
    if $found = 0
      if comp >= 1
        let ip = $pl + ($lvl - $pl) * (1 - $pc) / (comp - $pc)
        echo dc_f0g1_ip1db_dbm = $&ip
        set found = 1
      end
    end
    set pl = $lvl
    set pc = $&comp
  end
  destroy all
end
* diagnosis: which devices pump the line (cap set-up, 0.1 GHz, 13 dBm)
alterparam rcap = 1e12
alterparam rbl_s = 1e12
alterparam cblk = 100p
alterparam vinc = 1.4125
foreach vc 0 -1.5
  alterparam vcrx_dc = $vc
  reset
  save v(txi) v(anti)
  tran 0.2n 10u 0 0.2n
  meas tran vtx integ v(txi) from=9.9u to=10u
  meas tran vant integ v(anti) from=9.9u to=10u
  let vdc_tx = vtx / 0.1u
  let vdc_ant = vant / 0.1u
  if $vc < 0
    set vl = m1v5
  else
    set vl = 0
  end
  echo diag_vcrx{$vl}_vdc_tx_v = $&vdc_tx
  echo diag_vcrx{$vl}_vdc_ant_v = $&vdc_ant
  destroy all
end
.endc
.end
