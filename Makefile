SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/kayread.toml
VVP := build/rtl/kayread_sequencer.vvp

.PHONY: all setup rtl test pattern signoff clean

all: rtl

# PYTHON PACKAGES
setup:
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

# SEQUENCER FOR D_COSIM
rtl: $(VVP)

$(VVP): rtl/kayread_sequencer.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# TESTS OF OWN MEASUREMENT CODE
test: setup rtl
	$(PYTHON) -m pytest -q tests

# MAIN JOB: THE PATTERN READ AT TYPICAL
pattern: setup rtl
	signoff sim $(CONFIG) pattern --corner typical --out build/pattern
	@cat build/pattern/spec/pattern/typical/post.log

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build spec
