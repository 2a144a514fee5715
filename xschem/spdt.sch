v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================================
spdt.sch
TX/RX SPDT with its ESD string, generated.
================================================================================} -400 -400 0 0 0.3 0.3 {}
T {Written by python -m arnside.schematic spdt from design/spdt.sizing.json through arnside.blocks.spdt's device list.} -400 -250 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=TX}
C {iopin.sym} -400 40 0 0 {name=p2 lab=RX}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ANT}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VCTX}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VCRX}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {spdt/swfet_8_12x2.sym} 0 0 0 0 {name=XS_TX}
C {lab_pin.sym} 0 -80 0 0 {name=l1 sig_type=std_logic lab=COM}
C {lab_pin.sym} 0 80 0 0 {name=l2 sig_type=std_logic lab=TX}
C {lab_pin.sym} -80 0 0 1 {name=l3 sig_type=std_logic lab=VCTX}
C {lab_pin.sym} 80 -20 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 20 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {spdt/swfet_8_12x2.sym} 400 0 0 0 {name=XS_RX}
C {lab_pin.sym} 400 -80 0 0 {name=l6 sig_type=std_logic lab=COM}
C {lab_pin.sym} 400 80 0 0 {name=l7 sig_type=std_logic lab=RX}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VCRX}
C {lab_pin.sym} 480 -20 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 20 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {spdt/swfet_2_12x2.sym} 800 0 0 0 {name=XH_TX}
C {lab_pin.sym} 800 -80 0 0 {name=l11 sig_type=std_logic lab=TX}
C {lab_pin.sym} 800 80 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l13 sig_type=std_logic lab=VCRX}
C {lab_pin.sym} 880 -20 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 20 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {spdt/swfet_2_12x2.sym} 1200 0 0 0 {name=XH_RX}
C {lab_pin.sym} 1200 -80 0 0 {name=l16 sig_type=std_logic lab=RX}
C {lab_pin.sym} 1200 80 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l18 sig_type=std_logic lab=VCTX}
C {lab_pin.sym} 1280 -20 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 20 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {spdt/esd_3_125.sym} 1600 0 0 0 {name=XESD}
C {lab_pin.sym} 1520 30 0 1 {name=l21 sig_type=std_logic lab=ANT}
C {lab_pin.sym} 1520 70 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 110 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {ind_0n8.sym} 2000 0 0 0 {name=XL1}
C {lab_pin.sym} 1920 30 0 1 {name=l24 sig_type=std_logic lab=ANT}
C {lab_pin.sym} 1920 70 0 1 {name=l25 sig_type=std_logic lab=COM}
C {lab_pin.sym} 1920 110 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {spdt/rppd_30000_vss.sym} 2400 0 0 0 {name=XRB_TX}
C {lab_pin.sym} 2320 30 0 1 {name=l27 sig_type=std_logic lab=TX}
C {lab_pin.sym} 2320 70 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 110 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {spdt/rppd_30000_vss.sym} 2800 0 0 0 {name=XRB_RX}
C {lab_pin.sym} 2720 30 0 1 {name=l30 sig_type=std_logic lab=RX}
C {lab_pin.sym} 2720 70 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 110 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {spdt/rppd_30000_vss.sym} 3200 0 0 0 {name=XRB_ANT}
C {lab_pin.sym} 3120 30 0 1 {name=l33 sig_type=std_logic lab=ANT}
C {lab_pin.sym} 3120 70 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 110 0 1 {name=l35 sig_type=std_logic lab=VSS}
