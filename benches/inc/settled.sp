* meestep: an .ic near the settled state of code {code} (ideal parts; doc/datasheet.rst, transfer),
* for the benches that start at a code (levels, step): the filter's capacitor nodes, VOUT and VR.
* Needs .param code and vref. The fractions 0.35 and 0.3 are rough places between the drivers' and
* VREF's levels; the benches' own settling checks, not this .ic, decide whether a figure stands.
.param vr0={4/3*vref}
.param vd0={(2/3*vref*(1+code/4096) - vref)*7/3}
.param vp0={vr0/2 + vd0/2} vn0={vr0/2 - vd0/2}
.param vb0={vref + 0.3*(vp0 - vref)}
.ic v(xdut.xp)={vp0 - 0.35*(vp0 - vref)} v(xdut.xn)={(vn0 + vb0)/2}
.ic v(xdut.xmfb.b)={vb0} v(xdut.xmfb.inp)={vb0} v(xdut.xmfb.a)={vb0} v(xdut.xmfb.inn)={vb0}
.ic v(vout)={2/3*vref*(1+code/4096)} v(xdut.vr)={vr0}
