# esd: stacked-diode RF ESD string, datasheet

This datasheet describes the ESD string that protects ANT, as far as issue 12 has built it. The layout, its views,
its extraction and the diode model are built. The benches and the trade-off table over K and perimeter are not, and
section 6 lists what is missing. Every figure names the run that made it (section 7).

## 1 Design

The string is two anti-parallel stacks of K n+/p-well diodes between ANT and VSS. One stack conducts when ANT is
positive (ANT on the first diode's p+ anode, each cathode on the next anode, the last cathode on VSS). The other
conducts when ANT is negative. Each diode stands in its own isolated p-well on nBuLay, with an NWell ring and its n+
ring, drawn with the kit's isolation-box recognition as in doc/swfet.md section 2.4. Every NWell is tied to VDD
through its own 100 kOhm rppd string, so that the well floats at RF and no junction forward-biases to the substrate
over the +-1.41 V of 13 dBm.

Each diode's cathode is one n+ stripe of 1.26 x 27.89 um under the kit's ESD recognition, inside a p+ anode ring.
Its junction perimeter is 58.30 um, at least the 43.7 um per ampere of HBM peak that doc/study-review2.md section 4.5
derives from the kit's 2 kV diode (2 kV behind 1.5 kOhm is 1.333 A). The stacks' VSS ends meet on a Metal3 bus that is
a piece of its own, apart from the substrate ring, so that a bench one level up can measure the string's current.

## 2 Cells

The table gives the two cells that `python -m arnside.build` draws.

| cell | contents | size | ports |
|---|---|---|---|
| esd_ant | the string, K = 4, 58.3 um per diode, 8 wells in 2 rows | 75.98 x 117.91 um | ANT VSS VDD |
| esd_test | the same string and one 12 x 2 um series cell with its 5 kOhm gate string, pads on TopMetal2, for TLP measurement on the shuttle | 101.23 x 117.91 um | ANT RF2 G VSS VDD |

`esd(k, perimeter)` refuses K below 3 or above 8, and a perimeter below 58.3 um or above 200 um, with a message that
names the value and the rule. The size route builds other sizes, for example `python -m arnside.build esd k=3
perimeter=70`.

## 3 Extraction and the diode model

klayout-pex extracts each diode as the kit's ESD device idiodevss_2kv, with terminals NWell tie, p-well anode and n+
cathode, and beside it an isolbox for the diode's well. The kit's ngspice library has no idiodevss_2kv (design
review R3-3), so models/esd.lib supplies it. Inside is the kit's diodevss_mod junction between anode and cathode,
sized as the kit's diodevss_2kv. The well junctions are left out of it, since the isolbox that kpex extracts beside
each diode already holds them. kpex writes only m = 1 for the device, so a wider stripe drawn through the size route
is still simulated at the kit's size.

`python -m arnside.esdmodel` compares the project's device with the kit's own diode of the same size at tt (run E1).
The table gives the figures.

| figure | project's idiodevss_2kv | kit's diodevss_2kv | error |
|---|---|---|---|
| forward voltage at 10 mA | 0.9787 V | 0.9787 V | 0.000 % |
| forward voltage at 1 A | 6.8622 V | 6.8622 V | 0.000 % |
| cathode current at 1.41 V reverse, 85 C | 1.475 pA | 1.475 pA | |

## 4 HBM source

benches/hbm.inc holds the HBM network, 100 pF charged to the zap voltage behind 3 uH and 1.5 kOhm. Into a short it
peaks at 1.273 A at +-2 kV, 4.5 % below 2 kV / 1.5 kOhm, and decays with a time constant of 148 ns against 150 ns
(run E1). Its 10-90 % rise is 3.83 ns.

## 5 Checks

esd_ant and esd_test pass the kit's DRC deck in signoff, match their schematics in `make lvs-kpex` (24 and 26
devices), and every one of their 8 wells passes `make check-rings` (run R7). signoff's own lvs and pex of both cells
stop, since neither the schematic netlist nor kpex's netlist holds a .subckt idiodevss_2kv. signoff/pending lists
them.

## 6 Not built yet

The items below stay open on signoff/pending or in issue 12.

- Bench esd with the rows esd_onset and esd_leak. The extracted esd_ant's DC operating point at 27 C ends in a
  singular matrix, even with each diode replaced by 1 GOhm, so the bench must first give the inner chain nodes a
  path.
- The capacitance at ANT at 0 V and +-1.41 V, the clamp voltage under +-2 kV HBM, and the loss the string adds on a
  50 Ohm line at 2.45 and 5 GHz.
- data/esd.csv and the trade-off table over K and perimeter.
- The HBM current capacity of the string's metal, which nothing models at ampere currents.

## 7 Runs

The figures come from the runs in the table.

| run | what ran |
|---|---|
| E1 | `python -m arnside.esdmodel` at commit f98484c |
| R7 | `bash .ci/run` on a clean clone at commit f98484c (doc/runtime.md) |
