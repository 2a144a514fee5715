# Study: cases of the second design review (issue 7)

This study tests the three cases of the second design review on a pre-layout, lumped model with the kit's models only,
since no SPDT layout, sizing or ESD cell exists yet. Every figure names its deck. All runs were made on 2026-12-23
with ngspice 45, one thread, `set rndseed=1` and the tt models (`mos_tt`, `res_typ`, `dio_tt`), at 27 C unless stated.
The review table doc/design_review.rst carries each case's state.

## 1 Model and decks

### 1.1 Running the decks

The decks stay in studies/review2/. The commands below run them.

    make -C studies/review2            # all three decks, about 3 min on one core
    make -C studies/review2 case1      # or case2, case3

The runs go to `build/studies/review2/`, where the kit's `.spiceinit` is copied with `num_threads=1` and the seed
appended. Each deck prints `name = value` lines, which are collected in `build/studies/review2/<deck>.txt`.

### 1.2 Decks

The model and the three decks are listed below with the run time of each.

| deck | what | time |
|---|---|---|
| `studies/review2/cells.inc` | The lumped SPDT. Subcircuit `swfet` is a number of cells, each an sg13_lv_nmos (ng=12, 2 um fingers, L 0.13 um) with a 5 kOhm rppd gate resistor (as `rppd_5k`), and it has a 10 kOhm rppd body resistor per FET. Subcircuit `spdt` holds S_TX, S_RX, H_TX, H_RX and C at ANT. | not run alone |
| `case1_rx_sizing.sp` | `.sp` over 0.1-5 GHz at 50 Ohm in TX and RX mode, for S_RX of 8 or 1 cells and H_TX of NF 12 or 3 | < 1 s |
| `case2_dc_float.sp` | `.tran` from a 50 Ohm source at 13 and -7 dBm, at 0.1 and 2.45 GHz, with the ports behind blocking caps, behind blocking caps plus an rppd bleed, or DC-coupled | 2 min 55 s |
| `case3_esd.sp` | a closed-form shunt-C calculation, the string's C at ANT (`.ac`), the string's DC current at 1.41 V and 85 C, and an HBM `.tran` | 12 s |

### 1.3 What the model holds

The lumped model leaves out the FETs' isolated-well junctions, the feed-forward branch, the wiring and the pads. With
8 series cells, a 24 um shunt and 100 fF at ANT it gives 0.86 dB of loss, 30.4 dB of isolation and 16.8 dB of return
loss, against the architecture document's pre-layout 0.86, 30.2 and 17 dB for the same point. The two decks agree on
the small-signal loss at 2.45 GHz, DC-coupled.
The `.tran` fundamental of case 2 gives 0.752 dB and the `.sp` of case 1 gives 0.742 dB.

## 2 Case 1: a TX-only objective shrinks S_RX and H_TX

### 2.1 Set-up

Deck `case1_rx_sizing.sp` holds S_TX at 8 cells and H_RX at 1 cell of NF 12, with 100 fF at ANT, and varies S_RX and
H_TX.

### 2.2 Results

The table gives the worst value of each figure over 0.1-5 GHz. Every worst value fell at 5 GHz.

| S_RX cells | H_TX NF | TX il dB | TX iso dB | TX rl_tx dB | TX rl_ant dB | RX il dB | RX iso ANT-TX dB | RX rl_rx dB | RX rl_ant dB |
|---|---|---|---|---|---|---|---|---|---|
| 8 | 12 | 0.856 | 30.4 | 17.8 | 16.8 | 0.856 | 29.8 | 17.8 | 16.8 |
| 8 | 3 | 0.845 | 30.4 | 18.1 | 17.0 | 0.869 | 24.1 | 17.8 | 16.8 |
| 1 | 12 | 0.727 | 48.5 | 20.9 | 20.0 | 2.44 | 28.1 | 13.3 | 12.1 |
| 1 | 3 | 0.718 | 48.5 | 21.3 | 20.3 | 2.45 | 22.4 | 13.3 | 12.1 |

Every TX figure improves as S_RX and H_TX shrink. From 8 cells and NF 12 to 1 cell and NF 3, the loss falls by
0.14 dB, the isolation rises by 18 dB and the return loss by 3.5 dB. The gate-rise row does not see S_RX, which turns
off on entering TX mode. The objective's optimum is therefore the smallest S_RX and H_TX allowed.

RX mode then suffers. With 1 cell, about 30 Ohm when on, the RX loss is 2.44 dB and the return loss 12 dB. A quarter
H_TX costs 5.7 dB of RX isolation. With mirrored sizes the netlist is symmetric and RX equals TX, so an RX bench costs
one `.sp` run.

### 2.3 Outcome

The case holds, and its fix is not built yet. The rules for `arnside/sizing.py` follow.

- Sizes are chosen per pair, not per FET. The sizing file holds one entry for the series pair (S_TX = S_RX, with
  cells, NF and WF, and their branches C_ff, L_ff and M_ff) and one for the shunt pair (H_TX = H_RX).
- The file holds a pair once, and the generators read S_RX from the series entry. sizing.py refuses a file where a
  pair differs.
- The objective and the constraints are evaluated in both modes, and the worse of the two counts.
- The `sp_rx` bench runs in the first release. It measures RX mode, with il ANT-RX, iso ANT-TX, rl RX and rl ANT.
- A quarter-width fault on a pair entry quarters both FETs of the pair. Its catch stays spec:il_tx for the series pair
  and spec:iso_tx_rx for the shunt pair.

## 3 Case 2: the TX line floats behind blocking capacitors

### 3.1 Set-up

Deck `case2_dc_float.sp` runs TX mode with VCTX at 1.2 V and VCRX at 0 V, each through 5 kOhm per cell, and the bodies
to VSS through 10 kOhm. It compares the three set-ups below.

| set-up | ports |
|---|---|
| `cap` | Blocking caps at TX, ANT and RX, 100 pF at 0.1 GHz (-j16 Ohm) and 10 pF at 2.45 GHz. 10 pF at 0.1 GHz would be -j159 Ohm, a mismatch of its own. |
| `bleed` | The caps of `cap`, plus an rppd (w 0.5 um, l 59 um, 30.1 kOhm) from TX and from ANT to VSS. |
| `dc` | DC-coupled 50 Ohm ports, the set-up of the benches. |

At 13 dBm, `cap` and `bleed` run for 5 bleed time constants, which is 30 us at 0.1 GHz and 3 us at 2.45 GHz. The
line's DC level at half time equals its end value to 4 digits.

### 3.2 Results

The table gives the line's DC level, its swing and the gain of each set-up. The gain is the fundamental into the ANT
load over the available power, and it includes the caps' own reactance in `cap` and `bleed`.

| f | set-up | line DC, -7 dBm | line DC, 13 dBm | TX line min / max, 13 dBm | gain -7 dBm | gain 13 dBm | compression |
|---|---|---|---|---|---|---|---|
| 0.1 GHz | cap | 0.191 V | 1.538 V | -0.46 / 3.95 V | -0.87 dB | -8.64 dB | 7.76 dB |
| 0.1 GHz | bleed | 0.001 V | 1.467 V | -0.49 / 3.85 V | -0.75 dB | -8.33 dB | 7.57 dB |
| 0.1 GHz | dc | 0.000 V | 0.376 V | -0.82 / 2.31 V | -0.32 dB | -5.73 dB | 5.41 dB |
| 2.45 GHz | cap | 0.190 V | 0.321 V | -1.06 / 1.81 V | -1.03 dB | -1.83 dB | 0.80 dB |
| 2.45 GHz | bleed | -0.000 V | 0.315 V | -1.06 / 1.79 V | -0.91 dB | -1.82 dB | 0.91 dB |
| 2.45 GHz | dc | 0.000 V | 0.051 V | -1.18 / 1.36 V | -0.75 dB | -1.67 dB | 0.91 dB |

The line is pumped positive, to +1.54 V at 0.1 GHz and +0.32 V at 2.45 GHz. With no bleed, leakage sets even the
small-signal level of 0.19 V, and that alone costs 0.12 dB at both frequencies.

The same deck diagnoses the pump in `cap` at 0.1 GHz and 13 dBm. With VCRX at 0 V the line sits at 1.538 V, and with
VCRX at -1.5 V, which holds H_TX and S_RX hard off, it sits at 0.630 V. So the off H_TX and S_RX pump most of it, and
the on S_TX rectifies the rest. At 0.1 GHz no gate follows the swing, since 5 kOhm x 35 fF gives wRC = 0.11. With the
gates fixed at 0 and 1.2 V, every FET conducts or pinches each cycle.

The suggested fix does not cure the pump at power. A 30 kOhm bleed moves the line from 1.54 V to 1.47 V at 0.1 GHz,
and from 0.32 to 0.31 V at 2.45 GHz. DC-coupled, the block rectifies 4.5 mA at 0.1 GHz and 1.3 mA at 2.45 GHz into the
ports. Holding the line within 0.1 V would take tens of ohms to VSS, which is an external DC return.

The bleed does set the small-signal level, from 0.19 V to 0.6 mV, at no measurable cost. Its 0.75 dB is 0.32 dB of the
switch plus 0.42 dB of the two 100 pF caps, from the formula |S21| = 100 / |100 - j31.8|.

The DC-coupled bench is no cure at 0.1 GHz either. It compresses by 5.4 dB at 13 dBm, and its ip1db is 5.5 dBm. The
table gives its compression at lower input powers. At 2.45 GHz it compresses by 0.91 dB at 13 dBm.

| input power | 1 dBm | 4 dBm | 5 dBm | 6 dBm | 7 dBm | 10 dBm |
|---|---|---|---|---|---|---|
| compression, `dc`, 0.1 GHz | 0.10 dB | 0.48 dB | 0.79 dB | 1.21 dB | 1.70 dB | 3.46 dB |

At 13 dBm and 0.1 GHz the TX line reaches 2.31 V (`dc`) and 3.95 V (`cap`) across the LV FETs. The kit's limits are
BVDSS >= 2.0 V and VGS <= 1.65 V (SG13G2 Process Specification, section 2.1).

### 3.3 Outcome

The case holds, strongly at 0.1 GHz and weakly at 2.45 GHz. It is still open, since the suggested fix is not enough.
The rules for `spdt` follow.

- An rppd bleed of 20-50 kOhm runs from each RF port (TX, RX, ANT) to VSS and is part of the sizing model. At 30 kOhm
  it costs 0.007 dB a port, from the formula 20 log(1 + 25 Ohm / R). It sets 0 V at small signal and nothing more.
- The datasheet states that each RF port needs an external DC return to VSS, DC-coupled 50 Ohm or a choke, and that
  the block is not specified with series blocking capacitors.
- `p1db` runs at 0.1 GHz as well as 2.45 GHz, and once with 10 pF blocking caps and the bleed. It prints the line's DC
  level and the peak drain-source and gate-drain voltages of every FET.
- The compression at 0.1 GHz needs a circuit change, such as stacked off devices or a biased line with higher gate
  drive, that the design does not hold yet. The P1dB study takes it as a fourth attempt.

## 4 Case 3: nothing sets the ESD strength

### 4.1 Set-up

Deck `case3_esd.sp` models two anti-parallel stacks of K diodes. Each diode is a times the kit's 2 kV ESD junction,
`diodevss_mod` with an area of 35 um2 and a perimeter of 58.08 um, from subckt `diodevss_2kv` in
`$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_esd.lib`. The cell generator draws that junction as one
1.26 x 27.78 um n+ stripe in a p+ ring of 9.72 x 37.05 um. Each diode sits in its own isolated p-well, the kit's
`isolbox` of a x 10 um x 37.3 um, which is assumed from that outline plus an NWell ring. The NWell is tied to VDD
through 100 kOhm.

### 4.2 Capacitance at ANT

A closed-form calculation gives the cost of a lone shunt C on 50 Ohm at 5 GHz, with x = wCZ0,
|S11| = x / sqrt(4 + x^2) and |S21| = 2 / sqrt(4 + x^2). The table gives its results.

| C | 100 fF | 150 fF | 330 fF | 450 fF |
|---|---|---|---|---|
| RL | 22.1 dB | 18.6 dB | 12.0 dB | 9.5 dB |
| loss | 0.03 dB | 0.06 dB | 0.28 dB | 0.51 dB |

The `.ac` run gives the string's capacitance at ANT, at 0 V and 5 GHz, in the table below. The last column is the
return loss of the string alone at K = 3.

| a | K = 1 | K = 2 | K = 3 | K = 5 | RL alone, K = 3 |
|---|---|---|---|---|---|
| 1 | 127 fF | 110 fF | 109 fF | 109 fF | 21.4 dB |
| 4 | 425 fF | 343 fF | 334 fF | 333 fF | 11.9 dB |
| 16 | 1605 fF | 1258 fF | 1216 fF | 1209 fF | 3.2 dB |
| 32 | 3176 fF | 2476 fF | 2389 fF | 2375 fF | 1.1 dB |

K hardly matters above 2. The first p-well of the ANT-side stack sits on ANT, and its well junction, in series with
the NWell-substrate junction, dominates. Every RF row improves as a falls.

### 4.3 Leakage

The table gives the string's DC current at +-1.41 V, the peak of 13 dBm, at 85 C, VDD 1.08 V and a = 1.

| K | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| string current | 77 mA | 0.22 mA | 0.18 uA | 0.01 uA |

So K >= 3.

### 4.4 HBM discharge

The HBM source is 100 pF at +-2 kV behind 1.5 kOhm and 3 uH, which gives a 2 ns rise and a peak of 1.27 A. The SPDT is
unpowered with VCTX = VCRX = VDD = 0 V, and TX and RX have 50 Ohm to VSS. The isolbox junctions are left out, since
the kit models them for reverse bias only and the transient does not converge with them. The table gives the peaks at
ANT.

| a | K | V(ANT) +2 kV | V(ANT) -2 kV | string current +2 kV | Vds S_TX +2 kV |
|---|---|---|---|---|---|
| 1 | 1 | 8.4 V | 5.4 V | 1.26 A | 8.1 V |
| 1 | 3 | 19.1 V | 7.4 V | 0.92 A | 11.2 V |
| 4 | 3 | 8.6 V | 5.9 V | 1.25 A | 8.3 V |
| 16 | 3 | 4.4 V | 4.0 V | 1.27 A | 4.4 V |
| 32 | 3 | 3.6 V | 3.5 V | 1.27 A | 3.6 V |
| 64 | 3 | 3.2 V | 3.1 V | 1.27 A | 3.2 V |

The table below gives V(ANT) at lower positive levels, with K = 3.

| a | 250 V | 500 V | 1000 V |
|---|---|---|---|
| 1 | 5.8 V | 8.4 V | 12.7 V |
| 4 | 3.6 V | 4.4 V | 5.9 V |

As modelled, a kit-size diode drops 8.4 V at 1.27 A, because the model's series resistance of 200 Ohm / 35 = 5.7 Ohm
dominates. With a = 1 and K = 3 the FET drains at ANT take 11 V and 0.34 A, as their junctions break down in the
model. On a negative zap the unpowered S_TX and S_RX turn on, since their gates are at 0 V and ANT falls below them,
and they carry part of the current. Their gate-to-ANT voltage then equals |V(ANT)|.

### 4.5 Limits and derived sizes

The kit gives only operating limits at ANT, VGS <= 1.65 V and BVDSS >= 2.0 V (Process Specification section 2.1), and
a 2.45 nm gate oxide (section 2.16). The 4 V used below for a 100 ns pulse is an assumption, not a kit figure.

Under the kit's models each diode needs at least 43.7 um of junction perimeter per ampere, since the kit's 2 kV diode
has 58.08 um for 1.33 A. So a >= 1 at +-2 kV. The largest K that keeps V(ANT) <= 4 V at +-2 kV is 0 for a = 1, 1 for
a = 4, 2 for a = 16, and 3 for a = 32 and 64. With K >= 3 for RF, a >= 32, which puts 2.4 pF at ANT with an RL of
1.1 dB. A string that leaves the RF rows room (a <= 4, <= 334 fF) keeps V(ANT) below 4 V only up to about 350 V HBM at
a = 4, or less than 250 V at a = 1.

The models can't tell the diode's on-resistance or the FETs' breakdown and snapback at ampere currents, since the kit
models are fitted at low current and the kit has no TLP data. Nor can they tell the well junctions under forward bias,
the heating, or the gate state of an unpowered chip, where VCTX and VCRX are assumed held at 0 V. The figures above
bound the design only as far as the models' series resistance holds.

### 4.6 Outcome

The case holds and is still open. The rules for `esd` and the SPDT's `esd` bench follow.

- The specification states an HBM level at ANT. The ESD letter's target is +-2 kV HBM (section "Experimental
  results"), and the level is set with the conflict above in view.
- Each stack diode has at least 43.7 um of junction perimeter per ampere of HBM peak, which is 58 um at 2 kV. The
  generator refuses less.
- K >= 3 (13 dBm, 85 C), and K is at most the largest K whose clamp voltage at the HBM peak stays below the FET limit.
- A discharge bench `esd_hbm` runs on the extracted SPDT, in both polarities and unpowered. It reports the peak string
  current, V(ANT), and the drain-source and gate-to-ANT voltages of S_TX and S_RX.
- A TLP test structure of one string and one S_TX cell goes on the shuttle, since the models can't settle the clamp
  voltage.
