# calstep_ldo
SIGNOFF ?= signoff
CONFIG := signoff/calstep_ldo.toml
PYTHON ?= python3
CORNERS := tt ss_cold ss_hot ff_cold
VLIB := build/rtl/calstep_ctrl.so
VLDIR := build/rtl/verilator

.PHONY: all rtl netlists layout typical corners trim strike model logic test clean

all: rtl

# Controller for d_cosim, a Verilator library built by ngspice's vlnggen
# Icarus under d_cosim cannot start a second transient in one run, which the
# benches need for the trim search at 27 C, so the benches load this library.
rtl: $(VLIB)

$(VLIB): rtl/calstep_ctrl_cosim.sv rtl/calstep_ctrl.sv
	rm -rf $(VLDIR)
	mkdir -p $(VLDIR)
	cd $(VLDIR) && ngspice -b vlnggen $(abspath $^) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	mv $(VLDIR)/.so $@

# Drawn blocks, written for signoff under build/layout
LAYOUTS := comparator trim srlatch
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null
	test -s $@

# Generated netlists
netlists:
	$(PYTHON) scripts/gen_passarray.py

# Whole regulator at 10 mA, typical corner
typical: rtl
	$(SIGNOFF) sim $(CONFIG) regulator --corner tt

# Every bench at every corner with the mismatch set
corners: rtl
	$(SIGNOFF) run $(CONFIG)

# Trim search of one mismatch sample at 5 mA, 27 C, 1.8 V and typical
# signoff draws two samples for a seed, and the first of them is reported.
SEED ?= 7
trim: rtl layout
	$(SIGNOFF) sim benches/trim.toml trim --corner tt --samples 2 --seed $(SEED) --out build/trim
	@sample=$$(ls -d build/trim/spec/trim/tt_sample_* | sort | head -n 1); \
	echo "sample $$(basename $$sample), seed $$(sed -n 's/^.option seed=\([0-9]*\).*/\1/p' $$sample/run.sp)"; \
	grep -E '^(trim_code|trim_error_before_mv|trim_error_after_mv) = ' $$sample/run.log

# Strike phase sweep at each corner
strike:
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) strike_window --corner $$corner || exit 1; \
	done

# Long records of the loop model, with their plots, doc/model_records.rst and
# the large-signal candidates of doc/large_signal_candidates.rst
# The model takes its parameters from block runs at each corner, and the
# strike phases and the mismatch set from the transistor testbenches.
MODEL_RUNS := build/model
model: layout
	rm -rf $(MODEL_RUNS)
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) model --corner $$corner --out $(MODEL_RUNS)/$$corner || exit 1; \
		$(SIGNOFF) sim $(CONFIG) strike_window --corner $$corner --out $(MODEL_RUNS)/strike_$$corner || exit 1; \
	done
	$(SIGNOFF) sim benches/model.toml trim_curve --corner tt --at temp=-40,27,125 --out $(MODEL_RUNS)/trim_curve
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 30 --out $(MODEL_RUNS)/offset
	$(PYTHON) -m model.make_records $(MODEL_RUNS)
	$(PYTHON) -m model.large_signal $(MODEL_RUNS)

# Controller bench with its reset test, then the controller through the flow
logic:
	$(PYTHON) benches/logic.py
	$(PYTHON) flow/run_flow.py

test: rtl
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build spec
