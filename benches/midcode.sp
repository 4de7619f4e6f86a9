meestep midcode: untrimmed mid-code error as the mean of the two static driver states, analog top
* State A (PD high, ND low: P = VR, N = 0) and state B (the reverse), one run each, from an .ic
* near the state's settled value. PD and ND are held; CLK (48 MHz, 100 ps edges, through 50 ohm)
* runs until the end of each state, so the retiming flip-flops take the same PD and ND at every fall
* and the clock-loss clear (cells/clkloss.sp) never acts (review case R2-2): P and N hold static
* levels and the filter settles to the state. FAST = 0, RST_N high. benches/midcode_post.py checks
* that CLK still toggled in each state's last 1 us, that the states settled and differ by
* 2 G VR = 1.03 V (a cleared driver pair gives 0 V: no figure), then prints
* error_mv = (A + B)/2 - VREF.
* signoff draws the mismatch samples (the row's samples = 30, fixed seeds).

.param vdd=1.8 vddd=1.8 vref=0.9 state=1
.include $ROOT/cells/meestep.sp
.include $ROOT/cells/mfb.sp

VDDA vdda 0 {vdd}
VREFS vref_s 0 {vref}
RREF vref_s vref 50
VCLK clk_s 0 pulse(0 {vddd} 10.4167n 100p 100p 10.3167n 20.8333n)
RCLK clk_s clk 50
VRST rst_s 0 {vddd}
RRST rst_s rst_n 50
* state 1 = A (PD high), state 0 = B (ND high)
VPD pd_s 0 {state*vddd}
RPD pd_s pd 50
VND nd_s 0 {(1-state)*vddd}
RND nd_s nd 50
VF1 f1_s 0 0
RF1 f1_s fast1 50
VF0 f0_s 0 0
RF0 f0_s fast0 50

* the settled state: P, N at VR or 0 (ideal parts)
.param vr0={4/3*vref} vp0={state*vr0} vn0={(1-state)*vr0}
.param vb0={vref + 0.3*(vp0 - vref)}
.ic v(xdut.xp)={vp0 - 0.35*(vp0 - vref)} v(xdut.xn)={(vn0 + vb0)/2}
.ic v(xdut.xmfb.b)={vb0} v(xdut.xmfb.inp)={vb0} v(xdut.xmfb.a)={vb0} v(xdut.xmfb.inn)={vb0}
.ic v(vout)={vref + 3/7*(vp0 - vn0)} v(xdut.vr)={vr0}

XDUT vdda 0 vref clk rst_n pd nd fast1 fast0 vout meestep
CL vout 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(clk)
alterparam state=1
reset
tran 1n 16u 0 20n
wrdata midcode_a.txt v(vout) v(clk)
alterparam state=0
reset
tran 1n 16u 0 20n
wrdata midcode_b.txt v(vout) v(clk)
.endc
