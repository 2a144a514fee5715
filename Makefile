# ==============================================================================
# Makefile
# Set-up, views, tests and sign-off of arnside-pole.
# ==============================================================================

# -- Settings ------------------------------------------------------------------

# This machine's environment may name another kit in PDK; the kit's xschemrc then
# stops half-way without a word and project symbols go missing. Every tool run
# from here sees ihp-sg13g2.
export PDK := ihp-sg13g2

PYTHON3  ?= python3
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
STAMP    := build/.setup
TOOLS    := xschem ngspice magic netgen klayout signoff

# cells, by the generator module that draws them
UNITS    := sw_unit_12x2 sw_unit_3x2 sw_unit_1x2
FETS     := swfet_4 swfet_8 swfet_1 swfet_2_3x2
ESDS     := esd_ant esd_test
INDS     := ind_0n8 ind_1n
CELLS    := $(UNITS) rppd_5k cmim_200f $(FETS) $(ESDS) $(INDS)
GDS      := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)

# The SPDT's schematics follow its sizing file. It has no layout yet, so no
# GDS or PEX list names it.
BLOCKS   := spdt spdt_noesd
SIZING   := design/spdt.sizing.json

# what every layout follows: the rules, the command and the drawing helpers
DRAW     := arnside/tech.py arnside/build.py arnside/draw/common.py arnside/draw/__init__.py

# Cells with an isolated well or a spiral are extracted by klayout-pex, which
# needs Python 3.12. A spiral's model comes from its drawn polygons.
WELLS    := $(FETS) $(ESDS)
KPEXED   := $(WELLS) $(INDS)
PEX      := $(KPEXED:%=build/pex/%.spice)
MODELS   := build/ind/inductor.lib
KPEX_VER := 0.11.1

# Cells whose VSS is drawn in two labelled pieces, the string's return and the
# substrate, which the level above joins (signoff's joined).
JOINED   := esd_ant esd_test
VENV312  := build/venv312
KPEX     := $(VENV312)/bin/kpex
STAMP312 := build/.setup-kpex

# xschem wants a folder .xschem in HOME, and CI runs with an empty HOME.
XHOME    := $(CURDIR)/build/xhome
XSCHEM   := HOME=$(XHOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
            --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all tools setup setup-kpex views gds netlists pex lvs-kpex schematics assembled assembled-sim \
        assembled-rows signoff test pytest \
        check-rings pictures data unit-y crossings esd-data ind-search models clean
.DELETE_ON_ERROR:

all: views lvs-kpex check-rings signoff

# -- Tools and set-up ----------------------------------------------------------

# tools runs on every make; as an order-only prerequisite it rebuilds nothing.
tools:
	@for t in $(TOOLS); do \
	  command -v $$t >/dev/null || { echo "make: $$t is not on PATH; the machine image must provide it"; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" || { echo "make: PDK_ROOT is not set; it must name the folder holding ihp-sg13g2"; exit 1; }
	@test -d "$$PDK_ROOT/$(PDK)" || { echo "make: PDK_ROOT=$$PDK_ROOT holds no $(PDK)"; exit 1; }

setup: $(STAMP)

$(STAMP): pyproject.toml | tools
	@mkdir -p build $(XHOME)/.xschem
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	@touch $@

# Python 3.12 from PATH, else the newest 3.12 that pyenv holds. Without
# PYENV_ROOT, as under CI's empty HOME, pyenv would look in HOME; its root is
# then taken from where the pyenv command lies.
setup-kpex: $(STAMP312)

$(STAMP312): | tools
	@mkdir -p build
	@py=$$(command -v python3.12 >/dev/null && python3.12 -c "" 2>/dev/null && echo python3.12); \
	if [ -z "$$py" ] && command -v pyenv >/dev/null; then \
	  export PYENV_ROOT="$${PYENV_ROOT:-$$(dirname "$$(dirname "$$(readlink -f "$$(command -v pyenv)")")")}"; \
	  v=$$(pyenv versions --bare | grep -E '^3\.12(\.[0-9]+)?$$' | tail -1); \
	  [ -n "$$v" ] && py="$$(pyenv prefix $$v)/bin/python3.12"; \
	fi; \
	test -n "$$py" || { echo "make: klayout-pex needs Python 3.12; neither python3.12 nor pyenv has one"; exit 1; }; \
	echo "$$py -m venv $(VENV312)"; \
	$$py -m venv $(VENV312)
	$(VENV312)/bin/python -m pip install --quiet --upgrade pip
	$(VENV312)/bin/python -m pip install --quiet klayout-pex==$(KPEX_VER)
	@$(KPEX) --version
	@touch $@

# -- Views ---------------------------------------------------------------------

views: gds netlists pex models
gds: $(GDS)
netlists: $(NETLISTS) $(BLOCKS:%=build/netlist/%.spice)
pex: $(PEX)
models: $(MODELS)

build/gds/%.gds: $(DRAW) | $(STAMP) tools
	@mkdir -p $(@D)
	$(PYTHON) -m arnside.build $* $@

# Each cell's layout follows only the generator modules that draw it, so that a
# fault copy remakes and re-extracts only the cells its patch touches. A test
# holds these lists to the modules' imports.
$(UNITS:%=build/gds/%.gds):  arnside/draw/fet.py
build/gds/rppd_5k.gds:       arnside/draw/rppd.py
build/gds/cmim_200f.gds:     arnside/draw/cmim.py
$(FETS:%=build/gds/%.gds):   arnside/draw/swfet.py arnside/draw/well.py arnside/draw/fet.py arnside/draw/rppd.py
$(ESDS:%=build/gds/%.gds):   arnside/draw/esd.py arnside/draw/well.py arnside/draw/fet.py arnside/draw/rppd.py
$(INDS:%=build/gds/%.gds):   arnside/draw/ind.py

# xschem exits non-zero or leaves a netlist without the cell when a symbol or the
# kit's set-up is missing; its own log then says why.
build/netlist/%.spice: xschem/%.sch xschem/xschemrc | $(STAMP) tools
	@mkdir -p $(@D) $(XHOME)/.xschem
	@echo "xschem: $< -> $@"
	@$(XSCHEM) -l $(@D)/$*.xschem.txt -o $(@D) --netlist_filename $*.spice $< \
	  || { echo "xschem failed on $<; its log $(@D)/$*.xschem.txt:"; cat $(@D)/$*.xschem.txt; exit 1; }
	@grep -q '^\.subckt $* ' $@ \
	  || { echo "netlist $@ has no .subckt $*; xschem's log:"; cat $(@D)/$*.xschem.txt; exit 1; }
	@! grep -q 'IS MISSING' $@ \
	  || { echo "netlist $@ has missing symbols; xschem's log:"; cat $(@D)/$*.xschem.txt; exit 1; }

# The ESD diode's symbol carries its subcircuit from models/esd.lib into the netlist.
build/netlist/esd_ant.spice build/netlist/esd_test.spice: xschem/idiodevss_2kv.sym

# The spirals' schematics place the project's symbol of the kit device's call.
$(INDS:%=build/netlist/%.spice): xschem/spiral_model.sym

# The xschem views of the switch FETs, the ESD string and the spirals are
# written by arnside.schematic from what draws their layout, and committed; a
# test holds them equal.
schematics: | $(STAMP)
	for c in $(KPEXED) $(BLOCKS); do $(PYTHON) -m arnside.schematic $$c xschem || exit 1; done

# The SPDT's views, and in xschem/spdt those of the sizes it places, follow the
# sizing file, so a patch of it remakes them and their netlists. They are
# committed, and a test holds them equal to the writer's.
BLOCK_WRITER := arnside/blocks/spdt.py arnside/schematic.py arnside/netlist.py arnside/build.py \
                arnside/draw/swfet.py arnside/draw/esd.py arnside/draw/rppd.py arnside/draw/fet.py \
                arnside/draw/well.py

$(BLOCKS:%=xschem/%.sch): xschem/%.sch: $(SIZING) $(BLOCK_WRITER) | $(STAMP)
	$(PYTHON) -m arnside.schematic $* xschem

# Each block's netlist holds the subcircuits of the cells it places, among
# them the spirals' and the ESD diode's symbols.
$(BLOCKS:%=build/netlist/%.spice): $(INDS:%=xschem/%.sym) $(INDS:%=xschem/%.sch) xschem/spiral_model.sym \
                                   xschem/idiodevss_2kv.sym

build/pex/%.spice: build/gds/%.gds build/netlist/%.spice arnside/pex.py | $(STAMP) $(STAMP312)
	@mkdir -p $(@D)
	$(PYTHON) -m arnside.pex --kpex $(KPEX) $(if $(filter $*,$(JOINED)),--joined VSS) \
	  $* build/gds/$*.gds build/netlist/$*.spice $@

# arnside.pex copies the ESD diodes' subcircuits from models/esd.lib.
$(PEX): models/esd.lib

# arnside.pex puts the drawn spiral's capacitances and substrate into its
# extracted netlist, and build/ind/inductor.lib holds the series branch of each
# spiral as the kit device's subcircuit, chosen by the call's w, s and d.
$(INDS:%=build/pex/%.spice): arnside/indmodel.py

$(MODELS): $(INDS:%=build/gds/%.gds) arnside/indmodel.py | $(STAMP)
	@mkdir -p $(@D)
	$(PYTHON) -m arnside.indmodel --library $@ $(foreach c,$(INDS),build/gds/$(c).gds $(c))

# -- Assembled SPDT ------------------------------------------------------------

# The SPDT of the sized cells' kpex netlists, joined as its schematic joins them
# with no wiring between them. studies/assembled/assembled.toml simulates it.
ASSEMBLY := arnside/assemble.py arnside/pex.py arnside/blocks/spdt.py arnside/netlist.py arnside/draw/swfet.py \
            arnside/draw/esd.py arnside/draw/rppd.py arnside/draw/fet.py arnside/draw/well.py

assembled: build/assembled/spdt.spice build/assembled/spdt_noesd.spice

build/assembled/spdt.spice build/assembled/spdt_noesd.spice &: $(SIZING) $(ASSEMBLY) $(DRAW) \
        $(INDS:%=build/pex/%.spice) $(MODELS) models/esd.lib | $(STAMP) $(STAMP312)
	@mkdir -p build/assembled
	$(PYTHON) -m arnside.assemble --kpex $(KPEX) --sizing $(SIZING) build/assembled

# The model's second simulation: sp_tx and sp_rx on the assembled SPDT at tt and
# ss_hot, whose Touchstone files tests/test_model_assembled.py reads.
# assembled-rows runs every bench at the four corners and the slowest crossing,
# for the datasheet, and is not in CI.
ASM_CONFIG := studies/assembled/assembled.toml

assembled-sim: assembled | tools
	rm -rf build/touchstone/assembled/sim
	signoff sim $(ASM_CONFIG) sp_tx sp_rx --schematic --corner tt,ss_hot --samples 0 -j 4 \
	  --out build/assembled/sim

assembled-rows: assembled | tools
	rm -rf build/touchstone/assembled/rows
	signoff sim $(ASM_CONFIG) sp_tx sp_rx rise dcfloat --schematic \
	  --corner tt,ss_hot,ff_cold,ss_cold,ff_cold_wcs --samples 0 -j 6 --out build/assembled/rows

# signoff's LVS refuses the isolbox (signoff/pending, tool: row), so the netlist
# of kpex's LVS stage is compared with the schematic here.
lvs-kpex: $(PEX) | $(STAMP)
	@status=0; for c in $(KPEXED); do \
	  j=; case " $(JOINED) " in *" $$c "*) j="--joined VSS";; esac; \
	  $(PYTHON) -m arnside.lvs $$c build/pex/$$c/$${c}__$$c/$${c}_extracted.cir build/netlist/$$c.spice $$j \
	    || status=1; \
	done; exit $$status

# -- Tests and sign-off --------------------------------------------------------

# Both configurations run. The target fails when either ends in SIGNOFF FAIL or
# ERROR; SIGNOFF OPEN exits 0.
signoff: views | tools
	@status=0; \
	signoff run signoff/primitives.toml || status=1; \
	signoff run signoff/spdt.toml || status=1; \
	exit $$status

pytest: views assembled-sim | tools
	$(PYTHON) -m pytest -q

# signoff runs first, since a test compares kpex's netlist with the Magic
# extraction that signoff leaves in build/signoff.
test: signoff pytest lvs-kpex check-rings

# -- Layout checks -------------------------------------------------------------

# Each isolated well's body and n+ rings are closed loops around its devices.
check-rings: $(GDS) | $(STAMP)
	$(PYTHON) -m arnside.checks.rings $(GDS) --wells $(WELLS)

# -- Characterisation ----------------------------------------------------------

# None runs in CI. data/unit_cell.csv: bench unit on extracted swfets of
# 4 cells over NF and WF at each corner, and its plot. data/crossings.csv: bench
# unit on swfet_4 at the corner crossings. data/esd.csv: benches
# esd_leak, esd and esd_ac on extracted ESD strings over K and perimeter at each
# corner, which draw their own views. data/esd_hbm.csv: bench hbm_string on the
# same strings at tt.
data: views | $(STAMP312) tools
	@mkdir -p data
	$(PYTHON) -m pip install --quiet -e '.[test,plots]'
	$(PYTHON) -m arnside.unitcell data/unit_cell.csv
	$(PYTHON) -m arnside.plot data/unit_cell.csv doc/img/unit_sizes.png

# data/unit_y.csv: bench unit_y on the same sizes and corners, each FET's
# admittance between D and S over frequency as a pi. The size route draws and
# extracts its own views in build/unity.
unit-y: | $(STAMP) $(STAMP312) tools
	@mkdir -p data
	$(PYTHON) -m arnside.unity data/unit_y.csv --work build/unity --jobs 4

crossings: views | tools
	@mkdir -p data
	$(PYTHON) -m arnside.unitcell --crossings data/crossings.csv --work build/crossings

# data/ind_search.csv: the spirals' geometries within each target's L band, and
# the choice of ind_0n8 and ind_1n, from the model of each drawn geometry.
ind-search: | $(STAMP)
	@mkdir -p data
	$(PYTHON) -m arnside.indsearch data/ind_search.csv --jobs 4

esd-data: | $(STAMP) $(STAMP312) tools
	@mkdir -p data
	$(PYTHON) -m arnside.esdchar data/esd.csv data/esd_hbm.csv --work build/esdchar --jobs 5

# -- Pictures and cleaning -----------------------------------------------------

pictures: $(GDS) build/gds/swfet_4_straps.gds | tools
	$(PYTHON) -m arnside.picture doc/img $^

clean:
	rm -rf build

# make print-CELLS prints a variable, for the tests.
print-%:
	@echo $($*)
