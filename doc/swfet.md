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

The body ring reaches VSS through a 10 kOhm string of four 0.5 x 4.595 um segments. The NWell ring reaches VDD through a
100 kOhm string of twenty 0.5 x 9.46 um segments, so that the NWell floats at RF and its junction stands in series with
the nBuLay-substrate junction instead of holding the body at RF ground. Both strings stand above the well.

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

kpex's netlist of swfet_4 holds 67.97 fF of wiring capacitance, and Magic's extraction of the same GDS, which signoff
leaves in build/signoff, holds 97.87 fF. The ratio, 0.695, is below 1.0, and the test that asks for at least 1.0
(tests/test_pex.py) stands as a listed miss. Magic extracts each rppd body as a net of its own and counts its 29.1 fF to
the substrate and to the other bodies as wiring. Without those nets the ratio is 0.988, and the rest of the gap lies
between D and S, the body and VSS, and the body and the gates. signoff's own check, half of Magic's, is met.

kpex leaves these out. The resistance of the NWell and of the isolated p-well is not extracted, so the MOS bodies sit
ideally on the body net and the isolbox's NWell terminal on the nwell net. The contacts on the resistor heads and on
the recognised part of the n+ ring are outside its resistance network. The kit's isolbox model covers reverse bias
only, with no statistics.

kpex's wiring resistors carry no temperature coefficient, so the wiring has the same resistance at every corner, and
ron_w at 85 C leaves out the wiring's rise with temperature. The third design review estimates that 20 % more resistance
on the wiring alone raises Ron x W at ss_hot by about 2 %. That figure is the review's estimate, and no run of this
project has measured it.

## 6 Operation

### 6.1 Bench unit on swfet_4

Bench `unit` (benches/unit.sp) runs on the extracted swfet_4 at the four corners of signoff/primitives.toml and prints
the nine figures of the table below. Resistances are times W and capacitances per um of W. The AC runs are at 5 GHz
with G and the body held through their own resistors. VDD, VSS and G's source are all AC ground, so a port's
capacitance to VSS is its capacitance to every one of them. I_D and I_S are the AC currents through the sources at D
and S.

| figure | unit | state | measurement |
|---|---|---|---|
| ron_ohm_um | Ohm um | on, G at vdd | Vds / I_D at a DC Vds of 10 mV |
| ron_5g_ohm_um | Ohm um | on | Re(1 / I_S) with 1 V AC at D and S at AC ground |
| coff_ff_per_um | fF/um | off, G at 0 V | Im(I_S) / omega with 1 V AC at D and S at AC ground |
| cd_off_ff_per_um | fF/um | off | D to VSS, Im(-I_D - I_S) / omega in the same run |
| cs_off_ff_per_um | fF/um | off | S to VSS, Im(-I_S - I_D) / omega with 1 V AC at S and D at AC ground |
| cd_on_ff_per_um | fF/um | on | D to VSS as for cd_off_ff_per_um, with G at vdd |
| cs_on_ff_per_um | fF/um | on | S to VSS as for cs_off_ff_per_um, with G at vdd |
| cg_ff_per_um | fF/um | G stepped | charge drawn from G over a step from 0 to vdd, divided by vdd and W |
| rise_ps | ps | G stepped | slowest 10-90 % rise among gate0 to gate3 after a 10 ps step on G |

With pre_layout at its default of 1, the kit's model lengthens each gate's overlap (its lov and dlq) as an allowance
for wiring that a schematic lacks. kpex's netlists carried no flag, so the model added that allowance on top of the
extracted wiring (design review T3-6). arnside.pex now writes `pre_layout=0` on every MOS line. Run S2 was made
before the flag and run S3 after it, on the same drawn cells. The table gives S2's figures and the change to S3's.

| row | tt | ss_hot | ff_cold | ss_cold | S3 against S2 |
|---|---|---|---|---|---|
| coff_w (fF/um) | 0.4770 | 0.4810 | 0.4782 | 0.4805 | -12.4 % to -13.8 % |
| cg_w (fF/um) | 1.955 | 1.849 | 2.071 | 1.859 | -20.3 % to -21.6 % |
| rise (ps) | 544.1 | 565.0 | 520.9 | 563.2 | -22.0 % to -23.2 % |

ron_w is equal in both runs in every digit. The table below gives run S3's figures against the rows.

| row | limit | tt | ss_hot | ff_cold | ss_cold | worst |
|---|---|---|---|---|---|---|
| ron_w (Ohm um) | at most 1100 | 774.2 | 1042.4 | 637.8 | 902.3 | 1042.4 at ss_hot, met |
| coff_w (fF/um) | at most 0.50 | 0.4144 | 0.4213 | 0.4120 | 0.4193 | 0.4213 at ss_hot, met |
| cg_w (fF/um) | at most 2.1 | 1.545 | 1.474 | 1.623 | 1.481 | 1.623 at ff_cold, met |
| rise (ps) | below 720 | 421.1 | 440.8 | 400.1 | 438.9 | 440.8 at ss_hot, met |

data/unit_cell.csv holds the same bench's figures for swfet_4 under the name swfet_4_12x2 (section 6.5), equal to
S3's to the CSV's five digits. The four corners hold the worst coff_w and cg_w of all corners and crossings. The
slowest rise lies at the crossing ff_cold_wcs and the greatest port capacitances at the crossing ss_hot_bcs, as
section 6.6 gives from run X2.

Each port of the off swfet_4 also holds capacitance to VSS, about half of its D-S capacitance (design review T3-5).
The table gives S3's port capacitances at the four corners in fF/um, with the total for swfet_4's 96 um in fF in
brackets, and its Ron at 5 GHz.

| figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| cd_off (fF/um, fF) | 0.1924 (18.47) | 0.1958 (18.80) | 0.1856 (17.82) | 0.1874 (17.99) |
| cs_off (fF/um, fF) | 0.2391 (22.96) | 0.2429 (23.32) | 0.2310 (22.17) | 0.2329 (22.36) |
| cd_on (fF/um, fF) | 0.1839 (17.65) | 0.1894 (18.18) | 0.1752 (16.82) | 0.1803 (17.31) |
| cs_on (fF/um, fF) | 0.2414 (23.17) | 0.2444 (23.46) | 0.2331 (22.37) | 0.2347 (22.53) |
| ron_5g (Ohm um) | 770.6 | 1034.7 | 636.1 | 893.7 |

S is the larger port, by 24 % off at every corner and by 29 % to 33 % on. In kpex's netlist the S net carries 9.4 fF
of wiring to the body and 5.2 fF to the gate nets, where D carries 4.7 fF and 2.1 fF. This follows the drawing of
section 2. The sources leave the fingers downwards on Metal1 columns that cross the lower gate bar, and the S straps
hold Metal1 under their Metal2 and Metal3, while D leaves upwards on Metal2 and its straps hold no Metal1. Ron at 5 GHz
lies 0.3 % to 1.0 % below Ron at DC.

The sizing model of issue 19, arnside/model.py, is to take each port's capacitance to VSS, off and on, and Ron at
5 GHz instead of the D-S capacitance alone, since a model from D-S alone reads the loss 0.08 dB low (design review
T3-5). It is not built yet.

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
(run P2). These are the figures it gave before the flag, since the schematic's devices keep the model's default
pre_layout. The extracted cell's Coff is 1.7 times the schematic's. Its D to S wiring capacitance is 9.62 fF, of which
7.2 fF lies between the Metal1 contact columns, read from kpex's netlist. The gate nets carry 18.7 fF of wiring and
the body net 27.1 fF, and both add to Coff through the floating gate and body.

Run P2 also gives the schematic's port capacitances to VSS and its Ron at 5 GHz, in the table below.

| state | D to VSS (fF/um) | S to VSS (fF/um) | Ron at 5 GHz (Ohm um) |
|---|---|---|---|
| off | 0.1688 | 0.1836 | |
| on | 0.1587 | 0.1733 | 661.6 |

Without wiring, S exceeds D by 9 % off, against 24 % on the extracted cell, so most of the difference between the
ports lies in the wiring.

The extraction describes each finger as its own device, with the areas and perimeters of the layout, where the
schematic holds one device of 12 fingers per cell. The kit's model counts a gate fringe once per device whatever
pre_layout says, so the fingers carry more gate capacitance than the one device. The Coff hand value of section 6.4
shows the size of it, 0.3807 fF/um from the extracted fingers' operating point against 0.3432 fF/um from one
12-finger device per cell, with the same wiring (run H3). The gate nets' wiring and the fingers both add to the
extracted Cg, which stands 13 % above the schematic's at tt.

### 6.4 Second calculations

`python -m arnside.handcheck` compares each kind of figure that signoff reports for the switch FET with a second
calculation, and pytest runs the same checks (tests/test_handcheck.py). The table gives run H3's lines. Its bench
figures at tt are those of sections 6.1 and 6.2, equal in the digits given there.

| check | bench figure | second calculation | reference | error | tolerance |
|---|---|---|---|---|---|
| Ron, lone cell | lone ron_ohm_um | the schematic device in a DC deck of its own | 665.74 Ohm um | +10.00 % | 15 % |
| rise | unit rise_ps | 2.2 R C, R of the drawn gate string at the kit's typical sheet resistance (5002 Ohm), C the same run's Cg x 24 um | 408.0 ps | +3.20 % | 15 % |
| Coff | unit coff_ff_per_um | gate path Cgd Cgs / (Cgd + Cgs + Cgb) 21.70 fF, body path with the isolation box 5.23 fF and the D-S wiring of section 6.3, from the extracted devices' operating point | 0.3807 fF/um | +8.85 % | 20 % |
| port_c_vs_sp | unit cd_off_ff_per_um and cs_off_ff_per_um | Im(Y11 + Y12) / omega for D and Im(Y22 + Y21) / omega for S, Y = (1 - S)(1 + S)^-1 / Z0 from an ngspice sp run on the same extracted netlist, off, with 50 Ohm ports at D and S | 0.192363 and 0.239142 fF/um | +0.00 %, the worse of the two | 5 % |

The Coff tolerance still refuses a factor of 2. The second calculation leaves out the wiring from D and S to the gate
and body nets, about a tenth of the figure. H3 prints the schematic devices' reference of section 6.3 beside it and
does not judge it.

The sp run and the bench's AC runs solve the same linearised network, so the two agree within 0.01 %. The check
holds the bench's reading of it, the signs, the ports and the division by W. D and S differ by a fifth, so 5 % tells
a swap of the two apart and refuses a factor of 2.

### 6.5 Sizes

The sizing chooses each FET's cell from NF of 4, 8, 12 and 16 fingers and WF of 1, 2 and 4 um, with NF a multiple of
4 so that a width fault can quarter it (design review R3-6). `make data` builds a swfet of 4 cells in one column for
each of these twelve sizes through the size route, extracts it with kpex, and runs bench unit on it at the four
corners (run C2). The bench is the signed-off deck with the cell, its total width and the transient's length set for
the size. data/unit_cell.csv holds its nine figures and `arnside.unitcell.read` reads them back. The plot below gives
the rows' four figures against the cell width NF x WF, with the rows' limits, which bind swfet_4 only.

![bench unit against cell width](img/unit_sizes.png)

The table gives each size's worst corner for each of the rows' figures.

| size (NF x WF) | cell width | Ron x W (Ohm um) | Coff / W (fF/um) | Cg / W (fF/um) | rise (ps) |
|---|---|---|---|---|---|
| 4 x 1 um | 4 um | 1051 ss_hot | 0.367 ss_hot | 2.547 ff_cold | 104 ss_hot |
| 8 x 1 um | 8 um | 1060 ss_hot | 0.400 ss_hot | 2.020 ff_cold | 174 ss_hot |
| 4 x 2 um | 8 um | 1011 ss_hot | 0.381 ss_hot | 2.008 ff_cold | 172 ss_hot |
| 12 x 1 um | 12 um | 1067 ss_hot | 0.420 ss_hot | 1.844 ff_cold | 244 ss_hot |
| 16 x 1 um | 16 um | 1075 ss_hot | 0.432 ss_hot | 1.755 ff_cold | 314 ss_hot |
| 8 x 2 um | 16 um | 1027 ss_hot | 0.409 ss_hot | 1.720 ff_cold | 306 ss_hot |
| 4 x 4 um | 16 um | 1025 ss_hot | 0.406 ss_hot | 1.724 ff_cold | 305 ss_hot |
| 12 x 2 um | 24 um | 1042 ss_hot | 0.421 ss_hot | 1.623 ff_cold | 441 ss_hot |
| 16 x 2 um | 32 um | 1058 ss_hot | 0.428 ss_hot | 1.575 ff_cold | 576 ss_hot |
| 8 x 4 um | 32 um | 1059 ss_hot | 0.420 ss_hot | 1.563 ff_cold | 569 ss_hot |
| 12 x 4 um | 48 um | 1090 ss_hot | 0.425 ss_hot | 1.509 ff_cold | 833 ss_hot |
| 16 x 4 um | 64 um | 1123 ss_hot | 0.429 ss_hot | 1.483 ff_cold | 1099 ss_hot |

The gate rise grows with the cell width alone, since each cell charges through its own 5 kOhm. The largest cell
that rises within 648 ps, the rise row's 720 ps less 10 %, at its slowest corner is now 32 um wide. Both 32 um cells
meet it, and `python -m arnside.unitcell` prints the first in the table, swfet_4_16x2 (16 x 2 um), taken by
`arnside.unitcell.largest_width`. The 48 um and 64 um cells miss it. The crossings of section 6.6 ran on swfet_4
alone, whose slowest crossing, ff_cold_wcs, rises 9 % slower than its slowest corner. A 32 um cell slowed by as much
would rise in about 628 ps, 3 % inside 648 ps, a figure that no run has measured.

At equal width, fewer and wider fingers give lower Ron x W and Coff / W. At 16 um, 4 x 4 um stands 5 % below
16 x 1 um in Ron x W and 6 % below in Coff / W, since each finger adds its own fringe and contact resistance.
Cg / W rises steeply for small cells, above the cg_w row's limit at 4 um, because each cell's gate string, gate exit
and pads carry a fixed charge. Ron x W of the 4 um fingers rises with NF, by 10 % from 16 um to 64 um, from the
resistance along the longer straps. Only swfet_4 is held to the rows, and the sizing reads each size's own figures.

The second table gives each size's greatest port capacitance to VSS per um of W, off and on, and its greatest Ron at
5 GHz, each with its corner.

| size (NF x WF) | cell width | cd_off (fF/um) | cs_off (fF/um) | cd_on (fF/um) | cs_on (fF/um) | ron_5g (Ohm um) |
|---|---|---|---|---|---|---|
| 4 x 1 um | 4 um | 0.670 ff_cold | 0.973 ff_cold | 0.723 ff_cold | 1.032 ff_cold | 1046 ss_hot |
| 8 x 1 um | 8 um | 0.422 ff_cold | 0.566 tt | 0.424 ff_cold | 0.573 ff_cold | 1053 ss_hot |
| 4 x 2 um | 8 um | 0.428 ff_cold | 0.586 ss_hot | 0.423 ss_hot | 0.598 ff_cold | 1006 ss_hot |
| 12 x 1 um | 12 um | 0.316 ss_hot | 0.414 ss_hot | 0.314 ss_hot | 0.413 ss_hot | 1060 ss_hot |
| 16 x 1 um | 16 um | 0.260 ss_hot | 0.336 ss_hot | 0.257 ss_hot | 0.334 ss_hot | 1067 ss_hot |
| 8 x 2 um | 16 um | 0.259 ss_hot | 0.332 ss_hot | 0.251 ss_hot | 0.333 ss_hot | 1020 ss_hot |
| 4 x 4 um | 16 um | 0.271 ss_hot | 0.367 ss_hot | 0.257 ss_hot | 0.374 ss_hot | 1020 ss_hot |
| 12 x 2 um | 24 um | 0.196 ss_hot | 0.243 ss_hot | 0.189 ss_hot | 0.244 ss_hot | 1035 ss_hot |
| 16 x 2 um | 32 um | 0.162 ss_hot | 0.198 ss_hot | 0.157 ss_hot | 0.200 ss_hot | 1050 ss_hot |
| 8 x 4 um | 32 um | 0.167 ss_hot | 0.208 ss_hot | 0.158 ss_hot | 0.214 ss_hot | 1052 ss_hot |
| 12 x 4 um | 48 um | 0.128 ss_hot | 0.154 ss_hot | 0.120 ss_hot | 0.159 ss_hot | 1083 ss_hot |
| 16 x 4 um | 64 um | 0.107 ss_hot | 0.125 ss_hot | 0.100 ss_hot | 0.130 ss_hot | 1116 ss_hot |

Per um, the port capacitances fall steeply with the cell width, so a large part of them does not grow with W. S's off
capacitance at its worst corner is 15.6 fF for 4 x 1 um, whose swfet is 16 um wide, and only 32.1 fF for 16 x 4 um,
256 um wide. S exceeds D at every size and corner, at tt by 46 % for 4 x 1 um and by 18 % for 16 x 4 um. At each
width, the widest fingers carry the most off capacitance at S, at 16 um 9 % more for 4 x 4 um than for 16 x 1 um.
The 4 um and 8 um cells take their greatest port capacitances at ff_cold, tt or ss_hot, and every wider cell at
ss_hot. Ron at 5 GHz lies 0.1 % to 1.0 % below Ron at DC at every size and corner.

### 6.6 Corner crossings

The shortest bench runs once, outside CI, at the crossings that the corners' ranges allow. The crossings are ff MOS hot
at the low supply, ss MOS cold at the high supply, and the MOS against the passives, ff with res and cap wcs and ss with
bcs. studies/crossings/crossings.toml adds them as corners to signoff/primitives.toml, and `make crossings` runs bench
unit on the extracted swfet_4 at each (run X2, into data/crossings.csv). The table gives the figures against the rows.

| crossing | process, vdd, temp, res and cap | ron_w (Ohm um) | coff_w (fF/um) | cg_w (fF/um) | rise (ps) |
|---|---|---|---|---|---|
| ff_hot_lv | ff, 1.08 V, 85 C, typical | 943.4 | 0.4133 | 1.573 | 430.9 |
| ss_cold_hv | ss, 1.32 V, -40 C, typical | 649.0 | 0.4191 | 1.525 | 414.2 |
| ff_cold_wcs | ff, 1.32 V, -40 C, wcs | 637.9 | 0.4162 | 1.622 | 480.7 |
| ss_hot_bcs | ss, 1.08 V, 85 C, bcs | 1042.4 | 0.4171 | 1.474 | 366.3 |
| limit | | at most 1100 | at most 0.50 | at most 2.1 | below 720 |

The second table gives the port capacitances to VSS and Ron at 5 GHz at each crossing.

| crossing | cd_off (fF/um) | cs_off (fF/um) | cd_on (fF/um) | cs_on (fF/um) | ron_5g (Ohm um) |
|---|---|---|---|---|---|
| ff_hot_lv | 0.1916 | 0.2388 | 0.1846 | 0.2401 | 939.1 |
| ss_cold_hv | 0.1880 | 0.2331 | 0.1780 | 0.2361 | 646.0 |
| ff_cold_wcs | 0.1777 | 0.2223 | 0.1691 | 0.2259 | 636.0 |
| ss_hot_bcs | 0.2038 | 0.2517 | 0.1958 | 0.2518 | 1035.0 |

Every row holds at every crossing, so no crossing becomes a corner of signoff/primitives.toml and none is listed on
signoff/pending. The worst coff_w no longer lies at a crossing. It lies at the corner ss_hot, 15.7 % inside the row,
and the crossings' largest, at ss_cold_hv, stands 0.5 % below it. The largest Cg lies at the corner ff_cold, 22.7 %
inside the row, and ff_cold_wcs comes within 0.03 % of it. ff MOS behind wcs rppd, the largest Cg behind the largest
gate resistance, is the slowest gate of all, 9 % slower than ss_hot, the slowest of the four corners, and 33.2 % inside
the row. ron_w is worst at ss_hot and at ss_hot_bcs alike, 5.2 % inside the row.

The port capacitances are greatest at ss_hot_bcs, 3.0 % to 4.1 % above ss_hot's, the greatest of the four corners,
and its Ron at 5 GHz equals ss_hot's within 0.1 %. A sizing that takes them from the four corners alone reads them up
to 4.1 % low. The SPDT's gate_rise row is to be run at ff_cold_wcs too.

## 7 Special cases

### 7.1 Operating point at the ss corners

The kit's isolbox diodes are modelled in reverse bias only. Without hints, the operating point of swfet_4 at ss_cold
settles with the NWell at 8.52 V and the body at -0.75 V, a state with no physical path, and the transient opens from
the same state (run N2, the unit run's deck at ss_cold without its `.nodeset` line). The new netlist, with
`pre_layout=0`, does not change this, and the run without hints still settles wrongly. The table gives N2's figures
against S3's at ss_cold. The same deck with its `.nodeset` line, in the same folder, gives S3's figures in every digit.

| figure | without hints | against S3 |
|---|---|---|
| ron_ohm_um (Ohm um) | 1150.6 | +27.5 % |
| ron_5g_ohm_um (Ohm um) | 1136.5 | +27.2 % |
| coff_ff_per_um (fF/um) | 0.4176 | -0.4 % |
| cd_off_ff_per_um (fF/um) | 0.1467 | -21.7 % |
| cs_off_ff_per_um (fF/um) | 0.1841 | -20.9 % |
| cd_on_ff_per_um (fF/um) | 0.1407 | -21.9 % |
| cs_on_ff_per_um (fF/um) | 0.1828 | -22.1 % |
| cg_ff_per_um (fF/um) | 1.438 | -2.9 % |
| rise_ps (ps) | 428.4 | -2.4 % |

Coff, Cg and the rise move by 3 % or less, so they alone would not show the wrong state, while Ron rises by a quarter
and the port capacitances fall by a fifth. The unit bench therefore sets `.nodeset` on the body (0 V) and the NWell
(vdd). A bench that uses swfet needs the same two hints.

### 7.2 LVS

signoff's LVS refuses the isolbox line in the schematic, the line that the kit's own xschem symbol writes. The kit's
KLayout deck as installed also leaves the isolbox's NWell terminal on a net of its own. The item stays open on
signoff/pending with a 'tool:' reason. `make lvs-kpex` stands in. It compares the netlist that kpex's LVS stage
extracted with the schematic, using KLayout's comparer with 1 % on W, L, rppd length and the isolbox's area and
perimeter, after joining fingers and series segments. All four cells match.

### 7.3 Guard rings and the layout faults

`make check-rings` (arnside/checks/rings.py) checks each isolated well of every built GDS, reading the layers as the
kit's LVS reads them. Each layer is merged with minimum coherence, so pieces that meet at one point stay apart and the
check reports the point. n+ is Activ less pSD and nSD.block, and ring diffusion is Activ less GatPoly, so a gate
across a ring opens it. A well is a merged nBuLay piece, and its devices are the gates over Activ inside it. Guard
ring 1 is the p+ Activ inside the NWell ring, and guard ring 2 the n+ Activ on it. Each must be one closed loop around
every device of the well, and a break prints `guard ring open: CELL RING at (x, y)` at the gap or the point, and
fails. A cell that `--wells` names fails with `no isolated well` if it has no nBuLay, and the Makefile names every
swfet and esd cell, its WELLS. An NWell ring enclosing devices with no nBuLay under it fails with `well not isolated`,
whether `--wells` names the cell or not. A missing or garbled GDS, a missing layer or a well without a ring fails too,
and a cell with no isolated well that `--wells` does not name is reported as such. All four switch FETs pass, each
with one well.

tests/test_rings.py runs the 25 cases of tests/cases/rings/, each an edit of a built cell that the check must flag or
must pass. All 25 give the expected result, against 10 of 25 for the check before this change. The table gives the
cases by class, with their count in brackets.

| class | must be flagged | must pass |
|---|---|---|
| point contact | a corner cut, a bar shortened by the ring's width, a decoy butted against a gap, staggered halves touching at a corner, and staggered halves 1 nm apart (9) | staggered halves sharing a 1 nm edge (1) |
| nSD.block | across the n+ ring of swfet_4 and of esd_ant (2) | across the p+ body ring, and over the n+ ring with 1 nm left (2) |
| GatPoly | across the body ring of swfet_4 and of esd_ant, and across the n+ ring (3) | beside the n+ ring, and over it with 1 nm left (2) |
| nBuLay removed | all of it from swfet_4 and from esd_ant, one of esd_ant's eight wells, and all of it from swfet_1 with no `--wells` (4) | none |
| closed rings | none | a half-width notch in the body ring, and Metal2 over the rings (2) |
| all | 18 | 7 |

signoff plants two layout faults, a guard-ring break and a body-resistor short, in a copy of the project and rebuilds
its views (run F1). The patches in tests/cases/faults/ change swfet's generator. The table gives each fault and its
result.

| fault | patch | check | result |
|---|---|---|---|
| guard_ring_break | a 0.5 um gap cut through guard ring 1 | `make check-rings` says "guard ring open" | caught |
| body_resistor_short | a Metal1 strap across the body resistor's lower heads | signoff's lvs | not caught, a tool: row on signoff/pending |
| body_resistor_short_kpex | the same patch | `make lvs-kpex` says "mismatch" | caught |

signoff's LVS already fails every swfet on its isolbox (section 7.2), so the short turns no passing item into a
failing one. The stand-in finds the body joined to VSS and one rppd segment left over. kpex's netlist of the faulted
cell keeps the joined net under the port's name VSS, as an extractor does, and `arnside.pex` notes the join.

## 8 Runs

The figures above come from the runs in the table.

| run | what ran |
|---|---|
| S3 | `signoff run signoff/primitives.toml --only spec`, the unit rows at four corners (build/signoff/primitives/spec/values.csv) and each corner's bench output (build/signoff/primitives/spec/unit/CORNER/run.log) |
| L1 | `signoff sim signoff/primitives.toml lone --corner C` at the four corners, on commit 1d526a0's cell |
| L2 | the same on this cell (doc/primitives.md section 2) |
| P2 | `signoff sim signoff/primitives.toml unit --corner tt --schematic`, into a folder of its own |
| N2 | ngspice on S3's unit deck at ss_cold and the files it includes, copied to a folder of its own, once with its `.nodeset` line taken out and once with it |
| H3 | `python -m arnside.handcheck --workdir build/handcheck`, six checks, all within tolerance |
| C2 | `python -m arnside.unitcell data/unit_cell.csv`, the recipe of `make data` |
| X2 | `python -m arnside.unitcell --crossings data/crossings.csv`, the recipe of `make crossings` |
| F1 | `signoff run signoff/primitives.toml`, its faults section |

L1, L2 and F1 ran on the views that `make views` built from commit 2818170. The other runs ran at commit 33657ca,
whose generators draw the same cells as commit 2818170's. Of what the runs use, commit 33657ca changed only the
extraction's MOS lines, which now carry `pre_layout=0`, bench unit, which now prints the port capacitances and Ron at
5 GHz, and the hand checks, which gained port_c_vs_sp. S3 and C2 ran with uncommitted changes to other files that draw
nothing and change no bench, and P2 and N2 ran later in the same working tree. X2 ran on the commit alone, and each
CSV names its commit in its header.

Run S2, whose figures section 6.1 gives for comparison only, was `signoff run signoff/primitives.toml` on the views of
commit 2818170, before the flag.
