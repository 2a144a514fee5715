# spdt: TX/RX single-pole double-throw switch, datasheet

This datasheet describes the SPDT as far as it is built: its circuit, its sizes as the sizing chose them from the
characterised primitives, its schematic, and the benches of every row run on an SPDT assembled from the extracted
primitives. The layout, its extraction and the sign-off on it follow in the next issue, and every row of
signoff/spdt.toml stands on signoff/pending until then. Every figure names the run that made it (section 9).

## 1 Design

The SPDT joins a transmit port TX and a receive port RX to one antenna port ANT. Each path has a series switch FET,
S_TX from TX and S_RX from RX, which meet at the switches' common node COM. Each port has a shunt FET to VSS, H_TX at
TX and H_RX at RX, which grounds the path that is off. A series spiral ind_0n8 joins COM to ANT, and the ESD string
sits at ANT, so that the string's capacitance and the switches' capacitance at COM form a pi-section with the spiral.
A 30 kOhm rppd bleed from each of TX, RX and ANT to VSS holds each RF port at 0 V DC at small signal.

Each FET is a swfet (doc/swfet.md): unit cells of 12 fingers of 2 um, each cell with its own 5 kOhm rppd gate
resistor, in an isolated p-well whose body goes to VSS through its body resistor and whose NWell ties to VDD. The
series FETs have D at COM, the side with the smaller capacitance to VSS, and the shunts have D at their port. The
feed-forward branch of the architecture is not in the circuit yet; its study follows the layout.

The table gives the ports in subcircuit order.

| port | kind | function |
|---|---|---|
| TX | RF, 50 Ohm | transmit port, 0 V DC |
| RX | RF, 50 Ohm | receive port, 0 V DC |
| ANT | RF, 50 Ohm | antenna port, with the ESD string, 0 V DC |
| VCTX | control, 0 V or vdd | gates of S_TX and H_RX |
| VCRX | control, 0 V or vdd | gates of S_RX and H_TX |
| VDD | supply, vdd | the isolated wells' NWell ties and the string's wells |
| VSS | ground | shunts, bleeds, bodies, substrate |

The table gives the two modes. VCTX and VCRX are never high together.

| mode | VCTX | VCRX | on | off | path |
|---|---|---|---|---|---|
| TX | vdd | 0 V | S_TX, H_RX | S_RX, H_TX | TX to ANT |
| RX | 0 V | vdd | S_RX, H_TX | S_TX, H_RX | ANT to RX |

At power the FETs rectify, and a bleed holds the DC level only at small signal, so each RF port needs an external DC
return, a DC-coupled 50 Ohm or a choke. Nothing is specified behind series blocking capacitors.

## 2 Sizes

The table gives the sizes in design/spdt.sizing.json, which `python -m arnside.sizing` wrote (run Z2). Each pair is
one entry, so both FETs of a pair are equal.

| part | size | width |
|---|---|---|
| S_TX, S_RX | 8 cells of 12 x 2 um | 192 um |
| H_TX, H_RX | 2 cells of 12 x 2 um | 48 um |
| ESD string | K = 3 diodes each way, 125 um of junction perimeter each | |
| spiral | ind_0n8, 2.5 turns, 0.769 nH at 2.45 GHz (doc/ind.md) | |
| bleeds | rppd, 30 kOhm, bulk on VSS | |

xschem/spdt.sch and xschem/spdt_noesd.sch, the same circuit without the string, are written from the sizing file by
`python -m arnside.schematic spdt xschem` through the device list of arnside/blocks/spdt.py, which the layout is to
read as well. The sized cells' own views lie in xschem/spdt/. The Makefile writes the views again whenever the sizing
file changes, so that a width fault's copy is judged on its own sizes.

## 3 The sizing

### 3.1 The model

arnside/model.py builds the SPDT in scikit-rf, in each mode and at each corner, as a nodal network of six nodes (the
three ports, COM and the spiral's two substrate nodes) reduced to the three ports on 50 Ohm.

- **Switch FETs.** Each FET stands as its pi between D and S in its state, a series admittance from D to S and one
  from each of D and S to VSS, scaled from per-um figures by its width. The figures are bench unit_y's on the
  kpex-extracted swfets of 4 cells (data/unit_y.csv) at 12 frequencies from 0.1 to 5 GHz. They hold Ron or Coff, each
  port's capacitance, and the losses of the gate strings, the body resistor and the isolated well, as the extracted
  cell has them. Between the characterised sizes the figures are interpolated in NF and WF, and between the
  frequencies the conductance and the capacitance are each interpolated linearly. A size or a frequency outside the
  table is refused.
- **ESD string.** A shunt at ANT with its capacitance at 5 GHz from data/esd.csv and a conductance fitted to the
  string's loss at 2.45 and 5 GHz, interpolated in perimeter. A string with an unsolved corner in the table is refused.
- **Spiral.** The single-pi model of doc/ind.md read from the built ind_0n8 layout, its metals' resistance carried to
  the corner's temperature with their TC1.
- **Bleeds.** 30 kOhm scaled by the rppd string's resistance at the corner, from bench res on rppd_5k.

A first model took each FET from the 5 GHz figures of data/unit_cell.csv, Ron or Coff with each port's capacitance
and the gate strings added as lossy shunts. Its isolation at 0.1 GHz lay 8 dB below the assembled SPDT's, since a
part of the off FET's D-S coupling runs through the gate and the body and falls with frequency, and its loss lay
0.07 dB below at 2.45 GHz (run M0). The two-port table replaced those figures in the model, and it agrees with
data/unit_cell.csv at 5 GHz within 0.01 % (tests/test_unity.py).

### 3.2 The search

The search runs over the series pair (4 to 14 cells, NF 4, 8 or 12, WF 1, 1.5 or 2 um), the shunt pair (1 to 6 cells,
the same cells), the string's perimeter (58.3 to 200 um at K = 3) and the spiral (ind_0n8 or ind_1n), 74,844 designs.
It minimises the worst insertion loss over 0.1-5 GHz at the worst of the four corners. With equal pairs the model's RX
mode mirrors its TX mode exactly, so the search evaluates TX mode, and the chosen design is evaluated in both. NF is a
multiple of 4, so that a width fault's quarter is whole, and a cell is at most 12 x 2 um (design review R4-3).

The table gives the constraints. Each locked row's limit carries the architecture's margin.

| constraint | limit | where it is evaluated |
|---|---|---|
| isolation | at least 28 dB (25 dB + 3 dB) | worst over the band and the four corners |
| return loss | at least 12 dB (10 dB + 2 dB) | TX and ANT, worst over the band and the four corners |
| gate rise | at most 648 ps (720 ps - 10 %) | through a 100 Ohm driver at the slowest crossing, ff_cold_wcs |
| +2 kV HBM share | at least 0.92 | the lumped HBM model of the second review's case 3 |

The gate rise is each cell's own rise at the crossing plus 2.2 times the driver's resistance times the gate charge of
every cell that turns on. The cell's rise at ff_cold_wcs is its rise at ff_cold from data/unit_cell.csv scaled by
swfet_4's ratio of the two in data/crossings.csv. The HBM share is the string's peak current over the source's peak
current in a +2 kV zap through 1.5 kOhm from 100 pF, on the study's lumped SPDT with the candidate's switches at ANT
(studies/review2/cells.inc), one ngspice run for each perimeter and switch size.

### 3.3 The choice

The chosen design meets every constraint at the corners searched, the four corners and, for the rise, ff_cold_wcs.
It fails the loss row at the crossing ss_hot_bcs, which the search does not cover (section 5). The table gives its
margins, in the model, at the worst corner.

| constraint | figure | margin | binds |
|---|---|---|---|
| worst insertion loss (objective) | 1.333 dB at ss_hot | | |
| isolation | 29.57 dB at ss_hot | 1.57 dB | yes, by 0.007 dB of loss |
| return loss | 17.93 dB at ANT, ss_hot | 5.93 dB | no |
| gate rise | 566.4 ps at ff_cold_wcs | 81.6 ps | no |
| +2 kV HBM share | 0.931 | 0.011 | yes, by 0.073 dB of loss |

A constraint binds when the least-loss design without it has less loss. The HBM share binds. Its least perimeter
that carries 0.92 of the zap at this switch size is 125 um, and the 58.3 um string would save 0.073 dB. The isolation
binds by 0.007 dB, a shunt of a finer size than the search holds.

The sizing also prints, as information, the rows with NF of one pair quartered as a width fault plants it. NF 3 lies
below the table's NF 4, whose figures per um stand in. The table gives the worst figure of each at the worst corner.

| case | worst loss | least isolation |
|---|---|---|
| the chosen design | 1.333 dB, ss_hot | 29.57 dB, ss_hot |
| series NF quartered | 2.359 dB, ss_hot | 43.24 dB, ss_hot |
| shunt NF quartered | 1.333 dB, ss_hot | 23.32 dB, ss_hot (25.22 dB at ff_cold) |

## 4 The assembled SPDT and the model

### 4.1 What is simulated

`make assembled` writes build/assembled/spdt.spice and spdt_noesd.spice. Each sized cell is drawn by the size route
and extracted by kpex through `python -m arnside.pex`, with pre_layout=0 on every MOS line and the diodes' drawn
sizes, and the cells are joined as the schematic joins them, with no wiring between them. The spiral is ind_0n8's
extracted netlist with its series branch from build/ind/inductor.lib. The bleeds are the rppd schematic netlist,
since they carry no RF current that matters. studies/assembled/assembled.toml runs the benches of signoff/spdt.toml on
it through `signoff sim --schematic`, at the four corners and at the slowest crossing ff_cold_wcs. The layout's own
wiring, the common node and the pads are not in it. The next issue adds them and reports their cost against it.

### 4.2 The model against the assembled SPDT

The table gives the worst figure of each row over 0.1-5 GHz from the model and from the assembled SPDT, and the
model's error. The model is design/spdt.sizing.json's (run Z2), and the assembled figures are run A1's. RX mode gives
the same figures as TX mode in both, since the pairs and their cells are equal.

| corner | loss (dB), model / assembled / error | isolation (dB) | return loss at TX (dB) | return loss at ANT (dB) |
|---|---|---|---|---|
| tt | 1.187 / 1.199 / -0.012 | 31.46 / 31.41 / +0.05 | 19.38 / 19.80 / -0.42 | 19.23 / 19.22 / +0.01 |
| ss_hot | 1.333 / 1.336 / -0.003 | 29.57 / 29.47 / +0.10 | 19.31 / 19.88 / -0.57 | 17.93 / 17.98 / -0.05 |
| ff_cold | 1.101 / 1.120 / -0.020 | 32.73 / 32.71 / +0.02 | 19.76 / 20.07 / -0.31 | 20.84 / 20.77 / +0.07 |
| ss_cold | 1.159 / 1.178 / -0.020 | 30.45 / 30.37 / +0.08 | 20.01 / 20.37 / -0.36 | 19.41 / 19.33 / +0.08 |

tests/test_model_assembled.py holds the model to the assembled SPDT at tt and ss_hot in both modes at 0.1, 2.45 and
5 GHz, loss within 0.1 dB, isolation within 1 dB and return loss within 1.5 dB, on the Touchstone files that `make
assembled-sim` leaves. 44 of the 48 points hold. The four that miss are isolation at 0.1 GHz, where the model lies
1.1 to 1.2 dB above the assembled SPDT at 72 to 74 dB, and they stand as listed misses. The model scales swfets of 4
cells by width, and an 8-cell swfet holds 17 % more off D-S coupling per um at 0.1 GHz than a 4-cell one, and 2 %
more at 5 GHz, through its longer column straps (bench unit_y on the named swfet_4 and swfet_8 at tt, run Y2). The
rows' worst figures lie at 5 GHz, where the error is 0.1 dB or less.

### 4.3 Hand calculation at 0.1 GHz

At 0.1 GHz in TX mode the on arm is a bleed at TX, S_TX's Ron and the spiral's metals in series, and a bleed at ANT.
With Ron from bench unit's DC figure, the spiral's TopMetal2 and TopMetal1 resistance with each metal's skin factor
and TC1, and the bleeds at the corner, the ABCD matrix gives 0.486 dB at tt and 0.625 dB at ss_hot. The model gives
0.496 and 0.632 dB, and the assembled SPDT 0.518 and 0.653 dB (tests/test_model.py and
tests/test_model_assembled.py hold them within 0.02 and 0.05 dB). A factor of 2 in Ron would move the loss by about
0.35 dB, and TX and RX swapped would put the off arm in the path.

## 5 S-parameters

The benches sp_tx and sp_rx sweep 0.1 to 5 GHz in 0.05 GHz steps with 50 Ohm ports, TX as port 1, ANT as 2 and RX as
3, in TX and in RX mode. Each prints the worst of each row over the band and spot values at 0.9, 2.45 and 5 GHz. Its
post script, `python -m arnside.touchstone`, writes the run's S-parameters as Touchstone into build/touchstone/,
reads them back with scikit-rf and prints each worst figure again as skrf_*. The table gives the rows of TX mode on
the assembled SPDT at each corner and at the crossing (run A1), with the limits of signoff/spdt.limits.toml.

| corner | loss (dB) | isolation (dB) | return loss at TX (dB) | return loss at ANT (dB) | loss at 0.9 / 2.45 / 5 GHz (dB) |
|---|---|---|---|---|---|
| limit | at most 1.4 | at least 25 | at least 10 | at least 10 | |
| tt | 1.199 | 31.41 | 19.80 | 19.22 | 0.777 / 1.026 / 1.199 |
| ss_hot | 1.336 | 29.47 | 19.88 | 17.98 | 0.905 / 1.141 / 1.336 |
| ff_cold | 1.120 | 32.71 | 20.07 | 20.77 | 0.703 / 0.968 / 1.120 |
| ss_cold | 1.178 | 30.37 | 20.37 | 19.33 | 0.796 / 1.024 / 1.178 |
| ff_cold_wcs | 1.048 | 32.58 | 20.47 | 20.45 | 0.691 / 0.908 / 1.048 |

RX mode gives the same figures, loss from ANT to RX and return loss at RX in place of TX. Of the four corners, ss_hot
is the worst for every row, with margins of 0.064 dB of loss, 4.47 dB of isolation and 7.98 dB of return loss at ANT.

The loss row fails on the assembled SPDT at the crossing ss_hot_bcs (ss MOS, 1.08 V, 85 C, rppd and MIM at bcs),
1.408 dB at 5 GHz in both modes (run A2). The resistor corner alone causes it. With rppd alone at bcs the loss is the
same, and with MIM alone at bcs it is ss_hot's. At 5 GHz each cell's gate and body capacitances have reactances well
below their rppd strings, so the strings load the channel roughly as 1/R. The layout's wiring and the mismatch
samples of the next issue add to the loss.

On the schematic at tt (run S1), without the cells' extraction, the loss is 1.067 dB, the isolation 36.19 dB and the
return loss 27.0 dB at TX and at ANT. The extraction of the cells costs 0.13 dB of loss and 4.8 dB of isolation.

## 6 Gate rise

The bench rise steps VCTX from 0 V to vdd and VCRX from vdd to 0 V, each with a 10 ps edge through 100 Ohm, from the
operating point of RX mode. It probes the gate of every cell that turns on, the 8 of S_TX and the 2 of H_RX, at
their labelled gate nets, and prints the slowest 10-90 % rise. It then searches the driver resistance at which the
slowest rise reaches the row's 720 ps and prints it as rdrv_max_ohm. benches/rise.sp is written from the sizing file
by `python -m arnside.benches`, so its probes follow the cell counts. The table gives the figures on the assembled
SPDT (run A1) and the model's rise.

| corner | rise (ps) | model (ps) | largest driver for 720 ps (Ohm) |
|---|---|---|---|
| tt | 507.1 | 502.6 | 351 |
| ss_hot | 523.2 | 518.6 | 344 |
| ff_cold | 490.1 | 485.8 | 358 |
| ss_cold | 522.0 | 517.1 | 343 |
| ff_cold_wcs | 570.6 | 566.4 | 268 |

The slowest crossing, ff_cold_wcs, is the worst case as the architecture expects. There the row holds with a driver
of up to 268 Ohm, and with the 100 Ohm driver its margin is 149 ps. The model's rise lies 4 to 5 ps below the
bench's. On the schematic at tt the rise is 460.6 ps and the driver limit 428 Ohm (run S1).

## 7 DC level at the RF ports

The bench dcfloat puts 10 pF blocking capacitors between each RF port and its 50 Ohm termination, drives TX with
-7 dBm at 2.45 GHz in TX mode, and prints the largest magnitude of the DC level at TX, ANT or RX as vdc_max_mv. On
the schematic at tt the level is 0.232 mV at TX and 0.132 mV at ANT (run S1), against the row vdc_line's 10 mV.
signoff would take a level this far below 1 mV for a figure without its unit's prefix, so the bench lists
vdc_max_mv in as_printed.

The table gives the levels on the assembled SPDT (run D2). Over the last time constant each level moved by at most
1.2 % of itself.

| corner | TX (mV) | ANT (mV) | RX (mV) | vdc_max_mv | time, one core |
|---|---|---|---|---|---|
| tt | 0.216 | 0.124 | -0.001 | 0.216 | 5989 s |
| ss_hot | 0.194 | 0.016 | -0.001 | 0.194 | 5991 s |
| ff_cold | 0.440 | 0.392 | -0.001 | 0.440 | 5082 s |
| ss_cold | 0.124 | -0.074 | -0.001 | 0.124 | 5120 s |

The worst level, 0.440 mV at ff_cold, leaves 9.56 mV of margin. TX and ANT are joined at DC through S_TX, yet differ
by up to 0.2 mV, which bounds the method's accuracy, small against 10 mV. A corner takes 85 to 100 minutes of one
core, past signoff's 30 minutes a run, so the bench's entries in signoff/spdt.toml and
studies/assembled/assembled.toml set `minutes = 150`.

## 8 Special cases

- **Width faults.** tests/cases/faults/series_quarter_width.patch and shunt_quarter_width.patch quarter NF of one
  pair's entry in the sizing file, 12 to 3. The views of a fault copy build with NF 3, though the sizing itself
  refuses it. The faults are judged on the extracted layout and catch nothing before it exists, so they stand on
  signoff/pending. The sizing's information rows of section 3.3 predict 2.36 dB of loss and 23.3 dB of isolation at
  ss_hot.
- **Operating point.** The extracted ESD string has pivots that direct Newton cannot take, so every bench sets
  `noopiter` and uses KLU, and each isolated well has its nodeset hints, as in bench unit.
- **Slow benches.** dcfloat runs the block for 5 time constants of its bleeds, which on the assembled SPDT takes
  longer than signoff's 30-minute limit of a run (section 7).
- **Rows with samples.** signoff runs a row with `samples = 30` at the tt samples only, so the locked il_tx and
  iso_tx_rx, and the own il_rx and iso_rx_tx, never see ss_hot, the worst of the four corners for the loss.
  signoff/spdt.toml adds the own rows il_tx_corners, iso_tx_rx_corners, il_rx_corners and iso_rx_tx_corners with
  the same limits at each corner, and the scikit-rf agreement has a row over the samples and one over the corners.

## 9 Runs

The table lists the runs whose figures this datasheet gives.

| run | what | command |
|---|---|---|
| M0 | the model of 9bce874 against an sp sweep of the assembled SPDT of 2ad537c at tt and ss_hot, TX mode | a throw-away deck through `arnside.ngspice.run_deck` |
| Y1 | data/unit_y.csv, in a clean worktree at 315095a, 4 min 57 s | `make unit-y`'s recipe |
| Y2 | bench unit_y on the named swfet_4 and swfet_8 at tt | a throw-away deck of benches/unit_y.sp on build/pex |
| Z2 | design/spdt.sizing.json, in a clean worktree at 1546846, 3 min 6 s | `python -m arnside.sizing` |
| A1 | sp_tx, sp_rx and rise on the assembled SPDT at four corners and ff_cold_wcs, decks of 45d9d1b, 4 min 44 s on 5 cores | `make assembled-rows` without dcfloat |
| S1 | sp_tx, sp_rx, rise and dcfloat on the schematic at tt, decks of 45d9d1b, 55 s on 2 cores | `signoff sim signoff/spdt.toml ... --schematic --corner tt` |
| A2 | sp_tx and sp_rx on the assembled SPDT at ss_hot, ss_hot_bcs and its two splits of the passive corners, decks of 0e71b5e, 3 min 25 s on 2 cores | `signoff sim` on a copy of studies/assembled/assembled.toml with the three crossings added |
| D2 | dcfloat on the assembled SPDT at the four corners, the deck of 45d9d1b with `minutes = 600`, one corner a run | `signoff sim` on a copy of studies/assembled/assembled.toml |
