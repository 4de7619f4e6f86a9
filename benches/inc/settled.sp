* meestep: the settled start of the levels and step benches (tools/settled_start.py). The command
* bench computes, in its run's folder, the ideal network's node voltages (tools/network.py) at
* the CLK fall where the logic's state was saved (state.txt, loaded by rtl/cosim with +state=),
* and gives them here with the PD/ND that the retiming flip-flops hold at that fall.
* Needs .param vref vdd ic_xn ic_a ic_inn ic_xp ic_b ic_inp ic_vout ic_pd ic_nd. The clock-loss
* clear's two timers start empty, as the running clock keeps them (else the operating point, with
* CLK low, has timer A full and the clear acting until the first CLK rise).
* The bench's RST_N is held high from time 0 (the state is loaded, not reset): node rst_hold.
VRSTH rsth_s 0 {vddd}
RRSTH rsth_s rst_hold 50
.ic v(xdut.xn)={ic_xn} v(xdut.xmfb.a)={ic_a} v(xdut.xmfb.inn)={ic_inn}
.ic v(xdut.xp)={ic_xp} v(xdut.xmfb.b)={ic_b} v(xdut.xmfb.inp)={ic_inp}
.ic v(vout)={ic_vout} v(xdut.vr)={4/3*vref}
* drv, P side: master (map = not PD, mbp = PD), slave (sap = not PD, qp = PD), pre-driver, P
.ic v(xdut.xdrv.map)={(1-ic_pd)*vdd} v(xdut.xdrv.mbp)={ic_pd*vdd} v(xdut.xdrv.sap)={(1-ic_pd)*vdd}
.ic v(xdut.xdrv.qp)={ic_pd*vdd} v(xdut.xdrv.qap)={(1-ic_pd)*vdd} v(xdut.xdrv.qbp)={ic_pd*vdd}
.ic v(xdut.xdrv.qcp)={(1-ic_pd)*vdd} v(xdut.p)={ic_pd*4/3*vref}
* drv, N side
.ic v(xdut.xdrv.man)={(1-ic_nd)*vdd} v(xdut.xdrv.mbn)={ic_nd*vdd} v(xdut.xdrv.san)={(1-ic_nd)*vdd}
.ic v(xdut.xdrv.qn)={ic_nd*vdd} v(xdut.xdrv.qan)={(1-ic_nd)*vdd} v(xdut.xdrv.qbn)={ic_nd*vdd}
.ic v(xdut.xdrv.qcn)={(1-ic_nd)*vdd} v(xdut.n)={ic_nd*4/3*vref}
* clkloss: the timers empty (CLR_N high)
.ic v(xdut.xcl.ta)=0 v(xdut.xcl.tb)=0
