* startup: bias start-up from all-zero nodes at three VDDA ramps (0.1 us, 10 us, 1 ms), real loads
*
* Four copies of the bias, each with its own VDDA source, run in one transient (uic: every node
* starts at 0 V); the fourth is held off through its ramp and released (ramp d below). Each bias carries its real loads: a refbuf instance on IB_RB (with its VR
* decoupling and divider), and an op-amp instance on IB_OA (inputs at VREF, 10 pF on its output). The output currents are read through 0 V sources
* at T1 = 1.15 ms (every ramp done and settled). At TK = 1.2 ms a 20 uA, 1 us current pulse into
* each core's NMOS gate node (nb) kicks the bias into its wanted state whatever state it was in;
* the same currents are read again at T2 = 1.28 ms. benches/startup_post.py gives ratio_min, the
* lowest of I(T1)/I(T2) over the four copies and both outputs: a bias left off reads ~0, a healthy
* start 1.
.param vdd=1.8 vref=0.9
.include $ROOT/cells/bias.sp
.include $ROOT/cells/refbuf.sp
.include $ROOT/cells/opamp.sp

* bench reference through 50 ohm, shared by the three refbuf instances
vref vrefs 0 {vref}
rref vrefs vref 50

* ---- ramp a: 0.1 us
vdda vdda 0 pwl(0 0 0.1u {vdd})
xba vdda 0 oaa rba bias
vmoaa oaa oada 0
vmrba rba rbda 0
XOAa vdda 0 vref vref ooa oada opamp
COa ooa 0 10p
xra vdda 0 vref vra rbda refbuf
ika 0 xba.nb pulse(0 20u 1.2m 10n 10n 1u 1)

* ---- ramp b: 10 us
vddb vddb 0 pwl(0 0 10u {vdd})
xbb vddb 0 oab rbb bias
vmoab oab oadb 0
vmrbb rbb rbdb 0
XOAb vddb 0 vref vref oob oadb opamp
COb oob 0 10p
xrb vddb 0 vref vrb rbdb refbuf
ikb 0 xbb.nb pulse(0 20u 1.2m 10n 10n 1u 1)

* ---- ramp c: 1 ms
vddc vddc 0 pwl(0 0 1m {vdd})
xbc vddc 0 oac rbc bias
vmoac oac oadc 0
vmrbc rbc rbdc 0
XOAc vddc 0 vref vref ooc oadc opamp
COc ooc 0 10p
xrc vddc 0 vref vrc rbdc refbuf
ikc 0 xbc.nb pulse(0 20u 1.2m 10n 10n 1u 1)

* ---- ramp d: 10 us with the core held off (a 30 uA sink on nb until 0.5 ms), then released: only
* the start-up circuit can start it (a miswired start-up passes ramps a-c, which couple the core on)
vdd4 vdd4 0 pwl(0 0 10u {vdd})
xbd vdd4 0 oad rbd bias
vmoad oad oadd 0
vmrbd rbd rbdd 0
XOAd vdd4 0 vref vref ood oadd opamp
COd ood 0 10p
xrd vdd4 0 vref vrd rbdd refbuf
ihd xbd.nb 0 pwl(0 30u 0.5m 30u 0.501m 0)
ikd 0 xbd.nb pulse(0 20u 1.2m 10n 10n 1u 1)

.control
set num_threads=1
* in CI, wait for one of CI's tokens and hold it for the whole run (benches/slots.py;
* outside CI nothing waits)
shell python3 $ROOT/benches/slots.py deck
set wr_singlescale
set wr_vecnames
save i(vmoaa) i(vmrba) i(vmoab) i(vmrbb) i(vmoac) i(vmrbc) i(vmoad) i(vmrbd)
tran 10n 1.3m 0 1u uic
wrdata startup.txt i(vmoaa) i(vmrba) i(vmoab) i(vmrbb) i(vmoac) i(vmrbc) i(vmoad) i(vmrbd)
.endc
.end
