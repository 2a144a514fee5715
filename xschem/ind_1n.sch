v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================================
ind_1n.sch
Spiral inductor, 3 turns of 6 um at 2 um, drawn d = 49.83 um, generated.
================================================================================} -200 -400 0 0 0.3 0.3 {}
T {Written by python -m arnside.schematic from the floor plan that draws the layout.} -200 -250 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=A}
C {iopin.sym} -200 40 0 0 {name=p2 lab=B}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VSS}
C {spiral_model.sym} 0 0 0 0 {name=L1
model=inductor
spiceprefix=X
w=6u
s=2u
d=89.83u
nr_r=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=B}
C {lab_pin.sym} 30 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
