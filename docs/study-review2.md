# Study: cases of the second plan review (issue 7)

Pre-layout, lumped, kit models only: no SPDT layout, sizing or ESD cell exists yet. Every figure below names its
deck; all runs 2026-12-23, ngspice 45, one thread, `set rndseed=1`, tt models (`mos_tt`, `res_typ`, `dio_tt`), 27 C
unless stated.

## What ran

    make -C studies/review2            # all three decks, about 3 min on one core
    make -C studies/review2 case1      # or case2, case3

Runs in `build/studies/review2/` (the kit's `.spiceinit` copied there, `num_threads=1` and the seed appended);
each deck prints `name = value`, collected in `build/studies/review2/<deck>.txt`.

| deck | what | time |
|---|---|---|
| `studies/review2/cells.inc` | lumped SPDT: `swfet` = cells x sg13_lv_nmos (ng=12, 2 um fingers, L 0.13 um), 5 kOhm rppd gate per cell (as `rppd_5k`), 10 kOhm rppd body resistor per FET; `spdt` = S_TX, S_RX, H_TX, H_RX, C at ANT | - |
| `case1_rx_sizing.sp` | `.sp` 0.1-5 GHz, 50 Ohm, TX and RX mode, S_RX 8/1 cells x H_TX NF 12/3 | < 1 s |
| `case2_dc_float.sp` | `.tran`, 50 Ohm source, 13 and -7 dBm, 0.1 and 2.45 GHz; ports with blocking caps / plus rppd bleed / DC-coupled | 2 min 55 s |
| `case3_esd.sp` | shunt-C hand calculation; string C at ANT (`.ac`); string DC current at 1.41 V, 85 C; HBM `.tran` | 12 s |

Left out of the lumped model: isolated-well junctions of the FETs, feed-forward branch, wiring, pads. The model
reproduces the plan's pre-layout point (8 series cells, 24 um shunt, 100 fF at ANT): 0.86 dB, 30.4 dB, 16.8 dB
(plan: 0.86, 30.2, 17). Cross-check between decks: small-signal loss at 2.45 GHz, DC-coupled, from the `.tran`
fundamental (case2) 0.752 dB vs `.sp` (case1) 0.742 dB.

## Case 1: TX-only objective shrinks S_RX and H_TX

Deck `case1_rx_sizing.sp`. S_TX 8 cells, H_RX 1 cell (NF 12), 100 fF at ANT. Worst over 0.1-5 GHz (all at 5 GHz).

| S_RX cells | H_TX NF | TX il dB | TX iso dB | TX rl_tx dB | TX rl_ant dB | RX il dB | RX iso ANT-TX dB | RX rl_rx dB | RX rl_ant dB |
|---|---|---|---|---|---|---|---|---|---|
| 8 | 12 | 0.856 | 30.4 | 17.8 | 16.8 | 0.856 | 29.8 | 17.8 | 16.8 |
| 8 | 3 | 0.845 | 30.4 | 18.1 | 17.0 | 0.869 | 24.1 | 17.8 | 16.8 |
| 1 | 12 | 0.727 | 48.5 | 20.9 | 20.0 | 2.44 | 28.1 | 13.3 | 12.1 |
| 1 | 3 | 0.718 | 48.5 | 21.3 | 20.3 | 2.45 | 22.4 | 13.3 | 12.1 |

- Every TX row improves as S_RX and H_TX shrink: -0.14 dB loss, +18 dB isolation, +3.5 dB return loss. The gate-rise
  row does not see S_RX (it turns off entering TX mode). The objective's optimum is the smallest S_RX and H_TX allowed.
- RX mode then: 2.44 dB loss (1 cell, about 30 Ohm on), return loss 12 dB; quarter H_TX costs 5.7 dB of RX isolation.
- With mirrored sizes RX equals TX (symmetric netlist): an RX bench costs one `.sp` run.

Holds. Not built yet. Rule for `arnside/sizing.py`: sizes are chosen per pair, not per FET: one entry for the series
pair (S_TX = S_RX: cells, NF, WF, and their branches C_ff, L_ff, M_ff) and one for the shunt pair (H_TX = H_RX);
the sizing file holds a pair once, the generators read S_RX from the series entry, and sizing.py refuses a file
where a pair differs. The objective and constraints are evaluated in both modes (worst of the two). The
`sp_rx` bench (RX mode: il ANT-RX, iso ANT-TX, rl RX, rl ANT) runs in the first release. A quarter-width fault on a
pair entry quarters both FETs of the pair; the catch stays spec:il_tx (series) and spec:iso_tx_rx (shunt).

## Case 2: TX line floats behind blocking capacitors

Deck `case2_dc_float.sp`. TX mode, VCTX 1.2 V, VCRX 0 V through 5 kOhm per cell, bodies to VSS through 10 kOhm.
Set-ups: `cap` = blocking caps at TX, ANT, RX (100 pF at 0.1 GHz, -j16 Ohm; 10 pF at 2.45 GHz; 10 pF at 0.1 GHz
would be -j159 Ohm, a mismatch of its own); `bleed` = cap plus an rppd (w 0.5 um, l 59 um: 30.1 kOhm) from TX and
ANT to VSS; `dc` = DC-coupled 50 Ohm ports (the benches' set-up). At 13 dBm, `cap` and `bleed` run 5 bleed time
constants (30 us at 0.1 GHz, 3 us at 2.45 GHz); the line's DC level at half time equals the end value to 4 digits.

| f | set-up | line DC, -7 dBm | line DC, 13 dBm | TX line min / max, 13 dBm | gain -7 dBm | gain 13 dBm | compression |
|---|---|---|---|---|---|---|---|
| 0.1 GHz | cap | 0.191 V | 1.538 V | -0.46 / 3.95 V | -0.87 dB | -8.64 dB | 7.76 dB |
| 0.1 GHz | bleed | 0.001 V | 1.467 V | -0.49 / 3.85 V | -0.75 dB | -8.33 dB | 7.57 dB |
| 0.1 GHz | dc | 0.000 V | 0.376 V | -0.82 / 2.31 V | -0.32 dB | -5.73 dB | 5.41 dB |
| 2.45 GHz | cap | 0.190 V | 0.321 V | -1.06 / 1.81 V | -1.03 dB | -1.83 dB | 0.80 dB |
| 2.45 GHz | bleed | -0.000 V | 0.315 V | -1.06 / 1.79 V | -0.91 dB | -1.82 dB | 0.91 dB |
| 2.45 GHz | dc | 0.000 V | 0.051 V | -1.18 / 1.36 V | -0.75 dB | -1.67 dB | 0.91 dB |

(gain = fundamental into the ANT load over the available power; the caps' own reactance is in `cap` and `bleed`.)

- The line is pumped positive: +1.54 V at 0.1 GHz, +0.32 V at 2.45 GHz. With no bleed, even the small-signal level
  (0.19 V) is set by leakage; that alone costs 0.12 dB at both frequencies.
- Pumps (diagnosis in the same deck, `cap`, 0.1 GHz, 13 dBm): VCRX 0 V -> 1.538 V; VCRX -1.5 V (H_TX and S_RX hard
  off) -> 0.630 V. So the off H_TX and S_RX pump most of it, and the on S_TX rectifies the rest: at 0.1 GHz no gate
  follows the swing (5 kOhm x 35 fF: wRC = 0.11), so with gates fixed at 0 / 1.2 V every FET conducts or pinches
  each cycle.
- The suggested fix does not cure it at power: a 30 kOhm bleed moves 1.54 V to 1.47 V (0.1 GHz), 0.32 to 0.31 V
  (2.45 GHz). DC-coupled, the block rectifies 4.5 mA (0.1 GHz) and 1.3 mA (2.45 GHz) into the ports; holding the
  line within 0.1 V would take tens of ohms to VSS, i.e. an external DC return.
- The bleed does set the small-signal level (0.19 V -> 0.6 mV) at no measurable cost: 0.75 dB = 0.32 dB of the
  switch + 0.42 dB of the two 100 pF caps (hand calculation: |S21| = 100 / |100 - j31.8|).
- The DC-coupled bench is no cure at 0.1 GHz either: 5.4 dB compression at 13 dBm; ip1db 5.5 dBm (compression
  0.10 / 0.48 / 0.79 / 1.21 / 1.70 / 3.46 dB at 1 / 4 / 5 / 6 / 7 / 10 dBm). At 2.45 GHz: 0.91 dB at 13 dBm.
- Voltage on the LV FETs at 13 dBm, 0.1 GHz: TX line up to 2.31 V (dc) and 3.95 V (cap), against BVDSS >= 2.0 V and
  VGS <= 1.65 V (SG13G2 Process Specification, section 2.1).

Holds (strongly at 0.1 GHz, weakly at 2.45 GHz). Still open: the suggested fix is not enough. Rules for `spdt`:
- an rppd bleed of 20-50 kOhm from each RF port (TX, RX, ANT) to VSS, in the sizing model (30 kOhm: 0.007 dB
  each, hand calculation 20 log(1 + 25 Ohm / R)); it sets 0 V at small signal, nothing more;
- the datasheet states that each RF port needs an external DC return to VSS (DC-coupled 50 Ohm or a choke), and
  that the block is not specified with series blocking capacitors;
- `p1db` runs at 0.1 GHz as well as 2.45 GHz, and once with 10 pF blocking caps and the bleed, printing the line's
  DC level and the peak drain-source and gate-drain voltages of every FET.
- The 0.1 GHz compression needs a circuit change the plan does not hold (stacked off devices, or a biased line with
  higher gate drive); the P1dB study takes it as a fourth attempt.

## Case 3: nothing sets ESD strength

Deck `case3_esd.sp`. Two anti-parallel stacks of K diodes, each diode a x the kit's 2 kV ESD junction
(`diodevss_mod`, area 35 um2, perimeter 58.08 um: `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_esd.lib`,
subckt `diodevss_2kv`; the cell generator draws it as one 1.26 x 27.78 um n+ stripe in a p+ ring, 9.72 x 37.05 um),
each in its own isolated p-well (kit `isolbox`, a x 10 um x 37.3 um: assumed from that outline plus an NWell ring),
NWell to VDD through 100 kOhm.

Hand calculation, lone shunt C on 50 Ohm at 5 GHz: x = wCZ0, |S11| = x / sqrt(4 + x^2), |S21| = 2 / sqrt(4 + x^2).

| C | 100 fF | 150 fF | 330 fF | 450 fF |
|---|---|---|---|---|
| RL | 22.1 dB | 18.6 dB | 12.0 dB | 9.5 dB |
| loss | 0.03 dB | 0.06 dB | 0.28 dB | 0.51 dB |

String at ANT, 0 V, 5 GHz (`.ac`):

| a | K = 1 | K = 2 | K = 3 | K = 5 | RL alone, K = 3 |
|---|---|---|---|---|---|
| 1 | 127 fF | 110 fF | 109 fF | 109 fF | 21.4 dB |
| 4 | 425 fF | 343 fF | 334 fF | 333 fF | 11.9 dB |
| 16 | 1605 fF | 1258 fF | 1216 fF | 1209 fF | 3.2 dB |
| 32 | 3176 fF | 2476 fF | 2389 fF | 2375 fF | 1.1 dB |

K hardly matters above 2: the ANT-side stack's first p-well sits on ANT, and its well junction (in series with the
NWell-substrate junction) dominates. Every RF row improves as a falls.

String DC current at +-1.41 V (13 dBm peak), 85 C, VDD 1.08 V, a = 1: K = 1: 77 mA; K = 2: 0.22 mA; K = 3: 0.18 uA;
K = 4: 0.01 uA. So K >= 3.

HBM (100 pF at +-2 kV, 1.5 kOhm, 3 uH: 2 ns rise; peak 1.27 A), SPDT at ANT unpowered (VCTX = VCRX = VDD = 0 V,
TX and RX 50 Ohm to VSS), isolbox junctions left out (the kit models them for reverse bias only; with them the
transient does not converge):

| a | K | V(ANT) +2 kV | V(ANT) -2 kV | string current +2 kV | Vds S_TX +2 kV |
|---|---|---|---|---|---|
| 1 | 1 | 8.4 V | 5.4 V | 1.26 A | 8.1 V |
| 1 | 3 | 19.1 V | 7.4 V | 0.92 A | 11.2 V |
| 4 | 3 | 8.6 V | 5.9 V | 1.25 A | 8.3 V |
| 16 | 3 | 4.4 V | 4.0 V | 1.27 A | 4.4 V |
| 32 | 3 | 3.6 V | 3.5 V | 1.27 A | 3.6 V |
| 64 | 3 | 3.2 V | 3.1 V | 1.27 A | 3.2 V |

K = 3, positive, lower levels: a = 1: 5.8 / 8.4 / 12.7 V at 250 / 500 / 1000 V; a = 4: 3.6 / 4.4 / 5.9 V.

- As modelled a kit-size diode drops 8.4 V at 1.27 A (the model's series resistance, 200 Ohm / 35 = 5.7 Ohm,
  dominates). With a = 1, K = 3 the FET drains at ANT take 11 V and 0.34 A (their junctions break down in the model).
- On a negative zap the unpowered S_TX and S_RX turn on (gate 0 V, ANT below it) and carry part of the current; the
  gate-to-ANT voltage equals |V(ANT)|.
- Limit at ANT: the kit gives only operating limits, VGS <= 1.65 V and BVDSS >= 2.0 V (Process Specification
  section 2.1), and a 2.45 nm gate oxide (section 2.16). The 4 V used below for a 100 ns pulse is an assumption,
  not a kit figure.
- Derived, under the kit's models: minimum size per diode 43.7 um of junction perimeter per ampere (58.08 um for
  1.33 A, the kit's 2 kV diode), so a >= 1 at +-2 kV. Maximum K (largest K with V(ANT) <= 4 V at +-2 kV): 0 for
  a = 1, 1 for a = 4, 2 for a = 16, 3 for a = 32 and 64. With K >= 3 for RF, a >= 32: 2.4 pF at ANT, RL 1.1 dB.
  A string that leaves the RF rows room (a <= 4, <= 334 fF) keeps V(ANT) below 4 V only up to about 350 V HBM
  (a = 4) or less than 250 V (a = 1).
- What the models can't tell: the diode's on-resistance and the FETs' breakdown and snapback at ampere currents
  (the kit models are fitted at low current; no TLP data in the kit), the well junctions under forward bias, heating,
  and the gate state of an unpowered chip (VCTX, VCRX assumed held at 0 V). The figures above bound the design only
  as far as the models' series resistance holds.

Holds. Still open. Rules for `esd` (and the SPDT's `esd` bench):
- the specification states an HBM level at ANT (the ESD letter's target is +-2 kV HBM, section "Experimental
  results"); the lead sets it, knowing the conflict above;
- each stack diode has >= 43.7 um of junction perimeter per ampere of HBM peak (58 um at 2 kV); the generator
  refuses less;
- K >= 3 (13 dBm, 85 C) and K <= the largest K whose clamp voltage at the HBM peak stays below the FET limit;
- a discharge bench `esd_hbm` on the extracted SPDT, both polarities, unpowered: peak string current, V(ANT), and
  the drain-source and gate-to-ANT voltages of S_TX and S_RX;
- a TLP test structure (one string, one S_TX cell) on the shuttle, since the models can't settle the clamp voltage.
