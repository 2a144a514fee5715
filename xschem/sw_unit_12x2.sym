v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 -60 0 -40 0 {}
L 4 0 40 0 60 {}
L 4 40 0 60 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=D dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=G dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=S dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=B dir=inout}
T {@symname} -35 -10 0 0 0.2 0.2 {}
T {@name} 45 -40 0 0 0.2 0.2 {}
T {D} 5 -55 0 0 0.15 0.15 {}
T {G} -55 -15 0 0 0.15 0.15 {}
T {S} 5 45 0 0 0.15 0.15 {}
T {B} 45 -15 0 0 0.15 0.15 {}
T {================================================================================
sw_unit_12x2.sym
Switch unit cell symbol, 12 fingers of 2 um.
================================================================================} -40 -140 0 0 0.15 0.15 {hide=instance}
