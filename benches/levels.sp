meestep levels: DVFS levels held on the whole circuit, transistors with the logic acting
* One held code a run (param code), from the code's settled state at a chosen moment (HOLD, 12 us,
* before the end of its worst 2 us ripple window in the ideal network): the logic's registers
* saved then (+state= in the logic's model line, written by benches/levels.py) and an .ic of the
* filter's nodes, the drivers' flip-flops and VR (benches/inc/settled.sp), RST_N high from time 0.
* benches/levels.py runs it once a code (d_cosim runs one transient a process) and takes the last
* 2 us: error, ripple, power, VR peak-to-peak; it fails unless the last two 2 us means agree
* within 0.1 mV. Codes: both ends, mid-code, and the corner's worst codes of the ripple sweep.
* CLK and CODE enter through 50 ohm with 100 ps edges; VREF through 50 ohm; 10 pF on VOUT.
* signoff gives the models, the temperature, vdd and the corner's params (vddd, vref).

.param vdd=1.8 vddd=1.8 vref=0.9 code=2048
.include $ROOT/cells/meestep.sp
.include $ROOT/cells/mfb.sp
.include $ROOT/benches/inc/logic.sp
.include $ROOT/benches/inc/sources.sp
.include $ROOT/benches/inc/codes.sp

* the settled start: .ic of the network and the drivers, RST_N held high (node rst_hold)
.include $ROOT/benches/inc/settled.sp

XDUT vdda 0 vref clk rst_hold pd nd fast1 fast0 vout meestep
CL vout 0 10p
XLOGIC clk rst_hold c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 pd nd fast1 fast0 meestep_logic_sim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.vr) i(vdda) v(pd)
tran 1n 10u
wrdata levels.txt v(vout) v(xdut.vr) i(vdda) v(pd)
.endc
