v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=inductor
format="@spiceprefix@name @pinlist @model w=@w s=@s d=@d nr_r=@nr_r"
template="name=L1
model=inductor
spiceprefix=X
w=8u
s=2u
d=60u
nr_r=1
"
}
V {}
S {}
E {}
L 4 0 -30 0 -22.5 {}
L 4 0 22.5 0 30 {}
L 4 15 0 30 0 {}
L 4 15 -22.5 15 22.5 {}
A 4 0 15 7.5 90 180 {}
A 4 0 0 7.5 90 180 {}
A 4 0 -15 7.5 90 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=LA dir=inout sim_pinnumber=1}
B 5 -2.5 27.5 2.5 32.5 {name=LB dir=inout sim_pinnumber=2}
B 5 27.5 -2.5 32.5 2.5 {name=SUB dir=inout sim_pinnumber=3}
T {@name} 20 -37.5 0 0 0.2 0.2 {}
T {@model} 20 -25 0 0 0.2 0.2 {}
T {w=@w s=@s} 20 7.5 0 0 0.2 0.2 {}
T {d=@d nr_r=@nr_r} 20 20 0 0 0.2 0.2 {}
T {LA} 4 -42 0 1 0.15 0.15 {layer=7}
T {LB} 4 30 0 1 0.15 0.15 {layer=7}
T {SUB} 24 -12.5 0 1 0.15 0.15 {layer=7}
T {================================================================================
spiral_model.sym
A call of the kit's spiral device, generated.
================================================================================} -60 -180 0 0 0.3 0.3 {hide=instance}
