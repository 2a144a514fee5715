# arnside-pole

arnside-pole is a layout primitive library for RF switches on IHP SG13G2 (the ihp-sg13g2 open kit), and a TX/RX SPDT
built from it, for a TDD front end on an SG13G2 shuttle. The project's own `klayout.db` generators (package `arnside`)
draw every shape. No kit PCell or kit cell is copied.

## Cells

The cells built so far are listed below. Their datasheets are doc/primitives.md, doc/swfet.md and doc/esd.md.

| cell | what | device | ports |
|---|---|---|---|
| sw_unit_12x2, sw_unit_3x2, sw_unit_1x2 | switch unit cell | sg13_lv_nmos with NF fingers of 2 um and L = 0.13 um, sources and drains shared (S D S D), sources leaving down on Metal1 and drains up on Metal2, the gate contacted at both ends, in a p+ tie ring | D G S B |
| rppd_5k | 5 kOhm rppd string | 2 equal segments of 0.5 x 4.595 um | A B |
| swfet_4, swfet_8 | switch FET | 4 or 8 unit cells of 12 x 2 um in an isolated p-well, each through its own 5 kOhm gate string, body to VSS through 10 kOhm, NWell to VDD through 100 kOhm | D S G VDD VSS |
| swfet_1, swfet_2_3x2 | switch FET, the smallest matrices | 1 cell of 12 x 2 um, 2 cells of 3 x 2 um | D S G VDD VSS |
| cmim_200f | 200 fF coupling capacitor | the kit's cap_cmim, 11.495 x 11.495 um of MIM, top plate on TopMetal1 | T B |
| esd_ant | RF ESD string at ANT | two anti-parallel stacks of 4 n+/p-well diodes of 58.3 um perimeter, each in its own isolated p-well | ANT VSS VDD |
| esd_test | ESD test structure | esd_ant's string and one 12 x 2 um series cell, pads on TopMetal2 | ANT RF2 G VSS VDD |

The plan is the project's architecture document. What is not built yet stands on signoff/pending.

## Set-up and use

Two commands build and check the project on a fresh machine.

    make          # set-up, every view (GDS, schematic and kpex netlists), the own checks, then the sign-off
    make test     # set-up, views, the sign-off, then the tests (pytest, make lvs-kpex and make check-rings)

`make` makes a Python venv in build/venv and installs the package with its dependencies (klayout, numpy, scikit-rf,
pytest). It makes a second venv, build/venv312, with klayout-pex 0.11.1, which needs Python 3.12 (from PATH, or the
newest 3.12 that pyenv holds). Everything built goes to build/, which is never committed. `make pictures` draws the
layout pictures of the datasheets into doc/img. Three characterisations run apart from CI. `make data` runs the unit
bench on switch FETs of every NF and WF that the sizing chooses from, at every corner, into data/unit_cell.csv and
its plot, and `make crossings` runs it on swfet_4 at the corner crossings of studies/crossings/crossings.toml into data/crossings.csv. `make esd-data`
draws and extracts ESD strings of K = 3 and 4 diodes of 58.3 to 200 um, runs the benches esd, esd_leak and esd_ac on
each at every corner into data/esd.csv, and the HBM bench at tt into data/esd_hbm.csv.

`make check-rings` checks, in every built GDS, that each isolated well's p+ body ring and n+ NWell ring is one closed
loop around the well's devices. A break prints `guard ring open: CELL RING at (x, y)` and fails.

The switch FETs' xschem views are written by `python -m arnside.schematic CELL xschem` (`make schematics`) from the
floor plan that draws their layout, and are committed. Their extraction is klayout-pex's (`make pex`), and
`make lvs-kpex` compares kpex's LVS netlist with the schematic, since signoff's LVS refuses the isolation box (see
signoff/pending).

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
rule. For wf = 0.4 um, for example, the message begins `wf = 0.4 um is below 0.45 um: its 0.21 um Metal1 drain column
would break rule M1.d`.

## Building a cell of another size

`python -m arnside.build GENERATOR KEY=VALUE ...` draws a cell of any size that a generator's rules allow, and writes
its layout and its schematic netlist from the same values. The generators are swfet (keys cells, nf, wf and rows,
where rows defaults to cells), sw_unit (nf and wf), rppd_string (r, w and nseg), cmim (c, or w and l) and esd (k and
perimeter), and `--help` lists them. The example
builds a switch FET of 2 cells of 4 x 1 um.

    python -m arnside.build swfet cells=2 nf=4 wf=1 rows=2

It writes build/size/swfet_2_4x1.gds and build/size/swfet_2_4x1.spice. The netlist's subcircuit swfet_2_4x1 has the
ports D S G VDD VSS and the devices that xschem would write for a view of that size. `--out FOLDER` writes into a
folder that exists, and `name=NAME` names the cell. A refused value exits with status 2 and writes neither file.

The designer signs off such a cell by listing it in a signoff configuration, in a `[[cell]]` table that gives its
layout, its schematic (the .spice file) and its ports. A switch FET also needs its `extracted` netlist, which
`python -m arnside.pex` writes from the same two files, as `make pex` does for the named cells.

## Layout of the repository

The table gives what each folder holds.

| path | what it holds |
|---|---|
| arnside/tech.py | layers and rule values, each cited from the kit's layout rules by section |
| arnside/draw/ | the generators, fet.py (sw_unit), swfet.py (the switch FET) and rppd.py (rppd strings) |
| arnside/build.py | the command that builds named cells into GDS files, and sizes into GDS files and netlists |
| arnside/netlist.py | the generators' device lists, which the netlists and the switch FETs' views read |
| arnside/schematic.py, pex.py, lvs.py | the switch FETs' xschem views, their kpex extraction, and the LVS stand-in |
| arnside/checks/rings.py | the guard-ring closure check of `make check-rings` |
| arnside/unitcell.py, plot.py | the characterisation over sizes and crossings, and its plot |
| arnside/esdchar.py | the ESD string's characterisation over K and perimeter |
| data/ | characterisation tables, each naming its generator and run |
| models/ | esd.lib, the project's subcircuits of the ESD diodes that the kit's LVS deck extracts |
| xschem/ | schematics and symbols of each cell, and the xschemrc that reads the kit's and then this folder |
| benches/ | the ngspice decks that signoff runs, each printing `name = value` |
| signoff/ | primitives.toml, spdt.toml, spdt.limits.toml (equal to the locked one) and pending |
| tests/ | the pytest tests |
| tests/cases/ | the test inputs the project writes, with the fault patches in tests/cases/faults/ |
| tests/fixtures/ | files taken from elsewhere, each with where it came from |
| studies/review2/ | the decks of the issue 7 study, run by `make -C studies/review2` |
| studies/crossings/ | the configuration that adds the plan's corner crossings, for `make crossings` |
| doc/ | the datasheets, the studies, the pictures in doc/img and the review table doc/design_review.rst |

Each figure in doc/ names the run or deck that made it. The run times are in doc/runtime.md.
