* ==============================================================================
* case2_dc_float.sp
* TX-mode line behind blocking capacitors, no DC path to VSS.
* ==============================================================================
* Set-up and results are in doc/study-review2.md. Each figure prints as
* <set-up>_<f>_<level>_<figure>. The set-ups are cap (blocking capacitors
* alone), bleed (cap plus an rppd from TX and from ANT to VSS) and dc (ports
* DC-coupled, as in the benches). Figures are taken over the last 10 cycles.
*   vdc_tx_v, vdc_ant_v    mean line voltage inside the capacitors
*   vdc_tx_mid_v           vdc_tx_v at half time, a drift check
*   vtx_min_v, vtx_max_v   extremes of the TX line
*   gain_db                fundamental in the ANT load over the available power
*   idc_ma                 mean current out through the 50 Ohm ports
*   comp_db                gain at -7 dBm minus gain at 13 dBm

* -- Circuit -------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include cells.inc
.temp 27
.param f0=1e8 vinc=1.4125 rcap=1e12 rbl_s=1e12 lbl=59u cblk=10p vcrx_dc=0

* lumped SPDT, TX mode
Xsw txi rxi anti vctx vcrx spdt cs_tx=8 cs_rx=8 ch_tx=1 ch_rx=1 nfh_tx=12 nfh_rx=12 cesd=100f
Vctx vctx 0 dc 1.2
Vcrx vcrx 0 dc {vcrx_dc}

* 50 Ohm source, open-circuit amplitude twice the incident wave
Vs src 0 dc 0 sin(0 {2*vinc} {f0} 0 0 0)
Rs src txo 50

* blocking capacitors, bypassed by rcap = 1 mOhm in the dc set-up
Cbt txo txi {cblk}
Rbt txo txi {rcap}
Cba anti antl {cblk}
Rba anti antl {rcap}
Rl antl 0 50
Cbr rxi rxl {cblk}
Rbr rxi rxl {rcap}
Rlr rxl 0 50

* rppd bleed resistors, in with rbl_s = 1 mOhm and out with 1 TOhm
XRbt txi bt1 0 rppd w=0.5e-6 l={lbl} m=1 b=0
Rbts bt1 0 {rbl_s}
XRba anti ba1 0 rppd w=0.5e-6 l={lbl} m=1 b=0
Rbas ba1 0 {rbl_s}

* a lone copy of the bleed resistor
XRt tst 0 0 rppd w=0.5e-6 l={lbl} m=1 b=0
Vtst tst 0 dc 1

.control
set num_threads=1
set rndseed=1

* -- Bleed resistor ------------------------------------------------------------

op
let rbl = 1 / abs(i(vtst))
echo bleed_r_ohm = $&rbl

* -- Set-ups, levels and frequencies -------------------------------------------

foreach f 1e8 2.45e9

  * 100 pF at 0.1 GHz, as 10 pF would be a -j159 Ohm mismatch of its own
  if $f < 1e9
    set fl = f0g1
    alterparam cblk = 100p
  else
    set fl = f2g45
    alterparam cblk = 10p
  end

  * set-up 0 = cap, 1 = bleed, 2 = dc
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
      * incident amplitude, run time and step
      let vi = sqrt(2 * 50 * 1e-3 * 10^($lvl / 10))
      alterparam vinc = $&vi
      alterparam f0 = $f
      reset
      let per = 1 / $f
      * At 13 dBm, cap and bleed run 5 time constants of 30 kOhm and twice cblk.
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

      * means and extremes over the last 10 cycles, and at half time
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

      * current out through the ports
      let iout = (v(txo) + v(antl) + v(rxl)) / 50
      meas tran qout integ iout from=$&t1 to=$&tstop

      * fundamental in the ANT load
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

      * figures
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

* -- Compression against level -------------------------------------------------

* dc set-up at 0.1 GHz, and the level where compression reaches 1 dB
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

* -- Diagnosis -----------------------------------------------------------------

* Which devices pump the line, in cap at 0.1 GHz and 13 dBm. VCRX at -1.5 V
* holds H_TX and S_RX hard off and overstresses their gates.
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
