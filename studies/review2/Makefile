# ==============================================================================
# Makefile
# Runs the issue 7 study decks.
# ==============================================================================

# Set-up and results are in doc/study-review2.md. Outputs go to
# build/studies/review2, each deck's .log, .err and .txt of figures.

# -- Settings ------------------------------------------------------------------

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; it must name the folder holding ihp-sg13g2)
endif

SRC     := $(CURDIR)
ROOT    := $(abspath $(SRC)/../..)
OUT     := $(ROOT)/build/studies/review2
KIT     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
NGSPICE ?= ngspice

# The kit's .spiceinit reads PDK, and this machine's environment may name
# another kit there.
export PDK := ihp-sg13g2

DECKS := case1_rx_sizing case2_dc_float case3_esd

.PHONY: all case1 case2 case3 clean
.DELETE_ON_ERROR:

# -- Targets -------------------------------------------------------------------

all: $(DECKS:%=$(OUT)/%.txt)
case1: $(OUT)/case1_rx_sizing.txt
case2: $(OUT)/case2_dc_float.txt
case3: $(OUT)/case3_esd.txt

# -- Runs ----------------------------------------------------------------------

# kit's .spiceinit, one thread, fixed seed
$(OUT)/.spiceinit: $(KIT)/.spiceinit
	@mkdir -p $(OUT)
	cp $< $@
	printf 'set num_threads=1\nset rndseed=1\n' >> $@

# run a deck, keep its figures
$(OUT)/%.txt: $(SRC)/%.sp $(SRC)/cells.inc $(OUT)/.spiceinit
	cd $(OUT) && $(NGSPICE) -b $(SRC)/$*.sp > $*.log 2> $*.err
	@if grep -qiE '^error|timestep too small' $(OUT)/$*.log $(OUT)/$*.err; then \
	  echo "$*: ngspice reported an error, see $(OUT)/$*.err"; exit 1; fi
	grep -E '^[A-Za-z0-9_]+ = ' $(OUT)/$*.log > $@
	@echo "$*: $$(wc -l < $@) figures in $@"

clean:
	rm -rf $(OUT)
