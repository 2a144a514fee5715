v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -60 0 -30 {}
L 4 0 30 0 60 {}
L 4 -10 -30 10 -30 {}
L 4 10 -30 10 30 {}
L 4 10 30 -10 30 {}
L 4 -10 30 -10 -30 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=A dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=B dir=inout}
T {@symname} 15 -10 0 0 0.2 0.2 {}
T {@name} 15 -30 0 0 0.2 0.2 {}
T {================================================================================
rppd_5k.sym
5 kOhm rppd resistor symbol, two segments.
================================================================================} -10 -140 0 0 0.15 0.15 {hide=instance}
