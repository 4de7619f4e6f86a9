meestep levels: DVFS levels held on the whole circuit, transistors with the logic acting
* One held code a run (param code), from an .ic near its settled state (the filter's capacitor
* nodes and VR), for 20 us. benches/levels.py runs it once a code (d_cosim runs one transient a
* process) and takes the last 2 us: error, ripple, power, VR peak-to-peak; it fails unless the last
* two 2 us means agree within 0.1 mV. Codes: both ends, mid-code, and two burst codes of the plan's
* ripple analysis (1208, 2888; 560 is left to the model's sweep, for CI time).
* CLK, RST_N and CODE enter through 50 ohm with 100 ps edges; VREF through 50 ohm; 10 pF on VOUT.
* signoff gives the models, the temperature, vdd and the corner's params (vddd, vref).

.param vdd=1.8 vddd=1.8 vref=0.9 code=2048
.include $ROOT/cells/meestep.sp
.include $ROOT/cells/mfb.sp
.include $ROOT/benches/inc/logic.sp
.include $ROOT/benches/inc/sources.sp
.include $ROOT/benches/inc/codes.sp

* the settled state of the code (ideal parts; see doc/datasheet.rst, transfer)
.include $ROOT/benches/inc/settled.sp

XDUT vdda 0 vref clk rst_n pd nd fast1 fast0 vout meestep
CL vout 0 10p
XLOGIC clk rst_n c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 pd nd fast1 fast0 meestep_logic_sim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.vr) i(vdda) v(pd)
tran 1n 20u
wrdata levels.txt v(vout) v(xdut.vr) i(vdda) v(pd)
.endc
