v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================================
esd_3_125.sch
ESD string, two stacks of 3 diodes of 125 um, generated.
================================================================================} -200 -400 0 0 0.3 0.3 {}
T {Written by python -m arnside.schematic from the floor plan that draws the layout.} -200 -250 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=ANT}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDD}
C {idiodevss_2kv.sym} 0 0 0 0 {name=Dp1
model=idiodevss_2kv
spiceprefix=X
area=77.1624
perimeter=125
}
C {lab_pin.sym} -30 0 0 1 {name=l1 sig_type=std_logic lab=nwell_p1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ANT}
C {lab_pin.sym} 0 -30 0 0 {name=l3 sig_type=std_logic lab=p1}
C {sg13g2_pr/isolbox.sym} 0 200 0 0 {name=Ip1
model=isolbox
l=13.02u
w=73.81u
spiceprefix=X
}
C {lab_pin.sym} 0 140 0 0 {name=l4 sig_type=std_logic lab=ANT}
C {lab_pin.sym} 0 200 0 0 {name=l5 sig_type=std_logic lab=nwell_p1}
C {lab_pin.sym} 0 260 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=XRp1_0
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 370 0 0 {name=l7 sig_type=std_logic lab=nwell_p1}
C {lab_pin.sym} 0 430 0 0 {name=l8 sig_type=std_logic lab=Rp1_1}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=XRp1_1
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 450 0 0 {name=l9 sig_type=std_logic lab=Rp1_1}
C {lab_pin.sym} 0 510 0 0 {name=l10 sig_type=std_logic lab=Rp1_2}
C {sg13g2_pr/rppd.sym} 0 560 0 0 {name=XRp1_2
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 530 0 0 {name=l11 sig_type=std_logic lab=Rp1_2}
C {lab_pin.sym} 0 590 0 0 {name=l12 sig_type=std_logic lab=Rp1_3}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=XRp1_3
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 610 0 0 {name=l13 sig_type=std_logic lab=Rp1_3}
C {lab_pin.sym} 0 670 0 0 {name=l14 sig_type=std_logic lab=Rp1_4}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=XRp1_4
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 690 0 0 {name=l15 sig_type=std_logic lab=Rp1_4}
C {lab_pin.sym} 0 750 0 0 {name=l16 sig_type=std_logic lab=Rp1_5}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=XRp1_5
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 770 0 0 {name=l17 sig_type=std_logic lab=Rp1_5}
C {lab_pin.sym} 0 830 0 0 {name=l18 sig_type=std_logic lab=Rp1_6}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=XRp1_6
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 850 0 0 {name=l19 sig_type=std_logic lab=Rp1_6}
C {lab_pin.sym} 0 910 0 0 {name=l20 sig_type=std_logic lab=Rp1_7}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=XRp1_7
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 930 0 0 {name=l21 sig_type=std_logic lab=Rp1_7}
C {lab_pin.sym} 0 990 0 0 {name=l22 sig_type=std_logic lab=Rp1_8}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=XRp1_8
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1010 0 0 {name=l23 sig_type=std_logic lab=Rp1_8}
C {lab_pin.sym} 0 1070 0 0 {name=l24 sig_type=std_logic lab=Rp1_9}
C {sg13g2_pr/rppd.sym} 0 1120 0 0 {name=XRp1_9
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1090 0 0 {name=l25 sig_type=std_logic lab=Rp1_9}
C {lab_pin.sym} 0 1150 0 0 {name=l26 sig_type=std_logic lab=Rp1_10}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=XRp1_10
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1170 0 0 {name=l27 sig_type=std_logic lab=Rp1_10}
C {lab_pin.sym} 0 1230 0 0 {name=l28 sig_type=std_logic lab=Rp1_11}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=XRp1_11
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1250 0 0 {name=l29 sig_type=std_logic lab=Rp1_11}
C {lab_pin.sym} 0 1310 0 0 {name=l30 sig_type=std_logic lab=Rp1_12}
C {sg13g2_pr/rppd.sym} 0 1360 0 0 {name=XRp1_12
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1330 0 0 {name=l31 sig_type=std_logic lab=Rp1_12}
C {lab_pin.sym} 0 1390 0 0 {name=l32 sig_type=std_logic lab=Rp1_13}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=XRp1_13
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1410 0 0 {name=l33 sig_type=std_logic lab=Rp1_13}
C {lab_pin.sym} 0 1470 0 0 {name=l34 sig_type=std_logic lab=Rp1_14}
C {sg13g2_pr/rppd.sym} 0 1520 0 0 {name=XRp1_14
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1490 0 0 {name=l35 sig_type=std_logic lab=Rp1_14}
C {lab_pin.sym} 0 1550 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {idiodevss_2kv.sym} 200 0 0 0 {name=Dp2
model=idiodevss_2kv
spiceprefix=X
area=77.1624
perimeter=125
}
C {lab_pin.sym} 170 0 0 1 {name=l37 sig_type=std_logic lab=nwell_p2}
C {lab_pin.sym} 200 30 0 0 {name=l38 sig_type=std_logic lab=p1}
C {lab_pin.sym} 200 -30 0 0 {name=l39 sig_type=std_logic lab=p2}
C {sg13g2_pr/isolbox.sym} 200 200 0 0 {name=Ip2
model=isolbox
l=13.02u
w=73.81u
spiceprefix=X
}
C {lab_pin.sym} 200 140 0 0 {name=l40 sig_type=std_logic lab=p1}
C {lab_pin.sym} 200 200 0 0 {name=l41 sig_type=std_logic lab=nwell_p2}
C {lab_pin.sym} 200 260 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=XRp2_0
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 370 0 0 {name=l43 sig_type=std_logic lab=nwell_p2}
C {lab_pin.sym} 200 430 0 0 {name=l44 sig_type=std_logic lab=Rp2_1}
C {sg13g2_pr/rppd.sym} 200 480 0 0 {name=XRp2_1
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 450 0 0 {name=l45 sig_type=std_logic lab=Rp2_1}
C {lab_pin.sym} 200 510 0 0 {name=l46 sig_type=std_logic lab=Rp2_2}
C {sg13g2_pr/rppd.sym} 200 560 0 0 {name=XRp2_2
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 530 0 0 {name=l47 sig_type=std_logic lab=Rp2_2}
C {lab_pin.sym} 200 590 0 0 {name=l48 sig_type=std_logic lab=Rp2_3}
C {sg13g2_pr/rppd.sym} 200 640 0 0 {name=XRp2_3
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 610 0 0 {name=l49 sig_type=std_logic lab=Rp2_3}
C {lab_pin.sym} 200 670 0 0 {name=l50 sig_type=std_logic lab=Rp2_4}
C {sg13g2_pr/rppd.sym} 200 720 0 0 {name=XRp2_4
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 690 0 0 {name=l51 sig_type=std_logic lab=Rp2_4}
C {lab_pin.sym} 200 750 0 0 {name=l52 sig_type=std_logic lab=Rp2_5}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=XRp2_5
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 770 0 0 {name=l53 sig_type=std_logic lab=Rp2_5}
C {lab_pin.sym} 200 830 0 0 {name=l54 sig_type=std_logic lab=Rp2_6}
C {sg13g2_pr/rppd.sym} 200 880 0 0 {name=XRp2_6
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 850 0 0 {name=l55 sig_type=std_logic lab=Rp2_6}
C {lab_pin.sym} 200 910 0 0 {name=l56 sig_type=std_logic lab=Rp2_7}
C {sg13g2_pr/rppd.sym} 200 960 0 0 {name=XRp2_7
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 930 0 0 {name=l57 sig_type=std_logic lab=Rp2_7}
C {lab_pin.sym} 200 990 0 0 {name=l58 sig_type=std_logic lab=Rp2_8}
C {sg13g2_pr/rppd.sym} 200 1040 0 0 {name=XRp2_8
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 1010 0 0 {name=l59 sig_type=std_logic lab=Rp2_8}
C {lab_pin.sym} 200 1070 0 0 {name=l60 sig_type=std_logic lab=Rp2_9}
C {sg13g2_pr/rppd.sym} 200 1120 0 0 {name=XRp2_9
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 1090 0 0 {name=l61 sig_type=std_logic lab=Rp2_9}
C {lab_pin.sym} 200 1150 0 0 {name=l62 sig_type=std_logic lab=Rp2_10}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=XRp2_10
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 1170 0 0 {name=l63 sig_type=std_logic lab=Rp2_10}
C {lab_pin.sym} 200 1230 0 0 {name=l64 sig_type=std_logic lab=Rp2_11}
C {sg13g2_pr/rppd.sym} 200 1280 0 0 {name=XRp2_11
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 1250 0 0 {name=l65 sig_type=std_logic lab=Rp2_11}
C {lab_pin.sym} 200 1310 0 0 {name=l66 sig_type=std_logic lab=Rp2_12}
C {sg13g2_pr/rppd.sym} 200 1360 0 0 {name=XRp2_12
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 1330 0 0 {name=l67 sig_type=std_logic lab=Rp2_12}
C {lab_pin.sym} 200 1390 0 0 {name=l68 sig_type=std_logic lab=Rp2_13}
C {sg13g2_pr/rppd.sym} 200 1440 0 0 {name=XRp2_13
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 1410 0 0 {name=l69 sig_type=std_logic lab=Rp2_13}
C {lab_pin.sym} 200 1470 0 0 {name=l70 sig_type=std_logic lab=Rp2_14}
C {sg13g2_pr/rppd.sym} 200 1520 0 0 {name=XRp2_14
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 1490 0 0 {name=l71 sig_type=std_logic lab=Rp2_14}
C {lab_pin.sym} 200 1550 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {idiodevss_2kv.sym} 400 0 0 0 {name=Dp3
model=idiodevss_2kv
spiceprefix=X
area=77.1624
perimeter=125
}
C {lab_pin.sym} 370 0 0 1 {name=l73 sig_type=std_logic lab=nwell_p3}
C {lab_pin.sym} 400 30 0 0 {name=l74 sig_type=std_logic lab=p2}
C {lab_pin.sym} 400 -30 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/isolbox.sym} 400 200 0 0 {name=Ip3
model=isolbox
l=13.02u
w=73.81u
spiceprefix=X
}
C {lab_pin.sym} 400 140 0 0 {name=l76 sig_type=std_logic lab=p2}
C {lab_pin.sym} 400 200 0 0 {name=l77 sig_type=std_logic lab=nwell_p3}
C {lab_pin.sym} 400 260 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=XRp3_0
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 370 0 0 {name=l79 sig_type=std_logic lab=nwell_p3}
C {lab_pin.sym} 400 430 0 0 {name=l80 sig_type=std_logic lab=Rp3_1}
C {sg13g2_pr/rppd.sym} 400 480 0 0 {name=XRp3_1
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 450 0 0 {name=l81 sig_type=std_logic lab=Rp3_1}
C {lab_pin.sym} 400 510 0 0 {name=l82 sig_type=std_logic lab=Rp3_2}
C {sg13g2_pr/rppd.sym} 400 560 0 0 {name=XRp3_2
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 530 0 0 {name=l83 sig_type=std_logic lab=Rp3_2}
C {lab_pin.sym} 400 590 0 0 {name=l84 sig_type=std_logic lab=Rp3_3}
C {sg13g2_pr/rppd.sym} 400 640 0 0 {name=XRp3_3
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 610 0 0 {name=l85 sig_type=std_logic lab=Rp3_3}
C {lab_pin.sym} 400 670 0 0 {name=l86 sig_type=std_logic lab=Rp3_4}
C {sg13g2_pr/rppd.sym} 400 720 0 0 {name=XRp3_4
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 690 0 0 {name=l87 sig_type=std_logic lab=Rp3_4}
C {lab_pin.sym} 400 750 0 0 {name=l88 sig_type=std_logic lab=Rp3_5}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=XRp3_5
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 770 0 0 {name=l89 sig_type=std_logic lab=Rp3_5}
C {lab_pin.sym} 400 830 0 0 {name=l90 sig_type=std_logic lab=Rp3_6}
C {sg13g2_pr/rppd.sym} 400 880 0 0 {name=XRp3_6
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 850 0 0 {name=l91 sig_type=std_logic lab=Rp3_6}
C {lab_pin.sym} 400 910 0 0 {name=l92 sig_type=std_logic lab=Rp3_7}
C {sg13g2_pr/rppd.sym} 400 960 0 0 {name=XRp3_7
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 930 0 0 {name=l93 sig_type=std_logic lab=Rp3_7}
C {lab_pin.sym} 400 990 0 0 {name=l94 sig_type=std_logic lab=Rp3_8}
C {sg13g2_pr/rppd.sym} 400 1040 0 0 {name=XRp3_8
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 1010 0 0 {name=l95 sig_type=std_logic lab=Rp3_8}
C {lab_pin.sym} 400 1070 0 0 {name=l96 sig_type=std_logic lab=Rp3_9}
C {sg13g2_pr/rppd.sym} 400 1120 0 0 {name=XRp3_9
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 1090 0 0 {name=l97 sig_type=std_logic lab=Rp3_9}
C {lab_pin.sym} 400 1150 0 0 {name=l98 sig_type=std_logic lab=Rp3_10}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=XRp3_10
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 1170 0 0 {name=l99 sig_type=std_logic lab=Rp3_10}
C {lab_pin.sym} 400 1230 0 0 {name=l100 sig_type=std_logic lab=Rp3_11}
C {sg13g2_pr/rppd.sym} 400 1280 0 0 {name=XRp3_11
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 1250 0 0 {name=l101 sig_type=std_logic lab=Rp3_11}
C {lab_pin.sym} 400 1310 0 0 {name=l102 sig_type=std_logic lab=Rp3_12}
C {sg13g2_pr/rppd.sym} 400 1360 0 0 {name=XRp3_12
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 1330 0 0 {name=l103 sig_type=std_logic lab=Rp3_12}
C {lab_pin.sym} 400 1390 0 0 {name=l104 sig_type=std_logic lab=Rp3_13}
C {sg13g2_pr/rppd.sym} 400 1440 0 0 {name=XRp3_13
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 1410 0 0 {name=l105 sig_type=std_logic lab=Rp3_13}
C {lab_pin.sym} 400 1470 0 0 {name=l106 sig_type=std_logic lab=Rp3_14}
C {sg13g2_pr/rppd.sym} 400 1520 0 0 {name=XRp3_14
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 1490 0 0 {name=l107 sig_type=std_logic lab=Rp3_14}
C {lab_pin.sym} 400 1550 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {idiodevss_2kv.sym} 600 0 0 0 {name=Dn1
model=idiodevss_2kv
spiceprefix=X
area=77.1624
perimeter=125
}
C {lab_pin.sym} 570 0 0 1 {name=l109 sig_type=std_logic lab=nwell_n1}
C {lab_pin.sym} 600 30 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -30 0 0 {name=l111 sig_type=std_logic lab=n1}
C {sg13g2_pr/isolbox.sym} 600 200 0 0 {name=In1
model=isolbox
l=13.02u
w=73.81u
spiceprefix=X
}
C {lab_pin.sym} 600 140 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 200 0 0 {name=l113 sig_type=std_logic lab=nwell_n1}
C {lab_pin.sym} 600 260 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=XRn1_0
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 370 0 0 {name=l115 sig_type=std_logic lab=nwell_n1}
C {lab_pin.sym} 600 430 0 0 {name=l116 sig_type=std_logic lab=Rn1_1}
C {sg13g2_pr/rppd.sym} 600 480 0 0 {name=XRn1_1
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 450 0 0 {name=l117 sig_type=std_logic lab=Rn1_1}
C {lab_pin.sym} 600 510 0 0 {name=l118 sig_type=std_logic lab=Rn1_2}
C {sg13g2_pr/rppd.sym} 600 560 0 0 {name=XRn1_2
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 530 0 0 {name=l119 sig_type=std_logic lab=Rn1_2}
C {lab_pin.sym} 600 590 0 0 {name=l120 sig_type=std_logic lab=Rn1_3}
C {sg13g2_pr/rppd.sym} 600 640 0 0 {name=XRn1_3
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 610 0 0 {name=l121 sig_type=std_logic lab=Rn1_3}
C {lab_pin.sym} 600 670 0 0 {name=l122 sig_type=std_logic lab=Rn1_4}
C {sg13g2_pr/rppd.sym} 600 720 0 0 {name=XRn1_4
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 690 0 0 {name=l123 sig_type=std_logic lab=Rn1_4}
C {lab_pin.sym} 600 750 0 0 {name=l124 sig_type=std_logic lab=Rn1_5}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=XRn1_5
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 770 0 0 {name=l125 sig_type=std_logic lab=Rn1_5}
C {lab_pin.sym} 600 830 0 0 {name=l126 sig_type=std_logic lab=Rn1_6}
C {sg13g2_pr/rppd.sym} 600 880 0 0 {name=XRn1_6
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 850 0 0 {name=l127 sig_type=std_logic lab=Rn1_6}
C {lab_pin.sym} 600 910 0 0 {name=l128 sig_type=std_logic lab=Rn1_7}
C {sg13g2_pr/rppd.sym} 600 960 0 0 {name=XRn1_7
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 930 0 0 {name=l129 sig_type=std_logic lab=Rn1_7}
C {lab_pin.sym} 600 990 0 0 {name=l130 sig_type=std_logic lab=Rn1_8}
C {sg13g2_pr/rppd.sym} 600 1040 0 0 {name=XRn1_8
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 1010 0 0 {name=l131 sig_type=std_logic lab=Rn1_8}
C {lab_pin.sym} 600 1070 0 0 {name=l132 sig_type=std_logic lab=Rn1_9}
C {sg13g2_pr/rppd.sym} 600 1120 0 0 {name=XRn1_9
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 1090 0 0 {name=l133 sig_type=std_logic lab=Rn1_9}
C {lab_pin.sym} 600 1150 0 0 {name=l134 sig_type=std_logic lab=Rn1_10}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=XRn1_10
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 1170 0 0 {name=l135 sig_type=std_logic lab=Rn1_10}
C {lab_pin.sym} 600 1230 0 0 {name=l136 sig_type=std_logic lab=Rn1_11}
C {sg13g2_pr/rppd.sym} 600 1280 0 0 {name=XRn1_11
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 1250 0 0 {name=l137 sig_type=std_logic lab=Rn1_11}
C {lab_pin.sym} 600 1310 0 0 {name=l138 sig_type=std_logic lab=Rn1_12}
C {sg13g2_pr/rppd.sym} 600 1360 0 0 {name=XRn1_12
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 1330 0 0 {name=l139 sig_type=std_logic lab=Rn1_12}
C {lab_pin.sym} 600 1390 0 0 {name=l140 sig_type=std_logic lab=Rn1_13}
C {sg13g2_pr/rppd.sym} 600 1440 0 0 {name=XRn1_13
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 1410 0 0 {name=l141 sig_type=std_logic lab=Rn1_13}
C {lab_pin.sym} 600 1470 0 0 {name=l142 sig_type=std_logic lab=Rn1_14}
C {sg13g2_pr/rppd.sym} 600 1520 0 0 {name=XRn1_14
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 1490 0 0 {name=l143 sig_type=std_logic lab=Rn1_14}
C {lab_pin.sym} 600 1550 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {idiodevss_2kv.sym} 800 0 0 0 {name=Dn2
model=idiodevss_2kv
spiceprefix=X
area=77.1624
perimeter=125
}
C {lab_pin.sym} 770 0 0 1 {name=l145 sig_type=std_logic lab=nwell_n2}
C {lab_pin.sym} 800 30 0 0 {name=l146 sig_type=std_logic lab=n1}
C {lab_pin.sym} 800 -30 0 0 {name=l147 sig_type=std_logic lab=n2}
C {sg13g2_pr/isolbox.sym} 800 200 0 0 {name=In2
model=isolbox
l=13.02u
w=73.81u
spiceprefix=X
}
C {lab_pin.sym} 800 140 0 0 {name=l148 sig_type=std_logic lab=n1}
C {lab_pin.sym} 800 200 0 0 {name=l149 sig_type=std_logic lab=nwell_n2}
C {lab_pin.sym} 800 260 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=XRn2_0
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 370 0 0 {name=l151 sig_type=std_logic lab=nwell_n2}
C {lab_pin.sym} 800 430 0 0 {name=l152 sig_type=std_logic lab=Rn2_1}
C {sg13g2_pr/rppd.sym} 800 480 0 0 {name=XRn2_1
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 450 0 0 {name=l153 sig_type=std_logic lab=Rn2_1}
C {lab_pin.sym} 800 510 0 0 {name=l154 sig_type=std_logic lab=Rn2_2}
C {sg13g2_pr/rppd.sym} 800 560 0 0 {name=XRn2_2
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 530 0 0 {name=l155 sig_type=std_logic lab=Rn2_2}
C {lab_pin.sym} 800 590 0 0 {name=l156 sig_type=std_logic lab=Rn2_3}
C {sg13g2_pr/rppd.sym} 800 640 0 0 {name=XRn2_3
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 610 0 0 {name=l157 sig_type=std_logic lab=Rn2_3}
C {lab_pin.sym} 800 670 0 0 {name=l158 sig_type=std_logic lab=Rn2_4}
C {sg13g2_pr/rppd.sym} 800 720 0 0 {name=XRn2_4
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 690 0 0 {name=l159 sig_type=std_logic lab=Rn2_4}
C {lab_pin.sym} 800 750 0 0 {name=l160 sig_type=std_logic lab=Rn2_5}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=XRn2_5
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 770 0 0 {name=l161 sig_type=std_logic lab=Rn2_5}
C {lab_pin.sym} 800 830 0 0 {name=l162 sig_type=std_logic lab=Rn2_6}
C {sg13g2_pr/rppd.sym} 800 880 0 0 {name=XRn2_6
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 850 0 0 {name=l163 sig_type=std_logic lab=Rn2_6}
C {lab_pin.sym} 800 910 0 0 {name=l164 sig_type=std_logic lab=Rn2_7}
C {sg13g2_pr/rppd.sym} 800 960 0 0 {name=XRn2_7
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 930 0 0 {name=l165 sig_type=std_logic lab=Rn2_7}
C {lab_pin.sym} 800 990 0 0 {name=l166 sig_type=std_logic lab=Rn2_8}
C {sg13g2_pr/rppd.sym} 800 1040 0 0 {name=XRn2_8
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 1010 0 0 {name=l167 sig_type=std_logic lab=Rn2_8}
C {lab_pin.sym} 800 1070 0 0 {name=l168 sig_type=std_logic lab=Rn2_9}
C {sg13g2_pr/rppd.sym} 800 1120 0 0 {name=XRn2_9
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 1090 0 0 {name=l169 sig_type=std_logic lab=Rn2_9}
C {lab_pin.sym} 800 1150 0 0 {name=l170 sig_type=std_logic lab=Rn2_10}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=XRn2_10
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 1170 0 0 {name=l171 sig_type=std_logic lab=Rn2_10}
C {lab_pin.sym} 800 1230 0 0 {name=l172 sig_type=std_logic lab=Rn2_11}
C {sg13g2_pr/rppd.sym} 800 1280 0 0 {name=XRn2_11
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 1250 0 0 {name=l173 sig_type=std_logic lab=Rn2_11}
C {lab_pin.sym} 800 1310 0 0 {name=l174 sig_type=std_logic lab=Rn2_12}
C {sg13g2_pr/rppd.sym} 800 1360 0 0 {name=XRn2_12
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 1330 0 0 {name=l175 sig_type=std_logic lab=Rn2_12}
C {lab_pin.sym} 800 1390 0 0 {name=l176 sig_type=std_logic lab=Rn2_13}
C {sg13g2_pr/rppd.sym} 800 1440 0 0 {name=XRn2_13
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 1410 0 0 {name=l177 sig_type=std_logic lab=Rn2_13}
C {lab_pin.sym} 800 1470 0 0 {name=l178 sig_type=std_logic lab=Rn2_14}
C {sg13g2_pr/rppd.sym} 800 1520 0 0 {name=XRn2_14
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 1490 0 0 {name=l179 sig_type=std_logic lab=Rn2_14}
C {lab_pin.sym} 800 1550 0 0 {name=l180 sig_type=std_logic lab=VDD}
C {idiodevss_2kv.sym} 1000 0 0 0 {name=Dn3
model=idiodevss_2kv
spiceprefix=X
area=77.1624
perimeter=125
}
C {lab_pin.sym} 970 0 0 1 {name=l181 sig_type=std_logic lab=nwell_n3}
C {lab_pin.sym} 1000 30 0 0 {name=l182 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1000 -30 0 0 {name=l183 sig_type=std_logic lab=ANT}
C {sg13g2_pr/isolbox.sym} 1000 200 0 0 {name=In3
model=isolbox
l=13.02u
w=73.81u
spiceprefix=X
}
C {lab_pin.sym} 1000 140 0 0 {name=l184 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1000 200 0 0 {name=l185 sig_type=std_logic lab=nwell_n3}
C {lab_pin.sym} 1000 260 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=XRn3_0
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 370 0 0 {name=l187 sig_type=std_logic lab=nwell_n3}
C {lab_pin.sym} 1000 430 0 0 {name=l188 sig_type=std_logic lab=Rn3_1}
C {sg13g2_pr/rppd.sym} 1000 480 0 0 {name=XRn3_1
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 450 0 0 {name=l189 sig_type=std_logic lab=Rn3_1}
C {lab_pin.sym} 1000 510 0 0 {name=l190 sig_type=std_logic lab=Rn3_2}
C {sg13g2_pr/rppd.sym} 1000 560 0 0 {name=XRn3_2
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 530 0 0 {name=l191 sig_type=std_logic lab=Rn3_2}
C {lab_pin.sym} 1000 590 0 0 {name=l192 sig_type=std_logic lab=Rn3_3}
C {sg13g2_pr/rppd.sym} 1000 640 0 0 {name=XRn3_3
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 610 0 0 {name=l193 sig_type=std_logic lab=Rn3_3}
C {lab_pin.sym} 1000 670 0 0 {name=l194 sig_type=std_logic lab=Rn3_4}
C {sg13g2_pr/rppd.sym} 1000 720 0 0 {name=XRn3_4
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 690 0 0 {name=l195 sig_type=std_logic lab=Rn3_4}
C {lab_pin.sym} 1000 750 0 0 {name=l196 sig_type=std_logic lab=Rn3_5}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=XRn3_5
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 770 0 0 {name=l197 sig_type=std_logic lab=Rn3_5}
C {lab_pin.sym} 1000 830 0 0 {name=l198 sig_type=std_logic lab=Rn3_6}
C {sg13g2_pr/rppd.sym} 1000 880 0 0 {name=XRn3_6
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 850 0 0 {name=l199 sig_type=std_logic lab=Rn3_6}
C {lab_pin.sym} 1000 910 0 0 {name=l200 sig_type=std_logic lab=Rn3_7}
C {sg13g2_pr/rppd.sym} 1000 960 0 0 {name=XRn3_7
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 930 0 0 {name=l201 sig_type=std_logic lab=Rn3_7}
C {lab_pin.sym} 1000 990 0 0 {name=l202 sig_type=std_logic lab=Rn3_8}
C {sg13g2_pr/rppd.sym} 1000 1040 0 0 {name=XRn3_8
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 1010 0 0 {name=l203 sig_type=std_logic lab=Rn3_8}
C {lab_pin.sym} 1000 1070 0 0 {name=l204 sig_type=std_logic lab=Rn3_9}
C {sg13g2_pr/rppd.sym} 1000 1120 0 0 {name=XRn3_9
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 1090 0 0 {name=l205 sig_type=std_logic lab=Rn3_9}
C {lab_pin.sym} 1000 1150 0 0 {name=l206 sig_type=std_logic lab=Rn3_10}
C {sg13g2_pr/rppd.sym} 1000 1200 0 0 {name=XRn3_10
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 1170 0 0 {name=l207 sig_type=std_logic lab=Rn3_10}
C {lab_pin.sym} 1000 1230 0 0 {name=l208 sig_type=std_logic lab=Rn3_11}
C {sg13g2_pr/rppd.sym} 1000 1280 0 0 {name=XRn3_11
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 1250 0 0 {name=l209 sig_type=std_logic lab=Rn3_11}
C {lab_pin.sym} 1000 1310 0 0 {name=l210 sig_type=std_logic lab=Rn3_12}
C {sg13g2_pr/rppd.sym} 1000 1360 0 0 {name=XRn3_12
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 1330 0 0 {name=l211 sig_type=std_logic lab=Rn3_12}
C {lab_pin.sym} 1000 1390 0 0 {name=l212 sig_type=std_logic lab=Rn3_13}
C {sg13g2_pr/rppd.sym} 1000 1440 0 0 {name=XRn3_13
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 1410 0 0 {name=l213 sig_type=std_logic lab=Rn3_13}
C {lab_pin.sym} 1000 1470 0 0 {name=l214 sig_type=std_logic lab=Rn3_14}
C {sg13g2_pr/rppd.sym} 1000 1520 0 0 {name=XRn3_14
w=0.5e-6
l=12.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 1490 0 0 {name=l215 sig_type=std_logic lab=Rn3_14}
C {lab_pin.sym} 1000 1550 0 0 {name=l216 sig_type=std_logic lab=VDD}
