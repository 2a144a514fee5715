* studies/review2/cells.inc: lumped pre-layout SPDT from kit devices (no layout exists yet).
* Needs, in the including deck: .lib cornerMOSlv.lib mos_<corner> and .lib cornerRES.lib res_<corner>.
* Left out (they are the plan's, not yet built): isolated-well junctions, feed-forward branch, wiring.

* The project's 5 kOhm gate resistor (two rppd segments, as xschem/rppd_5k.sch). m = cells in parallel.
.subckt r5k a b mult=1
XR1 a mid 0 rppd w=0.5e-6 l=4.595e-6 m={mult} b=0
XR2 mid b 0 rppd w=0.5e-6 l=4.595e-6 m={mult} b=0
.ends r5k

* One series or shunt FET: `cells` unit cells of nf fingers x 2 um (sg13_lv_nmos, L = 0.13 um), each cell's
* gate through its own 5 kOhm (lumped as cells x parallel: the cells are identical), body of the whole FET
* to VSS (node 0) through one 10 kOhm rppd body resistor (two 5 kOhm strings in series).
.subckt swfet d s ctl cells=8 nf=12
Xm d g s b sg13_lv_nmos w={nf*2u} l=0.13u ng={nf} m={cells}
Xrg ctl g r5k mult={cells}
Xrb1 b bm r5k mult=1
Xrb2 bm 0 r5k mult=1
.ends swfet

* Lumped SPDT: series S_TX (TX-ANT), S_RX (RX-ANT), shunts H_TX (TX-VSS), H_RX (RX-VSS); cesd at ANT for the ESD string.
* TX mode: VCTX = vdd, VCRX = 0.
.subckt spdt tx rx ant vctx vcrx cs_tx=8 cs_rx=8 ch_tx=1 ch_rx=1 nfh_tx=12 nfh_rx=12 cesd=100f
XS_TX tx ant vctx swfet cells={cs_tx} nf=12
XS_RX rx ant vcrx swfet cells={cs_rx} nf=12
XH_TX tx 0 vcrx swfet cells={ch_tx} nf={nfh_tx}
XH_RX rx 0 vctx swfet cells={ch_rx} nf={nfh_rx}
Cesd ant 0 {cesd}
.ends spdt
