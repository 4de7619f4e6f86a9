# meestep_logic: constraints for the stock OpenROAD flow (sky130hd). Times in ns, loads in pF.
# The architecture (section Logic): a 48 MHz clk; PD/ND launch on clk rise and are captured by
# the analog retiming flops on clk fall, so the logic's output path has half a period.
current_design meestep_logic

set period 20.833                         ;# 48 MHz
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]   ;# bench clock jitter and the tree's spread
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net delay, early and late (the specification's flow rows)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CODE is asynchronous (two-flop synchroniser) and RST_N asserts asynchronously and is released
# through two flops; both are still timed as if launched on clk: any time up to a fifth of the
# period after the edge, and right at it for hold.
set inputs [get_ports {code[*] rst_n}]
set_input_delay -max [expr {0.2 * $period}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# PD, ND (and FAST, which the fast-settle switches take untimed, held to the same budget) launch
# on clk rise and are taken on clk fall: an output delay of half a period leaves 10.4 ns.
set outputs [get_ports {pd nd fast[*]}]
set_output_delay -max [expr {0.5 * $period}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
set_load 0.05 $outputs                    ;# a retiming flop or switch gate and some 300 um of wire
