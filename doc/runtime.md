# Run times

This sheet keeps the measured wall time of each stage of the build, the tests and the sign-off, and of whole CI runs.
Each time names its source, a run or a document.

## 1 Method

The runs were made on a clean clone with an empty HOME, on this project's CI machine (8 cores, as `nproc` reports).
Run R1 measured the stages one by one on 2026-12-23, at the commit after issue 2's datasheet. It ran `make setup`,
`make gds`, `make netlists`, pytest and `signoff run signoff/primitives.toml` in turn. The times of the signoff stages
are the `seconds` of build/signoff/primitives/report.json.

## 2 Stage times

The table gives the time of each stage. The times are from R1 unless the notes name another source.

| stage | command | time | notes |
|---|---|---|---|
| set-up | `make setup` (venv, pip install of klayout, numpy, scikit-rf, pytest) | 28.0 s | once per clean clone |
| GDS | `make gds` (4 cells) | 0.8 s | klayout.db generators |
| schematic netlists | `make netlists` (4 cells, xschem batch) | 0.2 s | |
| tests | `pytest -q` (124 tests in R1, 132 after the mend of arnside.handcheck, its two checks among them) | 11.2 s | the checks of arnside.handcheck run ngspice on Magic-extracted netlists |
| sign-off, whole | `signoff run signoff/primitives.toml` | 8.4 s | |
| sign-off, drc | the kit's KLayout deck, 4 cells | 6.1 s | |
| sign-off, lvs | Magic and netgen, 4 cells | 0.5 s | |
| sign-off, extraction | Magic, "rc" for the FETs, "c" for rppd | 0.9 s | |
| sign-off, spec | benches unit and res, 4 corners each | 1.3 s | |
| sign-off, faults | 2 listed faults, both not built yet | 1.6 s | |
| sign-off of the SPDT | `signoff run signoff/spdt.toml` (nothing built, so every item is open) | 5 s | measured in R2 (section 4) |
| issue 7 study | `make -C studies/review2` (not in CI) | about 3 min | one core, from doc/study-review2.md |

## 3 Not measured yet

The kpex extraction (issue 10) and the SPDT's benches have no measured time yet.

## 4 CI runs

Each run of the whole `.ci/run` on a clean clone with an empty HOME is a row of the table below, in the order the
runs were made. The plan's budget is 30 minutes on 2 cores, and CI must end within 60 minutes. A new CI run is added
as a row at the end of this table, under its own run name.

| run | made | what ran | tests | time |
|---|---|---|---|---|
| R2 | 2026-12-23 | `bash .ci/run`, with signoff/spdt.toml, whose items all stand open | not recorded | 54 s |
| R3 | 2026-12-23, commit 8769489 (issue 9) | `bash .ci/run`, both configurations ending in `SIGNOFF OPEN` | 221 passed, 2 skipped | 60 s |

In R3 pytest took 16.4 s. The two skipped tests check an output folder without write permission, which does not stop
a process running as root, as CI does.
