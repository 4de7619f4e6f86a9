meestep clockloss: the clock-loss clear, CLK stopped in a k = 4 frame at code 4095, and a power-up with no clock
* Two copies of the analog top in one transient (d_cosim runs one transient a process); the deck
* of benches/clockloss.py, which gives the settled start's parameters and nclk.
* XDUT, with the logic acting, holds code 4095 from its settled state (benches/inc/settled.sp: the
* logic's registers and the ideal network at the CLK fall 13 us after reset, the fast-settle window
* long shut). CLK runs nclk periods and stops low after the fall that captures slot 1 of a k = 4
* frame (P high, N low: the state that would take VOUT to 1.414 V); benches/clockloss.py finds that
* fall in the logic's own trace and benches/clockloss_post.py checks from the waveforms that slot 0
* had P and N low and slot 1 P high, N low. The run ends 8 us after the stop (VOUT's undershoot
* below VREF included). XPU powers up from 0 V (VDDA and its logic-level inputs ramp in 0.1 us)
* with no clock, RST_N high and PD, ND high, so that only the clock-loss clear holds P and N low.
* XDUT is meestep_probe (meestep.sp with Vidrv, 0 V, from VR to drv's VR port; written into the
* run's folder by benches/clockloss.py): i(v.xdut.vidrv) is the drivers' current from VR.
* CLK, CODE, PD, ND and FAST enter through 50 ohm with 100 ps edges; VREF through 50 ohm;
* 10 pF on each VOUT. signoff gives the models, the temperature, vdd and the corner's params.

.param vdd=1.8 vddd=1.8 vref=0.9 code=4095 nclk=72
.include $ROOT/cells/meestep.sp
.include meestep_probe.sp
.include $ROOT/cells/mfb.sp
.include $ROOT/benches/inc/logic.sp
.include $ROOT/benches/inc/codes.sp

* ---- XDUT: clock stopped at code 4095, from the settled start (RST_N held high: node rst_hold)
.include $ROOT/benches/inc/settled.sp
VDDA vdda 0 {vdd}
VREFS vref_s 0 {vref}
RREF vref_s vref 50
* nclk periods of 48 MHz from the settled start's fall; the last fall is at nclk x 20.8333 ns
VCLK clk_s 0 pulse(0 {vddd} 10.4167n 100p 100p 10.3167n 20.8333n {nclk})
RCLK clk_s clk 50
XDUT vdda 0 vref clk rst_hold pd nd fast1 fast0 vout meestep_probe
CL vout 0 10p
XLOGIC clk rst_hold c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 pd nd fast1 fast0 meestep_logic_sim

* ---- XPU: power-up from 0 V with no clock
VDDP vddp 0 pwl(0 0 0.1u {vdd})
VLP lvl_p 0 pwl(0 0 0.1u {vddd})
VREFP vrefp_s 0 {vref}
RREFP vrefp_s vrefp 50
RCLKP clkp 0 50
RRSTP lvl_p rstp 50
RPDP lvl_p pdp 50
RNDP lvl_p ndp 50
RF1P f1p 0 50
RF0P f0p 0 50
XPU vddp 0 vrefp clkp rstp pdp ndp f1p f0p voutp meestep
CLP voutp 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.p) v(xdut.n) v(xdut.vr) v(xdut.clr_n) v(vout) i(v.xdut.vidrv) v(xpu.p) v(xpu.n) v(xpu.vr) v(xpu.clr_n) v(voutp)
tran 1n 18.1u 0 2n
wrdata clockloss.txt v(clk) v(xdut.p) v(xdut.n) v(xdut.vr) v(xdut.clr_n) v(vout) i(v.xdut.vidrv) v(xpu.p) v(xpu.n) v(xpu.vr) v(xpu.clr_n) v(voutp)
.endc
