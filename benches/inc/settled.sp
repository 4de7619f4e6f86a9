* meestep: the settled start of the levels and step benches (tools/settled_start.py). The command
* bench computes, in its run's folder, the ideal network's node voltages (tools/network.py) at
* the CLK fall where the logic's state was saved (state.txt, loaded by rtl/cosim with +state=),
* and gives them here with the PD/ND that the retiming flip-flops hold at that fall.
* Needs .param vref vdd ic_xn ic_a ic_inn ic_xp ic_b ic_inp ic_vout ic_pd ic_nd.
* The bench's RST_N is held high from time 0 (the state is loaded, not reset): node rst_hold.
VRSTH rsth_s 0 {vddd}
RRSTH rsth_s rst_hold 50
.ic v(xdut.xn)={ic_xn} v(xdut.xmfb.a)={ic_a} v(xdut.xmfb.inn)={ic_inn}
.ic v(xdut.xp)={ic_xp} v(xdut.xmfb.b)={ic_b} v(xdut.xmfb.inp)={ic_inp}
.ic v(vout)={ic_vout} v(xdut.vr)={4/3*vref}
* the drivers' flip-flops and the clear's timers (benches/inc/drv_state.sp, beside this file), and P, N
.include drv_state.sp
.ic v(xdut.p)={ic_pd*4/3*vref} v(xdut.n)={ic_nd*4/3*vref}
