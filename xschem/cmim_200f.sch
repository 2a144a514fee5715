v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================================
cmim_200f.sch
200 fF cap_cmim, a square MIM, top plate at T.
================================================================================} -160 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=11.495e-6
l=11.495e-6
m=1
spiceprefix=X
}
C {iopin.sym} 0 -30 0 0 {name=p1 lab=T}
C {iopin.sym} 0 30 0 0 {name=p2 lab=B}
