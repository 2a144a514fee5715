v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================================
rppd_5k.sch
5 kOhm resistor of two rppd segments in series.
================================================================================} -160 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -30 0 0 {name=R1
w=0.5e-6
l=4.595e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 0 30 0 0 {name=R2
w=0.5e-6
l=4.595e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=A}
C {iopin.sym} 0 60 0 0 {name=p2 lab=B}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=mid}
