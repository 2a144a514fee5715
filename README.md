# arnside-pole

arnside-pole is a layout primitive library for RF switches on IHP SG13G2 (the ihp-sg13g2 open kit), and a TX/RX SPDT
built from it, for a TDD front end on an SG13G2 shuttle. The project's own `klayout.db` generators (package `arnside`)
draw every shape. No kit PCell or kit cell is copied.

## Cells

The cells built so far are listed below. Their datasheet is doc/primitives.md.

| cell | what | device | ports |
|---|---|---|---|
| sw_unit_12x2, sw_unit_3x2, sw_unit_1x2 | switch unit cell | sg13_lv_nmos with NF fingers of 2 um and L = 0.13 um, sources and drains shared (S D S D), the gate contacted at both ends, in a p+ tie ring | D G S B |
| rppd_5k | 5 kOhm rppd string | 2 equal segments of 0.5 x 4.595 um | A B |

The plan is the project's architecture document. What is not built yet stands on signoff/pending.

## Set-up and use

Two commands build and check the project on a fresh machine.

    make          # set-up, every view (GDS, schematic netlists), then the sign-off
    make test     # set-up, views, the tests (pytest), then the sign-off

`make` makes a Python venv in build/venv and installs the package with its dependencies (klayout, numpy, scikit-rf,
pytest). Everything built goes to build/, which is never committed. `make pictures` draws the layout pictures of the
datasheets into doc/img.

The project needs xschem, ngspice, magic, netgen, klayout and **`signoff`**, the project's sign-off, on PATH. The
machine image provides them. `PDK_ROOT` must hold ihp-sg13g2. Every `make` checks the tools and `PDK_ROOT`, not only
at set-up, and stops with a message that names what is missing.

The Makefile sets `PDK=ihp-sg13g2` for every tool it runs. This machine's environment may name another kit, and the
kit's xschemrc then fails without a message. When xschem fails to write a netlist, `make` prints xschem's own log.

**Only a last line `SIGNOFF PASS` from `signoff run` is signed off.** `SIGNOFF OPEN` means that everything that failed
is on signoff/pending, the one list of what is unmet, and CI prints that list.

## Building one cell

`python -m arnside.build CELL OUT.gds` writes the layout of one named cell, and `--help` lists the cells. A cell name
must be an identifier of letters, digits and underscores, at most 64 characters long. The GDS is written to a
temporary file beside the target, which is renamed to the target once the write has completed. A failed write leaves
no file, neither a new one nor a stale one.

The exit status tells the two failures apart, as the table shows.

| status | meaning |
|---|---|
| 0 | the GDS is written |
| 1 | the write failed |
| 2 | the input was refused |

A generator parameter outside the kit's rules raises `arnside.tech.RuleError`, whose message names the value and the
rule. For wf = 0.4 um, for example, the message begins `wf = 0.4 um is below 0.45 um: its 0.21 um Metal1 S/D column
would break rule M1.d`.

## Layout of the repository

The table gives what each folder holds.

| path | what it holds |
|---|---|
| arnside/tech.py | layers and rule values, each cited from the kit's layout rules by section |
| arnside/draw/ | the generators, fet.py (sw_unit) and rppd.py (rppd strings) |
| arnside/build.py | the command that builds named cells into GDS files |
| xschem/ | schematics and symbols of each cell, and the xschemrc that reads the kit's and then this folder |
| benches/ | the ngspice decks that signoff runs, each printing `name = value` |
| signoff/ | primitives.toml, spdt.toml, spdt.limits.toml (equal to the locked one) and pending |
| tests/ | the pytest tests |
| tests/cases/ | the test inputs the project writes, with the fault patches in tests/cases/faults/ |
| tests/fixtures/ | files taken from elsewhere, each with where it came from |
| studies/review2/ | the decks of the issue 7 study, run by `make -C studies/review2` |
| doc/ | the datasheets, the studies, the pictures in doc/img and the review table doc/design_review.rst |

Each figure in doc/ names the run or deck that made it. The run times are in doc/runtime.md.
