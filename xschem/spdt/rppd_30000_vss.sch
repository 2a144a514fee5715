v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================================
rppd_30000_vss.sch
rppd bleed, 30000 Ohm in 2 segments, bulk on VSS, generated.
================================================================================} -200 -400 0 0 0.3 0.3 {}
T {Written by python -m arnside.schematic from the floor plan that draws the layout.} -200 -250 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=A}
C {iopin.sym} -200 40 0 0 {name=p2 lab=B}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1
w=0.5e-6
l=28.92e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 370 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 0 430 0 0 {name=l2 sig_type=std_logic lab=mid}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R2
w=0.5e-6
l=28.92e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 450 0 0 {name=l3 sig_type=std_logic lab=mid}
C {lab_pin.sym} 0 510 0 0 {name=l4 sig_type=std_logic lab=B}
