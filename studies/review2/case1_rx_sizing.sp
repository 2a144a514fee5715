* ==============================================================================
* case1_rx_sizing.sp
* S_RX and H_TX sizing under a TX-only objective.
* ==============================================================================
* Set-up and results are in doc/study-review2.md. Each figure prints as
* <mode>_s<S_RX cells>_h<H_TX fingers>_<figure>.

* -- Circuit -------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include cells.inc
.temp 27
.param vdd=1.2 vtx=1.2 vrx=0 p_cs_rx=8 p_nfh_tx=12

* lumped SPDT and its controls
Xsw tx rx ant vctx vcrx spdt cs_tx=8 cs_rx={p_cs_rx} ch_tx=1 ch_rx=1 nfh_tx={p_nfh_tx} nfh_rx=12 cesd=100f
Vctx vctx 0 dc {vtx}
Vcrx vcrx 0 dc {vrx}
* port 1 TX, port 2 ANT, port 3 RX
V1 tx  0 dc 0 ac 1 portnum 1 z0 50
V2 ant 0 dc 0 ac 0 portnum 2 z0 50
V3 rx  0 dc 0 ac 0 portnum 3 z0 50

.control
set num_threads=1
set rndseed=1
set vdd = 1.2

* -- Sweeps --------------------------------------------------------------------

foreach c 8 1
  foreach h 12 3
    foreach m 1 0
      let vt = $vdd * $m
      let vr = $vdd - vt

      * mode, sizes, run
      alterparam vtx = $&vt
      alterparam vrx = $&vr
      alterparam p_cs_rx = $c
      alterparam p_nfh_tx = $h
      reset
      sp lin 99 0.1e9 5e9

      if $m = 1
        * TX mode, il TX-ANT, iso TX-RX, rl at TX
        set mode = tx
        let il  = -db(s_2_1)
        let iso = -db(s_3_1)
        let rlp = -db(s_1_1)
      else
        * RX mode, il ANT-RX, iso ANT-TX, rl at RX
        set mode = rx
        let il  = -db(s_2_3)
        let iso = -db(s_1_2)
        let rlp = -db(s_3_3)
      end
      let rla = -db(s_2_2)

      * Worst over the band, and spot values. The 99 points are 0.05 GHz
      * apart, so index 47 is 2.45 GHz and index 98 is 5 GHz.
      let il_max = vecmax(il)
      let iso_min = vecmin(iso)
      let rlp_min = vecmin(rlp)
      let rla_min = vecmin(rla)
      let il_245 = il[47]
      let il_5 = il[98]
      let iso_245 = iso[47]
      let iso_5 = iso[98]

      * figures
      set pre = {$mode}_s{$c}_h{$h}
      echo {$pre}_il_max_db = $&il_max
      echo {$pre}_il_2g45_db = $&il_245
      echo {$pre}_il_5g_db = $&il_5
      echo {$pre}_iso_min_db = $&iso_min
      echo {$pre}_iso_2g45_db = $&iso_245
      echo {$pre}_iso_5g_db = $&iso_5
      echo {$pre}_rl_port_min_db = $&rlp_min
      echo {$pre}_rl_ant_min_db = $&rla_min
    end
  end
end
.endc
.end
