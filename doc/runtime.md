# Run times

This sheet keeps the measured wall time of each stage of the build, the tests and the sign-off, and of whole CI runs.
Each time names its source, a run or a document.

## 1 Method

The runs were made on a clean clone with an empty HOME, on this project's CI machine (8 cores, as `nproc` reports).
Run R1 measured the stages one by one on 2026-12-23, at the commit after issue 2's datasheet. It ran `make setup`,
`make gds`, `make netlists`, pytest and `signoff run signoff/primitives.toml` in turn. The times of the signoff stages
are the `seconds` of build/signoff/primitives/report.json.

## 2 Stage times

Runs R11 and R12 (section 4) timed the stages of one whole `.ci/run` each, on a clean clone at commit e78fe8d with an
empty HOME. R11 had the machine's 8 cores and R12 two of them (`taskset -c 0,1`). The times of the build stages come
from the files' modification times, and those of the sign-off groups are the `seconds` of
build/signoff/NAME/report.json. The table gives each stage in both runs.

| stage | command | R11, 8 cores | R12, 2 cores | notes |
|---|---|---|---|---|
| set-up | `make setup` (venv, pip install of klayout, numpy, scikit-rf, pytest) | 22 s | 20 s | once per clean clone |
| kpex set-up | `make setup-kpex` (Python 3.12 venv, pip install of klayout-pex 0.11.1) | 20 s | 21 s | once per clean clone |
| views | `make views`, 11 GDS, 11 xschem netlists, 6 kpex extractions one after another | 204 s | 203 s | kpex: swfet_4 23 s, swfet_8 37 s, swfet_1 11 s, swfet_2_3x2 10 s, esd_ant 58 s, esd_test 64 s (R11) |
| sign-off of the primitives | `signoff run signoff/primitives.toml`, its groups side by side | 170 s | 374 s | |
| sign-off, drc | the kit's KLayout deck, 11 cells | 14 s | 16 s | |
| sign-off, lvs | Magic and netgen, and the kit's KLayout deck for the isolation boxes | 2 s | 3 s | |
| sign-off, extraction | Magic, and the check of kpex's netlists | 8 s | 67 s | |
| sign-off, spec | benches unit, res, esd and esd_leak at their corners | 79 s | 209 s | one unit run takes about 60 s of one core |
| sign-off, faults | 3 fault copies, each remaking only the views its patch touches | 91 s | 165 s | |
| sign-off of the SPDT | `signoff run signoff/spdt.toml`, its two swfet faults | 86 s | 91 s | nothing of the SPDT is built |
| tests | `pytest -q` (1173 passed, 1 expected failure) | 300 s | 317 s | the three kpex runs of tests/test_esd_pex.py and tests/test_esd.py take about 4 minutes |
| LVS stand-in and ring check | `make lvs-kpex`, `make check-rings` | under 5 s | under 5 s | |
| whole | `bash .ci/run` | 802 s | 1032 s | |

Since issue 18 the stages hold the two spirals, ind_0n8 and ind_1n, which R11 and R12 predate. Run R13 (section 4,
8 cores, commit 79f3ea4) timed them as above. The table gives what each stage gained and its time in R13.

| stage | added by issue 18 | R13 |
|---|---|---|
| views | 2 GDS, 2 xschem netlists, 2 kpex extractions of the spirals, each with the model's shunt elements added by arnside.pex, and the model library build/ind/inductor.lib (`make models`) | 220 s in all, of which ind_0n8 6 s, ind_1n 6 s and the library under 1 s |
| sign-off of the primitives | the two spirals, 13 cells in all, and bench ind at 4 corners | 200 s in all: drc 15 s, lvs 8 s, extraction 9 s, spec 77 s, faults 122 s |
| sign-off of the SPDT | nothing of the spirals | 100 s |
| tests | tests/test_ind.py, test_indmodel.py, test_indsearch.py and test_ind_views.py, with kpex, xschem and ngspice runs of their own, and the search of tests/test_indsearch.py on 2 processes | pytest 481 s (1463 passed, 4 expected failures) |

Since issue 17 each cell's layout follows only the generator modules that draw it (the Makefile's per-cell
prerequisites, held by tests/test_makefile.py). A fault patch of arnside/draw/swfet.py therefore remakes and
re-extracts the four switch FETs alone, where every view was remade before, and the faults of the primitives took
91 s in R11 against 222 s in R10. The tests that need a figure of bench unit or res read it from the sign-off's own
run, build/signoff/primitives/spec/BENCH/CORNER/run.log (`arnside.handcheck.logged_figures`), instead of running
`signoff sim` again.

The table gives the stages that run apart from CI, from the runs named.

| stage | command | time | notes |
|---|---|---|---|
| characterisation over sizes | `make data`, 12 sizes at 4 corners, 4 runs at once (run C2) | 18 min 23 s | |
| crossings | `make crossings`, 4 crossings at once (run X2) | 60 s | |
| ESD sizes | `make esd-data`, 8 strings, 3 benches at 4 corners and 2 HBM zaps at tt, 5 runs at once (run D1) | 101 min | each run at most 10 minutes, HBM 15 |
| spiral search | `python -m arnside.indsearch data/ind_search.csv --jobs 6`, every geometry of the grid drawn and modelled (doc/ind.md run G1) | 12 s | a timed run of the same command and grid before G1; `make ind-search` runs 4 at once |
| hand checks | `python -m arnside.handcheck` (run H3) | 176 s | one core |
| issue 7 study | `make -C studies/review2` | about 3 min | one core, from doc/study-review2.md |

The table gives the SPDT's stages of issue 19. Each bench time is one run's, from its run folder, while the other
runs of the same command shared the cores.

| stage | command | time | notes |
|---|---|---|---|
| sizing | `python -m arnside.sizing`, 74,844 designs at 4 corners and 588 HBM runs on 2 processes (doc/spdt.md run Z2) | 3 min 6 s | not in CI |
| two-port characterisation | `make unit-y`, 12 sizes at 4 corners, 4 runs at once (doc/spdt.md run Y1) | 4 min 57 s | not in CI |
| assembled SPDT | `make assembled`, 3 size-route builds and kpex runs at once | 104 s | kpex: swfet_8_12x2 30 to 46 s, swfet_2_12x2 8 to 13 s, esd_3_125 88 to 103 s; in CI |
| model's second simulation | `make assembled-sim`, sp_tx and sp_rx at tt and ss_hot, 4 runs on 2 cores | 2 min 34 s | in CI, before pytest |
| benches on the assembled SPDT | `make assembled-rows` without dcfloat, 15 runs on 5 cores (run A1) | 4 min 44 s | sp_tx or sp_rx 12 to 16 s a run, rise 245 to 249 s a run (its driver search is 4 transients) |
| benches on the schematic | sp_tx, sp_rx, rise and dcfloat at tt on 2 cores (run S1) | 55 s | dcfloat 52 s, rise 3 s, sp under 1 s |
| dcfloat on the assembled SPDT | one run a corner, one core each (run D2) | 5082 to 5991 s a corner | not in CI |
| sign-off of the SPDT | `signoff run signoff/spdt.toml` on 5 cores | 4 min 52 s | every spec item fails at once without the extracted SPDT; the faults take 292 s |

## 3 Not measured yet

Nothing of issue 19's stages is left unmeasured. dcfloat on the assembled SPDT took 5082 to 5991 s of one core a
corner (doc/spdt.md run D2), 5 time constants of the bleeds behind 10 pF, 3,675 cycles at 12 steps a cycle. That is
past signoff's 30 minutes a run, so its bench sets `minutes = 150`. It does not run in CI until the extracted SPDT
exists, and then at four corners it would take about 100 minutes on one core each, which the CI budget cannot hold
unless the transient is shortened.

## 4 CI runs

Each run of the whole `.ci/run` on a clean clone with an empty HOME is a row of the table below, in the order the
runs were made. Issue 17 sets the budget: CI must end within 60 minutes on 2 cores, and aims at 20 minutes. The
architecture document reads "CI must end within 60 minutes; the target is 30 minutes on 8 cores". A new CI run is
added as a row at the end of this table, under its own run name.

| run | made | what ran | tests | time |
|---|---|---|---|---|
| R2 | 2026-12-23 | `bash .ci/run`, with signoff/spdt.toml, whose items all stand open | not recorded | 54 s |
| R3 | 2026-12-23, commit 8769489 (issue 9) | `bash .ci/run`, both configurations ending in `SIGNOFF OPEN` | 221 passed, 2 skipped | 60 s |
| R4 | 2026-12-23, commit a5fec49 (issue 10) | `bash .ci/run`, both configurations ending in `SIGNOFF OPEN` | 481 passed, 3 skipped | 384 s |
| R5 | 2026-12-23, commit 1780019 (issue 10) | `bash .ci/run`, the sign-off before pytest, both configurations ending in `SIGNOFF OPEN` | 481 passed, 2 skipped, 1 expected failure | 364 s |
| R6 | 2026-12-23, commit 164f26d (issue 11) | `bash .ci/run`, with the layout faults and `make check-rings`, both configurations ending in `SIGNOFF OPEN` | 609 passed, 2 skipped, 1 expected failure | 574 s |
| R7 | 2026-12-23, commit f98484c (issue 12 in part) | `bash .ci/run`, with cmim_200f, esd_ant and esd_test, both configurations ending in `SIGNOFF OPEN` | 817 passed, 2 skipped, 1 expected failure | 975 s |
| R8 | 2026-12-23, commit 5d9092c (issue 12) | `bash .ci/run`, with the ESD benches esd and esd_leak, both configurations ending in `SIGNOFF OPEN`; exit 2 | 958 passed, 1 failed, 2 skipped, 1 expected failure | 1463 s |
| R9 | 2026-12-23, commit 9c727cc (issue 12) | `bash .ci/run`, as R8 with the failing test mended, both configurations ending in `SIGNOFF OPEN` | 963 passed, 2 skipped, 1 expected failure | 1401 s |
| R10 | 2026-12-23, commit fdfdc2d (issue 12) | `bash .ci/run` alone on the machine, both configurations ending in `SIGNOFF OPEN` | 964 passed, 2 skipped, 1 expected failure | 1291 s |
| R11 | 2026-12-23, commit e78fe8d (issue 17) | `bash .ci/run` alone on the machine, 8 cores, both configurations ending in `SIGNOFF OPEN` | 1173 passed, 1 expected failure | 802 s |
| R12 | 2026-12-23, commit e78fe8d (issue 17) | `taskset -c 0,1 bash .ci/run`, 2 cores, both configurations ending in `SIGNOFF OPEN` | 1173 passed, 1 expected failure | 1032 s |
| R13 | 2026-12-24, commit 79f3ea4 (issue 18) | `bash .ci/run` alone on the machine, 8 cores, with the two spirals, both configurations ending in `SIGNOFF OPEN` | 1463 passed, 4 expected failures | 1050 s |
| R14 | 2026-12-24, commit 5b573c4 (issue 18) | `taskset -c 0,1 bash .ci/run`, 2 cores, alone on the machine, both configurations ending in `SIGNOFF OPEN` | 1463 passed, 4 expected failures | 1092 s |
| R15 | 2026-12-24, commit fa8cc86 (issue 18, after a review of the change) | `bash .ci/run` alone on the machine, 8 cores, both configurations ending in `SIGNOFF OPEN` | 1463 passed, 4 expected failures | 900 s |
| R16 | 2026-12-24, commit 72d1676 (issue 19) | `bash .ci/run` on 8 cores, which three dcfloat runs outside CI shared, with the SPDT's views, `make assembled` and `make assembled-sim`, both configurations ending in `SIGNOFF OPEN` | 1748 passed, 8 expected failures | 1467 s |
| R17 | 2026-12-24, commit 3e6e8ef (issue 19) | `bash .ci/run` on 8 cores, which the same three dcfloat runs shared, both configurations ending in `SIGNOFF OPEN`, exit 0 | 1749 passed, 8 expected failures | 1337 s |

In R3 pytest took 16.4 s, in R5 205 s and in R6 243 s. In R6 the faults took 83 s in signoff/primitives.toml (three
copies, each rebuilding the views with kpex) and 85 s in signoff/spdt.toml. In R7 the two ESD cells add about a minute
of kpex each to every build, and the faults took 191 s and 226 s. An earlier start of R7 at beab74a was stopped during
its faults and is not counted. The expected failure in R5 is the listed miss of doc/swfet.md section 5, kpex's wiring
capacitance against Magic's. The two tests skipped in R5 to R10 checked an output folder without write permission,
which does not stop a process running as root, as CI runs. Since issue 17 they read the folder's owner bits instead
and run as root too.

R8 and R9 ran while `make esd-data` held five cores with ngspice and kpex runs, so their times are longer than the
machine alone would give. In R9 the spec group, now with the ESD benches at their
corners, took 176 s, and the faults took 230 s and 229 s. R8 failed
test_named_cell_is_the_size_routes_and_xschems, which had not followed the size route's netlist taking the diode's
subcircuit. R9 is the run of the mended test.

R11 ran alone on the machine. R12 ran on cores 0 and 1 while other work, held to cores 2 to 7, ran beside it. Both
began with `env -i`, so that neither HOME nor PYENV_ROOT was set, and `make setup-kpex` found Python 3.12 through the
pyenv command's own root. In R10 and before, PYENV_ROOT came from the calling shell.

In R14 the spec group took 210 s and the faults 147 s and 79 s, and pytest 381 s against R13's 481 s on 8 cores. The
two runs did not time pytest's tests one by one, so the cause of that difference is not known.

In R16 pytest took 565 s, with 1748 tests, and the SPDT's sign-off ran its faults in 110 s. Three ngspice runs of
dcfloat on the assembled SPDT and a stand-in, each on one core, ran beside it for the whole run, so its 1467 s is
longer than the machine alone would give. R17, of the final commit of issue 19, ran beside the same three runs, and
pytest took 578 s. Both are within the 60 minutes and the 30 minutes that the architecture aims at on 8 cores.
