v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 60 0 {}
L 4 60 0 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 0 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=A dir=inout}
T {A} -55 22.5 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=B dir=inout}
T {B} -55 62.5 0 0 0.15 0.15 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=VSS dir=inout}
T {VSS} -55 102.5 0 0 0.15 0.15 {}
T {@symname} -45 150 0 0 0.2 0.2 {}
T {@name} 65 0 0 0 0.2 0.2 {}
T {================================================================================
rppd_30000_vss.sym
rppd bleed symbol, generated.
================================================================================} -60 -140 0 0 0.3 0.3 {hide=instance}
