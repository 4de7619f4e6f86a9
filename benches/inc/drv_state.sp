* meestep: the drivers' state as .ic, shared by the settled start (benches/inc/settled.sp) and the
* midcode bench. Sets XDUT's retiming flip-flops and pre-drivers to hold PD = ic_pd, ND = ic_nd,
* and the clock-loss clear's two timers empty (CLR_N high), as a running clock keeps them (with CLK
* low at the operating point, timer A would be full and the clear acting until the first CLK rise).
* Needs .param vdd ic_pd ic_nd.
* drv, P side: master (map = not PD, mbp = PD), slave (sap = not PD, qp = PD), pre-driver
.ic v(xdut.xdrv.map)={(1-ic_pd)*vdd} v(xdut.xdrv.mbp)={ic_pd*vdd} v(xdut.xdrv.sap)={(1-ic_pd)*vdd}
.ic v(xdut.xdrv.qp)={ic_pd*vdd} v(xdut.xdrv.qap)={(1-ic_pd)*vdd} v(xdut.xdrv.qbp)={ic_pd*vdd}
.ic v(xdut.xdrv.qcp)={(1-ic_pd)*vdd}
* drv, N side
.ic v(xdut.xdrv.man)={(1-ic_nd)*vdd} v(xdut.xdrv.mbn)={ic_nd*vdd} v(xdut.xdrv.san)={(1-ic_nd)*vdd}
.ic v(xdut.xdrv.qn)={ic_nd*vdd} v(xdut.xdrv.qan)={(1-ic_nd)*vdd} v(xdut.xdrv.qbn)={ic_nd*vdd}
.ic v(xdut.xdrv.qcn)={(1-ic_nd)*vdd}
* clkloss: the timers empty
.ic v(xdut.xcl.ta)=0 v(xdut.xcl.tb)=0
