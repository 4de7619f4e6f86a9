# meestep_logic through the stock OpenROAD flow (ORFS in $FLOW_HOME), platform sky130hd.
# Read by `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<run folder>/config.mk`; flow/run.py copies
# this file, constraint.sdc and the five rtl/meestep_*.sv into its run folder and runs it there.

# this file's own folder: the run folder, which holds the copies
HERE := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = meestep_logic
export DESIGN_NICKNAME = meestep_logic
export PLATFORM        = sky130hd

# the logic's five files; rtl/cosim/ is a simulation wrapper and stays out
export VERILOG_FILES = $(HERE)/rtl/meestep_logic.sv \
                       $(HERE)/rtl/meestep_codesync.sv \
                       $(HERE)/rtl/meestep_mash12.sv \
                       $(HERE)/rtl/meestep_slotmap.sv \
                       $(HERE)/rtl/meestep_fastctl.sv
export SDC_FILE      = $(HERE)/constraint.sdc

# SystemVerilog (logic, always_ff, int parameters) through read_slang, built into this yosys
export SYNTH_HDL_FRONTEND = slang
# yosys's own abc inside `synth` is left out; the flow's liberty-driven abc still maps the logic
# (known to help on sky130hd: signoff help closing)
export SYNTH_ARGS = -noabc

# Timing at the kit's slow and fast Liberty, repaired at both (the flow repairs one corner
# otherwise). slow: ss, 1.60 V, 100 C lies below the specification's 1.71 V and at its 100 C top;
# fast: ff, 1.95 V, -40 C lies beyond its 1.89 V and 0 C. Both bound the range from outside.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# a small core: a few hundred cells at 40% leave the router room on met1-met5
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# hold repaired to 0.1 ns over the SDC's own hold uncertainty, so that the post-route
# extraction's shifts keep it positive at the fast corner
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# fixed seed for the detailed router; two cores (the machine is shared; in CI they hold two of
# CI's tokens, flow/run.py)
export OR_SEED   = 42
export NUM_CORES = 2

# after the final report, with the routed design's SPEF loaded: each check's worst slack at
# each corner into reports/.../6_corner_slacks.rpt, which flow/run.py reads
export POST_FINAL_REPORT_TCL = $(HERE)/corner_slacks.tcl
