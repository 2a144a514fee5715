# arnside-pole

A layout primitive library for RF switches on IHP SG13G2 (ihp-sg13g2 open kit), and a TX/RX SPDT built from it,
for a TDD front end on an SG13G2 shuttle. Every shape is drawn by the project's own `klayout.db` generators
(package `arnside`); no kit PCell or kit cell is copied.

## Set-up and use (a fresh machine)

    make          # set-up, every view (GDS, schematic netlists), then the sign-off
    make test     # set-up, views, the tests (pytest), then the sign-off

`make` makes a Python venv in build/venv and installs the package with its dependencies (klayout, numpy,
scikit-rf, pytest). Everything built goes to build/, which is never committed.

Tools the project needs on PATH (the machine image provides them; `make` stops with a message naming a missing one):
xschem, ngspice, magic, netgen, klayout, and **`signoff`**, the project's sign-off. `PDK_ROOT` must hold
ihp-sg13g2.

**Only a last line `SIGNOFF PASS` from `signoff run` is signed off.** `SIGNOFF OPEN` means that everything that
failed is on signoff/pending, the one list of what is unmet; CI prints it.

## What is here

| cell | what | ports |
|---|---|---|
| sw_unit_12x2, sw_unit_3x2, sw_unit_1x2 | switch unit cell: sg13_lv_nmos, NF fingers of 2 um, L = 0.13 um, S D S D shared, gate contacted at both ends, p+ tie ring | D G S B |
| rppd_5k | 5 kOhm rppd string, 2 equal segments of 0.5 x 4.595 um | A B |

Datasheet: docs/primitives.md. Measured run times: docs/runtime.md. The plan: the project's architecture document;
what is not built yet: signoff/pending.

## Layout of the repository

    arnside/tech.py        layers and rule values, cited from the kit's layout rules by section
    arnside/draw/          generators: fet.py (sw_unit), rppd.py (rppd strings)
    arnside/build.py       named cells -> GDS (python -m arnside.build CELL OUT.gds)
    xschem/                schematics and symbols per cell; xschemrc (the kit's, then this folder)
    benches/               ngspice decks that signoff runs; each prints `name = value`
    signoff/               primitives.toml, spdt.limits.toml (equal to the locked one), pending
    tests/                 pytest
    docs/                  datasheets and reports; each figure names the run that made it

Bad input is refused: a generator parameter outside the kit's rules raises `arnside.tech.RuleError` naming the
value and the rule, e.g. `wf = 0.4 um is below 0.45 um: its 0.21 um Metal1 S/D column would break rule M1.d`.
