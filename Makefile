# meestep: build, run and test.
#   make run      the main job: the whole circuit at typical, printing VOUT at the held codes
#   make test     the project's own tests (what .ci/run calls), after building the logic
#   make signoff  the sign-off run of signoff/meestep.toml (minutes; CI runs it whole)

BUILD := build
VVP   := $(BUILD)/rtl/meestep_cosim.vvp
RTL   := $(wildcard rtl/*.sv) rtl/cosim/meestep_cosim.sv

.PHONY: all rtl run test test-python test-rtl signoff clean

all: rtl

# the logic, compiled from source for ngspice's d_cosim (Icarus, "ivlng")
rtl: $(VVP)
$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s meestep_cosim -o $@ $(RTL)

run: rtl
	signoff sim signoff/meestep.toml levels --corner tt

test: rtl test-python test-rtl

test-python:
	python3 tests/run.py

test-rtl:
	sh tests/rtl/run $(BUILD)/rtl

signoff: rtl
	signoff run signoff/meestep.toml

clean:
	rm -rf $(BUILD) spec

# the crossings of the specification's ranges (design review DR2, DR3), once outside CI: each
# block's shortest bench at the six corners of tools/crossings.toml, two ngspice at a time;
# writes doc/crossings.txt (hours on two cores: the whole-circuit benches run 10-25 min each)
.PHONY: crossings
crossings: rtl
	python3 tools/crossings.py
