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

CELLS    := sw_unit_12x2 sw_unit_3x2 sw_unit_1x2 rppd_5k
GDS      := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SRC      := arnside/tech.py arnside/build.py $(wildcard arnside/draw/*.py)

# xschem wants a folder .xschem in HOME, and CI runs with an empty HOME.
XHOME    := $(CURDIR)/build/xhome
XSCHEM   := HOME=$(XHOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
            --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all tools setup views gds netlists signoff test pytest pictures clean
.DELETE_ON_ERROR:

all: views signoff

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

# -- Views ---------------------------------------------------------------------

views: gds netlists
gds: $(GDS)
netlists: $(NETLISTS)

build/gds/%.gds: $(SRC) | $(STAMP) tools
	@mkdir -p $(@D)
	$(PYTHON) -m arnside.build $* $@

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

# -- Tests and sign-off --------------------------------------------------------

# Both configurations run. The target fails when either ends in SIGNOFF FAIL or
# ERROR; SIGNOFF OPEN exits 0.
signoff: views | tools
	@status=0; \
	signoff run signoff/primitives.toml || status=1; \
	signoff run signoff/spdt.toml || status=1; \
	exit $$status

pytest: views | tools
	$(PYTHON) -m pytest -q

test: pytest signoff

# -- Pictures and cleaning -----------------------------------------------------

pictures: $(GDS) | tools
	$(PYTHON) -m arnside.picture doc/img $(GDS)

clean:
	rm -rf build
