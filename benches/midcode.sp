meestep midcode: untrimmed mid-code error as the mean of the two static driver states, analog top
* State A (PD high, ND low: P = VR, N = 0) and state B (the reverse), one run each, 3 us each.
* PD and ND are held; CLK (48 MHz, 100 ps edges, through 50 ohm) runs until the end of each state,
* so the retiming flip-flops take the same PD and ND at every fall and the clock-loss clear
* (cells/clkloss.sp) never acts (review case R2-2): P and N hold static levels. Each state starts
* settled: the .ic sets only the flip-flops' and pre-drivers' nodes to the state and the clear's
* two timers empty, so the operating point before the transient is the state's own DC solution,
* with this sample's mismatch (the filter, the op-amp, VR), and VOUT has no settling tail (the
* filter's slowest pole is 41 kHz: from an .ic of ideal values it took 12 us to settle within
* 0.05 mV). FAST = 0, RST_N high. benches/midcode_post.py checks that CLK still toggled in each
* state's last 1 us, that the last two 1 us means agree within 0.05 mV and that the states differ
* by 2 G VR = 1.03 V (a cleared driver pair gives 0 V: no figure), then prints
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

* the state: the drivers' flip-flops and pre-drivers, and the clear's timers empty (CLR_N high);
* every other node takes the operating point
.param ic_pd={state} ic_nd={1-state}
.include $ROOT/benches/inc/drv_state.sp

XDUT vdda 0 vref clk rst_n pd nd fast1 fast0 vout meestep
CL vout 0 10p

.control
set num_threads=1
* in CI, wait for one of CI's tokens and hold it for the whole run (benches/slots.py;
* outside CI nothing waits)
shell python3 $ROOT/benches/slots.py deck
set wr_singlescale
set wr_vecnames
save v(vout) v(clk)
alterparam state=1
reset
tran 1n 3u 0 20n
wrdata midcode_a.txt v(vout) v(clk)
alterparam state=0
reset
tran 1n 3u 0 20n
wrdata midcode_b.txt v(vout) v(clk)
.endc
