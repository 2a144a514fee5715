v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @model area=@area perimeter=@perimeter"
template="name=D1
model=idiodevss_2kv
spiceprefix=X
area=35
perimeter=58.08
"
spice_sym_def="* idiodevss_2kv from models/esd.lib
.subckt idiodevss_2kv nwell anode cathode area=35 perimeter=58.08
Djunction anode cathode diodevss_mod area=\{area\} pj=\{perimeter\}
.ends idiodevss_2kv"
}
V {}
S {}
E {}
L 4 0 -30 0 -6 {}
L 4 0 6 0 30 {}
L 4 -12 -6 12 -6 {}
L 4 -30 0 -22 0 {}
L 4 -22 -22 22 -22 {}
L 4 22 -22 22 22 {}
L 4 22 22 -22 22 {}
L 4 -22 22 -22 -22 {}
B 5 -32.5 -2.5 -27.5 2.5 {name=nwell dir=inout sim_pinnumber=1}
B 5 -2.5 27.5 2.5 32.5 {name=anode dir=inout sim_pinnumber=2}
B 5 -2.5 -32.5 2.5 -27.5 {name=cathode dir=inout sim_pinnumber=3}
P 4 4 0 -6 -12 6 12 6 0 -6 {fill=true}
T {@name} 27 2.5 2 1 0.2 0.2 {}
T {@model} 27 -12.5 2 1 0.2 0.2 {}
T {area=@area} 27 22.5 2 1 0.2 0.2 {}
T {perimeter=@perimeter} 27 37.5 2 1 0.2 0.2 {}
T {nwell} -28 -12.5 0 1 0.15 0.15 {layer=7}
T {anode} 4 30 0 1 0.15 0.15 {layer=7}
T {cathode} 4 -42 0 1 0.15 0.15 {layer=7}
T {================================================================================
idiodevss_2kv.sym
The kit deck's isolated ESD diode, generated.
================================================================================} -60 -180 0 0 0.3 0.3 {hide=instance}
