Design review: cases that held
===============================

This is the project's one review table. It holds each case raised against the architecture document that held when
it was checked, with what guards it in this repository and its state.

1 Scope
-------

The architecture document had three reviews, and each has its own section. In the first, three reviewers read the
requirements and the architecture document side by side, each looking for one kind of failure, in ordinary operation,
at limits, errors and mode changes, or against the budgets. Each of its findings, D1 to D13 in section 2, was checked
against the architecture, the kit and signoff's help before it was taken. The first review also listed three
suspicions that it had not confirmed by reading, each for the issue that builds the part. The one on the spiral, the
second, is settled and stands in section 2 as S2. The other two, the gate nets' names in kpex's netlist and the series
quarter-width fault at tt, wait for the SPDT (issues 19 and 20). The second review raised three cases, and
the project's study of them found two more, R2-1 to R2-5 in section 3. One reviewer then read the architecture
document as the second review had changed it, and a measurement made at the same review is entered as M1. Both are in
section 4. The third review read the landed switch FET and ESD string, re-simulated parts of them and drew ring breaks
at random (T3-1 to T3-7), and one reviewer then read the SPDT's architecture as those findings changed it (R4-1 to
R4-3). Both are in section 5.

In sections 2, 4 and 5 each row gives the failing case and what guards it now. A guard is named as a test file and its
test function, a bench and its row in a signoff configuration, a make target or a datasheet section. Where the part
that will guard a case is not built, the row names that part, with the issue that is to build it where one is filed,
and says that it is not built yet. In section 3 each
row gives what the study showed and the rule that follows from it. The table below gives the states of all rows.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - state
     - meaning
   * - fixed
     - The fix is built, and the guard that the row names holds it.
   * - already handled
     - The architecture's rules and the project's files hold the case, and nothing is left to build for it.
   * - not built yet
     - The architecture document holds a fix, but the part that carries or guards it is not built.
   * - still open
     - No fix in the architecture document meets the row yet, or the case waits on a study or a measurement.

The figures of sections 2 and 4 are those of the reviews. The figures of section 3 are pre-layout, lumped, from the
kit's models at tt. They come from the study ``doc/study-review2.md``, whose decks are in ``studies/review2/``.

2 Findings of the first review
------------------------------

The table gives each finding of the first review, the test, run or part that guards it, and its state.

.. list-table::
   :header-rows: 1
   :widths: 6 40 44 10

   * - id
     - case
     - what guards it
     - state
   * - D1
     - The architecture document counted the width faults in whole unit cells. A one-cell shunt cut to a quarter
       is not a whole cell, so the patch either changes nothing or removes the device, and the fault cannot fail on
       the row it names.
     - The faults series_quarter_width and shunt_quarter_width of signoff/spdt.limits.toml will patch NF in
       design/spdt.sizing.json, which arnside/sizing.py of issue 19 is to write, and they are not built yet. The
       generators draw NF down to 1, which ``test_accepts_just_inside`` and ``test_refuses_out_of_rule`` hold in
       tests/test_fet.py and in tests/test_swfet.py. swfet_2_3x2, of NF = 3, is drawn, netlisted, extracted and
       matched by ``make lvs-kpex``. The size route of arnside/build.py builds a cell of any NF with its schematic
       netlist, and ``test_value_past_each_rule_is_refused`` and ``test_built_size_matches_its_netlist_in_lvs`` in
       tests/test_size.py hold its refusals and its LVS.
     - not built yet
   * - D2
     - The SPDT is judged on the project's own kpex netlist, and ``make views`` did not run kpex again. A fault copy
       then simulated the clean netlist, and the width faults went unseen.
     - ``make views`` now builds the GDS, the schematic netlists, the kpex netlists and the spirals' model library
       build/ind/inductor.lib (the Makefile's targets gds, netlists, pex and models), so a fault copy of a switch FET
       or a spiral is judged on its own extraction and model. The faults body_resistor_short and guard_ring_break of
       signoff/primitives.toml build with ``make views``. ``test_every_cell_follows_exactly_its_generator_modules``
       in tests/test_makefile.py holds each cell's layout prerequisites, and no test holds the target models yet. The
       SPDT's views in ``make views`` (spdt and spdt_noesd, issue 20) and a test that a changed sizing file changes
       the kpex netlist are not built yet.
     - not built yet
   * - D3
     - Magic's IHP extraction holds no well junction capacitance and reads the spiral as a wire. The switch bodies
       would float ideally in simulation, and the ESD wells' capacitance at ANT would be lost.
     - The swfet cells carry the kit's isolbox in the schematic (``test_one_isolbox_of_the_floor_plans_size`` in
       tests/test_schematic.py) and in the layout (``test_nwell_outer_box_is_the_isolbox`` in tests/test_swfet.py).
       They are signed off on klayout-pex's netlist, named as ``extracted`` in signoff/primitives.toml, and
       doc/swfet.md section 5 gives the isolbox that kpex finds. signoff's LVS refuses the isolbox in the schematic,
       which stands as a ``tool:`` row on signoff/pending, and ``make lvs-kpex`` stands in (arnside/lvs.py,
       tests/test_lvs.py). The well's guard rings are held closed by ``make check-rings`` (arnside/checks/rings.py,
       tests/test_rings.py) with the fault guard_ring_break. A short across its body resistor is the fault
       body_resistor_short, which signoff's LVS cannot catch while it refuses the isolbox (a ``tool:`` row on
       signoff/pending), and the fault body_resistor_short_kpex catches the same patch through ``make lvs-kpex``.
       esd_ant and esd_test are extracted the same way, with an isolbox beside each diode, and signoff's pex passes
       both (doc/esd.md section 3). The spirals ind_0n8 and ind_1n are extracted by kpex too, which reads each as the
       kit deck's device inductor, and arnside.pex adds the spiral's capacitances and substrate, read off the
       drawing, as elements of the cell (``test_a_spiral_gains_its_capacitances_and_substrate_inside_the_cell`` and
       ``test_a_spiral_whose_call_differs_from_its_drawing_is_refused`` in tests/test_pex_mos.py). signoff's lvs
       matches both through the kit's KLayout deck, its pex passes both, and ``make lvs-kpex`` matches both
       (``test_spiral_matches_the_kits_device`` and ``test_spiral_size_at_the_tolerance`` in tests/test_lvs.py,
       doc/ind.md section 3).
     - fixed
   * - D4
     - Magic's "rc" extraction fails on a cell that holds no MOS, as signoff's help says, so rppd, cmim and esd would
       end in FAIL.
     - rppd_5k and cmim_200f are extracted with parasitics "c" in signoff/primitives.toml, and both pass drc, lvs
       and pex in that file's signoff run (doc/primitives.md section 5). esd_ant and esd_test go through kpex
       as in D3, and signoff's pex passes both.
     - fixed
   * - D5
     - The scikit-rf check ran in pytest before any bench had written Touchstone, so it could only fail or not run.
     - The sp_tx bench of signoff/spdt.toml names arnside/touchstone.py as its post script, and its deck comes with
       issue 19. The script, the goals that hold each bench and scikit-rf pair together at every run, and its tests
       on a committed Touchstone file (swapped ports, 10 log against 20 log, a garbled file) are not built yet.
     - not built yet
   * - D6
     - The benches drove a fixed 1.2 V while the corners set vdd to 1.08 V and 1.32 V. The 90 % point was then never
       reached, or the slow corners ran at full drive and read Ron about 18 % low.
     - benches/unit.sp and benches/lone.sp drive the gate and VDD from ``{vdd}``, and the unit bench's rise is
       10-90 % of ``{vdd}``. The rows ron_w and rise of signoff/primitives.toml hold it at ss_hot and ss_cold. The
       SPDT's rise and sp_tx benches, of issue 19, are not built yet.
     - fixed
   * - D7
     - The pending list holds next-release rows, so a rule of no release while pending holds a row blocked the first
       release. Its exception could be read as letting a binding row stand unmet.
     - Milestone 1 is SIGNOFF PASS with only release rows and out-of-reach stretch rows on signoff/pending, which now
       holds ``release:rx_mode``, ``release:controller``, ``release:sp4t``, ``stretch:ip1db`` and
       ``stretch:esd_il``. A release is cut only by ``signoff run --release``, and a row stands unmet at a release
       only as out_of_reach in the locked limits.
     - already handled
   * - D8
     - esd_il is a loss difference. The ESD string's capacitance can improve the match and make it negative, and
       signoff fails a lone max that only a negative value meets.
     - The esd bench of signoff/spdt.toml lists esd_il_db in ``as_printed``. Its deck, benches/esd_il.sp, is not
       built yet.
     - fixed
   * - D9
     - The CI budget had no measured basis. p1db holds each power step for five body time constants of 6-15 ns,
       which could cost up to 100 core-minutes.
     - doc/runtime.md keeps a measured time for each stage (section 2) and each CI run (section 4), and each issue
       updates it. The p1db bench, one ``.tran`` from the operating point with at most 8 steps and its minutes set
       from a measured run, is not built yet, and doc/runtime.md section 3 lists the SPDT's benches as not measured.
     - fixed
   * - D10
     - The architecture document took 100 fF of ESD capacitance at ANT. Each diode's isolated well adds its
       junction capacitance, 150-450 fF at ANT, which costs 0.16-0.41 dB at 5 GHz and puts rl_ant near 10 dB.
     - The extracted esd_ant puts 130.6 fF at ANT at 0 V and tt, and data/esd.csv gives the capacitance of every
       string size at each corner and bias for the sizing model (doc/esd.md section 5). Each well's NWell floats
       at RF behind its own 100 kOhm rppd string, as the swfet cells' do. arnside/sizing.py of issue 19, which is to
       read data/esd.csv, is not built yet.
     - not built yet
   * - D11
     - Off FETs with their gates at 0 V conduct near 2 Vth of swing, and a body held at RF ground by its well
       forward-biases near 0.6 V. On paper the input P1dB is then 6-11 dBm against the 13 dBm row.
     - The p1db bench on the extracted SPDT and the P1dB study doc/study-p1db.md, which tries an RF-floating NWell,
       the body resistor's value and stacked off devices in that order, are not built yet. The assembled SPDT fails
       the stretch row, compressing by more than 1 dB at 13 dBm at 2.45 GHz in TX mode. The row stands on
       signoff/pending as ``stretch:ip1db``.
     - not built yet
   * - D12
     - Coff per um from a lone unit cell misses the capacitance of the interleaved straps, about 5-6 fF per 24 um
       cell. Isolation after extraction would then fall 3-6 dB below the sizing's.
     - Bench unit runs on the extracted swfet_4 and holds the rows coff_w, ron_w, cg_w and rise of
       signoff/primitives.toml, whose results are in doc/swfet.md section 6.1. ``make data`` runs the same bench on
       extracted swfets of every NF and WF the sizing chooses from into data/unit_cell.csv (doc/swfet.md section
       6.5, read by ``arnside.unitcell.read``). doc/swfet.md has the picture of the strap plan in section 2.2
       and the lone cell on bench lone in section 6.2. The check of the sizing model, arnside/model.py of issue 19,
       against the extracted SPDT of issue 20 is not built yet.
     - fixed
   * - D13
     - A quarter-width shunt costs about 5 dB of isolation, so the shunt fault is caught only when the worst corner
       lies within about 5 dB of the 25 dB row.
     - The fault shunt_quarter_width of signoff/spdt.limits.toml and the sizing's quarter-width rows per corner
       (issue 19) are not built yet. The shunt is the smallest that meets 25 dB plus 3 dB, the 3 dB being the gap
       between simulated and measured isolation in section 3 of "A novel loss compensation technique analysis and
       design for 60 GHz CMOS SPDT switch". The reviewer's wider shunt was turned down, since it would leave the
       fault nothing to catch. If the extracted design still passes at quarter width, the fault stays listed, unmet,
       with its figures.
     - not built yet
   * - S2
     - The kit's deck may read the spiral's turn count from the number of TopMetal2 polygons, so only the project's
       own model should be simulated.
     - The deck reads nr_r as the number of TopMetal2 polygons, and the project's continuous winding reads nr_r = 1
       at any turn count (``test_kits_deck_measures_deck_params`` in tests/test_ind.py, through kpex). No simulation
       reads nr_r. signoff's LVS and kpex take w, s and d, where d is the core's width less 2 w
       (``test_deck_params_measure_the_drawn_core``), and the least d is the kit's for nr_r = 1
       (``test_every_turn_count_takes_the_kits_least_for_one_winding``). The model is the project's own, computed by
       arnside.indmodel from the drawn polygons and chosen by geometry. build/ind/inductor.lib gives each call the
       series branch of the spiral whose w, s and d it carries, a call of another geometry stops ngspice, and two
       spirals of the same w, s and d are refused (``test_each_call_runs_its_own_spirals_series_branch``,
       ``test_a_call_just_past_the_match_limit_stops_ngspice`` and
       ``test_library_refuses_two_spirals_of_the_same_w_s_and_d`` in tests/test_indmodel.py). Five listed misses
       there show that a call one 5 nm step off a spiral's w, s or d, or between two spirals, still runs, which
       touches neither named spiral (doc/ind.md section 8.4). The model's own checks are
       ``test_bar_self_inductance_by_hand``, ``test_neumann_sum_against_current_sheet``, ``test_rdc_by_hand`` and
       ``test_skin_factor_by_hand`` in tests/test_indmodel.py, and in tests/test_indsearch.py
       ``test_l_two_ways_within_5_percent_on_drawn_spirals``, with two listed misses at 2.5 and 4.5 turns, and
       ``test_bench_l_q_and_r_at_2g45_against_the_closed_form``. The generator's refusals are ``test_refuses`` in
       tests/test_ind.py (doc/ind.md section 7).
     - fixed

3 Cases of the second review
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
       and that an RX-mode S-parameter bench runs in the first release. arnside/sizing.py sizes each pair from one
       entry and refuses a design whose pairs differ (tests/test_sizing.py::test_a_series_pair_that_differs_is_refused
       and ``..._shunt_pair_...``), and it evaluates the chosen design in both modes. The bench sp_rx runs on the
       schematic and the assembled SPDT (doc/spdt.md section 5). The rows il_rx, iso_rx_tx, rl_rx and rl_ant_rx
       stand on signoff/pending until the layout of issue 20 is extracted.
     - fixed
   * - R2-2
     - The block does not hold "RF ports at 0 V DC". With blocking capacitors at the ports the TX-ANT line has no
       DC path. The FETs rectify the signal and push the line positive, and S_TX loses drive. The 50 Ohm benches
       hold the line at 0 V and never see it.
     - At 13 dBm and 0.1 GHz the line sits at +1.54 V, with 7.8 dB of compression (5.4 dB DC-coupled). At
       2.45 GHz it sits at +0.32 V. A 30 kOhm rppd bleed only fixes the small-signal level (0.19 V -> 0 V), and
       at power the block rectifies 1-5 mA. The rule is that the RF ports get bleed resistors, that the
       datasheet requires an external DC return at each port, and that p1db also runs at 0.1 GHz and once with
       blocking caps. The architecture document holds no fix for the compression at 0.1 GHz. The rows in
       signoff/spdt.toml are vdc_line (<= 10 mV, blocking caps, -7 dBm) and the stretch row ip1db_0g1. The SPDT
       now has 30 kOhm bleeds at TX, RX and ANT, its datasheet asks for an external DC return at each RF port
       (doc/spdt.md section 1), and bench dcfloat reads 0.232 mV on the schematic at tt. The p1db bench, at
       2.45 and 0.1 GHz, is not built yet.
     - still open
   * - R2-3
     - No ESD level, diode current or clamp voltage is specified. Every RF row rewards a smaller string, so a
       token string passes sign-off and the first discharge at ANT can kill the LV FETs.
     - With kit-size diodes (the 58 um perimeter of the 2 kV diode) and K = 3 the string puts 109 fF at ANT, but
       ANT reaches 19 V for 2 kV HBM. Holding 4 V (an assumed oxide limit) at K = 3 needs 32x the diode, which
       is 2.4 pF and an RL of 1.1 dB. The rule is to state the HBM level, to give each diode >= 43.7 um of
       perimeter per ampere, to keep K >= 3 and below the clamp limit, and to add a discharge bench at ANT and a
       measured test structure, since the models are not fitted at ampere currents. The level is 2 kV HBM at ANT.
       esd(k, perimeter) refuses less perimeter and K below 3 (tests/test_esd.py), esd_test is the test
       structure, and doc/esd.md gives the string's capacitance per size (section 5) and its clamp voltage
       where the HBM transient found a solution, 17.2 V at +2 kV for K = 3 and 100 um (section 6.2). The rows
       are hbm_share in signoff/spdt.toml, not built yet, and esd_leak and esd_onset in
       signoff/primitives.toml, of which esd_onset is missed (section 4 below, R3-3). The clamp-voltage limit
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

4 Findings of the second review's reviewer, and M1
--------------------------------------------------

One reviewer read the architecture document as the second review had changed it, looking for faults at limits, mode
changes and budgets. The reviewer also checked the gate rise at ss_hot, the two quarter-width faults, the
body-resistor short in LVS, the port bleeds, the string's leakage and the device stress at 13 dBm, and found that each
held. The body-resistor short is now the fault body_resistor_short of signoff/primitives.toml, caught through
``make lvs-kpex`` as D3 gives.

The table gives each of the reviewer's findings and the measurement M1, what guards each, and its state.

.. list-table::
   :header-rows: 1
   :widths: 6 40 44 10

   * - id
     - case
     - what guards it
     - state
   * - R3-1
     - On a negative zap at ANT with the controls at 0 V, S_TX and S_RX turn on and H_TX and H_RX conduct from their
       ports, so the FET path takes most of the pulse. Through the kit's diode model the string's share is 0.19 at
       a = 1 and 0.87 at a = 64, so hbm_share cannot reach 0.9 on this polarity at any size.
     - The esd_hbm bench, on both polarities with the controls at 0 V and floating, prints the share and the
       gate-to-channel voltage of each polarity against the row hbm_share of signoff/spdt.toml, which stands on
       signoff/pending as ``spdt:spec:hbm_share``. It is not built yet. The attempts are floating controls, gate
       coupling and a larger string, in that order, and after three recorded attempts the row stays listed with its
       best figure.
     - still open
   * - R3-2
     - On a positive zap a share of 0.9 needs a = 3 or 4, which puts 259-334 fF at ANT. With the off S_RX's strap
       capacitance, rl_ant falls to 9.3-10.7 dB and the loss rises to 1.22-1.37 dB at 5 GHz, before the well
       junctions and the corners.
     - The sizing model gives ANT a capacitance budget of string, off series pair, pad and branch, and the series
       spiral ind_0n8 joins the string to the switches. ind_0n8 is built, but its series R at 5 GHz is 2.78 to 3.66
       Ohm over the corners against the row's 1.2 Ohm (row ind_r_0n8 on signoff/pending, doc/ind.md section 5.2), so
       the sizing must take the spiral's R from its model. arnside/model.py takes the string, the off pair's
       two-port and the spiral's model at ANT, and the sizing chose a 125 um string with ind_0n8 (doc/spdt.md
       section 3). On the assembled SPDT, rl_ant is 17.98 dB and il_tx 1.336 dB at ss_hot (make assembled-sim,
       tests/test_model_assembled.py). The pad and the layout's wiring enter with issue 20.
     - fixed
   * - R3-3
     - A diode string drawn with the kit's ESD recognition extracts as idiodevss_2kv or idiodevss_4kv, which the
       kit's ngspice library lacks. With the plain diode recognition it extracts as dantenna, whose series
       resistance is 6.3 kOhm at 35 um2, so every bench on the extracted SPDT would stop or clamp nothing.
     - models/esd.lib supplies both subcircuits from the kit's diodevss_mod junction, and ``python -m
       arnside.esdmodel`` holds them to the kit's own diodevss_2kv and diodevss_4kv within 1 % at 10 mA and 1 A
       (tests/test_esd_model.py, doc/esd.md section 3). The well junctions stay in the isolbox that kpex extracts
       beside each diode. arnside.pex writes each diode's drawn area and perimeter on its call and appends the
       subcircuit, and the generated symbol xschem/idiodevss_2kv.sym gives the schematic the same one
       (tests/test_esd_pex.py). signoff's pex passes esd_ant and esd_test, and the benches esd and esd_leak run
       on the extracted esd_ant. The row esd_leak is met. The row esd_onset is missed at three corners, since the
       ANT-side wells' junction to their NWell conducts into VDD at about VDD + 0.6-0.86 V (doc/esd.md section
       4), and stands on signoff/pending.
     - still open
   * - R3-4
     - The study's transient did not converge with the isolbox junctions, which kpex keeps and the kit models in
       reverse bias only. In a flat netlist the string's current also cannot be told from the H_TX and H_RX
       currents.
     - The string's return is its own labelled VSS piece, declared in ``joined`` for esd_ant and esd_test. The
       HBM transient on the extracted string alone, with every device in, found a solution for one zap of sixteen
       (doc/esd.md section 6.2, data/esd_hbm.csv), and the rest are listed there as unable to run. The esd_hbm
       bench on the SPDT, which is to measure the string's current through that piece, is not built yet. The
       operating points of the extracted string need gmin stepping from the start, and ten of 96 runs of
       data/esd.csv found none within 10 minutes (doc/esd.md section 4.1).
     - still open
   * - R3-5
     - vdc_line is a lone max of a signed level. With the bleeds the level reads -0.000 V, and signoff fails a lone
       max that only a negative value meets.
     - The dcfloat bench prints vdc_max_mv as the largest magnitude of the DC level of TX, ANT or RX, against the
       row vdc_line of signoff/spdt.toml. benches/dcfloat.sp prints it, and on the schematic at tt it reads
       0.232 mV (doc/spdt.md section 7). The bench lists vdc_max_mv in as_printed, since signoff takes a level this
       far below 1 mV for a unit slip.
     - fixed
   * - R3-6
     - A width fault patches NF in the sizing file. NF = 10 has no quarter, and a patch goes stale when the sizing
       runs again.
     - arnside/sizing.py keeps NF a multiple of 4 and refuses a sizing file that breaks it
       (tests/test_sizing.py::test_nf_not_a_multiple_of_4_is_refused). The patches
       tests/cases/faults/series_quarter_width.patch and shunt_quarter_width.patch quarter NF of one pair's entry,
       12 to 3, and a stale patch fails to apply (tests/test_sizing.py::test_a_width_fault_quarters_nf_of_its_pair_alone).
       The views of a fault copy still build with NF 3 (tests/test_spdt_views.py). The faults catch nothing until
       the layout exists, and stand on signoff/pending. The characterisation of
       data/unit_cell.csv holds only NF of 4, 8, 12 and 16 (``test_sizes_keep_nf_a_multiple_of_four`` in
       tests/test_unitcell.py), and the generators draw every NF from 1, as D1 gives.
     - not built yet
   * - M1
     - Measured at the review, the old sw_unit_12x2, whose interleaved Metal2 S and D combs added D-S coupling, had
       more Coff per um than the same device wired as a kit PCell, at the same Ron. doc/swfet.md section 6.2 gives
       the figures.
     - The unit cell is wired for the least D-S coupling, with sources and drains leaving on opposite sides and on
       different metals (doc/swfet.md section 2.1). The row coff_w of signoff/primitives.toml bounds Coff per um of
       the extracted swfet_4 on bench unit. doc/swfet.md has the picture of the strap plan in section 2.2 and
       compares the lone cell before and after the change on bench lone in section 6.2.
     - fixed

5 Third review
--------------

The third review read what had landed as an RF designer would, re-simulated parts of it, compared the swfet's
extraction with the kit's PCell device and drew 80 ring breaks with seed 20261223. One reviewer then read the SPDT's
architecture as these findings changed it. That reviewer also checked the series and shunt quarter-width faults at
ss_hot, the string's added loss at 2.45 GHz and the CI time, and found that each held. Whether kpex turns the gate
labels in the SPDT's top cell into extra ports was not shown, and can be shown only on the SPDT's layout (issue 20).

The table gives each finding, what guards it and its state.

.. list-table::
   :header-rows: 1
   :widths: 6 40 44 10

   * - id
     - case
     - what guards it
     - state
   * - T3-1
     - esd_ant as drawn (K = 4, 58.3 um) carries 0.61 of a +2 kV zap in the lumped study, and K = 3 at about four
       times the perimeter carries 0.99. Extracted, esd_ant puts only 131 fF at ANT.
     - data/esd.csv gives the capacitance of strings of K = 3 and 4 and 58.3 to 200 um (doc/esd.md section 5), and
       data/esd_hbm.csv their HBM response, for the sizing to choose the string by the row hbm_share. Only one zap
       of sixteen found a solution on the extracted strings (doc/esd.md section 6.2). arnside/sizing.py (issue 19)
       and the esd_hbm bench on the SPDT are not built yet.
     - not built yet
   * - T3-2
     - idiodevss_2kv fixed 35 um2 and 58.08 um, and kpex wrote m = 1, so a 200 um stripe simulated at a third of
       its junction.
     - arnside.pex writes each extracted diode's drawn area and perimeter on its call and refuses a call left with
       m= or without a size (``test_call_with_m_or_without_area_and_perimeter_fails``). On a string built by the
       size route, ``test_size_route_string_extracts_at_its_drawn_size`` in tests/test_esd_pex.py extracts
       esd(3, 120) through kpex and holds every call within 1 % of the drawing, and
       ``test_a_longer_stripe_extracts_at_its_own_size`` holds one lengthened stripe to its own size.
     - fixed
   * - T3-3
     - On the extracted swfet_1 off at 13 dBm and 2.45 GHz, the p-well to nBuLay junction holds the body at a fifth
       of the drain swing, and the drain-body junction is forward by 0.88 V.
     - The p1db bench on the extracted SPDT and the P1dB study, trying stacked off devices, the body resistor and
       bootstrapping in that order, are not built yet. The row stands on signoff/pending as ``stretch:ip1db``.
     - not built yet
   * - T3-4
     - The unit rise bench steps the gate from an ideal source, while the arm's gate load of about 450 fF at
       ff_cold leaves a 170 Ohm driver no margin at ff_cold_wcs.
     - The rise bench drives VCTX and VCRX through 100 Ohm, probes every gate that turns on, and prints the
       largest driver resistance for which the row holds, rdrv_max_ohm. doc/spdt.md section 6 gives it at the four
       corners and at ff_cold_wcs on the assembled SPDT.
     - fixed
   * - T3-5
     - Bench unit printed only the D-S capacitance, while the off swfet_4 also holds 18.3 fF from D and 22.7 fF
       from S to VSS, and a model from D-S alone is 0.08 dB optimistic at 5 GHz.
     - Bench unit prints each port's capacitance to VSS in both states (cd_off_ff_per_um, cs_off_ff_per_um,
       cd_on_ff_per_um and cs_on_ff_per_um) and Ron at 5 GHz, and data/unit_cell.csv carries them for every size
       and corner (doc/swfet.md section 6). The hand check port_c_vs_sp holds cd_off and cs_off to the Y matrix of
       an sp run on the same netlist (tests/test_handcheck.py::test_port_c_vs_sp). arnside/model.py takes each FET
       as its pi between D and S over frequency from bench unit_y (data/unit_y.csv), which agrees with these
       figures at 5 GHz within 0.01 %. Against the assembled SPDT at tt and ss_hot in both modes it holds loss within
       0.1 dB, isolation within 1 dB and return loss within 1.5 dB at 0.1, 2.45 and 5 GHz, except isolation at
       0.1 GHz, 1.1 to 1.2 dB off, a listed miss (tests/test_model_assembled.py, doc/spdt.md section 4.2).
     - fixed
   * - T3-6
     - kpex's netlists carried no pre_layout flag, so the kit's model added its own overlap and fringe estimate on
       top of the extracted wiring.
     - arnside.pex writes pre_layout=0 on every MOS line and refuses a netlist with a MOS line that lacks it
       (tests/test_pex_mos.py). The unit rows, data/unit_cell.csv, data/crossings.csv and the hand checks are
       re-run on the new netlists (doc/swfet.md section 8).
     - fixed
   * - T3-7
     - 15 of 70 seeded ring breaks that must fail passed the ring check, through corner-touching pieces, nSD.block
       over the n+ ring and a gate across the n+ ring.
     - The check reads rings as the kit's LVS does (minimum-coherence merge, n+ as Activ minus pSD and
       nSD.block, ring diffusion as Activ minus GatPoly) and fails a cell named in ``--wells`` that has no
       isolated well. The ring cases in tests/cases/rings/, with each class of break in corner and straight
       forms, hold it (tests/test_rings.py). The seeded draw itself is not in the repository and was not run
       again.
     - fixed
   * - R4-1
     - esd(3, about 200) puts an estimated 400-500 fF at ANT. With 8 series cells, 1 shunt cell and 0.7 nH, 450 fF
       gives 1.43 dB of loss at ss_hot and 5 GHz, so il_tx fails.
     - The string's perimeter is a variable of the sizing, bounded below by a +2 kV share of 0.92, and its drawn
       capacitance from data/esd.csv enters the RF model with the spiral. The spiral ind_0n8 is built with 0.737 nH
       and 3.66 Ohm at 5 GHz and ss_hot, where the case took 0.7 nH and 1 Ohm (doc/ind.md section 6). The sizing
       output and the rows il_tx and rl_ant of the sp_tx bench guard it. The sizing takes K = 3 and the perimeter
       from 58.3 to 200 um with the spiral in one search, and chose 125 um, whose share is 0.931 and whose
       capacitance at ANT is 233 to 251 fF over the corners, interpolated in data/esd.csv. The share binds, at a
       cost of 0.073 dB of loss (doc/spdt.md section 3.3).
     - fixed
   * - R4-2
     - hbm_share, the smaller polarity, cannot reach 0.9 on the negative zap at any string size, so SIGNOFF PASS is
       out of reach as the milestone reads.
     - The row is not redefined. The esd_hbm bench on the SPDT, on both polarities, and the ESD study's record of at
       least three design attempts on the negative zap are to guard it. If the attempts fail, the row is written as
       out_of_reach with its best figure. No attempt is made yet.
     - still open
   * - R4-3
     - With 11 cells switching on through 100 Ohm, a 32 um cell rises in about 681 ps at tt and 770 ps at the
       slowest crossing, and a 24 um cell in 511 and 575 ps.
     - data/unit_cell.csv and data/crossings.csv give the rise per size and at the crossings. The sizing's rise
       constraint takes the 100 Ohm driver at ff_cold_wcs and caps the cell at NF 12 x WF 2 um
       (tests/test_sizing.py::test_a_cell_past_nf_12_by_wf_2_is_refused). The rise bench runs on the assembled SPDT
       at ff_cold_wcs (doc/spdt.md section 6).
     - fixed
