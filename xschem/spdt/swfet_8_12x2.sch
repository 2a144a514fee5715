v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================================
swfet_8_12x2.sch
Switch FET, 8 cells of 12 x 2 um, generated.
================================================================================} -200 -400 0 0 0.3 0.3 {}
T {Written by python -m arnside.schematic from the floor plan that draws the layout.} -200 -250 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=D}
C {iopin.sym} -200 40 0 0 {name=p2 lab=S}
C {ipin.sym} -200 80 0 0 {name=p3 lab=G}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=D}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=body}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=XRg00
w=0.5e-6
l=4.595e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 170 0 0 {name=l5 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 0 230 0 0 {name=l6 sig_type=std_logic lab=Rg0_1}
C {sg13g2_pr/rppd.sym} 0 280 0 0 {name=XRg01
w=0.5e-6
l=4.595e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 250 0 0 {name=l7 sig_type=std_logic lab=Rg0_1}
C {lab_pin.sym} 0 310 0 0 {name=l8 sig_type=std_logic lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l9 sig_type=std_logic lab=D}
C {lab_pin.sym} 180 0 0 1 {name=l10 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 220 30 0 0 {name=l11 sig_type=std_logic lab=S}
C {lab_pin.sym} 220 0 0 0 {name=l12 sig_type=std_logic lab=body}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=XRg10
w=0.5e-6
l=4.595e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 170 0 0 {name=l13 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 200 230 0 0 {name=l14 sig_type=std_logic lab=Rg1_1}
C {sg13g2_pr/rppd.sym} 200 280 0 0 {name=XRg11
w=0.5e-6
l=4.595e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 250 0 0 {name=l15 sig_type=std_logic lab=Rg1_1}
C {lab_pin.sym} 200 310 0 0 {name=l16 sig_type=std_logic lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l17 sig_type=std_logic lab=D}
C {lab_pin.sym} 380 0 0 1 {name=l18 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 420 30 0 0 {name=l19 sig_type=std_logic lab=S}
C {lab_pin.sym} 420 0 0 0 {name=l20 sig_type=std_logic lab=body}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=XRg20
w=0.5e-6
l=4.595e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 170 0 0 {name=l21 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 400 230 0 0 {name=l22 sig_type=std_logic lab=Rg2_1}
C {sg13g2_pr/rppd.sym} 400 280 0 0 {name=XRg21
w=0.5e-6
l=4.595e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 250 0 0 {name=l23 sig_type=std_logic lab=Rg2_1}
C {lab_pin.sym} 400 310 0 0 {name=l24 sig_type=std_logic lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l25 sig_type=std_logic lab=D}
C {lab_pin.sym} 580 0 0 1 {name=l26 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 620 30 0 0 {name=l27 sig_type=std_logic lab=S}
C {lab_pin.sym} 620 0 0 0 {name=l28 sig_type=std_logic lab=body}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=XRg30
w=0.5e-6
l=4.595e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 170 0 0 {name=l29 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 600 230 0 0 {name=l30 sig_type=std_logic lab=Rg3_1}
C {sg13g2_pr/rppd.sym} 600 280 0 0 {name=XRg31
w=0.5e-6
l=4.595e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 250 0 0 {name=l31 sig_type=std_logic lab=Rg3_1}
C {lab_pin.sym} 600 310 0 0 {name=l32 sig_type=std_logic lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M4
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l33 sig_type=std_logic lab=D}
C {lab_pin.sym} 780 0 0 1 {name=l34 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 820 30 0 0 {name=l35 sig_type=std_logic lab=S}
C {lab_pin.sym} 820 0 0 0 {name=l36 sig_type=std_logic lab=body}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=XRg40
w=0.5e-6
l=4.595e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 170 0 0 {name=l37 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 800 230 0 0 {name=l38 sig_type=std_logic lab=Rg4_1}
C {sg13g2_pr/rppd.sym} 800 280 0 0 {name=XRg41
w=0.5e-6
l=4.595e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 250 0 0 {name=l39 sig_type=std_logic lab=Rg4_1}
C {lab_pin.sym} 800 310 0 0 {name=l40 sig_type=std_logic lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M5
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l41 sig_type=std_logic lab=D}
C {lab_pin.sym} 980 0 0 1 {name=l42 sig_type=std_logic lab=gate5}
C {lab_pin.sym} 1020 30 0 0 {name=l43 sig_type=std_logic lab=S}
C {lab_pin.sym} 1020 0 0 0 {name=l44 sig_type=std_logic lab=body}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=XRg50
w=0.5e-6
l=4.595e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 170 0 0 {name=l45 sig_type=std_logic lab=gate5}
C {lab_pin.sym} 1000 230 0 0 {name=l46 sig_type=std_logic lab=Rg5_1}
C {sg13g2_pr/rppd.sym} 1000 280 0 0 {name=XRg51
w=0.5e-6
l=4.595e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 250 0 0 {name=l47 sig_type=std_logic lab=Rg5_1}
C {lab_pin.sym} 1000 310 0 0 {name=l48 sig_type=std_logic lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M6
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l49 sig_type=std_logic lab=D}
C {lab_pin.sym} 1180 0 0 1 {name=l50 sig_type=std_logic lab=gate6}
C {lab_pin.sym} 1220 30 0 0 {name=l51 sig_type=std_logic lab=S}
C {lab_pin.sym} 1220 0 0 0 {name=l52 sig_type=std_logic lab=body}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=XRg60
w=0.5e-6
l=4.595e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 170 0 0 {name=l53 sig_type=std_logic lab=gate6}
C {lab_pin.sym} 1200 230 0 0 {name=l54 sig_type=std_logic lab=Rg6_1}
C {sg13g2_pr/rppd.sym} 1200 280 0 0 {name=XRg61
w=0.5e-6
l=4.595e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 250 0 0 {name=l55 sig_type=std_logic lab=Rg6_1}
C {lab_pin.sym} 1200 310 0 0 {name=l56 sig_type=std_logic lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M7
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 0 {name=l57 sig_type=std_logic lab=D}
C {lab_pin.sym} 1380 0 0 1 {name=l58 sig_type=std_logic lab=gate7}
C {lab_pin.sym} 1420 30 0 0 {name=l59 sig_type=std_logic lab=S}
C {lab_pin.sym} 1420 0 0 0 {name=l60 sig_type=std_logic lab=body}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=XRg70
w=0.5e-6
l=4.595e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 170 0 0 {name=l61 sig_type=std_logic lab=gate7}
C {lab_pin.sym} 1400 230 0 0 {name=l62 sig_type=std_logic lab=Rg7_1}
C {sg13g2_pr/rppd.sym} 1400 280 0 0 {name=XRg71
w=0.5e-6
l=4.595e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 250 0 0 {name=l63 sig_type=std_logic lab=Rg7_1}
C {lab_pin.sym} 1400 310 0 0 {name=l64 sig_type=std_logic lab=G}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=XRb0
w=0.5e-6
l=4.595e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 170 0 0 {name=l65 sig_type=std_logic lab=body}
C {lab_pin.sym} 1600 230 0 0 {name=l66 sig_type=std_logic lab=Rb_1}
C {sg13g2_pr/rppd.sym} 1600 280 0 0 {name=XRb1
w=0.5e-6
l=4.595e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 250 0 0 {name=l67 sig_type=std_logic lab=Rb_1}
C {lab_pin.sym} 1600 310 0 0 {name=l68 sig_type=std_logic lab=Rb_2}
C {sg13g2_pr/rppd.sym} 1600 360 0 0 {name=XRb2
w=0.5e-6
l=4.595e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 330 0 0 {name=l69 sig_type=std_logic lab=Rb_2}
C {lab_pin.sym} 1600 390 0 0 {name=l70 sig_type=std_logic lab=Rb_3}
C {sg13g2_pr/rppd.sym} 1600 440 0 0 {name=XRb3
w=0.5e-6
l=4.595e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 410 0 0 {name=l71 sig_type=std_logic lab=Rb_3}
C {lab_pin.sym} 1600 470 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=XRn0
w=0.5e-6
l=9.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 170 0 0 {name=l73 sig_type=std_logic lab=nwell}
C {lab_pin.sym} 1800 230 0 0 {name=l74 sig_type=std_logic lab=Rn_1}
C {sg13g2_pr/rppd.sym} 1800 280 0 0 {name=XRn1
w=0.5e-6
l=9.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 250 0 0 {name=l75 sig_type=std_logic lab=Rn_1}
C {lab_pin.sym} 1800 310 0 0 {name=l76 sig_type=std_logic lab=Rn_2}
C {sg13g2_pr/rppd.sym} 1800 360 0 0 {name=XRn2
w=0.5e-6
l=9.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 330 0 0 {name=l77 sig_type=std_logic lab=Rn_2}
C {lab_pin.sym} 1800 390 0 0 {name=l78 sig_type=std_logic lab=Rn_3}
C {sg13g2_pr/rppd.sym} 1800 440 0 0 {name=XRn3
w=0.5e-6
l=9.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 410 0 0 {name=l79 sig_type=std_logic lab=Rn_3}
C {lab_pin.sym} 1800 470 0 0 {name=l80 sig_type=std_logic lab=Rn_4}
C {sg13g2_pr/rppd.sym} 1800 520 0 0 {name=XRn4
w=0.5e-6
l=9.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 490 0 0 {name=l81 sig_type=std_logic lab=Rn_4}
C {lab_pin.sym} 1800 550 0 0 {name=l82 sig_type=std_logic lab=Rn_5}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=XRn5
w=0.5e-6
l=9.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 570 0 0 {name=l83 sig_type=std_logic lab=Rn_5}
C {lab_pin.sym} 1800 630 0 0 {name=l84 sig_type=std_logic lab=Rn_6}
C {sg13g2_pr/rppd.sym} 1800 680 0 0 {name=XRn6
w=0.5e-6
l=9.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 650 0 0 {name=l85 sig_type=std_logic lab=Rn_6}
C {lab_pin.sym} 1800 710 0 0 {name=l86 sig_type=std_logic lab=Rn_7}
C {sg13g2_pr/rppd.sym} 1800 760 0 0 {name=XRn7
w=0.5e-6
l=9.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 730 0 0 {name=l87 sig_type=std_logic lab=Rn_7}
C {lab_pin.sym} 1800 790 0 0 {name=l88 sig_type=std_logic lab=Rn_8}
C {sg13g2_pr/rppd.sym} 1800 840 0 0 {name=XRn8
w=0.5e-6
l=9.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 810 0 0 {name=l89 sig_type=std_logic lab=Rn_8}
C {lab_pin.sym} 1800 870 0 0 {name=l90 sig_type=std_logic lab=Rn_9}
C {sg13g2_pr/rppd.sym} 1800 920 0 0 {name=XRn9
w=0.5e-6
l=9.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 890 0 0 {name=l91 sig_type=std_logic lab=Rn_9}
C {lab_pin.sym} 1800 950 0 0 {name=l92 sig_type=std_logic lab=Rn_10}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=XRn10
w=0.5e-6
l=9.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 970 0 0 {name=l93 sig_type=std_logic lab=Rn_10}
C {lab_pin.sym} 1800 1030 0 0 {name=l94 sig_type=std_logic lab=Rn_11}
C {sg13g2_pr/rppd.sym} 1800 1080 0 0 {name=XRn11
w=0.5e-6
l=9.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 1050 0 0 {name=l95 sig_type=std_logic lab=Rn_11}
C {lab_pin.sym} 1800 1110 0 0 {name=l96 sig_type=std_logic lab=Rn_12}
C {sg13g2_pr/rppd.sym} 1800 1160 0 0 {name=XRn12
w=0.5e-6
l=9.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 1130 0 0 {name=l97 sig_type=std_logic lab=Rn_12}
C {lab_pin.sym} 1800 1190 0 0 {name=l98 sig_type=std_logic lab=Rn_13}
C {sg13g2_pr/rppd.sym} 1800 1240 0 0 {name=XRn13
w=0.5e-6
l=9.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 1210 0 0 {name=l99 sig_type=std_logic lab=Rn_13}
C {lab_pin.sym} 1800 1270 0 0 {name=l100 sig_type=std_logic lab=Rn_14}
C {sg13g2_pr/rppd.sym} 1800 1320 0 0 {name=XRn14
w=0.5e-6
l=9.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 1290 0 0 {name=l101 sig_type=std_logic lab=Rn_14}
C {lab_pin.sym} 1800 1350 0 0 {name=l102 sig_type=std_logic lab=Rn_15}
C {sg13g2_pr/rppd.sym} 1800 1400 0 0 {name=XRn15
w=0.5e-6
l=9.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 1370 0 0 {name=l103 sig_type=std_logic lab=Rn_15}
C {lab_pin.sym} 1800 1430 0 0 {name=l104 sig_type=std_logic lab=Rn_16}
C {sg13g2_pr/rppd.sym} 1800 1480 0 0 {name=XRn16
w=0.5e-6
l=9.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 1450 0 0 {name=l105 sig_type=std_logic lab=Rn_16}
C {lab_pin.sym} 1800 1510 0 0 {name=l106 sig_type=std_logic lab=Rn_17}
C {sg13g2_pr/rppd.sym} 1800 1560 0 0 {name=XRn17
w=0.5e-6
l=9.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 1530 0 0 {name=l107 sig_type=std_logic lab=Rn_17}
C {lab_pin.sym} 1800 1590 0 0 {name=l108 sig_type=std_logic lab=Rn_18}
C {sg13g2_pr/rppd.sym} 1800 1640 0 0 {name=XRn18
w=0.5e-6
l=9.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 1610 0 0 {name=l109 sig_type=std_logic lab=Rn_18}
C {lab_pin.sym} 1800 1670 0 0 {name=l110 sig_type=std_logic lab=Rn_19}
C {sg13g2_pr/rppd.sym} 1800 1720 0 0 {name=XRn19
w=0.5e-6
l=9.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 1690 0 0 {name=l111 sig_type=std_logic lab=Rn_19}
C {lab_pin.sym} 1800 1750 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/isolbox.sym} 2000 0 0 0 {name=D1
model=isolbox
l=22.33u
w=43.26u
spiceprefix=X
}
C {lab_pin.sym} 2000 -60 0 0 {name=l113 sig_type=std_logic lab=body}
C {lab_pin.sym} 2000 0 0 0 {name=l114 sig_type=std_logic lab=nwell}
C {lab_pin.sym} 2000 60 0 0 {name=l115 sig_type=std_logic lab=VSS}
