* ==============================================================================
* cells.inc
* Lumped pre-layout SPDT from kit devices.
* ==============================================================================
* The including deck loads cornerMOSlv.lib and cornerRES.lib. Left out are the
* isolated-well junctions, the feed-forward branch and the wiring.

* -- Gate resistor -------------------------------------------------------------

* 5 kOhm of two rppd segments, as xschem/rppd_5k.sch, mult in parallel
.subckt r5k a b mult=1
XR1 a mid 0 rppd w=0.5e-6 l=4.595e-6 m={mult} b=0
XR2 mid b 0 rppd w=0.5e-6 l=4.595e-6 m={mult} b=0
.ends r5k

* -- Switch FET ----------------------------------------------------------------

* Cells of nf fingers of 2 um, each with its own 5 kOhm gate resistor, lumped
* as parallel copies since the cells are identical. The body goes to VSS
* through one 10 kOhm string.
.subckt swfet d s ctl cells=8 nf=12
Xm d g s b sg13_lv_nmos w={nf*2u} l=0.13u ng={nf} m={cells}
Xrg ctl g r5k mult={cells}
Xrb1 b bm r5k mult=1
Xrb2 bm 0 r5k mult=1
.ends swfet

* -- SPDT ----------------------------------------------------------------------

* Series S_TX (TX-ANT) and S_RX (RX-ANT), shunts H_TX (TX-VSS) and H_RX
* (RX-VSS), cesd at ANT for the ESD string. TX mode is VCTX = vdd, VCRX = 0.
.subckt spdt tx rx ant vctx vcrx cs_tx=8 cs_rx=8 ch_tx=1 ch_rx=1 nfh_tx=12 nfh_rx=12 cesd=100f
XS_TX tx ant vctx swfet cells={cs_tx} nf=12
XS_RX rx ant vcrx swfet cells={cs_rx} nf=12
XH_TX tx 0 vcrx swfet cells={ch_tx} nf={nfh_tx}
XH_RX rx 0 vctx swfet cells={ch_rx} nf={nfh_rx}
Cesd ant 0 {cesd}
.ends spdt
