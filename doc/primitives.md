# arnside-pole primitives: datasheet

This datasheet describes the cells of the library built so far, for an RF designer who places them on an ihp-sg13g2
layout. No release has been cut yet, and milestone 1 is open.

## 1 Cells

The library holds three sizes of the switch unit cell, one rppd resistor string and one MIM capacitor. The switch
FETs built from the unit cell, swfet_4, swfet_8, swfet_1 and swfet_2_3x2, have their own datasheet, doc/swfet.md, the
ESD string esd_ant and its test structure esd_test have theirs, doc/esd.md, and the spirals ind_0n8 and ind_1n theirs,
doc/ind.md. The table below gives each cell of this sheet with its device, its ports in subcircuit order and its
drawn size.

| cell | device | W, R or C | ports (subckt order) | drawn size |
|---|---|---|---|---|
| sw_unit_12x2 | sg13_lv_nmos, 12 x 2 um, L 0.13 um | W 24 um | D G S B | 8.950 x 6.980 um |
| sw_unit_3x2 | sg13_lv_nmos, 3 x 2 um, L 0.13 um | W 6 um | D G S B | 4.360 x 6.980 um |
| sw_unit_1x2 | sg13_lv_nmos, 1 x 2 um, L 0.13 um | W 2 um | D G S B | 3.340 x 6.980 um |
| rppd_5k | rppd, 2 segments 0.5 x 4.595 um | 5 kOhm nominal | A B | 1.800 x 5.815 um |
| cmim_200f | cap_cmim, 11.495 x 11.495 um | 200 fF nominal | T B | 12.695 x 12.695 um |

The drawn size is the cell's bounding box, which equals its prBoundary. It was read with klayout.db from the files
build/gds/*.gds that `make gds` left for run L2 (section 5.1), and for cmim_200f from the GDS that run C1 read.

---

## 2 sw_unit: switch unit cell

The generator `arnside.draw.fet.sw_unit` draws a multi-finger sg13_lv_nmos for the series and shunt arms of the
switch. A p+ substrate tie ring closes the cell, so that it stands alone. The swfet matrix draws the same cell without
the ring (`tap=False`) inside its own rings, as doc/swfet.md section 2 describes.

### 2.1 Construction

The cell is wired for the least drain-source coupling, as design review M1 asks. Sources leave the fingers downwards
on Metal1 and drains leave upwards on Metal2, so that the only S and D wires side by side are the contact columns over
the Activ.

The NF gate fingers of width WF share their diffusions, so that NF fingers make NF + 1 diffusion columns. Even columns
are sources and odd columns are drains, and each carries a Cont column under a Metal1 column. With NF even both outer
columns are sources, and sw_unit_12x2 has 7 source and 6 drain columns.

Each source column runs on Metal1 from the top of the Activ down across the lower gate bar to the Metal1 S strap, and
it carries no Via1. Each drain column ends at the top of the Activ in a wider Metal1 pad with one Via1. From there a
Metal2 tooth rises across the upper gate bar to the Metal2 D strap, so that no Metal2 runs beside a source column over
the Activ.

Both ends of every gate finger join a thin GatPoly bar, one below and one above the Activ. Each bar is contacted only
at its two ends, on a GatPoly pad with one Cont under a Metal1 side strap, so that no gate metal runs beside or over the
S and D wiring. Every finger is therefore contacted at both ends, and the two side straps meet only through the two
bars. The body is a p+ tie ring with Cont along all four sides. The prBoundary is the cell's bounding box, at the outer
pSD edge.

The dimensions below come from the constants and the class Levels in fet.py, where most are built from rules in
arnside/tech.py.

| feature | dimension | rule or constant |
|---|---|---|
| end diffusion (Activ) | 0.34 um | Cnt.c + Cnt.a + Cnt.f |
| shared diffusion (Activ) | 0.38 um | Cnt.a + 2 Cnt.f |
| gate pitch | 0.51 um at L = 0.13 um | |
| Activ length | 0.68 + NF L + (NF - 1) 0.38 um, which is 6.42 um for 12 fingers | |
| Cont cuts of an S/D column | 0.16 um, spaced 0.18 um, 6 of them at WF = 2 um | Cnt.a, Cnt.b |
| Metal1 source column | 0.16 um wide, from the top of the Activ down to the S strap | S_COL |
| Metal1 drain column | 0.16 um wide over the Activ, 0.21 um wide at WF below 0.475 um | S_COL, M1.d |
| drain pad (Metal1) | 0.21 x 0.29 um at the column's top end | M1_COL, V1.a + 2 V1.c1 |
| Via1 of a drain column | one, 0.19 um, 0.05 um below the top of the Activ | V1.a, V1.c1 |
| Metal2 drain tooth | 0.23 um wide, from the drain pad to the top of the D strap | M2_COL |
| GatPoly fingers | 0.34 um beyond the Activ above and below | |
| GatPoly bars | 0.16 um high, 0.18 um beyond the Activ | GATE_BAR, Gat.c |
| gate pads (GatPoly) | 0.30 x 0.30 um, at both ends of each bar, one Cont each | Cnt.a + 2 Cnt.d |
| Metal1 side straps | 0.26 um wide, with the gate pads 0.02 um beyond them on each side | Cnt.a + 2 M1.c1 |
| side strap to the outer columns | 0.425 um from a 0.16 um source column, 0.40 um from a drain pad | SIDE_GAP from a 0.21 um column |
| S strap (Metal1) and D strap (Metal2) | 1.00 um high, 0.40 um beyond the ends of the side straps | STRAP_H, STRAP_GAP |
| tie ring, Activ and Metal1 | 0.30 um wide, 0.30 um from the gate pads and from the S and D straps | TAP_W, TAP_GAP |
| tie ring, pSD | 0.03 um beyond the Activ | pSD.c1 |

### 2.2 Ports

The four ports are drawn as pins and labels on the layers in the table below. The subcircuit port order is D G S B, in
signoff/primitives.toml and in xschem/sw_unit_*.sym.

| port | layer (pin, text) | where | note |
|---|---|---|---|
| D | Metal2 (10/2, 10/25) | D strap, top | spans the cell from side strap to side strap |
| G | Metal1 (8/2, 8/25) | left side strap | the right side strap joins it through the two GatPoly bars only |
| S | Metal1 (8/2, 8/25) | S strap, bottom | spans the cell as the D strap does |
| B | Metal1 (8/2, 8/25) | bottom side of the tie ring | the whole ring is B, p+ in the substrate |

### 2.3 Parameters and refusals

The generator's signature is `sw_unit(nf, wf, l=0.13, tap=True, name=None)`. It accepts every value inside the limits
below and refuses the others with `arnside.tech.RuleError`, whose message gives the value and the rule or range.
`python -m arnside.build` prints that message and exits with status 2. The table lists each refusal.

| parameter | refused when | limit | message or rule |
|---|---|---|---|
| nf | not a whole number, or a bool | | "is not a whole number of fingers" |
| nf | outside the range | 1 .. 64 | "outside the generator's range 1..64" |
| wf | below the range | 0.45 um | rule M1.d, with a margin, since a drain's 0.21 um Metal1 column of 0.45 um holds 0.0945 um2 against the minimum of 0.09 um2 |
| wf | above the range | 10 um | the generator's range |
| wf | off the grid | 5 nm | layout rules section 3.1 |
| l | below the range | 0.13 um | rule Gat.a1 |
| l | above the range | 1.0 um | the generator's range |
| l | off the grid | 5 nm | layout rules section 3.1 |
| wf, l | not a finite number | | "is not a finite length in um" |
| tap | not a bool | | "is not a bool (True or False)" |
| name | not an identifier | | "is not an identifier (ASCII letters, digits and underscores, not starting with a digit)" |
| name | too long | 64 characters | the message gives the length and the limit |

The parameter tap draws the tie ring when True and leaves it out when False.

### 2.4 sw_unit_12x2: 12 x 2 um (W = 24 um)

sw_unit_12x2 is the cell of swfet_4, swfet_8 and swfet_1, and the one that bench `lone` measures. `arnside.build`
draws it as `fet.sw_unit(12, 2.0)`.

![sw_unit_12x2 layout (P2)](img/sw_unit_12x2.png)

*Picture: run P2, doc/img/sw_unit_12x2.png. In the kit's colours Activ is green, GatPoly red, Cont cyan, Metal1 blue,
Via1 lilac, Metal2 a grey hatch, pSD a beige outline and prBoundary violet.*

The bench `lone` (benches/lone.sp) measures the extracted sw_unit_12x2 alone, with its gate held through 5 kOhm and
its body through 10 kOhm, as design review M1 measured. Ron x 24 um comes from a DC operating point at Vds = 10 mV with
the gate at vdd. Coff per um comes from an AC run at 5 GHz with 1 V on D, S at AC ground and the gate at 0 V, as
Im(I_S) / omega divided by 24 um. No row judges the bench, so its figures stand in the run logs
build/lone2_C/spec/lone/C/run.log and in no values.csv. The table gives the figures of run L2 at the four corners of
section 5.2.

| figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| lone.ron_ohm_um (Ohm um) | 732.33 | 1000.5 | 595.93 | 860.43 |
| lone.coff_ff_per_um (fF/um) | 0.48682 | 0.49576 | 0.48049 | 0.48898 |

For the cell as drawn, the table below gives the L2 figures divided (Ron) or multiplied (Coff) by W = 24 um.

| | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Ron (Ohm) | 30.51 | 41.69 | 24.83 | 35.85 |
| Coff (fF) | 11.68 | 11.90 | 11.53 | 11.74 |

Run L1 measured the same cell before its tie ring moved outwards by 0.02 um on each side. The two runs differ only in
Coff, which L2 gives 0.00017 to 0.00018 fF/um lower at each corner (0.04 %). Ron agrees to the digits printed.

The same bench on the cell of commit 1d526a0, with interleaved Metal2 S and D combs, gave Coff 0.676 fF/um and Ron
710.73 Ohm um at tt (L1). The new wiring takes Coff at tt to 0.487 fF/um (L2), 28 % less, for 3.0 % more Ron, since
each drain column now has one Via1 instead of five. The old cell's figure agrees with the design review's 0.68 fF/um
for sw_unit_12x2 (M1). The new one stands below the 0.50 fF/um that the review measured on the same device wired
kit-style, with a Metal1 source drop and a Metal2 drain comb. doc/swfet.md section 6.2 compares the two wirings at
all four corners.

The lone bench measures no gate charge and no rise time. Rows ron_w, cg_w, coff_w and rise judge the extracted
swfet_4, whose straps, buses and resistors the lone cell lacks, so the figures above are not a measurement of it
(section 5.4).

### 2.5 sw_unit_3x2: 3 x 2 um (W = 6 um)

sw_unit_3x2 is a quarter of sw_unit_12x2, the size that a quartered-NF fault makes, and the cell of swfet_2_3x2.
`arnside.build` draws it as `fet.sw_unit(3, 2.0)`. With NF odd, the outer columns are S on the left and D on the right,
so the right side strap stands 0.40 um from a drain pad.

![sw_unit_3x2 layout (P2)](img/sw_unit_3x2.png)

*Picture: run P2, doc/img/sw_unit_3x2.png.*

No bench characterises the cell, since the lone bench is written for sw_unit_12x2. The per-um figures of sw_unit_12x2
are not a measurement of this cell. Its sign-off is in section 5.4.

### 2.6 sw_unit_1x2: 1 x 2 um (W = 2 um)

sw_unit_1x2 has the generator's smallest NF. `arnside.build` draws it as `fet.sw_unit(1, 2.0)`. It has one S column
and one D column, so a single Metal2 tooth feeds the D strap of 2.04 x 1.00 um.

![sw_unit_1x2 layout (P2)](img/sw_unit_1x2.png)

*Picture: run P2, doc/img/sw_unit_1x2.png.*

No bench characterises the cell. Its sign-off is in section 5.4.

---

## 3 rppd_5k: 5 kOhm rppd string

The generator `arnside.draw.rppd.rppd_string` draws the gate resistor of the switch cells, one 5 kOhm string per unit
cell. The body and NWell resistors of swfet are drawn by the same code (doc/swfet.md section 2.3). The resistor is
unsalicided p+ poly, the kit's rppd, drawn as straight segments of equal length side by side. Metal1 jumpers join the
segments alternately at top and bottom, so no resistor is bent.

### 3.1 Construction

Each segment is a PolyRes body of w x l under SalBlock, inside pSD and EXTBlock, which form the device recognition of
layout rules section 6.3. Each body has a GatPoly head at each end, and each head carries a ContBar under Metal1. Port
A is on the first segment at the bottom. Port B is on the last segment, at the bottom when nseg is even. The cell
holds no substrate tie. The schematic ties the device body to `sub!`, and the top level provides the tie.

The dimensions below come from rppd.py.

| feature | dimension |
|---|---|
| SalBlock beyond the bodies, sideways | 0.20 um |
| pSD and EXTBlock beyond the heads' ends | 0.18 um |
| GatPoly head at each end of each body | 0.43 um |
| ContBar length | w - 0.14 um, which is 0.36 um at w = 0.5 um |
| ContBar to the SalBlock edge | 0.20 um |
| segment pitch | w + 0.40 um |

The function `rppd.segment_length` takes the body length from the kit's rppd formula at typical sheet resistance and
snaps it to 5 nm. Per segment the formula is R = RZ / w + RSH l / (w + DW), with the constants below.

| constant | value |
|---|---|
| RZ | 70e-6 Ohm m |
| RSH | 260 Ohm/sq |
| DW | 6 nm |

rppd_5k is `rppd_string(5000.0)`, drawn with the values below.

| feature | value |
|---|---|
| segments | 2, each 0.5 x 4.595 um |
| segment pitch | 0.9 um |
| ports A and B | Metal1 pads of 0.46 x 0.30 um at the bottom, 0.44 um apart |
| jumper | at the top |

At 260 Ohm/sq the formula gives 5002 Ohm for this string (`2 * rppd.segment_ohm(0.5, 4.595)`, computed from the
generator code, no run).

![rppd_5k layout (P1)](img/rppd_5k.png)

*Picture: run P1, doc/img/rppd_5k.png. PolyRes and GatPoly are red, ContBar cyan, Metal1 blue, SalBlock and prBoundary
violet.*

### 3.2 Ports

The two ports are drawn as in the table below. The subcircuit port order is A B. The string is symmetric, so A and B
may be swapped.

| port | layer (pin, text) | where |
|---|---|---|
| A | Metal1 (8/2, 8/25) | bottom head, segment 1 |
| B | Metal1 (8/2, 8/25) | bottom head, segment 2 |

### 3.3 Parameters and refusals

The generator's signature is `rppd_string(r, w=0.5, nseg=2, name=None)`. It refuses a value outside the limits below
with `arnside.tech.RuleError`. The table lists each refusal.

| parameter | refused when | limit | message or rule |
|---|---|---|---|
| r | not finite, not above 0 Ohm, or a bool | | "is not a positive resistance in Ohm" |
| r | r / nseg is at most the contact ends alone | RZ / w | the string would have no body length |
| w | below the range | 0.50 um | rule Rppd.a |
| w | above the range | 10 um | the generator's range |
| w | off the grid | 5 nm | layout rules section 3.1 |
| w | not a finite number | | "is not a finite length in um" |
| nseg | not a whole number | | "is not a whole number of segments" |
| nseg | outside the range | 1 .. 64 | "outside the generator's range 1..64" |
| name | not an identifier, or too long | as for sw_unit | as for sw_unit |
| l (derived) | below the range | 0.50 um | rule Rppd.e, the minimum SalBlock length |
| l (derived) | above the range | 50 um | the generator's range |

The generator checks nseg before it computes l.

### 3.4 Figures

The bench `res` (benches/res.sp) applies 1 V across A and B at DC and reports R = 1 V / I. The table gives the figures
of run S1 on the extracted rppd_5k at the four corners, from its spec/values.csv. The worst corner is in bold.

| row | figure | limit | tt | ss_hot | ff_cold | ss_cold | worst | status |
|---|---|---|---|---|---|---|---|---|
| rppd_5k | res.r_ohm | 4000 .. 6000 Ohm | 4946.9 | 5455.7 | **4457.7** | 5382.1 | 4457.7 at ff_cold | met |

The corners act on the string only through temperature and the kit's res wcs and bcs sheet resistance (S1 note). Over
the corners the S1 figures spread from -10.9 % to +9.1 % of 5 kOhm.

---

## 4 cmim_200f: MIM capacitor

The generator `arnside.draw.cmim.cmim` draws the kit's cap_cmim, a metal-insulator-metal capacitor between Metal5 and
TopMetal1, for the coupling capacitors of the SPDT. cmim_200f is its 200 fF size. The top plate is port T and the
bottom plate is port B, and the subcircuit names the top plate first, as the kit's symbol and signoff's LVS do.

### 4.1 Construction

The MIM rectangle of w x l sets the capacitor. It lies on a Metal5 plate, the bottom plate, which reaches 0.60 um
beyond it on every side. TopMetal1, the top plate, covers the MIM, and an array of Vmim cuts joins the two. Inside a
MIM, Vmim takes the place of TopVia1 (layout rules section 6.11), so the TopVia1 rules size the cuts. Where a side of
the MIM is shorter than 1.64 um, TopMetal1 grows beyond the MIM on that side until it is 1.64 um wide, by at most
0.25 um, so that it still lies over the Metal5 plate. The cell holds no substrate tie.

The dimensions below come from cmim.py, where each is built from a rule in arnside/tech.py.

| feature | dimension | rule |
|---|---|---|
| Metal5 beyond the MIM | 0.60 um on every side | MIM.c |
| TopMetal1 | the MIM, widened where needed to 1.64 um | TM1.a |
| Vmim cuts | 0.42 um square, 0.42 um apart | TV1.a, TV1.b |
| MIM beyond the Vmim cuts | at least 0.36 um | MIM.d |
| TopMetal1 beyond the Vmim cuts | at least 0.42 um | TV1.d |

The array is centred on the MIM and rounded down to the 5 nm grid.

Given c, the generator draws a square. The function `cmim.square_side` solves the kit's model for the side, and of the
two grid sides around the solution it takes the one whose C lies nearer c. The model gives C = CAREA w l + CPERIM
2 (w + l), with w and l in um and the constants below.

| constant | value | source in the kit |
|---|---|---|
| CAREA | 1.5 fF/um2 | cap_carea of section cap_typ in cornerCAP.lib, which cap_bcs takes 0.9 times and cap_wcs 1.1 times |
| CPERIM | 0.04 fF/um | CJSW of the model cmim_core in capacitors_mod.lib, the same at every corner |

cmim_200f is `cmim(c=200.0)`, drawn with the values below. Its C comes from `cmim.capacitance(11.495, 11.495)`,
computed from the generator code with no run. A side of 11.490 um would give 199.87 fF.

| feature | value |
|---|---|
| MIM | 11.495 x 11.495 um |
| C at typical cap_carea | 200.04 fF, of which the perimeter gives 1.84 fF |
| Vmim cuts | 13 x 13, the outer ones 0.495 um inside the MIM |
| drawn size | 12.695 x 12.695 um |

![cmim_200f layout (P3)](img/cmim_200f.png)

*Picture: run P3, doc/img/cmim_200f.png. The hatched yellow frame is Metal5, the green square is TopMetal1 over the
MIM, the outlined squares are Vmim cuts and the violet outline is prBoundary.*

### 4.2 Ports

The two ports are drawn as in the table below. The subcircuit port order is T B.

| port | layer (pin, text) | where |
|---|---|---|
| T | TopMetal1 (126/2, 126/25) | the whole top plate, labelled at its centre |
| B | Metal5 (67/2, 67/25) | the Metal5 strip below the MIM, 0.60 um high, labelled at its centre |

B is labelled outside the MIM, because Magic reads Metal5 under a MIM as its capacitor layer mimcap, which Vmim
joins to the top plate. The netlist line is `XC1 T B cap_cmim w=11.495e-6 l=11.495e-6 m=1`, in the format of the
kit's sg13g2_pr/cap_cmim.sym.

### 4.3 Parameters and refusals

The generator's signature is `cmim(c=None, w=None, l=None, name=None)`. It takes either c in fF, which gives a square,
or w and l in um, which give that rectangle with w along x. It refuses a value outside the limits below with
`arnside.tech.RuleError`, whose message gives the value and the rule. The table lists each refusal.

| parameter | refused when | limit | message or rule |
|---|---|---|---|
| c, w, l | c is given with w or l | | "is given with w or l" |
| c, w, l | none is given | | "neither c nor w and l is given" |
| w, l | one is given without the other | | "is given without" |
| c | not finite, not above 0 fF, or a bool | | "is not a positive capacitance in fF" |
| c | its square breaks a limit below | | the message gives c, the square and the rule |
| w, l | below the range | 1.14 um | rule MIM.a |
| w, l | above the range | 1000 um | the kit's cmim PCell range, cmim_maxLW |
| w, l | off the grid | 5 nm | layout rules section 3.1 |
| w, l | not a finite number | | "is not a finite length in um" |
| w x l | below the range | 1.30 um2 | rule MIM.f |
| w x l | above the range | 5625 um2 | rule MIM.g |
| name | not an identifier, or too long | as for sw_unit | as for sw_unit |

A square of 1.14 um has 1.2996 um2, below rule MIM.f, so the smallest square is 1.145 um and the smallest c is
2.15 fF. The largest square is 75 um, which gives 8449.5 fF. The size route takes the same keys, as in
`python -m arnside.build cmim c=200` or `python -m arnside.build cmim w=10 l=20.5`, and names the cells cmim_200f and
cmim_10x20p5.

### 4.4 Figures

The bench `cmim` (benches/cmim.sp) applies 1 V AC at T with B at AC ground, and reports C = Im(I_B) / omega at 1 GHz.
The plates' capacitance to the substrate therefore stays out of the figure. The table gives the figures of run C1 on
the extracted cmim_200f at the four corners of section 5.2, from each corner's run.log.

| figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| cmim.c_ff (fF) | 200.955 | 220.822 | 181.093 | 220.724 |

The extracted netlist holds the kit's device at the drawn size and 0.913 fF of wiring between T and B, so the tt
figure lies that much above the model's C of section 4.1. The kit's cap corners scale only the area term, and the
model's TC1 and TC2 add 0.02 % at 85 C. At the two ss corners the figure lies 0.8 and 0.7 fF above 220 fF. The model alone gives cmim_200f 219.86 fF at cap_wcs and 27 C, so a row of 200 fF within 10 % leaves
0.14 fF for the wiring between the plates and for temperature. No row judges the bench, and the row cmim_c of 180 to
220 fF was not added to signoff/primitives.toml.

---

## 5 Sign-off

### 5.1 Runs

Every figure in this sheet names one of the runs below. A figure computed from the generator code names the
function instead. Runs S1, P1 and H1 were made before the rewiring of issue 10, and this sheet keeps their record only
where it still holds.

| run | what | made | files |
|---|---|---|---|
| **S1** | `signoff run signoff/primitives.toml` (signoff 1.6c), after `make views`, the run before this change | 2026-12-23 03:18 UTC, commit e60353e plus a changed working tree (below) | build/signoff/primitives, since overwritten by S2 |
| **P1** | `python3 -m arnside.picture` on build/gds/*.gds (what `make pictures` runs), on the GDS that S1 read | 2026-12-23 03:18 UTC | doc/img/rppd_5k.png |
| **S2** | `signoff run signoff/primitives.toml` after `make views`, with the rows on swfet_4, as doc/swfet.md section 8 records | report.json written 2026-12-23 07:10 UTC | build/signoff/primitives/report.json, spec/values.csv |
| **L1** | `signoff sim signoff/primitives.toml lone --corner C` at the four corners, on the rewired cell before its tie ring moved and on the cell of 1d526a0, as doc/swfet.md section 8 records | before the tie ring moved | doc/swfet.md section 6.2 |
| **L2** | `make gds netlists`, then `signoff sim signoff/primitives.toml lone --corner C --out build/lone2_C -j 1` for each corner | 2026-12-23 07:32 UTC, commit 9b16b85 plus the working tree with the tie ring 0.02 um further out | build/lone2_C/spec/lone/C/run.log, on build/gds/sw_unit_12x2.gds of sha256 ecfa125f |
| **P2** | `python3 -m arnside.picture` as `make pictures` runs it, on the GDS that L2 read | 2026-12-23 07:23 UTC | doc/img/sw_unit_12x2.png, sw_unit_3x2.png, sw_unit_1x2.png |
| **C1** | `make build/gds/cmim_200f.gds build/netlist/cmim_200f.spice`, then `signoff sim signoff/primitives.toml cmim --corner C --out build/cmim_C -j 1` for each corner | 2026-12-23 09:56 UTC, commit 164f26d plus the working tree of issue 12 | build/cmim_C/spec/cmim/C/run.log, on build/gds/cmim_200f.gds of sha256 01485829 |
| **S3** | `signoff run signoff/primitives.toml --only drc,lvs,pex -v` on the GDS that C1 read | 2026-12-23 09:57 UTC | build/signoff/primitives/report.json, until a later run empties it |
| **P3** | `python3 -m arnside.picture` as `make pictures` runs it, on the GDS that C1 read | 2026-12-23 09:57 UTC | doc/img/cmim_200f.png |
| **H2** | `arnside.handcheck.cmim_vs_area`, the check cmim_vs_area of `python -m arnside.handcheck`, on the GDS that C1 read | 2026-12-23 09:57 UTC | build/cmim_runs/H2/signoff |

The working tree of S1 differed from e60353e in arnside/tech.py and arnside/draw/rppd.py by parameter checks only,
with no shape changes. The PNG files say in their own text chunks that arnside.picture made them, and from which GDS.
P1 wrote rppd_5k.png before the documents moved from the folder docs to doc, and it was moved to doc/img unchanged.
`make gds` rebuilt no file before L2, so P2 drew the GDS files that L2 read.
S3 ended in `SIGNOFF PARTIAL`, since `--only` leaves the other checks out.

### 5.2 Corners

The corners are those of signoff/primitives.toml, listed below.

| corner | process | vdd | temp | res, cap |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |
| ss_cold | ss | 1.08 V | -40 C | wcs |

### 5.3 Extraction

Magic extracts each cell of this sheet from the GDS, as the pex step of signoff and `signoff sim` run it, with the
parasitics in the table below. The switch FETs hold an isolated well and are extracted with klayout-pex instead, as
doc/swfet.md section 5 describes.

| cell | parasitics | what is extracted |
|---|---|---|
| sw_unit_12x2, sw_unit_3x2, sw_unit_1x2 | `rc` | devices, wiring C and wiring R |
| rppd_5k | `c` | devices and wiring C only, since Magic's resistance extraction can fail on cells without MOS |
| cmim_200f | `c` | the device and wiring C only, for the same reason |

Magic's IHP extraction has no well junction capacitance. No cell on this sheet holds a well. The bench figures in
sections 2.4, 3.4 and 4.4 are simulated on the extracted netlists, not on the schematic.

### 5.4 Rows and results

Issue 10 moved rows ron_w and cg_w from the lone sw_unit_12x2 to the extracted swfet_4, where rows coff_w and rise
join them on bench `unit`. Their limits and the S2 figures are in doc/swfet.md section 6.1. No row judges a sw_unit
cell now, and S2 lists all three among the cells that no bench measured. Row rppd_5k stays with its cell (section
3.4).

S2 passed drc, lvs and pex on the three sw_unit cells and on rppd_5k. It read the sw_unit cells before their tie ring
moved outwards by 0.02 um on each side, each 0.04 um narrower than section 1 gives. No sign-off run has read the
sw_unit cells as drawn now, so this sheet gives no signed-off area or wiring capacitance for them.

S1, the run before this change, ended in `SIGNOFF OPEN`. It passed drc, lvs and pex on the four cells as they were
drawn then, with the Metal2 S and D combs, and it met rows rppd_5k, ron_w and cg_w at all four corners, the last two
on the lone sw_unit_12x2. Mismatch was not simulated (S1 note). The rppd_5k cell has not changed since, and S2 reports
the same area and wiring C. The table gives them from S1. The area is the figure `rppd_5k.area_um2` in report.json and
the wiring C is `rppd_5k.wiring_fF`, Magic's wiring capacitance of the whole cell.

| cell | area (S1) | wiring C (S1) | wiring R (S1) |
|---|---|---|---|
| rppd_5k | 10.467 um2 | 1.659 fF | not extracted |

S3 passed drc, lvs and pex on cmim_200f, and its LVS matched one device and both ports. The table gives its area and
wiring C from S3. Beside the wiring between T and B of section 4.4, the wiring C holds each plate's capacitance to the
substrate, which the cmim bench leaves out.

| cell | area (S3) | wiring C (S3) | wiring R (S3) |
|---|---|---|---|
| cmim_200f | 161.16 um2 | 5.106 fF | not extracted |

---

## 6 Second calculations

`build/venv/bin/python -m arnside.handcheck` compares the figure that a signoff bench reports with a second
calculation, and pytest runs the same checks in tests/test_handcheck.py. Each tolerance is tight enough to catch a
factor of 2.

The Ron check of sw_unit_12x2 now takes its figure from the lone bench (section 2.4) on the extracted cell, and
compares it with the project's own deck on the schematic netlist. Run H1 made its record on the old cell and the old
unit bench, so this sheet gives no Ron figure of it.

The rppd check is unchanged, and so is rppd_5k. Run H1 ran the checks on 2026-12-23, on the same GDS as S1. The table
gives its rppd result.

| check | first calculation | second calculation | bench figure | reference | error | tolerance |
|---|---|---|---|---|---|---|
| R of rppd_5k, tt | the res bench (`signoff sim`, extracted netlist) | squares x the kit's sheet resistance plus contact ends, 2 x (70e-6/w + 260 l/(w + 6 nm)) from the drawn PolyRes | 4946.9 Ohm | 5002.13 Ohm | -1.10 % | 5 % |

The rppd error comes from the kit's model, which widens the body twice, by w + 6 nm in the subcircuit and by xw = 6 nm
in r3_cmc. The simulated R therefore sits below the symbol's formula, and the generator targets the formula.

The C check of cmim_200f compares the cmim bench at tt with the drawn MIM, its area times the kit's cap_carea of
section cap_typ plus its perimeter times CJSW of the model cmim_core. It reads both constants from the kit's model
files, not from cmim.py. The table gives the result of run H2.

| check | first calculation | second calculation | bench figure | reference | error | tolerance |
|---|---|---|---|---|---|---|
| C of cmim_200f, tt | the cmim bench (`signoff sim`, extracted netlist) | 1.5 fF/um2 x w l + 0.04 fF/um x 2 (w + l) from the drawn MIM | 200.96 fF | 200.04 fF | +0.46 % | 10 % |

The error is the wiring between T and B that Magic extracts beside the device (section 4.4).

The checks of the switch FET are described in doc/swfet.md, in its section on hand checks.

---

## 7 The other primitives

Every primitive of the architecture is built. The switch FETs and their isolated p-well, with gate, body and NWell
resistors, have their own datasheet, doc/swfet.md, which also gives the guard-ring check, the two layout faults and
the characterisation over sizes and corner crossings. The MIM capacitor has section 4 of this sheet. The ESD string
esd_ant and its test structure esd_test are extracted with klayout-pex (kpex) and characterised over sizes, and
doc/esd.md is their datasheet. The spiral inductors ind_0n8 and ind_1n, octagonal TopMetal2 spirals with a TopMetal1
underpass, are extracted with kpex as the kit deck's inductor device, with a lumped model that the project computes
from each drawn spiral, and doc/ind.md is their datasheet. The row ind_r_0n8, the series R of ind_0n8, is missed and
stands on signoff/pending.
