# esd: stacked-diode RF ESD string, datasheet

This datasheet describes the ESD string that protects ANT, its test structure and its characterisation over sizes.
The layout, its views, its extraction, the diode model and the benches on the extracted string are built. Section 7
lists what is open. Every figure names the run that made it (section 8).

## 1 Design

The string is two anti-parallel stacks of K n+/p-well diodes between ANT and VSS. One stack conducts when ANT is
positive (ANT on the first diode's p+ anode, each cathode on the next anode, the last cathode on VSS). The other
conducts when ANT is negative. Each diode stands in its own isolated p-well on nBuLay, with an NWell ring and its n+
ring, drawn with the kit's isolation-box recognition as in doc/swfet.md section 2.4. Every NWell is tied to VDD
through its own 100 kOhm rppd string, so that the well floats at RF and no junction forward-biases to the substrate
over the +-1.41 V of 13 dBm.

Each diode's cathode is one n+ stripe, 1.26 um wide, under the kit's ESD recognition, inside a p+ anode ring. Its
junction perimeter is at least the 43.7 um per ampere of HBM peak that doc/study-review2.md section 4.5 derives from
the kit's 2 kV diode (2 kV behind 1.5 kOhm is 1.333 A), which is 58.3 um. The stacks' VSS ends meet on a Metal3 bus
that is a piece of its own, apart from the substrate ring, so that a bench one level up can measure the string's
current.

## 2 Cells

The table gives the two cells that `python -m arnside.build` draws.

| cell | contents | size | ports |
|---|---|---|---|
| esd_ant | the string, K = 4, 58.3 um per diode, 8 wells in 2 rows | 75.98 x 117.91 um | ANT VSS VDD |
| esd_test | the same string and one 12 x 2 um series cell with its 5 kOhm gate string, pads on TopMetal2, for TLP measurement on the shuttle | 101.23 x 117.91 um | ANT RF2 G VSS VDD |

`esd(k, perimeter)` refuses K below 3 or above 8, and a perimeter below 58.3 um or above 200 um, with a message that
names the value and the rule. The size route builds other sizes, for example `python -m arnside.build esd k=3
perimeter=120`, and writes their layout and schematic netlist from the same values.

## 3 Extraction and the diode model

klayout-pex extracts each diode as the kit's ESD device idiodevss_2kv, with terminals NWell tie, p-well anode and n+
cathode, and beside it an isolbox for the diode's well. The kit's ngspice library has no idiodevss_2kv (design
review R3-3), so models/esd.lib supplies it. Inside is the kit's diodevss_mod junction between anode and cathode,
with the area and perimeter that the call gives. The well junctions are left out of it, since the isolbox that kpex
extracts beside each diode already holds them.

kpex writes only m = 1 for the device. arnside.pex therefore reads each diode's cathode stripe off the GDS, as the
kit's deck finds it, and writes its area and perimeter on the call in place of m (design review T3-2). The schematic
carries the same values from the floor plan. esd_ant's calls read `area=35.1414 perimeter=58.3`. The kit's
diodevss_mod has no sidewall term, so only the area moves a figure. Both netlists also hold the subcircuit itself,
copied from models/esd.lib by arnside.pex and by the generated symbol xschem/idiodevss_2kv.sym, since signoff wants
it defined in each. Simulation takes models/esd.lib's copy, which signoff includes first.

`python -m arnside.esdmodel` compares the project's device with the kit's own diode of the same size at tt (run E1).
The table gives the figures.

| figure | project's idiodevss_2kv | kit's diodevss_2kv | error |
|---|---|---|---|
| forward voltage at 10 mA | 0.9787 V | 0.9787 V | 0.000 % |
| forward voltage at 1 A | 6.8622 V | 6.8622 V | 0.000 % |
| cathode current at 1.41 V reverse, 85 C | 1.475 pA | 1.475 pA | |

## 4 The string at ANT, esd_ant

### 4.1 Benches

Three benches run on the extracted esd_ant. The table gives what each measures.

| bench | measures | row |
|---|---|---|
| esd | V(ANT) with 1 uA forced into the string, in each direction, and the smaller | esd_onset, at least 2.0 V at every corner |
| esd_leak | the string's current at +1.41 V and -1.41 V, the peak of 13 dBm, and the larger | esd_leak, at most 1 uA at ss_hot (85 C) |
| esd_ac | C at ANT at 5 GHz at 0 V and +-1.41 V, and the loss the string adds on a 50 Ohm line at 2.45 and 5 GHz | none, into data/esd.csv |

The onset current is the esd_leak row's limit, so the two rows speak of one current. The leakage row is specified at
85 C, where the junctions leak most, and ss_hot is the one corner at 85 C.

Every operating point of the extracted string starts with gmin stepping (`.options noopiter`). Direct Newton meets
zero pivots there, with 0.3 Ohm of wiring beside junctions that carry picoamperes, and the pivots that ngspice names
lie mostly in the NWell strings, at their metal pieces and at the thermal nodes of the kit's rppd model. At the cold corners gmin
stepping can fail too. ngspice then falls back on true gmin stepping, source stepping and at last a transient
operating point, which can run for many minutes. Which points fail is not stable. A deck that took every figure in
one session stalled at ss_cold and -1.41 V, where the leakage bench alone, in run D1, converged by gmin stepping.
data/esd.csv therefore gives each run 10 minutes and marks a run without a solution (section 5). No figure of the
table comes from the transient fallback.

### 4.2 Results

The table gives the rows' figures on the extracted esd_ant (run R9). The two sides of the onset come from run D1's
esd_4_58p3, esd_ant's size extracted afresh, whose smaller side equals R9's figure at every corner.

| row | figure | tt | ss_hot | ff_cold | ss_cold | limit | state |
|---|---|---|---|---|---|---|---|
| esd_onset | V(ANT) at 1 uA, the smaller direction | 1.917 V | 1.680 V | 2.164 V | 1.943 V | at least 2.0 V | missed at tt, ss_hot and ss_cold |
| | positive side | 1.917 V | 1.680 V | 2.164 V | 1.943 V | | |
| | negative side | 2.576 V | 2.104 V | 3.106 V | 3.106 V | | |
| esd_leak | current at +-1.41 V, the larger direction | | 0.0116 uA | | | at most 1 uA | met |

At 27 C the string draws 0.15 nA at -1.41 V (data/esd.csv, run D1), so the leakage row has a wide margin.

The onset row is missed at three corners, and only on the positive side. The positive onset follows VDD, at VDD +
0.60 V at ss_hot, VDD + 0.72 V at tt, VDD + 0.84 V at ff_cold and VDD + 0.86 V at ss_cold. It is not the stack that
conducts there. ANT is the p-well of the first diode of the stack that conducts for ANT positive, and its junction to
the well's NWell forward-biases into VDD through the 100 kOhm tie. 1 uA through that tie costs only 0.1 V. The
negative side, where the other stack conducts, has 2.10 V at ss_hot and 2.58 to 3.11 V elsewhere. A larger tie on
the wells of the positive stack would raise the positive onset, about 420 kOhm at ss_hot by the figures above, but
it is not built. The row stands on signoff/pending with these figures.

### 4.3 Second calculations

Each figure that the benches print is compared once with a second simulation or a hand calculation.

| figure | first | second | how the second was made |
|---|---|---|---|
| onset, ss_hot | 1.6796 V | 1.6793 V | the same bench on the schematic netlist, which has no wiring (run E3) |
| leakage, ss_hot | 0.011553 uA | 0.011553 uA | as above (run E3) |
| leakage of esd(3, 58.3), ss_hot | 0.184 uA (run D1) | 0.18 uA | the lumped study at K = 3 and a = 1, 85 C (doc/study-review2.md section 4.3) |
| C at ANT, tt, 0 V | 98.8 fF on the schematic netlist (run H4) | 109 fF | the lumped study at a = 1 and K = 3 to 5 (doc/study-review2.md section 4.2), whose isolbox is a guess of 10 x 37.3 um |
| loss at 2.45 GHz, tt | 0.01363 dB (run H4) | 0.01363 dB | 20 log \|1 + Y Z0 / 2\| from the run's own G and C at ANT |
| loss at 5 GHz, tt | 0.03726 dB (run H4) | 0.03726 dB | as above |

tests/test_esd_ac.py repeats the last two rows on every `make test`, within 0.5 %. The string is no pure capacitance.
From C alone the loss at 2.45 GHz would be 0.0064 dB, half the simulated value, and the test holds that the two differ.
The extracted esd_ant has 130.6 fF at ANT at tt against the schematic's 98.8 fF, the difference being the wiring.

## 5 Sizes

`make esd-data` draws strings of K = 3 and 4 with 58.3, 100, 150 and 200 um per diode through the size route,
extracts each with arnside.pex and runs the three benches at every corner into data/esd.csv (run D1). The HBM bench
runs at tt into data/esd_hbm.csv. The sizing model of issue 19 is to read both.

The first table gives each size at ss_hot, the corner with the most C and the most leakage, and its C at tt. "no
solution" marks a run whose operating point ngspice did not find within 10 minutes, which data/esd.csv records with
ngspice's words.

| K | perimeter | C at 0 V, tt | C at 0 V | C at +1.41 V | C at -1.41 V | loss at 2.45 GHz | loss at 5 GHz | leakage | onset + | onset - |
|---|---|---|---|---|---|---|---|---|---|---|
| 3 | 58.3 um | 131.4 fF | 134.6 fF | 144.5 fF | 135.2 fF | 0.020 dB | 0.060 dB | 0.184 uA | 1.552 V | 1.578 V |
| 3 | 100 um | 202.4 fF | 207.5 fF | 221.2 fF | 209.5 fF | 0.037 dB | 0.128 dB | 0.320 uA | 1.510 V | 1.524 V |
| 3 | 150 um | 287.3 fF | 294.1 fF | 311.1 fF | 297.9 fF | 0.065 dB | 0.243 dB | 0.484 uA | 1.476 V | 1.484 V |
| 3 | 200 um | 371.2 fF | 380.3 fF | 402.0 fF | 385.9 fF | 0.103 dB | 0.392 dB | 0.647 uA | 1.450 V | 1.455 V |
| 4 | 58.3 um | 130.6 fF | 133.9 fF | 143.4 fF | 132.0 fF | 0.020 dB | 0.060 dB | 0.012 uA | 1.680 V | 2.104 V |
| 4 | 100 um | 201.0 fF | 206.4 fF | 215.8 fF | 203.8 fF | 0.036 dB | 0.127 dB | 0.019 uA | 1.662 V | 2.032 V |
| 4 | 150 um | no solution | 292.1 fF | 310.4 fF | 289.0 fF | 0.065 dB | 0.240 dB | 0.027 uA | 1.648 V | 1.978 V |
| 4 | 200 um | no solution | 377.5 fF | 401.0 fF | 373.9 fF | 0.102 dB | 0.386 dB | 0.036 uA | 1.637 V | 1.940 V |

C at ANT grows by about 1.7 fF per um of diode perimeter, and hardly with K, since the first well on ANT dominates
(doc/study-review2.md section 4.2). esd(3, 200) puts 380 fF at ANT at ss_hot, below the 400-500 fF that design
review R4-1 estimated. Its loss at 2.45 GHz, 0.103 dB, is at the 0.1 dB of the stretch row esd_il, whose bench on
the SPDT is not built yet.

The onset decides between the two K. With K = 3 the stack itself conducts 1 uA at 1.45-1.58 V at ss_hot, barely above
the 1.41 V peak of 13 dBm, and the row esd_onset is missed by 0.4-0.55 V at every size. With K = 4 the negative side
holds 1.94-2.10 V, and the positive side is held down by the NWell junction of section 4.2. The leakage row holds at
every size, 0.65 uA at worst.

The second table gives C at 0 V and the smaller onset at each corner.

| K | perimeter | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|
| 3 | 58.3 um | 131.4 fF, 1.861 V | 134.6 fF, 1.552 V | 125.0 fF, 2.157 V | 127.2 fF, 1.943 V |
| 3 | 100 um | 202.4 fF, 1.833 V | 207.5 fF, 1.510 V | 192.3 fF, 2.144 V | 195.6 fF, 1.933 V |
| 3 | 150 um | 287.3 fF, 1.811 V | 294.1 fF, 1.476 V | 274.0 fF, 2.134 V | 279.0 fF, 1.926 V |
| 3 | 200 um | 371.2 fF, 1.795 V | 380.3 fF, 1.450 V | 353.5 fF, 2.126 V | 358.7 fF, 1.920 V |
| 4 | 58.3 um | 130.6 fF, 1.917 V | 133.9 fF, 1.680 V | no solution, 2.164 V | no solution, 1.943 V |
| 4 | 100 um | 201.0 fF, 1.905 V | 206.4 fF, 1.662 V | 191.1 fF, 2.155 V | 194.5 fF, 1.934 V |
| 4 | 150 um | no solution, 1.895 V | 292.1 fF, 1.648 V | 270.7 fF, 2.147 V | no solution, 1.927 V |
| 4 | 200 um | no solution, no solution | 377.5 fF, 1.637 V | no solution, 2.142 V | no solution, 1.921 V |

Ten of the 96 runs found no solution within 10 minutes, all on K = 4 at tt or a cold corner. Every K = 3 run found one.

## 6 HBM

### 6.1 The source

benches/hbm.inc holds the HBM network, 100 pF charged to the zap voltage behind 3 uH and 1.5 kOhm. Into a short it
peaks at 1.273 A at +-2 kV, 4.5 % below 2 kV / 1.5 kOhm, and decays with a time constant of 148 ns against 150 ns
(run E1). Its 10-90 % rise is 3.83 ns.

### 6.2 The string under a zap

benches/hbm_string.sp zaps the unpowered string alone (VDD and VSS at 0 V) and prints the peak current into ANT and
the peak V(ANT). Each polarity is its own run. Every device of the extraction stays in, the isolbox junctions among
them, though the kit fits those in reverse bias only.

The table gives each size's zaps (data/esd_hbm.csv, run D1). Each run had 15 minutes.

| K | perimeter | +2 kV, peak current | +2 kV, peak V(ANT) | -2 kV |
|---|---|---|---|---|
| 3 | 58.3 um | no solution | no solution | no solution |
| 3 | 100 um | 1.263 A | 17.19 V | no solution |
| 3 | 150 um | no solution | no solution | no solution |
| 3 | 200 um | no solution | no solution | no solution |
| 4 | 58.3 um | no solution | no solution | no solution |
| 4 | 100 um | no solution | no solution | no solution |
| 4 | 150 um | no solution | no solution | no solution |
| 4 | 200 um | no solution | no solution | no solution |

One zap of sixteen found a solution. The others stopped with "timestep too small" at 1 to 6 ns, within the pulse's
rise, at the substrate's metal piece or at an inner well (p1, p2, n2, n3), or ran out of their 15 minutes. This is
the case of design review R3-4, where the lumped study's transient did not converge with the isolbox junctions in,
and no device was taken out to make it converge. The one figure agrees with the source. Into a short it peaks at
1.273 A (section 6.1), so into a 17.2 V clamp it should give 1.273 A x (2000 - 17.2) / 2000 = 1.262 A, against 1.263 A
simulated. Its 17.19 V at ANT lies near the lumped study's 19.1 V for the kit's diode at K = 3 (doc/study-review2.md
section 4.4), and far above any voltage the LV FETs at ANT are specified for.

The clamp voltages come from the kit's diode model, which is fitted at low current. The kit gives no pulse limit for
the LV oxide (its process specification, section 2.1, gives VGS <= 1.65 V and BVDSS >= 2.0 V for operation only).
The figures gate nothing, and the test structure esd_test is for TLP measurement to settle them.

## 7 Open

The items below stay open on signoff/pending or in later issues.

- The row esd_onset, missed on the positive side as section 4.2 gives.
- signoff's LVS of esd_ant and esd_test refuses the isolbox, as for the swfet cells. `make lvs-kpex` stands in and
  matches both, comparing each diode by its terminals only, since the kit deck's netlist gives it no size.
- The runs of data/esd.csv without a solution (section 4.1), whose cause is not settled, and the HBM zaps without a
  solution (section 6.2).
- The HBM current capacity of the string's metal, which nothing models at ampere currents.

## 8 Runs

The figures come from the runs in the table.

| run | what ran |
|---|---|
| E1 | `python -m arnside.esdmodel` at commit f98484c, and again at commit 8715fa4 with the same figures |
| E3 | `signoff sim signoff/primitives.toml esd --corner ss_hot --schematic` and the same for esd_leak, at commit 9c727cc, against run R9's extracted figures |
| H4 | benches/esd_ac.sp up to its 0 V point on build/netlist/esd_ant.spice at tt, as tests/test_esd_ac.py runs it, at commit 9c727cc |
| D1 | `make esd-data` at commit d313835 (data/esd.csv, data/esd_hbm.csv) |
| R9 | `bash .ci/run` on a clean clone at commit 9c727cc (doc/runtime.md) |
