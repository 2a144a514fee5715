v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -60 0 -5 {}
L 4 0 5 0 60 {}
L 4 -15 -5 15 -5 {}
L 4 -15 5 15 5 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=T dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=B dir=inout}
T {@symname} 20 -10 0 0 0.2 0.2 {}
T {@name} 20 -30 0 0 0.2 0.2 {}
T {================================================================================
cmim_200f.sym
200 fF cap_cmim symbol, top plate at T.
================================================================================} -10 -140 0 0 0.15 0.15 {hide=instance}
