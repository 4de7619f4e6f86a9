# meestep: build, run and test.
#   make run      the main job: the whole circuit at typical, printing VOUT at the held codes
#   make test     the project's own tests (what .ci/run calls), after building the logic
#   make layout   the drawn core (drv, rcpole) from layout/core.tcl into build/layout/
#   make signoff  the sign-off runs of signoff/meestep_core.toml and meestep.toml (CI runs them whole)
#   make blocks   the block decks of benches/blocks/ at typical (the datasheet's block figures)
#   make plots RUN=build/signoff/meestep LABEL="CI run of <commit>"
#                 the datasheet's curves from a run's tables (installs matplotlib in build/venv)
#   make layout-png LABEL="make layout at commit <commit>"
#                 doc/core_layout.png, the drawn core (KLayout's Python module in $PYTHON_EXE)
#   make sweep    every code's worst 2 us ripple window on the ideal-part network (doc/ripple_sweep.txt)
#   make model-sweep RUNS=build/signoff/meestep/spec/model
#                 the worst codes' ripple on the real-number model at each corner, with the model's
#                 parameters from a run of the model bench (doc/model_ripple.txt)
#   make settle-sweep  the 150 mV step on the ideal-part network over schedules, GBW, RC and moments

BUILD := build
VVP   := $(BUILD)/rtl/meestep_cosim.vvp
RTL   := $(wildcard rtl/*.sv) rtl/cosim/meestep_cosim.sv

.PHONY: all rtl run test test-python test-rtl signoff blocks plots clean trace sweep settle-sweep model-sweep

all: rtl

# the logic, compiled from source for ngspice's d_cosim (Icarus, "ivlng")
rtl: $(VVP)
$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s meestep_cosim -o $@ $(RTL)

# the logic's PD/ND/FAST a slot, for the ideal-part network (tools/logic_trace.sv, tools/network.py)
TRACE := $(BUILD)/tools/logic_trace.vvp
trace: $(TRACE)
$(TRACE): tools/logic_trace.sv $(wildcard rtl/meestep_*.sv)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s logic_trace $$(python3 tools/rtl_params.py) -o $@ tools/logic_trace.sv $(wildcard rtl/meestep_*.sv)

# every code's worst 2 us ripple window on the ideal-part network, five RC scales (minutes, 2 cores)
sweep:
	python3 tools/ripple_sweep.py --workers 2 --summary doc/ripple_sweep.txt

# the network sweep's worst codes and every 64th code on the real-number model, at each corner
RUNS ?= $(BUILD)/signoff/meestep/spec/model
model-sweep: rtl
	python3 tools/model_sweep.py --runs $(RUNS) -j 6

# the 150 mV step on the ideal-part network: the review's cases, then schedules and op-amp GBW
settle-sweep:
	python3 tools/settle_sweep.py all --gbw 8,12.8,16 --fast-mult 1,1.5,2 --n3 14:24:1 --n2 0:4:1 --n1 8:40:4 --phases 8

run: rtl layout
	signoff sim signoff/meestep.toml levels --corner tt

test: rtl test-python test-rtl

test-python:
	python3 tests/run.py

test-rtl:
	sh tests/rtl/run $(BUILD)/rtl

signoff: rtl layout
	signoff run signoff/meestep_core.toml
	signoff run signoff/meestep.toml

blocks:
	python3 benches/blocks/run.py

# doc/plots.py needs matplotlib, which nothing else uses: it goes into a venv under build/
VENV := $(BUILD)/venv
$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q numpy matplotlib

RUN   ?= $(BUILD)/signoff/meestep
LABEL ?= $(error name what made the figures: make plots LABEL="CI run of <commit>", \
                 make layout-png LABEL="make layout at commit <commit>")
plots: $(VENV)/bin/python
	$(VENV)/bin/python doc/plots.py $(RUN) "$(LABEL)"

# doc/core_layout.py needs KLayout's Python module: PYTHON_EXE names a python that has it (an EDA
# install's); the label and the module are checked before make layout runs Magic
.PHONY: layout-png layout-png-check
layout-png: layout-png-check layout
	$(PYTHON_EXE) doc/core_layout.py "$(LABEL)"
layout-png-check:
	@: "$(LABEL)"
	@test -n "$(PYTHON_EXE)" || { echo "make layout-png: set PYTHON_EXE to a python with KLayout" >&2; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db, klayout.lay" 2>/dev/null || \
	  { echo "make layout-png: $(PYTHON_EXE) has no KLayout module (klayout.db, klayout.lay)" >&2; exit 1; }

clean:
	rm -rf $(BUILD) spec

# the drawn core (drv and rcpole) from the kit's device generators, into build/layout/; Magic's
# output (some 44,000 lines) goes to build/layout/magic.log, its last lines printed if it fails
.PHONY: layout
layout:
	mkdir -p $(BUILD)/layout
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl \
	  > $(BUILD)/layout/magic.log 2>&1 || { tail -n 60 $(BUILD)/layout/magic.log; \
	  echo "make layout: Magic failed (log: $(BUILD)/layout/magic.log)"; exit 1; }
	@echo "make layout: $(BUILD)/layout/drv.gds and rcpole.gds (log: $(BUILD)/layout/magic.log)"

# the crossings of the specification's ranges (design review DR2, DR3), once outside CI: each
# block's shortest bench at the six corners of tools/crossings.toml and the step with N3 -+ 4 at
# the RC extremes, six signoff runs at a time; writes doc/crossings.txt (about half an hour on 8 cores)
.PHONY: crossings
crossings: rtl layout
	python3 tools/crossings.py

# the midcode row's 30 samples at slow and fast, once outside CI (doc/midcode_corners.txt)
.PHONY: midcode-corners
midcode-corners: rtl layout
	python3 tools/midcode_corners.py
