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
L 4 60 0 60 300 {}
L 4 60 300 -60 300 {}
L 4 -60 300 -60 0 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=TX dir=inout}
T {TX} -55 22.5 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=RX dir=inout}
T {RX} -55 62.5 0 0 0.15 0.15 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=ANT dir=inout}
T {ANT} -55 102.5 0 0 0.15 0.15 {}
L 4 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=VCTX dir=in}
T {VCTX} -55 142.5 0 0 0.15 0.15 {}
L 4 -80 190 -60 190 {}
B 5 -82.5 187.5 -77.5 192.5 {name=VCRX dir=in}
T {VCRX} -55 182.5 0 0 0.15 0.15 {}
L 4 -80 230 -60 230 {}
B 5 -82.5 227.5 -77.5 232.5 {name=VDD dir=inout}
T {VDD} -55 222.5 0 0 0.15 0.15 {}
L 4 -80 270 -60 270 {}
B 5 -82.5 267.5 -77.5 272.5 {name=VSS dir=inout}
T {VSS} -55 262.5 0 0 0.15 0.15 {}
T {@symname} -45 310 0 0 0.2 0.2 {}
T {@name} 65 0 0 0 0.2 0.2 {}
T {================================================================================
spdt_noesd.sym
TX/RX SPDT without its ESD string, symbol, generated.
================================================================================} -60 -140 0 0 0.3 0.3 {hide=instance}
