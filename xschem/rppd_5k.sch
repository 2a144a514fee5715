v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rppd_5k: two equal rppd segments in series, w = 0.5 um, l = 4.595 um each (layout: arnside/draw/rppd.py)} -160 -140 0 0 0.3 0.3 {}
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
