meestep core: the drawn core (drv and rcpole) at the seven PWM levels, on its extracted netlist
* Seven copies of the core side by side, one a level: k = 0..6 slots of the six-slot 48 MHz frame on
* P and 6 - k on N, with the slot sets of rtl/meestep_slotmap.sv as fixed patterns on PD and ND
* (CLK, PD, ND through 50 ohm with 100 ps edges, launched on CLK rise; the flip-flops retime them on
* CLK fall). VR is an ideal source at the corner's vref x 4/3. Each core drives the MFB's input
* network (R1 = 7 units, C1 = 505.4 pF, R2 = 3 and R3 = 6 units, C2 = 69.1 pF as in cells/mfb.sp)
* around an ideal op-amp. XP, XN and the network start from .ic at their ideal settled values.
* error_mv: the worst over the levels of |mean(VP - VN) over frames 4..12 - (k - 3)/3 VR| x 3/7,
* referred to VOUT by the filter's DC gain. The model's figures come from level 3 (P and N high in
* slots 0-2): Ron up and down of P and N (mid-slot, from the current into rcpole), CLK-fall-to-P/N
* delays at VR/2 and their asymmetry; r0_ohm and c0_pf from one more rcpole alone (XP forced).
* signoff gives the models, the temperature, vdd and the corner's params (vddd, vref).

.param vdd=1.8 vddd=1.8 vref=0.9 T=20.8333n
.param vr={4/3*vref}

VDDA vdda 0 {vdd}
VR vr 0 {vr}
VREF vref 0 {vref}
VCLK clk_s 0 pulse(0 {vddd} 0 100p 100p {T/2-100p} {T})
RCLK clk_s clk 50
VRST rst_s 0 pwl(0 0 30n 0 30.1n {vddd})
RRST rst_s rst_n 50

* one core and its load: P and N into rcpole through 0 V sources (their currents give Ron)
.subckt coreload clk rst_n pd nd vr vdda vref p n xp xn a b inp inn vout
XD vdda 0 vr clk rst_n pd nd p n drv
VIP p pr 0
VIN n nr 0
XR pr nr xp xn 0 0 vdda 0 rcpole
* mirror side: XP -R1- B, B -C1- 0, B -R2- INP, INP -C2- VREF, B -R3- VREF
XR1P0 xp b1 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1P1 b1 b2 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1P2 b2 b3 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1P3 b3 b4 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1P4 b4 b5 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1P5 b5 b6 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1P6 b6 b 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
C1P b 0 505.4p
XR2P0 b b7 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2P1 b7 b8 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2P2 b8 inp 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
C2P inp vref 69.1p
XR3P0 b b9 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3P1 b9 b10 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3P2 b10 b11 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3P3 b11 b12 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3P4 b12 b13 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3P5 b13 vref 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
* inverting side: XN -R1- A, A -C1- 0, A -R2- INN, INN -C2- VOUT, A -R3- VOUT
XR1N0 xn a1 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1N1 a1 a2 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1N2 a2 a3 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1N3 a3 a4 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1N4 a4 a5 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1N5 a5 a6 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1N6 a6 a 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
C1N a 0 505.4p
XR2N0 a a7 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2N1 a7 a8 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2N2 a8 inn 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
C2N inn vout 69.1p
XR3N0 a a9 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3N1 a9 a10 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3N2 a10 a11 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3N3 a11 a12 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3N4 a12 a13 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3N5 a13 vout 0 sky130_fd_pr__res_high_po w=5.73 l=19.9
* the op-amp, ideal (a bench element)
EOA vout 0 inp inn 1e5
.ends coreload

* the ideal settled state of level k: mean P = k/6 VR, mean N = (6 - k)/6 VR; on the mirror side
* XP -> B -> VREF through R0 + R1 + R3 = 20 units, INP = INN = A = B; XN -> A through R0 + R1
.param un0=7 un1=7 un3=6

* level 0: P in slots none, N in slots all
VPD0 pd0_s 0 0
RPD0 pd0_s pd0 50
VND0 nd0_s 0 {vddd}
RND0 nd0_s nd0 50
XC0 clk rst_n pd0 nd0 vr vdda vref p0 n0 xp0 xn0 a0 b0 inp0 inn0 vout0 coreload
.param vpm0={0/6*vr} vnm0={6/6*vr}
.param b0={vref + (vpm0 - vref)*un3/(un0+un1+un3)}
.ic v(xp0)={vpm0 - (vpm0 - vref)*un0/(un0+un1+un3)} v(b0)={b0} v(inp0)={b0} v(a0)={b0} v(inn0)={b0}
.ic v(xn0)={vnm0 - (vnm0 - b0)*un0/(un0+un1)} v(vout0)={b0 - (vnm0 - b0)*un3/(un0+un1)}

* level 1: P in slots (0, 1), N in slots (0, 5)
VPD1 pd1_s 0 pulse(0 {vddd} {0*T} 100p 100p {1*T-100p} {6*T})
RPD1 pd1_s pd1 50
VND1 nd1_s 0 pulse(0 {vddd} {0*T} 100p 100p {5*T-100p} {6*T})
RND1 nd1_s nd1 50
XC1 clk rst_n pd1 nd1 vr vdda vref p1 n1 xp1 xn1 a1 b1 inp1 inn1 vout1 coreload
.param vpm1={1/6*vr} vnm1={5/6*vr}
.param b1={vref + (vpm1 - vref)*un3/(un0+un1+un3)}
.ic v(xp1)={vpm1 - (vpm1 - vref)*un0/(un0+un1+un3)} v(b1)={b1} v(inp1)={b1} v(a1)={b1} v(inn1)={b1}
.ic v(xn1)={vnm1 - (vnm1 - b1)*un0/(un0+un1)} v(vout1)={b1 - (vnm1 - b1)*un3/(un0+un1)}

* level 2: P in slots (2, 2), N in slots (1, 4)
VPD2 pd2_s 0 pulse(0 {vddd} {2*T} 100p 100p {2*T-100p} {6*T})
RPD2 pd2_s pd2 50
VND2 nd2_s 0 pulse(0 {vddd} {1*T} 100p 100p {4*T-100p} {6*T})
RND2 nd2_s nd2 50
XC2 clk rst_n pd2 nd2 vr vdda vref p2 n2 xp2 xn2 a2 b2 inp2 inn2 vout2 coreload
.param vpm2={2/6*vr} vnm2={4/6*vr}
.param b2={vref + (vpm2 - vref)*un3/(un0+un1+un3)}
.ic v(xp2)={vpm2 - (vpm2 - vref)*un0/(un0+un1+un3)} v(b2)={b2} v(inp2)={b2} v(a2)={b2} v(inn2)={b2}
.ic v(xn2)={vnm2 - (vnm2 - b2)*un0/(un0+un1)} v(vout2)={b2 - (vnm2 - b2)*un3/(un0+un1)}

* level 3: P in slots (0, 3), N in slots (0, 3)
VPD3 pd3_s 0 pulse(0 {vddd} {0*T} 100p 100p {3*T-100p} {6*T})
RPD3 pd3_s pd3 50
VND3 nd3_s 0 pulse(0 {vddd} {0*T} 100p 100p {3*T-100p} {6*T})
RND3 nd3_s nd3 50
XC3 clk rst_n pd3 nd3 vr vdda vref p3 n3 xp3 xn3 a3 b3 inp3 inn3 vout3 coreload
.param vpm3={3/6*vr} vnm3={3/6*vr}
.param b3={vref + (vpm3 - vref)*un3/(un0+un1+un3)}
.ic v(xp3)={vpm3 - (vpm3 - vref)*un0/(un0+un1+un3)} v(b3)={b3} v(inp3)={b3} v(a3)={b3} v(inn3)={b3}
.ic v(xn3)={vnm3 - (vnm3 - b3)*un0/(un0+un1)} v(vout3)={b3 - (vnm3 - b3)*un3/(un0+un1)}

* level 4: P in slots (1, 4), N in slots (2, 2)
VPD4 pd4_s 0 pulse(0 {vddd} {1*T} 100p 100p {4*T-100p} {6*T})
RPD4 pd4_s pd4 50
VND4 nd4_s 0 pulse(0 {vddd} {2*T} 100p 100p {2*T-100p} {6*T})
RND4 nd4_s nd4 50
XC4 clk rst_n pd4 nd4 vr vdda vref p4 n4 xp4 xn4 a4 b4 inp4 inn4 vout4 coreload
.param vpm4={4/6*vr} vnm4={2/6*vr}
.param b4={vref + (vpm4 - vref)*un3/(un0+un1+un3)}
.ic v(xp4)={vpm4 - (vpm4 - vref)*un0/(un0+un1+un3)} v(b4)={b4} v(inp4)={b4} v(a4)={b4} v(inn4)={b4}
.ic v(xn4)={vnm4 - (vnm4 - b4)*un0/(un0+un1)} v(vout4)={b4 - (vnm4 - b4)*un3/(un0+un1)}

* level 5: P in slots (0, 5), N in slots (0, 1)
VPD5 pd5_s 0 pulse(0 {vddd} {0*T} 100p 100p {5*T-100p} {6*T})
RPD5 pd5_s pd5 50
VND5 nd5_s 0 pulse(0 {vddd} {0*T} 100p 100p {1*T-100p} {6*T})
RND5 nd5_s nd5 50
XC5 clk rst_n pd5 nd5 vr vdda vref p5 n5 xp5 xn5 a5 b5 inp5 inn5 vout5 coreload
.param vpm5={5/6*vr} vnm5={1/6*vr}
.param b5={vref + (vpm5 - vref)*un3/(un0+un1+un3)}
.ic v(xp5)={vpm5 - (vpm5 - vref)*un0/(un0+un1+un3)} v(b5)={b5} v(inp5)={b5} v(a5)={b5} v(inn5)={b5}
.ic v(xn5)={vnm5 - (vnm5 - b5)*un0/(un0+un1)} v(vout5)={b5 - (vnm5 - b5)*un3/(un0+un1)}

* level 6: P in slots all, N in slots none
VPD6 pd6_s 0 {vddd}
RPD6 pd6_s pd6 50
VND6 nd6_s 0 0
RND6 nd6_s nd6 50
XC6 clk rst_n pd6 nd6 vr vdda vref p6 n6 xp6 xn6 a6 b6 inp6 inn6 vout6 coreload
.param vpm6={6/6*vr} vnm6={0/6*vr}
.param b6={vref + (vpm6 - vref)*un3/(un0+un1+un3)}
.ic v(xp6)={vpm6 - (vpm6 - vref)*un0/(un0+un1+un3)} v(b6)={b6} v(inp6)={b6} v(a6)={b6} v(inn6)={b6}
.ic v(xn6)={vnm6 - (vnm6 - b6)*un0/(un0+un1)} v(vout6)={b6 - (vnm6 - b6)*un3/(un0+un1)}

* R0 and C0 as extracted: one more rcpole, P and N at 0.5 V, XP and XN held at 0.6 V until
* 0.2 us and then XP ramped at 0.1 V/us: R0 (P side) from the held current, C0 (the capacitance
* at XP) from the ramp's
VTP tp 0 0.5
VTX tx 0 pwl(0 0.6 0.2u 0.6 1.2u 0.7)
VTXN txn 0 0.6
XRT tp tp tx txn 0 0 vdda 0 rcpole

.control
set num_threads=1
save v(clk) v(vr) v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(p4) v(n4) v(p5) v(n5) v(p6) v(n6) i(xc3.vip) i(xc3.vin) i(vtx)
tran 20p 1.5u
* whole frames 4 to 12 (24 T to 72 T, T = 20.8333 ns)
meas tran vrv avg v(vr) from=499.9992n to=1499.9976n
meas tran d0 avg v(p0,n0) from=499.9992n to=1499.9976n
meas tran d1 avg v(p1,n1) from=499.9992n to=1499.9976n
meas tran d2 avg v(p2,n2) from=499.9992n to=1499.9976n
meas tran d3 avg v(p3,n3) from=499.9992n to=1499.9976n
meas tran d4 avg v(p4,n4) from=499.9992n to=1499.9976n
meas tran d5 avg v(p5,n5) from=499.9992n to=1499.9976n
meas tran d6 avg v(p6,n6) from=499.9992n to=1499.9976n
let err0_mv = abs(d0 - (0 - 3)/3*vrv)*3/7*1000
let err1_mv = abs(d1 - (1 - 3)/3*vrv)*3/7*1000
let err2_mv = abs(d2 - (2 - 3)/3*vrv)*3/7*1000
let err3_mv = abs(d3 - (3 - 3)/3*vrv)*3/7*1000
let err4_mv = abs(d4 - (4 - 3)/3*vrv)*3/7*1000
let err5_mv = abs(d5 - (5 - 3)/3*vrv)*3/7*1000
let err6_mv = abs(d6 - (6 - 3)/3*vrv)*3/7*1000
let error_mv = err0_mv
if err1_mv > error_mv
  let error_mv = err1_mv
end
if err2_mv > error_mv
  let error_mv = err2_mv
end
if err3_mv > error_mv
  let error_mv = err3_mv
end
if err4_mv > error_mv
  let error_mv = err4_mv
end
if err5_mv > error_mv
  let error_mv = err5_mv
end
if err6_mv > error_mv
  let error_mv = err6_mv
end
print err0_mv err1_mv err2_mv err3_mv err4_mv err5_mv err6_mv
print error_mv
* level 3, frame 10 (60 T): P and N high late in slot 2 (63-63.4 T), low late in slot 5 (66-66.4 T)
meas tran vph avg v(p3) from=1312.498n to=1320.831n
meas tran iph avg i(xc3.vip) from=1312.498n to=1320.831n
meas tran vpl avg v(p3) from=1374.998n to=1383.331n
meas tran ipl avg i(xc3.vip) from=1374.998n to=1383.331n
meas tran vnh avg v(n3) from=1312.498n to=1320.831n
meas tran inh avg i(xc3.vin) from=1312.498n to=1320.831n
meas tran vnl avg v(n3) from=1374.998n to=1383.331n
meas tran inl avg i(xc3.vin) from=1374.998n to=1383.331n
let ronup_p_ohm = (vrv - vph)/iph
let rondn_p_ohm = vpl/(-ipl)
let ronup_n_ohm = (vrv - vnh)/inh
let rondn_n_ohm = vnl/(-inl)
print ronup_p_ohm rondn_p_ohm ronup_n_ohm rondn_n_ohm
* delays from CLK fall (half its swing) to P and N at VR/2, frame 10: rise on slot 0's capture,
* fall on slot 3's
meas tran vck max v(clk) from=1249.998n to=1374.998n
let ckh = vck/2
let vrh = vrv/2
meas tran tpr_p trig v(clk) val=$&ckh fall=1 td=1249.998n targ v(p3) val=$&vrh rise=1 td=1249.998n
meas tran tpf_p trig v(clk) val=$&ckh fall=4 td=1249.998n targ v(p3) val=$&vrh fall=1 td=1249.998n
meas tran tpr_n trig v(clk) val=$&ckh fall=1 td=1249.998n targ v(n3) val=$&vrh rise=1 td=1249.998n
meas tran tpf_n trig v(clk) val=$&ckh fall=4 td=1249.998n targ v(n3) val=$&vrh fall=1 td=1249.998n
let tpr_p_ps = tpr_p*1e12
let tpf_p_ps = tpf_p*1e12
let tpr_n_ps = tpr_n*1e12
let tpf_n_ps = tpf_n*1e12
let asym_p_ps = tpr_p_ps - tpf_p_ps
let asym_n_ps = tpr_n_ps - tpf_n_ps
let skew_rise_ps = tpr_p_ps - tpr_n_ps
let skew_fall_ps = tpf_p_ps - tpf_n_ps
print tpr_p_ps tpf_p_ps tpr_n_ps tpf_n_ps asym_p_ps asym_n_ps skew_rise_ps skew_fall_ps
* R0 and C0 (P side) from the extra rcpole
meas tran ir0 avg i(vtx) from=100n to=200n
meas tran ic0 avg i(vtx) from=600n to=800n
let r0_ohm = 0.1/(-ir0)
let c0_pf = (-ic0 - 0.15/r0_ohm)/1e5*1e12
print r0_ohm c0_pf
.endc
.end
