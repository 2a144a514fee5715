# arnside-pole primitives: datasheet

First datasheet of the library: the cells built so far, for an RF designer placing them on an ihp-sg13g2 layout.
Release: none yet (milestone 1 is open).

## Runs behind the figures

Every figure below names one of these runs. Figures computed from the generator code name the function instead.

| run | what | made | files |
|---|---|---|---|
| **S1** | `signoff run signoff/primitives.toml` (signoff 1.6c), after `make views` | 2026-12-23 03:18 UTC, commit e60353e + working tree (see below) | build/signoff/primitives/report.json, spec/values.csv, spec/table.md |
| **P1** | `python3 -m arnside.picture docs/img build/gds/*.gds` (what `make pictures` runs) on the GDS that S1 read | 2026-12-23 03:18 UTC | docs/img/*.png |

S1's working tree differed from e60353e in arnside/tech.py and arnside/draw/rppd.py by parameter checks only (no
shape changes); the GDS S1 read are listed by sha256 under `inputs` in report.json.

S1 verdict: `SIGNOFF OPEN`. Open are only the plan's unbuilt cells, rows and faults listed in signoff/pending
(swfet_4, swfet_8, cmim_200f, esd_ant, ind_1n, rows rise and esd_onset, two faults). For the four cells of this
sheet S1 passed drc (4 of 4, "no violation"), lvs (each: devices, ports and port order match), pex (4 of 4) and
the spec rows rppd_5k, ron_w and cg_w at all four corners. Mismatch was not simulated (S1 note).

The PNGs say in their own text chunks that arnside.picture made them, from which GDS. The GDS files P1 drew are the
ones S1 read (sha256 as under `inputs` in report.json).

## Corners (signoff/primitives.toml)

| corner | process | vdd | temp | res, cap |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |
| ss_cold | ss | 1.08 V | -40 C | wcs |

## Extraction

Magic, from the GDS, as signoff's pex step runs it:

| cell | parasitics | what is extracted |
|---|---|---|
| sw_unit_12x2, sw_unit_3x2, sw_unit_1x2 | `rc` | devices, wiring C and wiring R |
| rppd_5k | `c` | devices and wiring C only (Magic's resistance extraction can fail on cells without MOS) |

Magic's IHP extraction has no well junction capacitance; no cell on this sheet holds a well. The bench figures
below are simulated on the extracted netlists (values.csv column `netlist` = `layout`), not on the schematic.

## Summary

| cell | device | W or R | ports (subckt order) | drawn size | area (S1) | wiring C (S1) |
|---|---|---|---|---|---|---|
| sw_unit_12x2 | sg13_lv_nmos, 12 x 2 um, L 0.13 um | W 24 um | D G S B | 8.580 x 5.260 um | 45.131 um2 | 14.468 fF, 47 wiring R |
| sw_unit_3x2 | sg13_lv_nmos, 3 x 2 um, L 0.13 um | W 6 um | D G S B | 3.990 x 5.260 um | 20.987 um2 | 5.167 fF, 11 wiring R |
| sw_unit_1x2 | sg13_lv_nmos, 1 x 2 um, L 0.13 um | W 2 um | D G S B | 2.970 x 5.260 um | 15.622 um2 | 3.076 fF, 4 wiring R |
| rppd_5k | rppd, 2 segments 0.5 x 4.595 um | 5 kOhm nominal | A B | 1.800 x 5.815 um | 10.467 um2 | 1.659 fF, R not extracted |

Area: S1 figure `CELL.area_um2` (report.json). Drawn size: the cell's bounding box (= prBoundary), read from the
GDS of S1; its product equals the S1 area. Wiring C: S1 figure `CELL.wiring_fF`, Magic's wiring capacitance of the
whole cell; the count of wiring resistors is from S1's pex items.

---

## sw_unit: switch unit cell (generator `arnside.draw.fet.sw_unit`)

A multi-finger sg13_lv_nmos for the series and shunt arms of the switch. NF gate fingers of WF, sources and drains
S D S D ... shared; gate contacted at both ends; a p+ substrate tie ring (the body, B) closes the cell so it stands
alone. The planned `swfet` matrix will draw its own body ring (`tap=False`).

Construction (numbers from fet.py, each built from rules in arnside/tech.py):

- Activ: end diffusion 0.34 um (Cnt.c + Cnt.a + Cnt.f), shared diffusion 0.38 um (Cnt.a + 2 Cnt.f); gate pitch
  0.51 um at L = 0.13 um. Activ length = 0.68 + NF L + (NF - 1) 0.38 um (12 fingers: 6.42 um).
- S/D: NF + 1 diffusion columns, each a Cont column (0.16 um cuts, 0.18 um space; 6 at WF = 2 um) under a
  0.21 um Metal1 column, and a Via1 column (0.19 um, 0.22 um space; 5 at WF = 2 um) up to a 0.23 um Metal2 tooth.
  Even columns are sources (teeth down to the S bar), odd ones drains (teeth up to the D bar): a Metal2 comb pair.
  Bars 0.50 um high, 0.50 um from the other net's teeth. With NF even both outer columns are S (12x2: 7 S, 6 D).
- Gate: GatPoly bars 0.30 um high, 0.18 um beyond the Activ (Gat.c) above and below, one Cont per finger on each.
  Metal1 straps (0.26 um) over both bars and two side bars (0.26 um) close a Metal1 gate ring.
- Body: p+ tie ring, Activ and Metal1 0.30 um wide, 0.30 um from everything inside, pSD 0.03 um beyond the Activ,
  Cont along all four sides. prBoundary = the cell's bounding box (the outer pSD edge).

### Ports

| port | layer | where | note |
|---|---|---|---|
| D | Metal2 (10/2 pin, 10/25 text) | D bar, top | spans the drain teeth only |
| G | Metal1 (8/2, 8/25) | top gate strap | the Metal1 gate ring: both straps are G |
| S | Metal2 (10/2, 10/25) | S bar, bottom | spans all teeth |
| B | Metal1 (8/2, 8/25) | bottom side of the tie ring | the whole ring is B; p+ in the substrate |

Subcircuit port order D G S B (signoff/primitives.toml, xschem/sw_unit_*.sym).

### Parameters and refusals

`sw_unit(nf, wf, l=0.13, tap=True, name=None)`; every refusal raises `arnside.tech.RuleError` with the value and
the rule or range; `python -m arnside.build` prints it and exits 2.

| parameter | accepted | refused with |
|---|---|---|
| nf | whole number 1 .. 64 (bool refused) | "is not a whole number of fingers", "outside the generator's range 1..64" |
| wf | 0.45 .. 10 um, on the 5 nm grid | below 0.45 um: its 0.21 um Metal1 column would break M1.d (min. Metal1 area 0.09 um2); above 10 um: generator range; off grid: layout rules section 3.1 |
| l | 0.13 .. 1.0 um, on the 5 nm grid | below Gat.a1 (0.13 um); above 1.0 um: generator range; off grid: section 3.1 |
| tap | True (tie ring) or False | - |

A wf or l that is not a finite number is refused ("is not a finite length in um").

### sw_unit_12x2: 12 x 2 um (W = 24 um)

The characterised cell. Built by `arnside.build` as `fet.sw_unit(12, 2.0)`.

![sw_unit_12x2 layout (P1)](img/sw_unit_12x2.png)

*Picture: run P1, docs/img/sw_unit_12x2.png. Kit colours: Activ green, GatPoly red, Cont cyan, Metal1 blue,
Via1 lilac, Metal2 grey hatch, pSD beige outline, prBoundary violet.*

Bench `unit` (benches/unit.sp) on the extracted sw_unit_12x2, run S1, build/signoff/primitives/spec/values.csv:

- ron_w: DC, Vds = 10 mV, gate at vdd, S and B at 0 V; Ron x 24 um.
- cg_w: gate charge over a 0 -> vdd ramp of 1 ns (S, D, B at 0 V), Qg / vdd / 24 um.

| row | figure | limit | tt | ss_hot | ff_cold | ss_cold | worst | status |
|---|---|---|---|---|---|---|---|---|
| ron_w | unit.ron_ohm_um | <= 1100 Ohm um | 710.73 | **978.96** | 574.24 | 839.01 | 978.96 at ss_hot | met |
| cg_w | unit.cg_ff_per_um | <= 2.1 fF/um | 1.5311 | 1.4606 | **1.6085** | 1.4672 | 1.6085 at ff_cold | met |

For the cell as drawn (the S1 figures above divided or multiplied by W = 24 um):

| | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Ron (Ohm) | 29.61 | 40.79 | 23.93 | 34.96 |
| Cg (fF) | 36.75 | 35.06 | 38.60 | 35.21 |

Not measured yet: Coff and rise time (the `unit` bench moves to an extracted swfet_4, issue 3; row `rise` is on
signoff/pending). The per-um figures are of this lone cell; the plan characterises on a 4-cell swfet because its
interleaved straps add Coff that a lone cell misses.

### sw_unit_3x2: 3 x 2 um (W = 6 um)

The quarter of sw_unit_12x2 (the size a quartered-NF fault makes). `fet.sw_unit(3, 2.0)`. Outer columns: S left,
D right (NF odd).

![sw_unit_3x2 layout (P1)](img/sw_unit_3x2.png)

*Picture: run P1, docs/img/sw_unit_3x2.png.*

Signed off in S1 (drc, lvs, pex; area 20.987 um2, wiring C 5.167 fF). No bench characterises it (S1 note: "cells
that no bench measured"); the 12x2 figures per um are not a measurement of this cell.

### sw_unit_1x2: 1 x 2 um (W = 2 um)

The generator's smallest NF. `fet.sw_unit(1, 2.0)`. One S column, one D column; the D bar (port D) is only one
tooth wide, 0.23 x 0.50 um.

![sw_unit_1x2 layout (P1)](img/sw_unit_1x2.png)

*Picture: run P1, docs/img/sw_unit_1x2.png.*

Signed off in S1 (drc, lvs, pex; area 15.622 um2, wiring C 3.076 fF). No bench characterises it.

---

## rppd_5k: 5 kOhm rppd string (generator `arnside.draw.rppd.rppd_string`)

Gate resistor of the switch cells (one per unit cell, 5 kOhm), and the body and NWell tie resistors to come.
Unsalicided p+ poly (the kit's rppd): straight segments of equal length side by side, joined by Metal1 jumpers
alternately at top and bottom; no bent resistor.

Construction (rppd.py):

- Body: PolyRes w x l under SalBlock, inside pSD and EXTBlock (the device recognition of layout rules section 6.3).
  SalBlock 0.20 um beyond the bodies sideways; pSD and EXTBlock 0.18 um beyond the heads' ends.
- Heads: GatPoly 0.43 um at each end of each body, with a ContBar (w - 0.14 um long; 0.36 um at w = 0.5 um)
  0.20 um from the SalBlock edge, under Metal1.
- Segment pitch w + 0.40 um. Ports A (first segment, bottom) and B (last segment; bottom when nseg is even).
- Body length from the kit's rppd formula at typical sheet resistance (`rppd.segment_length`):
  R = RZ / w + RSH l / (w + DW) per segment, RZ = 70e-6 Ohm m, RSH = 260 Ohm/sq, DW = 6 nm; snapped to 5 nm.
- No substrate tie in the cell: the schematic ties the device body to `sub!`; the top level provides the tie.

rppd_5k = `rppd_string(5000.0)`: 2 segments of 0.5 x 4.595 um, 0.9 um pitch; A and B on Metal1 pads
0.46 x 0.30 um at the bottom, 0.44 um apart; the jumper at the top. The formula gives 5002 Ohm at 260 Ohm/sq
(`2 * rppd.segment_ohm(0.5, 4.595)`, no run).

![rppd_5k layout (P1)](img/rppd_5k.png)

*Picture: run P1, docs/img/rppd_5k.png. PolyRes/GatPoly red, ContBar cyan, Metal1 blue, SalBlock and prBoundary
violet.*

### Ports

| port | layer | where |
|---|---|---|
| A | Metal1 (8/2, 8/25) | bottom head, segment 1 |
| B | Metal1 (8/2, 8/25) | bottom head, segment 2 |

Subcircuit port order A B. Symmetric: A and B may be swapped.

### Parameters and refusals

`rppd_string(r, w=0.5, nseg=2, name=None)`; refusals raise `arnside.tech.RuleError`.

| parameter | accepted | refused with |
|---|---|---|
| r | finite, > 0 Ohm | "is not a positive resistance in Ohm"; also when r / nseg is at most the contact ends alone (RZ / w) |
| w | 0.50 .. 10 um, on the 5 nm grid | below Rppd.a (0.50 um); above 10 um: generator range; off grid: section 3.1 |
| nseg | whole number 1 .. 64 | "is not a whole number of segments", "outside the generator's range 1..64" |
| l (derived) | 0.50 .. 50 um | below Rppd.e (min. SalBlock length 0.50 um); above 50 um: generator range |

A w that is not a finite number is refused ("is not a finite length in um"); nseg is checked before l is computed.

### Figures

Bench `res` (benches/res.sp): 1 V across A-B at DC, R = 1 V / I. On the extracted rppd_5k, run S1,
build/signoff/primitives/spec/values.csv:

| row | figure | limit | tt | ss_hot | ff_cold | ss_cold | worst | status |
|---|---|---|---|---|---|---|---|---|
| rppd_5k | res.r_ohm | 4000 .. 6000 Ohm | 4946.9 | 5455.7 | **4457.7** | 5382.1 | 4457.7 at ff_cold | met |

The corners act on it through temperature and the kit's res wcs/bcs sheet resistance only (S1 note). Spread over
the corners: -10.9 % to +9.1 % of 5 kOhm (from the S1 figures).

---

## Hand checks

Run H1: `build/venv/bin/python -m arnside.handcheck`, 2026-12-23, same GDS as S1; also run by pytest
(tests/test_handcheck.py). Each compares the figure a signoff bench reports (the deck the row judges) with a second calculation, tight enough to
catch a factor of 2.

| check | figure | reference | error | tolerance |
|---|---|---|---|---|
| Ron*W of sw_unit_12x2, tt: the unit bench's figure (`signoff sim`, Magic-extracted netlist) vs an own deck on the schematic netlist (pre-layout, W from the generator) | 710.73 Ohm um | 665.74 Ohm um | +6.76 % | 15 % |
| R of rppd_5k, tt: the res bench's figure (`signoff sim`, extracted netlist) vs squares x the kit's sheet resistance plus contact ends, 2 x (70e-6/w + 260 l/(w + 6 nm)) from the drawn PolyRes | 4946.9 Ohm | 5002.13 Ohm | -1.10 % | 5 % |

- Ron: the extracted cell adds 6.8 % from wiring R (S/D Metal1-Metal2 combs, bars) over the bare device.
- rppd: the kit's model widens the body twice (w + 6 nm in the subckt, then xw = 6 nm in r3_cmc), so the
  simulated R sits 1.1 % below the symbol's formula; the generator targets the formula.

---

## Not built yet

| primitive | what | issue | state (signoff/pending) |
|---|---|---|---|
| swfet (swfet_4, swfet_8) | N unit cells as a matrix, interleaved S/D straps on Metal1-Metal3, a 5 kOhm rppd per cell | 3 | no matrix generator, schematic or layout; the `unit` bench moves to swfet_4 and prints rise_ps |
| isolated p-well | nBuLay, NWell ring, p+ body ring and n+ ring per FET, the kit's isolbox; body and NWell resistors | 3, 4 | not built; body-resistor-short and guard-ring-break faults and `make check-rings` wait on it (issue 4) |
| cmim (cmim_200f) | cap_cmim coupling capacitor, top plate first | 5 | no generator, schematic or layout |
| esd (esd_ant) | two anti-parallel stacks of n+/p-well diodes at ANT, each in its own isolated well | 5 | no generator, layout or esd bench (row esd_onset) |
| ind (ind_1n) | octagonal TopMetal2 spiral with a TopMetal1 underpass, lumped model computed in code | none filed yet | no generator, schematic, kpex extraction or model |

Cells holding an isolated well or the inductor will be extracted with klayout-pex (kpex), not Magic.
