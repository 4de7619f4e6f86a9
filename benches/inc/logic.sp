* meestep_logic_sim: the logic RTL (rtl/meestep_logic.sv, unchanged) inside a bench, run by
* Icarus Verilog through ngspice's XSPICE d_cosim code model (simulation="ivlng").
* Ports: CLK RST_N CODE11..CODE0 in, PD ND FAST1 FAST0 out, all at logic level 0 / {vddd}.
* The compiled model is build/rtl/meestep_cosim.vvp (rtl/cosim/meestep_cosim.sv; see the
* Makefile); the sign-off tool writes the project's root for $ROOT below.
* Inputs: adc_bridges with thresholds at 0.3 and 0.7 of {vddd}. Outputs: dac_bridges to 0 and
* {vddd} with 150 ps edges and a 100 ohm series resistance, standing for a sky130hd x4 buffer
* (the bridge itself has no output impedance). d_cosim's own output delay (300 ps) stands for
* the clk-to-Q of the output flops. The d_cosim model line must stay on one line.
* Limits met with ngspice-45 and Icarus 13 (ivlng): one tran a session (a second tran, with or
* without reset, finds the logic dead: warning "mismatched XSPICE/co-simulator input counts:
* 14/0", PD = ND = 0); one instance a session (a second crashes ngspice: one libvvp a process);
* ngspice lowercases the vvp path: a root with capitals fails unless the .vvp is reached through a
* lowercase path (signoff links the compiled logic into each deck's run folder; levels.py links it
* into each of its own); a missing .vvp gave that warning too (and once a hang).
.subckt meestep_logic_sim CLK RST_N CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3
+ CODE2 CODE1 CODE0 PD ND FAST1 FAST0
.model meestep_in adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=20p fall_delay=20p)
.model meestep_out dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} input_load=1f t_rise=150p t_fall=150p)
.model meestep_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/meestep_cosim.vvp"] delay=300p
ain [CLK RST_N CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0]
+ [dclk drst dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] meestep_in
* d_cosim vector element 0 is the Verilog vector's MSB: din = {clk, rst_n, code[11:0]},
* dout = {pd, nd, fast[1:0]}
alogic [dclk drst dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] [dpd dnd df1 df0] meestep_vlog
aout [dpd dnd df1 df0] [pd_o nd_o f1_o f0_o] meestep_out
Rpd pd_o PD 100
Rnd nd_o ND 100
Rf1 f1_o FAST1 100
Rf0 f0_o FAST0 100
.ends meestep_logic_sim
