# Run times

This sheet keeps the measured wall time of each stage of the build, the tests and the sign-off, and of whole CI runs.
Each time names its source, a run or a document.

## 1 Method

The runs were made on a clean clone with an empty HOME, on this project's CI machine (8 cores, as `nproc` reports).
Run R1 measured the stages one by one on 2026-12-23, at the commit after issue 2's datasheet. It ran `make setup`,
`make gds`, `make netlists`, pytest and `signoff run signoff/primitives.toml` in turn. The times of the signoff stages
are the `seconds` of build/signoff/primitives/report.json.

## 2 Stage times

Run R4 timed each stage from the lines of its log (section 4), on a clean clone at commit a5fec49. The table gives
the time of each stage. The signoff groups run side by side, and their times are the `seconds` of
build/signoff/primitives/report.json.

| stage | command | time | notes |
|---|---|---|---|
| set-up | `make setup` (venv, pip install of klayout, numpy, scikit-rf, pytest) | 18 s | once per clean clone |
| kpex set-up | `make setup-kpex` (Python 3.12 venv, pip install of klayout-pex 0.11.1) | 20 s | once per clean clone |
| GDS | `make gds` (8 cells) | 1 s | klayout.db generators |
| schematic netlists | `make netlists` (8 cells, xschem batch) | 1 s | |
| kpex extraction | `make pex`, one thread each | 62 s | swfet_4 17 s, swfet_8 30 s, swfet_1 8 s, swfet_2_3x2 7 s |
| tests | `pytest -q` (481 passed, 3 skipped) | 222 s | 13 slow hand-check tests run `signoff sim` and ngspice on the extracted swfet_4 |
| LVS stand-in | `make lvs-kpex`, 4 cells | 1 s | |
| sign-off, whole | `signoff run signoff/primitives.toml` | 53 s | |
| sign-off, drc | the kit's KLayout deck, 8 cells | 6.9 s | |
| sign-off, lvs | Magic and netgen, and the kit's KLayout deck for the isolation boxes | 1.2 s | |
| sign-off, extraction | Magic, "rc" for the FETs, "c" for rppd, and the check of kpex's netlists | 2.1 s | |
| sign-off, spec | benches unit (swfet_4) and res, 4 corners each | 50.6 s | one unit run takes about 50 s of one core |
| sign-off, faults | 3 faults, each a copy of the project whose views `make views` rebuilds (R6) | 83 s | the SPDT's configuration plants 2 more, 85 s |
| ring check | `make check-rings`, 8 cells (R6) | under 1 s | |
| characterisation over sizes | `make data`, 12 sizes at 4 corners, 4 runs at once (run C1, not in CI) | about 22 min | |
| crossings | `make crossings`, 4 corners at once (run X1, not in CI) | 50 s | |
| ESD sizes | `make esd-data`, 8 strings, 3 benches at 4 corners and 2 HBM zaps at tt, 5 runs at once (run D1, not in CI) | 101 min | each run at most 10 minutes, HBM 15 |
| sign-off of the SPDT | `signoff run signoff/spdt.toml` (nothing built) | 4 s | |
| characterisation | `make data`, bench unit at 4 corners one after another (not in CI) | 3 min 45 s | the first `make data`, at commit ea79a19 |
| issue 7 study | `make -C studies/review2` (not in CI) | about 3 min | one core, from doc/study-review2.md |

In R4 pytest ran before the sign-off, so the test that compares kpex's netlist with Magic's extraction found no
Magic netlist and was skipped with its reason. `make test` now runs the sign-off first, and R5 (section 4) is the run
of that order.

## 3 Not measured yet

The SPDT's benches have no measured time yet.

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
