# arnside-pole. `make` builds every view and signs off; `make test` runs the tests and the sign-off.
# Everything built goes to build/ (never committed).

# The project's Python (3.11) lives in a venv under build/, made by `make setup`.
PYTHON3  ?= python3
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
CELLS    := sw_unit_12x2 sw_unit_3x2 sw_unit_1x2 rppd_5k
GDS      := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SRC      := arnside/tech.py arnside/build.py $(wildcard arnside/draw/*.py)
# xschem wants a folder .xschem in HOME; CI runs with an empty HOME.
XHOME    := $(CURDIR)/build/xhome
XSCHEM   := HOME=$(XHOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
STAMP    := build/.setup

.PHONY: all setup views gds netlists signoff test pytest pictures clean
.DELETE_ON_ERROR:

all: views signoff

setup: $(STAMP)
$(STAMP): pyproject.toml
	@mkdir -p build $(XHOME)/.xschem
	@for t in xschem ngspice magic netgen klayout signoff; do \
	  command -v $$t >/dev/null || { echo "setup: $$t is not on PATH; the machine image must provide it"; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "setup: PDK_ROOT=$$PDK_ROOT holds no ihp-sg13g2"; exit 1; }
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	@touch $@

views: gds netlists
gds: $(GDS)
netlists: $(NETLISTS)

build/gds/%.gds: $(SRC) | $(STAMP)
	@mkdir -p $(@D)
	$(PYTHON) -m arnside.build $* $@

build/netlist/%.spice: xschem/%.sch xschem/xschemrc | $(STAMP)
	@mkdir -p $(@D) $(XHOME)/.xschem
	$(XSCHEM) -o $(@D) --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no .subckt $*"; exit 1; }

# Both configurations run; the target fails when either ends in SIGNOFF FAIL or ERROR (OPEN exits 0).
signoff: views
	@status=0; \
	signoff run signoff/primitives.toml || status=1; \
	signoff run signoff/spdt.toml || status=1; \
	exit $$status

pytest: views
	$(PYTHON) -m pytest -q

test: pytest signoff

pictures: $(GDS)
	$(PYTHON) -m arnside.picture docs/img $(GDS)

clean:
	rm -rf build
