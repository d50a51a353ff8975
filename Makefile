# calstep_ldo
SIGNOFF ?= signoff
CONFIG := signoff/calstep_ldo.toml
PYTHON ?= python3
CORNERS := tt ss_cold ss_hot ff_cold
VVP := build/rtl/calstep_ctrl.vvp

.PHONY: all rtl netlists typical corners strike test clean

all: rtl

# Controller for d_cosim
rtl: $(VVP)

$(VVP): rtl/calstep_ctrl.sv rtl/calstep_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s calstep_ctrl_cosim -o $@ $^

# Generated netlists
netlists:
	$(PYTHON) scripts/gen_passarray.py

# Whole regulator at 10 mA, typical corner
typical: rtl
	$(SIGNOFF) sim $(CONFIG) regulator --corner tt

# Every bench at every corner with the mismatch set
corners: rtl
	$(SIGNOFF) run $(CONFIG)

# Strike phase sweep at each corner
strike:
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) strike_window --corner $$corner || exit 1; \
	done

test: rtl
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build spec
