Design review: cases that held
===============================

Cases raised against the plan that a simulation showed to be real. Each names its study and its state:
fixed, already handled, not built yet, still open, or wrong. Figures: pre-layout, lumped, kit models, tt
(``docs/study-review2.md``, decks in ``studies/review2/``).

.. list-table::
   :header-rows: 1
   :widths: 6 44 40 10

   * - id
     - case
     - what the study showed, and the rule
     - state
   * - R2-1
     - Every sizing objective and constraint is a TX-mode figure, and each FET is sized on its own. In TX mode
       S_RX and H_TX are off and only load the line, so the optimiser makes them as small as allowed and RX
       mode is left unusable, with no bench to notice.
     - S_RX from 8 cells to 1: TX loss 0.86 -> 0.73 dB, isolation 30.4 -> 48.5 dB, return loss +3 dB; RX loss
       0.86 -> 2.44 dB. Rule: sizing.py sizes the series pair and the shunt pair (and their branches) as pairs,
       evaluates both modes, and an RX-mode S-parameter bench runs in the first release. Rows il_rx, iso_rx_tx,
       rl_rx, rl_ant_rx (limits as TX mode) stand in signoff/spdt.toml, on signoff/pending until built.
     - not built yet
   * - R2-2
     - "RF ports at 0 V DC" is not held by the block. With blocking capacitors at the ports the TX-ANT line has
       no DC path; the FETs rectify the signal and push the line positive, S_TX loses drive. The 50 Ohm benches
       hold the line at 0 V and never see it.
     - 13 dBm, 0.1 GHz: line at +1.54 V, 7.8 dB compression (5.4 dB DC-coupled); 2.45 GHz: +0.32 V. A 30 kOhm
       rppd bleed only fixes the small-signal level (0.19 V -> 0 V); at power the block rectifies 1-5 mA.
       Rule: bleed resistors at the RF ports, the datasheet requires an external DC return at each port, and
       p1db also runs at 0.1 GHz and once with blocking caps. The 0.1 GHz compression has no fix in the plan.
       Rows in signoff/spdt.toml: vdc_line (<= 10 mV, blocking caps, -7 dBm) and the stretch row ip1db_0g1.
     - still open
   * - R2-3
     - No ESD level, diode current or clamp voltage is specified; every RF row rewards a smaller string, so a
       token string passes sign-off and the first discharge at ANT can kill the LV FETs.
     - Kit-size diodes (the 2 kV diode's 58 um perimeter), K = 3: 109 fF at ANT, but 19 V at ANT for 2 kV HBM.
       Holding 4 V (an assumed oxide limit) at K = 3 needs 32x the diode: 2.4 pF, RL 1.1 dB. Rule: state the HBM
       level, >= 43.7 um of perimeter per ampere per diode, K >= 3, K below the clamp limit, a discharge bench
       at ANT, and a measured test structure (the models are not fitted at ampere currents). Level stated: 2 kV
       HBM at ANT (issue 5's level). Rows: hbm_share (the string carries >= 90 % of the peak current) in
       signoff/spdt.toml, esd_leak (<= 1 uA at +-1.41 V) in signoff/primitives.toml. The clamp-voltage limit for
       the FETs at ANT is not set: the kit gives no figure for ESD pulses.
     - still open
   * - R2-4
     - Found by the same study (not in the issue): no row bounds the voltage across a device at 13 dBm.
     - 0.1 GHz, 13 dBm: the TX line reaches 2.31 V DC-coupled, 3.95 V with blocking caps; the kit's process
       specification gives VGS <= 1.65 V and BVDSS >= 2.0 V (section 2.1). Rule: a p1db-bench figure for the
       largest |Vds| and |Vgs| of each FET, with a row; not written yet (no limit chosen for a transient swing).
     - still open
   * - R2-5
     - Found by the same study: with the chip unpowered, VCTX and VCRX are undefined during a discharge; on a
       negative zap the series FETs turn on and see |V(ANT)| gate to channel.
     - The HBM study assumed VCTX = VCRX = 0 V. Rule: esd_hbm runs with the controls floating too.
     - still open
