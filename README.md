# arnside-pole

arnside-pole is a layout primitive library for RF switches on IHP SG13G2 (the ihp-sg13g2 open kit), and a TX/RX SPDT
built from it, for a TDD front end on an SG13G2 shuttle. The project's own `klayout.db` generators (package `arnside`)
draw every shape. No kit PCell or kit cell is copied. What is not built yet stands on signoff/pending.

## 1 Cells

The cells built so far are listed below. Their datasheets are doc/primitives.md, doc/swfet.md, doc/esd.md and
doc/ind.md. The SPDT of doc/spdt.md is sized and has its schematic and benches, and its layout is not built yet.

| cell | what | device | ports |
|---|---|---|---|
| sw_unit_12x2, sw_unit_3x2, sw_unit_1x2 | switch unit cell | sg13_lv_nmos with NF fingers of 2 um and L = 0.13 um, sources and drains shared (S D S D), sources leaving down on Metal1 and drains up on Metal2, the gate contacted at both ends, in a p+ tie ring | D G S B |
| rppd_5k | 5 kOhm rppd string | 2 equal segments of 0.5 x 4.595 um | A B |
| swfet_4, swfet_8 | switch FET | 4 or 8 unit cells of 12 x 2 um in an isolated p-well, each through its own 5 kOhm gate string, body to VSS through 10 kOhm, NWell to VDD through 100 kOhm | D S G VDD VSS |
| swfet_1, swfet_2_3x2 | switch FET, the smallest matrices | 1 cell of 12 x 2 um, 2 cells of 3 x 2 um | D S G VDD VSS |
| cmim_200f | 200 fF coupling capacitor | the kit's cap_cmim, 11.495 x 11.495 um of MIM, top plate on TopMetal1 | T B |
| esd_ant | RF ESD string at ANT | two anti-parallel stacks of 4 n+/p-well diodes of 58.3 um perimeter, each in its own isolated p-well | ANT VSS VDD |
| esd_test | ESD test structure | esd_ant's string and one 12 x 2 um series cell, pads on TopMetal2 | ANT RF2 G VSS VDD |
| ind_0n8 | 0.8 nH spiral of the ANT pi-section | octagonal TopMetal2 spiral of 2.5 turns, 8 um wide and 2 um apart, TopMetal1 underpass, extracted as the kit deck's inductor device with the project's model | A B VSS |
| ind_1n | 1 nH spiral of the feed-forward branch | the same of 3 turns, 6 um wide and 2 um apart | A B VSS |
| spdt, spdt_noesd | TX/RX SPDT, schematic only | series pair of 8 cells of 12 x 2 um, shunt pair of 2, the ESD string of K = 3 at 125 um (not in spdt_noesd), ind_0n8 to ANT, 30 kOhm bleeds | TX RX ANT VCTX VCRX VDD VSS |

## 2 Set-up and use

Two commands build and check the project on a fresh machine.

    make          # set-up, every view (GDS, schematic and kpex netlists, models), the own checks, then the sign-off
    make test     # set-up, views, the sign-off, then the tests (pytest, make lvs-kpex and make check-rings)

`make` makes a Python venv in build/venv and installs the package with its dependencies (klayout, numpy, scikit-rf,
pytest). It makes a second venv, build/venv312, with klayout-pex 0.11.1, which needs Python 3.12 (from PATH, or the
newest 3.12 that pyenv holds). Everything built goes to build/, which is never committed. `make pictures` draws the
layout pictures of the datasheets into doc/img.

Four characterisations run apart from CI. `make data` runs the unit bench on switch FETs of every NF and WF that the
sizing chooses from, at every corner, into data/unit_cell.csv and its plot. `make crossings` runs the same bench on
swfet_4 at the four corner crossings of studies/crossings/crossings.toml into data/crossings.csv. `make esd-data`
draws and extracts ESD strings of K = 3 and 4 diodes of 58.3 to 200 um, runs the benches esd, esd_leak and esd_ac on
each at every corner into data/esd.csv, and the HBM bench at tt into data/esd_hbm.csv. `make ind-search` draws spirals
over turns, w, s and d within 150 x 150 um, computes each one's model from its drawing, and writes those near the
spirals' targets into data/ind_search.csv with the choice of ind_0n8 and ind_1n. `make unit-y` runs bench unit_y on
the same switch FET sizes into data/unit_y.csv, each size's two-port between D and S over 0.1 to 5 GHz.

The SPDT's sizes come from `python -m arnside.sizing`, which writes design/spdt.sizing.json from the characterised
figures (doc/spdt.md section 3). Its xschem views follow that file. `make assembled` joins the sized cells' kpex
netlists into build/assembled/spdt.spice, and `make assembled-sim`, which `make test` runs, simulates sp_tx and sp_rx
on it at tt and ss_hot for the tests. `make assembled-rows` runs every SPDT bench on it at the four corners and the
slowest crossing.

`make check-rings` checks, in every built GDS, that each isolated well's p+ body ring and n+ NWell ring is one closed
loop around the well's devices. A break prints `guard ring open: CELL RING at (x, y)` and fails.

The xschem views of the switch FETs, the ESD cells and the spirals are written by `python -m arnside.schematic CELL
xschem` (`make schematics`) from what draws their layout, and are committed. Their extraction is klayout-pex's
(`make pex`), and `make lvs-kpex` compares kpex's LVS netlist with the schematic, since signoff's LVS refuses the
isolation box (see signoff/pending). `make models` writes the spirals' model library build/ind/inductor.lib from their
GDS files (section 5).

The project needs xschem, ngspice, magic, netgen, klayout and **`signoff`**, the project's sign-off, on PATH. The
machine image provides them. `PDK_ROOT` must hold ihp-sg13g2. Every `make` checks the tools and `PDK_ROOT`, not only
at set-up, and stops with a message that names what is missing.

The Makefile sets `PDK=ihp-sg13g2` for every tool it runs. This machine's environment may name another kit, and the
kit's xschemrc then fails without a message. When xschem fails to write a netlist, `make` prints xschem's own log.

**Only a last line `SIGNOFF PASS` from `signoff run` is signed off.** `SIGNOFF OPEN` means that everything that failed
is on signoff/pending, the one list of what is unmet, and CI prints that list.

## 3 Building one cell

`python -m arnside.build CELL OUT.gds` writes the layout of one named cell, and `--help` lists the cells. A cell name
must be an identifier of letters, digits and underscores, at most 64 characters long. A named cell takes no other
word, so `python -m arnside.build swfet_4 cells=4` is refused, and a cell of another size comes from a generator
(section 4).

OUT follows the output rules of section 4. The GDS is written to a temporary file beside the target, which is
renamed to the target once the write has completed. A failed write leaves no file, neither a new one nor a stale one.

The exit status tells the two failures apart, as the table shows.

| status | meaning |
|---|---|
| 0 | the files are written |
| 1 | the write failed |
| 2 | the input was refused: a cell name, a key or value, or an output |

A refusal is one line that names the value and the rule, or the file. A generator parameter outside the kit's rules
raises `arnside.tech.RuleError`. For wf = 0.4 um, for example, the message begins `wf = 0.4 um is below 0.45 um: its
0.21 um Metal1 drain column would break rule M1.d`.

## 4 Building a cell of another size

`python -m arnside.build GENERATOR KEY=VALUE ...` draws a cell of any size that a generator's rules allow. It writes the
layout, the schematic netlist, and an xschem symbol and schematic, all from the same values. The generators and their
keys are listed below, with each default in brackets, and `--help` lists them too.

| generator | keys | cell name |
|---|---|---|
| swfet | cells, nf, wf, rows (cells), l (0.13) | swfet_CELLS_NFxWF, with _rowsROWS and _lL where they differ from the default |
| sw_unit | nf, wf, l (0.13) | sw_unit_NFxWF, with _lL where l is not 0.13 |
| rppd_string | r, w (0.5), nseg (2) | rppd_R, with _wW and _nsegNSEG where they differ from the default |
| cmim | c, or w and l | cmim_Cf, or cmim_WxL |
| esd | k, perimeter | esd_K_PERIMETER |
| ind | turns, w, s, d | ind_TURNSt_Ww_Ss_Dd |

A decimal point stands as p in a name, so wf = 0.45 gives 0p45. The key l of swfet and sw_unit is the gate length, on
the 5 nm grid from the kit's minimum for sg13_lv_nmos, 0.13 um (rule Gat.a1), to the generator's 1 um. The layout,
the netlist and the schematic carry the same l. The example builds a switch FET of 2 cells of 4 x 1 um.

    python -m arnside.build swfet cells=2 nf=4 wf=1 rows=2

It writes four files into build/size. The table gives them.

| file | what |
|---|---|
| swfet_2_4x1.gds | the layout |
| swfet_2_4x1.spice | the subcircuit swfet_2_4x1 with the ports D S G VDD VSS and the devices that xschem writes for its schematic |
| swfet_2_4x1.sym | the xschem symbol, with the named switch FETs' pins for swfet and the ports down its left side for the others |
| swfet_2_4x1.sch | the xschem schematic, written from the floor plan that draws the layout |

An esd size also writes the diode's symbol idiodevss_2kv.sym, which its schematic places. An ind size also writes the
symbol spiral_model.sym of the kit device's call, which its schematic places, and the model NAME.lib, read off the
layout just written (doc/ind.md section 4). `--out FOLDER` writes into a folder that exists instead of build/size, and
`name=NAME` names the cell. A name is refused where it is a device or symbol that the views place (sg13_lv_nmos,
rppd, isolbox, cap_cmim, idiodevss_2kv, inductor, spiral_model, ipin, iopin, lab_pin), in any case, since SPICE reads
names without case.

The outputs of both routes follow the rules below, and every path is checked before any file is written.

| rule | refused, for example |
|---|---|
| a GDS file's name ends in `.gds` and holds a name before it | `cells=4`, `out.oas`, `out.GDS`, `.gds` |
| the folder exists and is a folder | `missing/out.gds`, `a_file/out.gds`, `--out missing` |
| the folder takes a new file, which a probe file finds out | `/proc/out.gds`, `--out /proc`, a read-only folder |
| no output path is a folder or a special file | `.`, a FIFO |

A refused value or output exits with status 2 and writes no file. Each file goes through a temporary beside it,
the GDS first and then the text files, and a failed write removes the files that the run had written.

A user's schematic places the symbol by its path, or by its name once the folder is on xschem's
`XSCHEM_LIBRARY_PATH`. xschem finds NAME.sch beside NAME.sym and netlists the subcircuit with its devices. A symbol
copied away from its schematic netlists to an empty subcircuit, which `arnside.lvs` refuses.

The designer signs off such a cell by listing it in a signoff configuration, in a `[[cell]]` table that gives its
layout, its schematic (the .spice file) and its ports. A switch FET also needs its `extracted` netlist, which
`python -m arnside.pex` writes from the same two files, as `make pex` does for the named cells.

## 5 Simulating a cell

The kit's ngspice models are in $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models. Four corner libraries there hold the
devices that the cells use, and a deck loads one section of each. The table gives them.

| library | devices of the cells | sections |
|---|---|---|
| cornerMOSlv.lib | sg13_lv_nmos | mos_tt, mos_ss, mos_ff |
| cornerRES.lib | rppd | res_typ, res_wcs, res_bcs |
| cornerCAP.lib | cap_cmim | cap_typ, cap_wcs, cap_bcs |
| cornerDIO.lib | isolbox, and diodevss_mod, the junction of the ESD diodes | dio_tt, dio_ss, dio_ff |

A corner's process names its mos and dio sections, and its res and cap (wcs or bcs) name its res and cap sections,
res_typ and cap_typ where it names none. The project's four corners, as signoff/primitives.toml gives them, take the
sections below, and `arnside.ngspice` loads the same for its own runs at tt, ss and ff.

| corner | sections |
|---|---|
| tt | mos_tt, res_typ, cap_typ, dio_tt |
| ss_hot, ss_cold | mos_ss, res_wcs, cap_wcs, dio_ss |
| ff_cold | mos_ff, res_bcs, cap_bcs, dio_ff |

The kit's ngspice has no subcircuit for idiodevss_2kv, the isolated ESD diode that the kit's LVS deck extracts.
models/esd.lib holds it, and idiodevss_4kv, on the kit's diodevss_mod. kpex's netlists in build/pex and the schematic
netlists of the ESD cells carry its block already, and signoff includes the file through primitives.toml. A deck
that reads a netlist without the block includes models/esd.lib after cornerDIO.lib.

The kit has no inductor model. kpex's netlist of a spiral in build/pex calls the kit deck's device inductor and holds
the spiral's capacitances and substrate as its own elements. build/ind/inductor.lib, which `make views` writes, holds
the subcircuit inductor with the series branch of each named spiral, chosen by the call's w, s and d, and a call of
any other geometry stops ngspice. signoff includes it through primitives.toml, and a deck that places a spiral
includes it too. A spiral of another size carries its own NAME.lib from the size route.

ngspice needs the kit's .spiceinit, $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit, in the deck's working folder or
in HOME. It puts the models folder on ngspice's source path, so that `.lib cornerMOSlv.lib mos_tt` finds its file, and
loads the kit's OSDI models (psp103, psp103_nqs, r3_cmc and mosvar). It reads `PDK_ROOT` and `PDK` from the
environment, so `PDK` must be ihp-sg13g2. A deck at tt therefore begins as below, here on swfet_4's extraction.

    .lib cornerMOSlv.lib mos_tt
    .lib cornerRES.lib res_typ
    .lib cornerCAP.lib cap_typ
    .lib cornerDIO.lib dio_tt
    .include build/pex/swfet_4.spice
    Xdut d s g vdd 0 swfet_4
    .nodeset v(xdut.nwell)={vdd} v(xdut.body)=0

Each MOS line of a netlist in build/pex carries `pre_layout=0`, which arnside.pex writes, so that the kit's model
adds no estimate of the gate's overlap capacitance to the extracted wiring. A schematic netlist keeps the model's
default of 1, which holds that estimate for a simulation before layout.

The kit models the isolbox's diodes in reverse bias only, so a deck that places a switch FET gives the operating point
two hints, the body at 0 V and the NWell at the supply, as the `.nodeset` line above and benches/unit.sp do. Without
them the operating point at the ss corners settles in a state that the silicon has no path to, as doc/swfet.md
section 7.1 gives.

## 6 Layout of the repository

A cell's files are named after it, as xschem/CELL.sch and xschem/CELL.sym. A block's benches are benches/BLOCK_*.sp
and its sign-off configuration signoff/BLOCK.toml. A generator's characterisation tables are data/GENERATOR*.csv and
its datasheet doc/GENERATOR.md. Files made before this rule keep their names, such as data/unit_cell.csv and
doc/primitives.md. The table gives what each folder and module holds.

| path | what it holds |
|---|---|
| arnside/tech.py | layers and rule values, each cited from the kit's layout rules by section |
| arnside/draw/ | the generators, fet.py (sw_unit), swfet.py (the switch FET), rppd.py (rppd strings), cmim.py (the MIM capacitor), esd.py (the ESD string and its test structure) and ind.py (the spiral inductor), with well.py (the isolated well's dimensions that swfet and esd share) and common.py (the drawing helpers and the GDS and text writers) |
| arnside/blocks/ | the blocks, the SPDT first, then the SP4T and the controller; spdt.py reads the sizing file and holds the SPDT's device list |
| arnside/model.py, sizing.py | the SPDT's scikit-rf model from the characterised figures, and the search that sizes it |
| arnside/assemble.py | the SPDT assembled from the sized cells' kpex netlists |
| arnside/benches.py, touchstone.py | the rise bench written from the sizing file, and the sp benches' post script that writes and reads Touchstone |
| arnside/unity.py | the two-port characterisation over sizes (`make unit-y`) |
| arnside/build.py | the command that builds named cells into GDS files, and sizes into GDS files, netlists and xschem views |
| arnside/netlist.py | the generators' device lists, which the netlists and the generated xschem views read |
| arnside/schematic.py, pex.py, lvs.py | the generated xschem views, the kpex extraction, and the LVS stand-in |
| arnside/checks/rings.py | the guard-ring closure check of `make check-rings` |
| arnside/ngspice.py | ngspice runs on the kit, and the figures they print |
| arnside/handcheck.py | bench figures checked against a second calculation |
| arnside/unitcell.py, plot.py | the characterisation over sizes and crossings, and its plot |
| arnside/esdchar.py, esdmodel.py | the ESD string's characterisation over K and perimeter, and the checked ESD diode model and HBM source |
| arnside/indmodel.py | the spiral's lumped model read off its drawn polygons, and the model library of the named spirals |
| arnside/indsearch.py | the search over spiral geometries that chose ind_0n8 and ind_1n |
| arnside/picture.py | the layout pictures of the datasheets |
| data/ | characterisation tables, each naming its generator and run |
| design/ | spdt.sizing.json, the SPDT's sizes, written by `python -m arnside.sizing` |
| models/ | esd.lib, the project's subcircuits of the ESD diodes that the kit's LVS deck extracts |
| xschem/ | schematics and symbols of each cell, and the xschemrc that reads the kit's and then this folder; xschem/spdt/ holds the views of the cells that the SPDT's schematic places |
| benches/ | the ngspice decks, each printing `name = value`, those that signoff runs and those of the characterisations |
| signoff/ | primitives.toml, spdt.toml, spdt.limits.toml (equal to the locked one) and pending |
| tests/ | the pytest tests |
| tests/cases/ | the test inputs the project writes, with the fault patches in tests/cases/faults/ |
| studies/review2/ | the decks of the issue 7 study, run by `make -C studies/review2` |
| studies/crossings/ | the four corner crossings that `make crossings` adds to primitives.toml's corners |
| studies/assembled/ | the configuration that runs the SPDT's benches on the assembled netlist with `signoff sim` |
| doc/ | the datasheets, the studies, the pictures in doc/img and the review table doc/design_review.rst |

Each figure in doc/ names the run or deck that made it. The run times are in doc/runtime.md.
