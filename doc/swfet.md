# swfet: switch FET in an isolated p-well, datasheet

This datasheet describes the switch FET that the SPDT's series and shunt arms are built from. It is a matrix of
sw_unit cells in its own isolated p-well, with one 5 kOhm gate resistor per cell, a body resistor and an NWell tie.
Every figure names the run that made it (section 8).

## 1 Cells

The library holds four switch FETs, all drawn by `arnside.draw.swfet.swfet(cells, nf, wf, rows)`. swfet_4 carries the
unit bench and its rows. swfet_1 and swfet_2_3x2 are the smallest matrices the generator draws, one cell and odd
fingers in mirrored rows, and are signed off for their layout only.

| cell | unit cells | rows x columns | W | isolation box (l x w) | drawn size |
|---|---|---|---|---|---|
| swfet_4 | 4 of 12 x 2 um | 4 x 1 | 96 um | 22.33 x 24.38 um | 31.04 x 38.75 um |
| swfet_8 | 8 of 12 x 2 um | 8 x 1 | 192 um | 22.33 x 43.26 um | 31.04 x 57.63 um |
| swfet_1 | 1 of 12 x 2 um | 1 x 1 | 24 um | 22.33 x 10.22 um | 31.04 x 24.59 um |
| swfet_2_3x2 | 2 of 3 x 2 um | 2 x 1 | 12 um | 17.74 x 14.94 um | 31.04 x 29.31 um |

The isolation box is the NWell ring's outer size, which the kit's isolbox device takes as l and w. The drawn size is
the prBoundary. The NWell resistor above the well sets the width of all four cells.

![swfet_4](img/swfet_4.png)

## 2 Construction

### 2.1 Unit cell

Each cell is the sw_unit of `arnside.draw.fet`, wired for the least drain-source coupling (design review M1). Sources
leave the fingers downwards on Metal1 columns that end on the S strap. Drains leave upwards on Metal2, and each drain
column meets Metal2 through one Via1 at its top end, so that no Metal2 runs beside a source column over the Activ.
Source columns are 0.16 um wide Metal1 with no Via1. The only parallel S and D runs are the contact columns themselves.

Both ends of every gate finger join a thin GatPoly bar, 0.16 um high, which carries a contact pad at each end under a
Metal1 side strap. The gate is therefore contacted at both ends, and no gate metal runs over the S or D wiring. The
source columns cross the lower bar on Metal1. The picture of the lone cell is doc/img/sw_unit_12x2.png.

### 2.2 Matrix and straps

Cells stand in rows, and odd rows are mirrored so that neighbouring rows share a strap. Straps alternate S and D from
the bottom, each 1.0 um high. S straps are Metal1, Metal2 and Metal3 joined by Via1 and Via2 arrays. D straps are
Metal2 and Metal3, since Metal1 there would run beside the gate pads. All S straps join a 2.0 um S bus on the left and
all D straps a D bus on the right, so the two ports leave from opposite sides. Each bus stands 2.5 um from the ends of
the other net's straps. The picture below shows the Activ, metals and vias alone.

![swfet_4 straps](img/swfet_4_straps.png)

A matrix has at most two columns of cells, because each cell's gate leaves on the matrix's outer side. swfet_4 and
swfet_8 use one column, which keeps the straps 7.7 um long and the control net on one side.

### 2.3 Gate, body and NWell resistors

Each cell's gate leaves on a Metal1 exit, labelled gate0 to gateN-1 from the bottom row, and crosses the rings on
Metal2 to its own 5 kOhm rppd string of two 0.5 x 4.595 um segments. The strings stand outside the substrate ring in
two staggered columns, and their far ends join the control net G on Metal2.

The body ring reaches VSS through a 10 kOhm string of four 0.5 x 4.595 um segments. The NWell ring reaches VDD
through a 100 kOhm string of twenty 0.5 x 9.46 um segments, so that the NWell floats at RF as the plan requires. Both
strings stand above the well.

### 2.4 Isolated p-well

The matrix stands in its own isolated p-well. The table below lists the rings from the inside out.

| part | drawn as | width | spacing |
|---|---|---|---|
| guard ring 1, body | p+ Activ, pSD, Metal1 with Cont all round, label body | 0.30 um | 0.30 um from the buses and gate exits |
| NWell ring | NWell over the nBuLay's edge | 1.05 um | 0.60 um from guard ring 1 (nmosi.b asks 1.24 um of nBuLay around p+) |
| guard ring 2, NWell tie | n+ Activ and Metal1 with Cont all round, label nwell | 0.57 um | 0.24 um inside the NWell ring |
| nBuLay | one box under the well | | 0.40 um inside the NWell ring's outer edge |
| isolation-box recognition | Recog.diode ring on the NWell ring's outer 0.50 um, text isolbox | 0.50 um | |
| substrate ring, VSS | p+ Activ, pSD, Metal1 with Cont all round | 0.30 um | 0.40 um outside the NWell ring |

The recognition ring covers only the outer part of the n+ ring. The kit's deck counts n+ under it as the isolation
box's NWell terminal and n+ beside it as a well tie, so the contacts straddle the recognition edge and join both. With
the recognition over the whole ring, kpex left the NWell on a net with no device, which stopped the simulator.

## 3 Ports

The five ports are pins and labels on metal in the top cell. The subcircuit order is D S G VDD VSS.

| port | layer | place | function |
|---|---|---|---|
| D | Metal3 | D bus, right | drain |
| S | Metal3 | S bus, left | source |
| G | Metal2 | foot of the control net | control, 0 V off and vdd on, through each cell's 5 kOhm |
| VDD | Metal2 | far end of the NWell string | NWell bias |
| VSS | Metal1 | substrate ring | substrate and body return |

The inner nets gate0 to gateN-1, body and nwell are labelled on Metal1, so that benches probe them as
v(xdut.gate0).

## 4 Parameters and refusals

`swfet` refuses every parameter outside its rules with a RuleError that names the value and the rule. The table below
gives the ranges.

| parameter | range | rule |
|---|---|---|
| cells | whole number, 1 to 64 | generator's range |
| rows | whole number, 1 to cells, dividing cells | equal rows |
| cells / rows | 1 or 2 | a cell's gate leaves on the matrix's outer side |
| nf, wf, l | as sw_unit (nf 1 to 64, wf 0.45 to 10 um, l 0.13 to 1 um on the 5 nm grid) | fet.check_params |

A switch FET of any size within these ranges is built with its schematic netlist by
`python -m arnside.build swfet cells=N nf=N wf=X rows=N`, as the README shows. The netlist comes from the same device
list as the committed xschem views (arnside/netlist.py), and tests/test_size.py holds a built size equal to its
netlist in LVS.

## 5 Extraction

Magic's IHP extraction has no well junction capacitance, so the four cells are signed off on klayout-pex's netlist
(`make pex`, `kpex extract --pdk ihp-sg13g2 --2.5D --mode RC`, klayout-pex 0.11.1 in build/venv312).
`arnside.pex` runs it and then restricts the netlist's ports to the schematic's D S G VDD VSS. kpex makes a port of
every label, so the labelled inner nets are added to the schematic it reads and then taken off the port list, which
keeps their names.

kpex extracts the isolated well as the kit's isolbox device between body, nwell and VSS, with the area and perimeter
of the recognition region, 544.4 um2 and 93.42 um for swfet_4. The simulator then takes the kit's isolbox model, the
p-well to nBuLay junction and the nBuLay to substrate junction. Wiring capacitance above the isolated p-well goes to
the body net, and capacitance to the substrate goes to VSS.

kpex's netlist of swfet_4 holds 67.97 fF of wiring capacitance, and Magic's extraction of the same GDS, which
signoff leaves in build/signoff, holds 97.87 fF. The ratio, 0.695, is below the 1.0 that the issue asks for, and the
test that asks it (tests/test_pex.py) stands as a listed miss. Magic extracts each rppd body as a net of its own and
counts its 29.1 fF to the substrate and to the other bodies as wiring. Without those nets the ratio is 0.988, and
the rest of the gap lies between D and S, the body and VSS, and the body and the gates. signoff's own check, half of
Magic's, is met.

kpex leaves these out. The resistance of the NWell and of the isolated p-well is not extracted, so the MOS bodies sit
ideally on the body net and the isolbox's NWell terminal on the nwell net. The contacts on the resistor heads and on
the recognised part of the n+ ring are outside its resistance network. The kit's isolbox model covers reverse bias
only, with no statistics.

## 6 Operation

### 6.1 Bench unit on swfet_4

Bench `unit` (benches/unit.sp) runs on the extracted swfet_4 at the four corners of signoff/primitives.toml. It prints
on-resistance times width at Vds = 10 mV with G at vdd, Coff per um at 5 GHz (1 V AC at D, S at AC ground, G and
the body held through their own resistors, Coff = Im(I_S) / omega), the gate charge over a step of G from 0 to vdd
divided by vdd and W, and the slowest 10-90 % rise among gate0 to gate3 after a 10 ps step on G. The table gives run
S2's figures against the rows.

| row | limit | tt | ss_hot | ff_cold | ss_cold | worst |
|---|---|---|---|---|---|---|
| ron_w (Ohm um) | at most 1100 | 774.2 | 1042.4 | 637.8 | 902.3 | 1042.4 at ss_hot, met |
| coff_w (fF/um) | at most 0.50 | 0.4770 | 0.4810 | 0.4782 | 0.4805 | 0.4810 at ss_hot, met |
| cg_w (fF/um) | at most 2.1 | 1.955 | 1.849 | 2.071 | 1.859 | 2.071 at ff_cold, met |
| rise (ps) | below 720 | 544.1 | 565.0 | 520.9 | 563.2 | 565.0 at ss_hot, met |

data/unit_cell.csv holds the same bench's figures for swfet_4 under the name swfet_4_12x2 (section 6.5), equal to
S2's in every digit.

### 6.2 The lone cell against the old wiring

Bench `lone` (benches/lone.sp) measures sw_unit_12x2 alone on Magic's rc extraction, with the gate through 5 kOhm
and the body through 10 kOhm as the design review measured M1. The same bench ran on the cell as drawn before this
change, with its interleaved Metal2 S and D combs (run L1), and on the cell as drawn now (run L2). The table compares
them.

| wiring | Coff tt (fF/um) | Coff, four corners | Ron tt (Ohm um) | Ron x Coff tt |
|---|---|---|---|---|
| before, Metal2 S and D combs | 0.676 | 0.670 to 0.685 | 710.7 | 481 fs |
| now, S down on Metal1, D up on Metal2 | 0.487 | 0.481 to 0.496 | 732.3 | 357 fs |

The old cell's 0.676 fF/um agrees with the review's 0.68. The new cell also stands below the review's kit-style wiring
with a Metal1 source drop and a Metal2 drain comb, 0.50 fF/um. Its Ron is 3 % higher, since each drain column has one
Via1 instead of five.

### 6.3 Where Coff and Cg come from

The schematic netlist of swfet_4, with no wiring, gives Coff 0.243 fF/um, Cg 1.363 fF/um and a rise of 384 ps at tt
(run P1, `signoff sim signoff/primitives.toml unit --corner tt --schematic`). The extracted cell's Coff is about
twice that. Its D to S wiring capacitance is 9.5 fF, of which 7.2 fF lies between the Metal1 contact columns, read
from kpex's netlist. The gate nets carry 18.6 fF of wiring and the body net 27.1 fF, and both add to Coff through the
floating gate and body.

The extraction describes each finger as its own device, with the areas and perimeters of the layout, where the
schematic holds one device of 12 fingers per cell. The kit's model counts a gate fringe once per device, so the
fingers carry more gate capacitance than the one device. The Coff hand value of section 6.4 shows the size of it,
0.434 fF/um from the extracted fingers' operating point against 0.343 fF/um from one 12-finger device per cell, with
the same wiring (run H2). This accounts for most of the extracted Cg's excess over P1.

### 6.4 Second calculations

`python -m arnside.handcheck` compares each kind of figure that signoff reports for the switch FET with a second
calculation, and pytest runs the same checks (tests/test_handcheck.py). The table gives run H2's lines.

| check | bench figure | second calculation | error | tolerance |
|---|---|---|---|---|
| Ron, lone cell | lone ron_ohm_um 732.33 Ohm um (tt) | schematic device, 665.74 Ohm um | +10.0 % | 15 % |
| rise | unit rise_ps 544.06 ps (tt) | 2.2 R C, R of the drawn gate string at the kit's typical sheet resistance (5002 Ohm), C the same run's Cg x 24 um | +5.4 % | 15 % |
| Coff | unit coff_ff_per_um 0.4770 fF/um (tt) | gate path Cgd Cgs / (Cgd + Cgs + Cgb) 26.95 fF, body path with the isolation box 5.07 fF, D-S wiring 9.62 fF, from the extracted devices' operating point | +10.0 % | 20 % |

The Coff tolerance still fails a factor of 2. The second calculation leaves out the wiring of the gate and body nets
to the other nets, about a tenth of the figure.

### 6.5 Sizes

The sizing chooses each FET's cell from NF of 4, 8, 12 and 16 fingers and WF of 1, 2 and 4 um, with NF a multiple of
4 so that a width fault can quarter it (design review R3-6). `make data` builds a swfet of 4 cells in one column for
each of these twelve sizes through the size route, extracts it with kpex, and runs bench unit on it at the four
corners (run C1). The bench is the signed-off deck with the cell, its total width and the transient's length set for
the size. data/unit_cell.csv holds the figures and `arnside.unitcell.read` reads them back. The plot below gives the
four figures against the cell width NF x WF, with the rows' limits, which bind swfet_4 only.

![bench unit against cell width](img/unit_sizes.png)

The table gives each size's worst corner for each figure.

| size (NF x WF) | cell width | Ron x W (Ohm um) | Coff / W (fF/um) | Cg / W (fF/um) | rise (ps) |
|---|---|---|---|---|---|
| 4 x 1 um | 4 um | 1051 ss_hot | 0.418 ss_cold | 2.998 ff_cold | 124 ss_hot |
| 8 x 1 um | 8 um | 1060 ss_hot | 0.460 ss_cold | 2.471 ff_cold | 215 ss_hot |
| 4 x 2 um | 8 um | 1011 ss_hot | 0.441 ss_cold | 2.457 ff_cold | 213 ss_hot |
| 12 x 1 um | 12 um | 1067 ss_hot | 0.481 ss_cold | 2.294 ff_cold | 306 ss_hot |
| 16 x 1 um | 16 um | 1075 ss_hot | 0.492 ss_cold | 2.206 ff_cold | 397 ss_hot |
| 8 x 2 um | 16 um | 1027 ss_hot | 0.469 ss_hot | 2.168 ff_cold | 389 ss_hot |
| 4 x 4 um | 16 um | 1025 ss_hot | 0.466 ss_hot | 2.172 ff_cold | 388 ss_hot |
| 12 x 2 um | 24 um | 1042 ss_hot | 0.481 ss_hot | 2.071 ff_cold | 565 ss_hot |
| 16 x 2 um | 32 um | 1058 ss_hot | 0.487 ss_hot | 2.024 ff_cold | 742 ss_hot |
| 8 x 4 um | 32 um | 1059 ss_hot | 0.479 ss_hot | 2.012 ff_cold | 734 ss_hot |
| 12 x 4 um | 48 um | 1090 ss_hot | 0.485 ss_hot | 1.958 ff_cold | 1082 ss_hot |
| 16 x 4 um | 64 um | 1123 ss_hot | 0.488 ss_hot | 1.931 ff_cold | 1431 ss_hot |

The gate rise grows with the cell width alone, since each cell charges through its own 5 kOhm. The largest cell
that rises within 648 ps, the rise row's 720 ps less 10 %, at its slowest corner is 24 um wide (12 x 2 um, 565 ps at
ss_hot). Both 32 um cells miss it, at 734 and 742 ps. At the crossing of section 6.6 that slows the gate most, the
24 um cell rises in 626 ps, still inside the margin. `python -m arnside.unitcell` prints this width, taken from the
table by `arnside.unitcell.largest_width`.

At equal width, fewer and wider fingers give lower Ron x W and Coff / W. At 16 um, 4 x 4 um has 1025 Ohm um and
0.466 fF/um where 16 x 1 um has 1075 Ohm um and 0.492 fF/um, since each finger adds its own fringe and contact
resistance. Cg / W rises steeply for small cells, to 3.0 fF/um at 4 um, because each cell's gate string, gate exit
and pads carry a fixed charge. Ron x W of the 4 um fingers rises with NF, to 1123 Ohm um at 64 um, from the
resistance along the longer straps. Only swfet_4 is held to the rows, and the sizing reads each size's own figures.

### 6.6 Corner crossings

The plan asks that the shortest bench run once at the crossings that the corners' ranges allow, outside CI. The
crossings are ff MOS hot at the low supply, ss MOS cold at the high supply, and the MOS against the passives, ff with
res and cap wcs and ss with bcs. studies/crossings/crossings.toml adds them as corners to signoff/primitives.toml, and
`make crossings` runs bench unit on the extracted swfet_4 at each (run X1, into data/crossings.csv). The table gives
the figures against the rows.

| crossing | process, vdd, temp, res and cap | ron_w (Ohm um) | coff_w (fF/um) | cg_w (fF/um) | rise (ps) |
|---|---|---|---|---|---|
| ff_hot_lv | ff, 1.08 V, 85 C, typical | 943.4 | 0.4773 | 1.997 | 558.1 |
| ss_cold_hv | ss, 1.32 V, -40 C, typical | 649.0 | 0.4806 | 1.926 | 534.5 |
| ff_cold_wcs | ff, 1.32 V, -40 C, wcs | 637.9 | 0.4818 | 2.071 | 625.9 |
| ss_hot_bcs | ss, 1.08 V, 85 C, bcs | 1042.4 | 0.4774 | 1.850 | 469.5 |
| limit | | at most 1100 | at most 0.50 | at most 2.1 | below 720 |

Every row holds at every crossing, so no crossing becomes a corner of signoff/primitives.toml and none is listed on
signoff/pending. As the plan expected, ff MOS behind wcs rppd is the slowest gate of all, 626 ps against 565 ps at
ss_hot, the slowest of the four corners. It also holds the largest Cg, 2.071 fF/um, as at ff_cold, with 1.4 % margin.
The SPDT's gate_rise row is to be run at this crossing too.

## 7 Special cases

### 7.1 Operating point at the ss corners

The kit's isolbox diodes are modelled in reverse bias only. Without hints, the operating point of swfet_4 that opens
the transient at ss_cold settles with the NWell at 8.49 V and the body at -0.74 V, a state with no physical path.
Cg then reads 1.799 instead of 1.859 fF/um and the rise 548 instead of 563 ps (run N1, the unit run's deck at
ss_cold without its `.nodeset` line). The unit bench therefore sets `.nodeset` on the body (0 V) and the NWell (vdd).
A bench that uses swfet needs the same two hints.

### 7.2 LVS

signoff's LVS refuses the isolbox line in the schematic, the line that the kit's own xschem symbol writes. The kit's
KLayout deck as installed also leaves the isolbox's NWell terminal on a net of its own. The item stays open on
signoff/pending with a 'tool:' reason. `make lvs-kpex` stands in. It compares the netlist that kpex's LVS stage
extracted with the schematic, using KLayout's comparer with 1 % on W, L, rppd length and the isolbox's area and
perimeter, after joining fingers and series segments. All four cells match.

### 7.3 Guard rings and the layout faults

`make check-rings` (arnside/checks/rings.py) checks each isolated well of every built GDS. A well is a merged nBuLay
piece, and its devices are the gates over Activ inside it. Guard ring 1 is the p+ Activ inside the NWell ring, and
guard ring 2 the n+ Activ on it. Each must be one closed loop around every device of the well. A break prints
`guard ring open: CELL RING at (x, y)`, at the gap, and fails. A missing or garbled GDS, a missing layer or a well
without a ring fails too, and a cell with no isolated well is reported as such. All four switch FETs pass, each with
one well.

signoff plants the specification's two layout faults in a copy of the project and rebuilds its views (run F1). The
patches in tests/cases/faults/ change swfet's generator. The table gives each fault and its result.

| fault | patch | check | result |
|---|---|---|---|
| guard_ring_break | a 0.5 um gap cut through guard ring 1 | `make check-rings` says "guard ring open" | caught |
| body_resistor_short | a Metal1 strap across the body resistor's lower heads | signoff's lvs | not caught, a tool: row on signoff/pending |
| body_resistor_short_kpex | the same patch | `make lvs-kpex` says "mismatch" | caught |

signoff's LVS already fails every swfet on its isolbox (section 7.2), so the short turns no passing item into a
failing one. The stand-in finds the body joined to VSS and one rppd segment left over. kpex's netlist of the faulted
cell keeps the joined net under the port's name VSS, as an extractor does, and `arnside.pex` notes the join.

## 8 Runs

The figures above come from the runs in the table, all on the views that `make views` built from commit 2818170,
whose generators are those of this document.

| run | what ran |
|---|---|
| S2 | `signoff run signoff/primitives.toml`, the unit rows at four corners (build/signoff/primitives/spec/values.csv) |
| L1 | `signoff sim signoff/primitives.toml lone --corner C` at the four corners, on commit 1d526a0's cell |
| L2 | the same on this cell (doc/primitives.md section 2) |
| P1 | `signoff sim signoff/primitives.toml unit --corner tt --schematic` |
| N1 | ngspice on S2's unit deck at ss_cold with its `.nodeset` line taken out |
| H2 | `python -m arnside.handcheck --workdir build/handcheck` |
| C1 | `python -m arnside.unitcell data/unit_cell.csv`, the recipe of `make data`, at commit 19ff5b9 |
| X1 | `python -m arnside.unitcell --crossings data/crossings.csv`, the recipe of `make crossings`, at commit 19ff5b9 |
| F1 | `signoff run signoff/primitives.toml`, its faults section |

C1 and X1 ran at commit 19ff5b9, whose generators draw the same cells as commit 2818170's, and each table names
its commit in its header.
