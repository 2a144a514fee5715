# Run times

Measured wall time of each stage on a clean clone, with an empty HOME, on this project's CI machine
(8 cores; `nproc`). Run R1: 2026-12-23, commit after issue 2's datasheet, stages run one by one
(`make setup`, `make gds`, `make netlists`, pytest, `signoff run signoff/primitives.toml`); the signoff stages
are the `seconds` of build/signoff/primitives/report.json. The whole `.ci/run` (R2, same day, with signoff/spdt.toml, whose items all stand open) took 54 s.

| stage | command | time (R1) | notes |
|---|---|---|---|
| set-up | `make setup` (venv, pip install of klayout, numpy, scikit-rf, pytest) | 28.0 s | once per clean clone |
| GDS | `make gds` (4 cells) | 0.8 s | klayout.db generators |
| schematic netlists | `make netlists` (4 cells, xschem batch) | 0.2 s | |
| tests | `pytest -q` (124 tests in R1, 132 after the hand-check mend; with the two hand checks) | 11.2 s | hand checks run ngspice on Magic-extracted netlists |
| sign-off, whole | `signoff run signoff/primitives.toml` | 8.4 s | |
| - drc | the kit's KLayout deck, 4 cells | 6.1 s | |
| - lvs | Magic + netgen, 4 cells | 0.5 s | |
| - extraction | Magic, "rc" FETs, "c" rppd | 0.9 s | |
| - spec | benches unit and res, 4 corners each | 1.3 s | |
| - faults | 2 listed faults, both not built yet | 1.6 s | |
| sign-off of the SPDT | `signoff run signoff/spdt.toml` (nothing built: every item open) | 5 s | in R2 |
| CI | `bash .ci/run` (R2) | 54 s | budget: 60 min on 2 cores (limit 120) |
| issue 7 study | `make -C studies/review2` (not in CI) | about 3 min | one core; docs/study-review2.md |

Not measured yet: kpex extraction (issue 3), the SPDT's benches.
