Design review: cases that held
===============================

This is the project's one review table. It holds the cases raised against the plan that a simulation showed to be
real.

1 Scope
-------

Each row names its study and its state, which is one of fixed, already handled, not built yet, still open or wrong.
The figures are pre-layout, lumped, from the kit's models at tt. They come from the study ``doc/study-review2.md``,
whose decks are in ``studies/review2/``.

2 Cases of the second review
----------------------------

The table gives each case, what the study showed with the rule that follows from it, and the state.

.. list-table::
   :header-rows: 1
   :widths: 6 44 40 10

   * - id
     - case
     - what the study showed, and the rule
     - state
   * - R2-1
     - Every sizing objective and constraint is a TX-mode figure, and each FET is sized on its own. In TX mode
       S_RX and H_TX are off and only load the line, so the optimiser makes them as small as allowed. RX mode is
       then left unusable, with no bench to notice.
     - Shrinking S_RX from 8 cells to 1 lowers the TX loss from 0.86 to 0.73 dB, raises the isolation from 30.4
       to 48.5 dB and the return loss by 3 dB, and raises the RX loss from 0.86 to 2.44 dB. The rule is that
       sizing.py sizes the series pair and the shunt pair (and their branches) as pairs and evaluates both modes,
       and that an RX-mode S-parameter bench runs in the first release. The rows il_rx, iso_rx_tx, rl_rx and
       rl_ant_rx, with the limits of TX mode, stand in signoff/spdt.toml and on signoff/pending until built.
     - not built yet
   * - R2-2
     - The block does not hold "RF ports at 0 V DC". With blocking capacitors at the ports the TX-ANT line has no
       DC path. The FETs rectify the signal and push the line positive, and S_TX loses drive. The 50 Ohm benches
       hold the line at 0 V and never see it.
     - At 13 dBm and 0.1 GHz the line sits at +1.54 V, with 7.8 dB of compression (5.4 dB DC-coupled). At
       2.45 GHz it sits at +0.32 V. A 30 kOhm rppd bleed only fixes the small-signal level (0.19 V -> 0 V), and
       at power the block rectifies 1-5 mA. The rule is that the RF ports get bleed resistors, that the
       datasheet requires an external DC return at each port, and that p1db also runs at 0.1 GHz and once with
       blocking caps. The plan has no fix for the compression at 0.1 GHz. The rows in signoff/spdt.toml are
       vdc_line (<= 10 mV, blocking caps, -7 dBm) and the stretch row ip1db_0g1.
     - still open
   * - R2-3
     - No ESD level, diode current or clamp voltage is specified. Every RF row rewards a smaller string, so a
       token string passes sign-off and the first discharge at ANT can kill the LV FETs.
     - With kit-size diodes (the 58 um perimeter of the 2 kV diode) and K = 3 the string puts 109 fF at ANT, but
       ANT reaches 19 V for 2 kV HBM. Holding 4 V (an assumed oxide limit) at K = 3 needs 32x the diode, which
       is 2.4 pF and an RL of 1.1 dB. The rule is to state the HBM level, to give each diode >= 43.7 um of
       perimeter per ampere, to keep K >= 3 and below the clamp limit, and to add a discharge bench at ANT and a
       measured test structure, since the models are not fitted at ampere currents. The level stated is 2 kV
       HBM at ANT, the rating of issue 12's ESD string. The rows are hbm_share (the string carries >= 90 % of
       the peak current) in signoff/spdt.toml and esd_leak (<= 1 uA at +-1.41 V) in signoff/primitives.toml. The clamp-voltage limit
       for the FETs at ANT is not set, since the kit gives no figure for ESD pulses.
     - still open
   * - R2-4
     - The same study found this case, which is not in the issue. No row bounds the voltage across a device at
       13 dBm.
     - At 0.1 GHz and 13 dBm the TX line reaches 2.31 V DC-coupled and 3.95 V with blocking caps. The kit's
       process specification gives VGS <= 1.65 V and BVDSS >= 2.0 V (section 2.1). The rule is a p1db-bench
       figure for the largest \|Vds\| and \|Vgs\| of each FET, with a row. The row is not written yet, since no
       limit has been chosen for a transient swing.
     - still open
   * - R2-5
     - The same study found this case. With the chip unpowered, VCTX and VCRX are undefined during a discharge.
       On a negative zap the series FETs turn on and see \|V(ANT)\| from gate to channel.
     - The HBM study assumed VCTX = VCRX = 0 V. The rule is that esd_hbm also runs with the controls floating.
     - still open
