SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/kayread.toml
VVP := build/rtl/kayread_sequencer.vvp

.PHONY: all setup rtl draw layout layout-png test pattern signoff plots trip-300 trip-300-fast crossings offset-budget near-trip clean

all: rtl

# PYTHON PACKAGES
setup:
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

# SEQUENCER FOR D_COSIM
rtl: $(VVP)

$(VVP): rtl/kayread_sequencer.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# CORE LAYOUT
# Each leaf block of the core is drawn from the kit's device cells into build/layout/CELL.gds.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

draw:
	$(KLAYOUT) -r layout/draw.py

# Magic's netlist of the pair drops the schematic's selft=0, and the self-heating node of a neutraliser at zero
# current stopped ngspice on a NaN at slow, so the netlist that the read path simulates puts it back.
PAIR_EXTRACTED := build/extracted/kayread_pair.spice
PAIR_NETLIST := build/extracted/kayread_pair_selft0.spice

layout: $(PAIR_NETLIST)

$(PAIR_NETLIST): draw
	signoff extract signoff/kayread_pair.toml kayread_pair
	sed -E 's/^(X[^ ]* .* npn13g2( .*)?)$$/\1 selft=0/I' $(PAIR_EXTRACTED) > $(PAIR_NETLIST)
	@devices=$$(grep -ci ' npn13g2' $(PAIR_NETLIST)); off=$$(grep -ci 'npn13g2.* selft=0$$' $(PAIR_NETLIST)); \
		[ "$$devices" -gt 0 ] && [ "$$devices" = "$$off" ] || { echo "selft=0 on $$off of $$devices npn13G2" >&2; exit 1; }

layout-png: draw
	$(KLAYOUT) -r layout/snapshot.py

# TESTS OF OWN MEASUREMENT CODE
test: setup rtl
	$(PYTHON) -m pytest -q tests

# MAIN JOB: THE PATTERN READ AT TYPICAL
pattern: setup rtl layout
	signoff sim $(CONFIG) pattern --corner typical --out build/pattern
	@cat build/pattern/spec/pattern/typical/post.log

signoff: rtl layout
	signoff run $(CONFIG)

# DATASHEET PLOTS FROM THE LAST SIGN-OFF RUN
plots: setup
	$(PYTHON) doc/plots.py build/signoff/kayread

# LONG RUNS OUTSIDE CI
# 300 mismatch samples of the trip at the slow corner, for its sigma
trip-300: setup rtl layout
	signoff sim $(CONFIG) trip --corner slow --samples 300 --out build/trip-300
	@cat build/trip-300/spec/table.md

# the same at fast, where the trip sits nearest the lower end of the window
trip-300-fast: setup rtl layout
	signoff sim $(CONFIG) trip --corner fast --samples 300 --out build/trip-300-fast
	@cat build/trip-300-fast/spec/table.md

# each block's shortest bench at the crossings of the ranges
crossings: setup rtl layout
	signoff run crossings/kayread_crossings.toml

# the trip spread split by group of devices, each group alone with mismatch
BUDGET_JOBS ?= 8
BUDGET_CORNERS ?= slow
BUDGET_GROUPS := pair coupling_inverters clocked_latch front_end tail_loads dice_buffers all

# A trip row missed in one group exits 1, so only a worse exit stops the loop and the summary judges each run.
offset-budget: setup layout
	@for group in $(BUDGET_GROUPS); do \
		signoff sim budget/kayread_budget.toml budget --corner $(BUDGET_CORNERS) -j $(BUDGET_JOBS) \
			-D group=$$group --out build/offset-budget/$$group; \
		status=$$?; [ $$status -le 1 ] || exit $$status; \
	done
	$(PYTHON) -m tools.offset_budget summary build/offset-budget --samples 30 --corners $(BUDGET_CORNERS)

# reads 1% either side of the trip of two mismatch samples at fast and skew_fs
near-trip: setup layout
	signoff sim budget/kayread_budget.toml near_trip --corner fast,skew_fs --samples 2 -j 4 --out build/near-trip

clean:
	rm -rf build spec
