v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=D dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=S dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=VDD dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
T {@symname} -45 -10 0 0 0.2 0.2 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
T {D} 5 -75 0 0 0.15 0.15 {}
T {S} 5 65 0 0 0.15 0.15 {}
T {G} -75 -15 0 0 0.15 0.15 {}
T {VDD} 40 -35 0 0 0.15 0.15 {}
T {VSS} 40 5 0 0 0.15 0.15 {}
T {================================================================================
swfet_2_12x2.sym
Switch FET symbol, generated.
================================================================================} -60 -180 0 0 0.3 0.3 {hide=instance}
