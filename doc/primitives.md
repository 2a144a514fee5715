# arnside-pole primitives: datasheet

This datasheet describes the cells of the library built so far, for an RF designer who places them on an ihp-sg13g2
layout. No release has been cut yet, and milestone 1 is open.

## 1 Cells

The library holds three sizes of the switch unit cell and one rppd resistor string. The table below gives each cell's
device, its ports in subcircuit order and its drawn size.

| cell | device | W or R | ports (subckt order) | drawn size |
|---|---|---|---|---|
| sw_unit_12x2 | sg13_lv_nmos, 12 x 2 um, L 0.13 um | W 24 um | D G S B | 8.580 x 5.260 um |
| sw_unit_3x2 | sg13_lv_nmos, 3 x 2 um, L 0.13 um | W 6 um | D G S B | 3.990 x 5.260 um |
| sw_unit_1x2 | sg13_lv_nmos, 1 x 2 um, L 0.13 um | W 2 um | D G S B | 2.970 x 5.260 um |
| rppd_5k | rppd, 2 segments 0.5 x 4.595 um | 5 kOhm nominal | A B | 1.800 x 5.815 um |

The drawn size is the cell's bounding box, which equals its prBoundary, read from the GDS that run S1 read (section
4.1). The product of its sides equals the S1 area in section 4.4.

---

## 2 sw_unit: switch unit cell

The generator `arnside.draw.fet.sw_unit` draws a multi-finger sg13_lv_nmos for the series and shunt arms of the
switch. A p+ substrate tie ring closes the cell, so that it stands alone. The planned `swfet` matrix will draw its own
body ring (`tap=False`).

### 2.1 Construction

The NF gate fingers of width WF share their diffusions, so that NF fingers make NF + 1 diffusion columns. Even columns
are sources and odd columns are drains. Each column carries a Cont column under a Metal1 column, and a Via1 column up
to a Metal2 tooth. Source teeth run down to the S bar and drain teeth run up to the D bar, so that the two nets form a
pair of Metal2 combs. With NF even both outer columns are sources, and sw_unit_12x2 has 7 source and 6 drain columns.

The gate fingers end on a GatPoly bar above and below the Activ, with one Cont per finger on each bar. Metal1 straps
over both bars and two Metal1 side bars close a Metal1 gate ring, so the gate is contacted at both ends. The body is a
p+ tie ring with Cont along all four sides. The prBoundary is the cell's bounding box, at the outer pSD edge.

The dimensions below come from fet.py, where each is built from rules in arnside/tech.py.

| feature | dimension | rule |
|---|---|---|
| end diffusion (Activ) | 0.34 um | Cnt.c + Cnt.a + Cnt.f |
| shared diffusion (Activ) | 0.38 um | Cnt.a + 2 Cnt.f |
| gate pitch | 0.51 um at L = 0.13 um | |
| Activ length | 0.68 + NF L + (NF - 1) 0.38 um, which is 6.42 um for 12 fingers | |
| Cont cuts of an S/D column | 0.16 um, spaced 0.18 um, 6 of them at WF = 2 um | |
| Metal1 S/D column | 0.21 um wide | |
| Via1 cuts of an S/D column | 0.19 um, spaced 0.22 um, 5 of them at WF = 2 um | |
| Metal2 tooth | 0.23 um wide | |
| S and D bars (Metal2) | 0.50 um high, 0.50 um from the other net's teeth | |
| GatPoly bars | 0.30 um high, 0.18 um beyond the Activ above and below | Gat.c |
| Metal1 gate straps and side bars | 0.26 um wide | |
| tie ring, Activ and Metal1 | 0.30 um wide, 0.30 um from everything inside | |
| tie ring, pSD | 0.03 um beyond the Activ | |

### 2.2 Ports

The four ports are drawn as pins and labels on the layers in the table below. The subcircuit port order is D G S B, in
signoff/primitives.toml and in xschem/sw_unit_*.sym.

| port | layer (pin, text) | where | note |
|---|---|---|---|
| D | Metal2 (10/2, 10/25) | D bar, top | spans the drain teeth only |
| G | Metal1 (8/2, 8/25) | top gate strap | both straps belong to the Metal1 gate ring, so both are G |
| S | Metal2 (10/2, 10/25) | S bar, bottom | spans all teeth |
| B | Metal1 (8/2, 8/25) | bottom side of the tie ring | the whole ring is B, p+ in the substrate |

### 2.3 Parameters and refusals

The generator's signature is `sw_unit(nf, wf, l=0.13, tap=True, name=None)`. It accepts every value inside the limits
below and refuses the others with `arnside.tech.RuleError`, whose message gives the value and the rule or range.
`python -m arnside.build` prints that message and exits with status 2. The table lists each refusal.

| parameter | refused when | limit | message or rule |
|---|---|---|---|
| nf | not a whole number, or a bool | | "is not a whole number of fingers" |
| nf | outside the range | 1 .. 64 | "outside the generator's range 1..64" |
| wf | below the range | 0.45 um | rule M1.d, since its 0.21 um Metal1 column would fall below the minimum Metal1 area of 0.09 um2 |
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

sw_unit_12x2 is the characterised cell. `arnside.build` draws it as `fet.sw_unit(12, 2.0)`.

![sw_unit_12x2 layout (P1)](img/sw_unit_12x2.png)

*Picture: run P1, doc/img/sw_unit_12x2.png. In the kit's colours Activ is green, GatPoly red, Cont cyan, Metal1 blue,
Via1 lilac, Metal2 a grey hatch, pSD a beige outline and prBoundary violet.*

The bench `unit` (benches/unit.sp) measures two rows on the extracted sw_unit_12x2. Row ron_w is Ron x 24 um from a DC
run at Vds = 10 mV, with the gate at vdd and S and B at 0 V. Row cg_w is the gate charge Qg over a 0 -> vdd ramp of
1 ns, with S, D and B at 0 V, divided by vdd and by 24 um. The table gives the figures of run S1 at the four corners
of section 4.2, from build/signoff/primitives/spec/values.csv. The worst corner is in bold.

| row | figure | limit | tt | ss_hot | ff_cold | ss_cold | worst | status |
|---|---|---|---|---|---|---|---|---|
| ron_w | unit.ron_ohm_um | <= 1100 Ohm um | 710.73 | **978.96** | 574.24 | 839.01 | 978.96 at ss_hot | met |
| cg_w | unit.cg_ff_per_um | <= 2.1 fF/um | 1.5311 | 1.4606 | **1.6085** | 1.4672 | 1.6085 at ff_cold | met |

For the cell as drawn, the table below gives the S1 figures divided (Ron) or multiplied (Cg) by W = 24 um.

| | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Ron (Ohm) | 29.61 | 40.79 | 23.93 | 34.96 |
| Cg (fF) | 36.75 | 35.06 | 38.60 | 35.21 |

Coff and the rise time are not measured yet. The `unit` bench moves to an extracted swfet_4 in issue 10, and the row
`rise` stays on signoff/pending until then. The per-um figures above are of this lone cell. The plan characterises on
a 4-cell swfet because its interleaved straps add Coff that a lone cell misses.

### 2.5 sw_unit_3x2: 3 x 2 um (W = 6 um)

sw_unit_3x2 is a quarter of sw_unit_12x2, the size that a quartered-NF fault makes. `arnside.build` draws it as
`fet.sw_unit(3, 2.0)`. With NF odd, the outer columns are S on the left and D on the right.

![sw_unit_3x2 layout (P1)](img/sw_unit_3x2.png)

*Picture: run P1, doc/img/sw_unit_3x2.png.*

The cell passed drc, lvs and pex in S1, and its area and wiring C are in section 4.4. No bench characterises it, as
the S1 note "cells that no bench measured" records. The per-um figures of sw_unit_12x2 are not a measurement of this
cell.

### 2.6 sw_unit_1x2: 1 x 2 um (W = 2 um)

sw_unit_1x2 has the generator's smallest NF. `arnside.build` draws it as `fet.sw_unit(1, 2.0)`. It has one S column
and one D column, so the D bar (port D) is only one tooth wide, 0.23 x 0.50 um.

![sw_unit_1x2 layout (P1)](img/sw_unit_1x2.png)

*Picture: run P1, doc/img/sw_unit_1x2.png.*

The cell passed drc, lvs and pex in S1, and its area and wiring C are in section 4.4. No bench characterises it.

---

## 3 rppd_5k: 5 kOhm rppd string

The generator `arnside.draw.rppd.rppd_string` draws the gate resistor of the switch cells, one 5 kOhm string per unit
cell. The body and NWell tie resistors to come will use it too. The resistor is unsalicided p+ poly, the kit's rppd,
drawn as straight segments of equal length side by side. Metal1 jumpers join the segments alternately at top and
bottom, so no resistor is bent.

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
of run S1 on the extracted rppd_5k at the four corners, from build/signoff/primitives/spec/values.csv. The worst
corner is in bold.

| row | figure | limit | tt | ss_hot | ff_cold | ss_cold | worst | status |
|---|---|---|---|---|---|---|---|---|
| rppd_5k | res.r_ohm | 4000 .. 6000 Ohm | 4946.9 | 5455.7 | **4457.7** | 5382.1 | 4457.7 at ff_cold | met |

The corners act on the string only through temperature and the kit's res wcs and bcs sheet resistance (S1 note). Over
the corners the S1 figures spread from -10.9 % to +9.1 % of 5 kOhm.

---

## 4 Sign-off

### 4.1 Runs

Every figure in this sheet names one of the runs below. A figure computed from the generator code names the
function instead.

| run | what | made | files |
|---|---|---|---|
| **S1** | `signoff run signoff/primitives.toml` (signoff 1.6c), after `make views` | 2026-12-23 03:18 UTC, commit e60353e plus a changed working tree (below) | build/signoff/primitives/report.json, spec/values.csv, spec/table.md |
| **P1** | `python3 -m arnside.picture` on build/gds/*.gds (what `make pictures` runs), on the GDS that S1 read | 2026-12-23 03:18 UTC | doc/img/*.png |

The working tree of S1 differed from e60353e in arnside/tech.py and arnside/draw/rppd.py by parameter checks only,
with no shape changes. report.json lists the GDS files that S1 read by sha256 under `inputs`.

The PNG files say in their own text chunks that arnside.picture made them, and from which GDS. The GDS files that P1
drew are the ones S1 read, with the sha256 listed under `inputs` in report.json. P1 wrote the pictures before the
documents moved from the folder docs to doc. They were moved to doc/img unchanged, and their bytes did not change.
`make pictures` now writes doc/img.

### 4.2 Corners

The corners are those of signoff/primitives.toml, listed below.

| corner | process | vdd | temp | res, cap |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |
| ss_cold | ss | 1.08 V | -40 C | wcs |

### 4.3 Extraction

Magic extracts each cell from the GDS, as the pex step of signoff runs it, with the parasitics in the table below.

| cell | parasitics | what is extracted |
|---|---|---|
| sw_unit_12x2, sw_unit_3x2, sw_unit_1x2 | `rc` | devices, wiring C and wiring R |
| rppd_5k | `c` | devices and wiring C only, since Magic's resistance extraction can fail on cells without MOS |

Magic's IHP extraction has no well junction capacitance. No cell on this sheet holds a well. The bench figures in
sections 2.4 and 3.4 are simulated on the extracted netlists (values.csv column `netlist` = `layout`), not on the
schematic.

### 4.4 Results of S1

S1 ended in `SIGNOFF OPEN`. The only open items were the plan's unbuilt cells (swfet_4, swfet_8, cmim_200f, esd_ant
and ind_1n), the rows rise and esd_onset, and two faults, all listed in signoff/pending. For the four cells of this
sheet, S1 passed drc on 4 of 4 with "no violation", lvs with devices, ports and port order matching in each cell, pex
on 4 of 4, and the spec rows rppd_5k, ron_w and cg_w at all four corners. Mismatch was not simulated (S1 note).

The table gives each cell's area and wiring parasitics from S1. The area is the S1 figure `CELL.area_um2` in
report.json. The wiring C is the S1 figure `CELL.wiring_fF`, Magic's wiring capacitance of the whole cell. The count
of wiring resistors comes from the pex items of S1.

| cell | area (S1) | wiring C (S1) | wiring R (S1) |
|---|---|---|---|
| sw_unit_12x2 | 45.131 um2 | 14.468 fF | 47 resistors |
| sw_unit_3x2 | 20.987 um2 | 5.167 fF | 11 resistors |
| sw_unit_1x2 | 15.622 um2 | 3.076 fF | 4 resistors |
| rppd_5k | 10.467 um2 | 1.659 fF | not extracted |

---

## 5 Second calculations (run H1)

Run H1 ran `build/venv/bin/python -m arnside.handcheck` on 2026-12-23, on the same GDS as S1. pytest runs the same
checks in tests/test_handcheck.py. Each check compares the figure that a signoff bench reports, from the deck that the
row judges, with a second calculation. Each tolerance is tight enough to catch a factor of 2. The table gives the
results.

| check | first calculation | second calculation | bench figure | reference | error | tolerance |
|---|---|---|---|---|---|---|
| Ron*W of sw_unit_12x2, tt | the unit bench (`signoff sim`, Magic-extracted netlist) | the project's own deck on the schematic netlist (pre-layout, W from the generator) | 710.73 Ohm um | 665.74 Ohm um | +6.76 % | 15 % |
| R of rppd_5k, tt | the res bench (`signoff sim`, extracted netlist) | squares x the kit's sheet resistance plus contact ends, 2 x (70e-6/w + 260 l/(w + 6 nm)) from the drawn PolyRes | 4946.9 Ohm | 5002.13 Ohm | -1.10 % | 5 % |

The Ron error is the wiring R that the extracted cell adds over the bare device, in the S/D Metal1-Metal2 combs and
the bars. The rppd error comes from the kit's model, which widens the body twice, by w + 6 nm in the subcircuit and by
xw = 6 nm in r3_cmc. The simulated R therefore sits below the symbol's formula, and the generator targets the formula.

---

## 6 Not built yet

The primitives of the plan that are not built yet are listed below with the open issue that builds each. Their items
stand on signoff/pending.

| primitive | what | issue | state |
|---|---|---|---|
| swfet (swfet_4, swfet_8) | N unit cells as a matrix, interleaved S/D straps on Metal1-Metal3, a 5 kOhm rppd per cell | 10 | There is no matrix generator, schematic or layout. The `unit` bench moves to swfet_4 and prints rise_ps. |
| isolated p-well | nBuLay, NWell ring, p+ body ring and n+ ring per FET, the kit's isolbox, with body and NWell resistors | 10, 11 | It is not built. The body-resistor-short and guard-ring-break faults and `make check-rings` wait on it (issue 11). |
| cmim (cmim_200f) | cap_cmim coupling capacitor, top plate first | 12 | There is no generator, schematic or layout. |
| esd (esd_ant) | two anti-parallel stacks of n+/p-well diodes at ANT, each in its own isolated well | 12 | There is no generator, layout or esd bench (row esd_onset). |
| ind (ind_1n) | octagonal TopMetal2 spiral with a TopMetal1 underpass, lumped model computed in code | none filed yet | There is no generator, schematic, kpex extraction or model. |

Cells that hold an isolated well or the inductor will be extracted with klayout-pex (kpex), not Magic.
