# studies/review2: pre-layout decks for issue 7 (cases from the second review of the plan).
# Run from the repository root:  make -C studies/review2          (all three, about 3 minutes on one core)
#                                make -C studies/review2 case2    (one case)
# Needs PDK_ROOT (the kit at $PDK_ROOT/ihp-sg13g2) and ngspice 45. Everything is written to
# build/studies/review2/: <deck>.log (ngspice stdout), <deck>.err (stderr), <deck>.txt (the `name = value` lines).
# The kit's .spiceinit is copied there at run time, with one ngspice thread and a fixed seed appended.

SRC     := $(CURDIR)
ROOT    := $(abspath $(SRC)/../..)
OUT     := $(ROOT)/build/studies/review2
KIT     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
NGSPICE ?= ngspice
export PDK := ihp-sg13g2

DECKS := case1_rx_sizing case2_dc_float case3_esd

.PHONY: all case1 case2 case3 clean
.DELETE_ON_ERROR:

all: $(DECKS:%=$(OUT)/%.txt)
case1: $(OUT)/case1_rx_sizing.txt
case2: $(OUT)/case2_dc_float.txt
case3: $(OUT)/case3_esd.txt

$(OUT)/.spiceinit: $(KIT)/.spiceinit
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(OUT)
	cp $< $@
	printf 'set num_threads=1\nset rndseed=1\n' >> $@

$(OUT)/%.txt: $(SRC)/%.sp $(SRC)/cells.inc $(OUT)/.spiceinit
	cd $(OUT) && $(NGSPICE) -b $(SRC)/$*.sp > $*.log 2> $*.err
	@if grep -qiE '^error|timestep too small' $(OUT)/$*.log $(OUT)/$*.err; then \
	  echo "$*: ngspice reported an error, see $(OUT)/$*.err"; exit 1; fi
	grep -E '^[A-Za-z0-9_]+ = ' $(OUT)/$*.log > $@
	@echo "$*: $$(wc -l < $@) figures in $@"

clean:
	rm -rf $(OUT)
