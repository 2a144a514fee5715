* ==============================================================================
* case3_esd.sp
* ESD strength at ANT with two anti-parallel diode stacks.
* ==============================================================================
* Set-up and results are in doc/study-review2.md. Each diode is a times the
* kit's 2 kV ESD junction (diodevss_mod, from subckt diodevss_2kv in
* models/sg13g2_esd.lib). Its isolbox size is assumed, a copies of the kit
* cell's outline plus an NWell ring.

* -- Circuit -------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include cells.inc
.temp 27
.param k=3 a=1 vhbm=2000 rsw=1e12 vx_dc=0 rhbm=1.5k iso=1 vdd_dc=0

* lumped SPDT at ANT, unpowered, cesd = 0 as the string is drawn below
Xsw tx rx ant vctx vcrx spdt cs_tx=8 cs_rx=8 ch_tx=1 ch_rx=1 nfh_tx=12 nfh_rx=12 cesd=0
Vctx vctx 0 dc 0
Vcrx vcrx 0 dc 0
Vvdd vdd 0 dc {vdd_dc}
Rtx tx 0 50
Rrx rx 0 50

* -- ESD string ----------------------------------------------------------------

* one diode in its isolbox, bypassed when i > k, so one netlist holds every K
.subckt esd_d an ca vdd k=3 i=1 a=1 iso=1
D1 an ca diodevss_mod area={35*a} pj={58.08*a}
Rbyp an ca {(i > k) ? 1e-3 : 1e12}
Riso an pw {(iso > 0) ? 1e-3 : 1e12}
Xiso pw nw 0 isolbox w={10u*a} l=37.3u
Rnw nw vdd 100k
.ends esd_d

* stack u, conducts when ANT > 0
Vsu ant u0 dc 0
Xu1 u0 u1 vdd esd_d k={k} i=1 a={a} iso={iso}
Xu2 u1 u2 vdd esd_d k={k} i=2 a={a} iso={iso}
Xu3 u2 u3 vdd esd_d k={k} i=3 a={a} iso={iso}
Xu4 u3 u4 vdd esd_d k={k} i=4 a={a} iso={iso}
Xu5 u4 0  vdd esd_d k={k} i=5 a={a} iso={iso}

* stack d, conducts when ANT < 0
Vsd ant d0 dc 0
Xd1 d1 d0 vdd esd_d k={k} i=1 a={a} iso={iso}
Xd2 d2 d1 vdd esd_d k={k} i=2 a={a} iso={iso}
Xd3 d3 d2 vdd esd_d k={k} i=3 a={a} iso={iso}
Xd4 d4 d3 vdd esd_d k={k} i=4 a={a} iso={iso}
Xd5 0  d4 vdd esd_d k={k} i=5 a={a} iso={iso}

* -- Sources -------------------------------------------------------------------

* test source at ANT for parts B and C, connected by rsw = 1 mOhm
Vx vx 0 dc {vx_dc} ac 1
Rsw vx ant {rsw}

* HBM source, left out by rhbm = 1 TOhm. The 3 uH gives a 2 ns rise, the
* shortest of JS-001.
Chbm hv 0 100p ic={vhbm}
Lhbm hv hl 3u
Rhbm hl hm {rhbm}
Vhbm hm ant dc 0

.control
set num_threads=1
set rndseed=1

* -- A, shunt C on 50 Ohm at 5 GHz ---------------------------------------------

* closed form, x = w C Z0, |S11| = x / sqrt(4 + x^2), |S21| = 2 / sqrt(4 + x^2)
foreach cf 100 150 330 450
  let x = 2 * pi * 5e9 * $cf * 1e-15 * 50
  let rl = -20 * log10(x / sqrt(4 + x^2))
  let il = 20 * log10(sqrt(4 + x^2) / 2)
  echo hand_c{$cf}ff_rl_5g_db = $&rl
  echo hand_c{$cf}ff_il_5g_db = $&il
end

* -- B, string capacitance at ANT ----------------------------------------------

* 0 V and 5 GHz, isolated wells in, NWell to VDD = 0
alterparam rhbm = 1e12
alterparam rsw = 1e-3
alterparam vx_dc = 0
alterparam iso = 1
foreach av 1 4 16 32 64
  foreach kv 1 2 3 4 5
    alterparam a = $av
    alterparam k = $kv
    reset
    ac lin 1 5e9 5e9
    let istr = i(vsu) + i(vsd)
    let c = abs(imag(istr)) / (2 * pi * 5e9) * 1e15
    let x = 2 * pi * 5e9 * c * 1e-15 * 50
    let rl = -20 * log10(x / sqrt(4 + x^2))
    echo str_a{$av}_k{$kv}_c_ant_ff = $&c
    echo str_a{$av}_k{$kv}_rl_alone_5g_db = $&rl
    destroy all
  end
end

* -- C, string DC current ------------------------------------------------------

* +-1.41 V is the peak of 13 dBm, at 85 C and VDD 1.08 V, isolated wells in
alterparam a = 1
alterparam vdd_dc = 1.08
foreach kv 1 2 3 4 5
  foreach pol 1 -1
    alterparam k = $kv
    let vv = 1.41 * $pol
    alterparam vx_dc = $&vv
    reset
    option temp = 85
    op
    let istr = abs(i(vsu) + i(vsd)) * 1e6
    if $pol > 0
      echo str_a1_k{$kv}_i_p1v41_85c_ua = $&istr
    else
      echo str_a1_k{$kv}_i_m1v41_85c_ua = $&istr
    end
    destroy all
  end
end

* -- D, HBM at +-2 kV ----------------------------------------------------------

* Unpowered, VDD = VCTX = VCRX = 0. The isolbox junctions are left out
* (iso = 0), since the kit models them for reverse bias only
* (models/diodes.lib) and the transient does not converge with them at ESD
* levels.
alterparam rsw = 1e12
alterparam vx_dc = 0
alterparam vdd_dc = 0
alterparam rhbm = 1.5k
alterparam iso = 0
foreach av 1 4 16 32 64
  foreach kv 1 2 3 4 5
    foreach pol 1 -1
      alterparam a = $av
      alterparam k = $kv
      let vh = 2000 * $pol
      alterparam vhbm = $&vh
      reset
      option temp = 27
      option method = gear
      option reltol = 1e-3
      save v(ant) v(tx) v(xsw.xs_tx.g) v(xsw.xs_rx.g) i(vsu) i(vsd) i(vhbm)
      tran 50p 60n 0 50p uic
      let istr = abs(i(vsu) + i(vsd))
      let ihbm = abs(i(vhbm))
      let vds = abs(v(ant) - v(tx))
      let vgt = abs(v(ant) - v(xsw.xs_tx.g))
      let vgr = abs(v(ant) - v(xsw.xs_rx.g))
      let vant = abs(v(ant))
      let tend = vecmax(time) * 1e9
      let p1 = vecmax(ihbm)
      let p2 = vecmax(istr)
      let p3 = vecmax(vant)
      let p4 = vecmax(vds)
      let p5 = vecmax(vgt)
      let p6 = vecmax(vgr)
      if $pol > 0
        set pn = pos
      else
        set pn = neg
      end
      set pre = hbm_{$pn}_a{$av}_k{$kv}
      echo {$pre}_t_end_ns = $&tend
      echo {$pre}_i_hbm_peak_a = $&p1
      echo {$pre}_i_string_peak_a = $&p2
      echo {$pre}_v_ant_peak_v = $&p3
      echo {$pre}_vds_s_tx_peak_v = $&p4
      echo {$pre}_vgd_s_tx_peak_v = $&p5
      echo {$pre}_vgd_s_rx_peak_v = $&p6
      destroy all
    end
  end
end

* -- D2, HBM level against V(ANT) ----------------------------------------------

* positive, K = 3, a = 1 and 4
foreach av 1 4
  foreach vh 250 500 1000
    alterparam a = $av
    alterparam k = 3
    alterparam vhbm = $vh
    reset
    option temp = 27
    option method = gear
    option reltol = 1e-3
    save v(ant) i(vhbm)
    tran 50p 60n 0 50p uic
    let p1 = vecmax(abs(i(vhbm)))
    let p3 = vecmax(abs(v(ant)))
    echo hbm{$vh}v_pos_a{$av}_k3_i_hbm_peak_a = $&p1
    echo hbm{$vh}v_pos_a{$av}_k3_v_ant_peak_v = $&p3
    destroy all
  end
end
.endc
.end
