meestep core: the drawn core (drv and rcpole) at the seven PWM levels, on its extracted netlist
* One core, run once a level (alterparam k, reset): k = 0..6 slots of the six-slot 48 MHz frame on
* P and 6 - k on N, with the slot sets of rtl/meestep_slotmap.sv as fixed patterns on PD and ND
* (CLK, PD, ND through 50 ohm with 100 ps edges, launched on CLK rise; the flip-flops retime them on
* CLK fall). VR is an ideal source at the corner's vref x 4/3. The core drives the MFB's input
* network (R1 = 7 units, C1 = 505.4 pF, R2 = 3 and R3 = 6 units, C2 = 69.1 pF as in cells/mfb.sp)
* around an ideal op-amp. XP, XN and the network start from .ic at their ideal settled values.
* error_mv: the worst over the levels of |mean(VP - VN) over frames 2..6 - (k - 3)/3 VR| x 3/7,
* referred to VOUT by the filter's DC gain. The model's figures come from level 3 (P and N high in
* slots 0-2): Ron up and down of P and N (late in a slot, from the current into rcpole), CLK-fall-
* to-P/N delays at VR/2 and their asymmetry; r0_ohm and c0_pf from one more rcpole alone.
* signoff gives the models, the temperature, vdd and the corner's params (vddd, vref).

.param vdd=1.8 vddd=1.8 vref=0.9 T=20.8333n
.param vr={4/3*vref}
* the level, and the slot sets of meestep_slotmap: slots(n) is n slots from slot st(n)
* (n = 1, 3, 5 from slot 0; n = 2 from slot 2; n = 4 from slot 1)
.param k=3
.param np={k} nn={6-k}
.param sp={np == 2 ? 2 : np == 4 ? 1 : 0} sn={nn == 2 ? 2 : nn == 4 ? 1 : 0}

VDDA vdda 0 {vdd}
VR vr 0 {vr}
VREF vref 0 {vref}
VCLK clk_s 0 pulse(0 {vddd} 0 100p 100p {T/2-100p} {T})
RCLK clk_s clk 50
VRST rst_s 0 pwl(0 0 30n 0 30.1n {vddd})
RRST rst_s rst_n 50
* PD high in np slots a frame from slot sp, ND in nn from sn (none: 0; all six: held high)
VPD pd_s 0 pulse({np == 6 ? vddd : 0} {np == 0 ? 0 : vddd} {sp*T} 100p 100p {max(np,1)*T-100p} {6*T})
RPD pd_s pd 50
VND nd_s 0 pulse({nn == 6 ? vddd : 0} {nn == 0 ? 0 : vddd} {sn*T} 100p 100p {max(nn,1)*T-100p} {6*T})
RND nd_s nd 50

* one core and its load; P and N reach rcpole (pr, nr) through 0 V sources outside, whose
* currents give Ron
.subckt coreload clk rst_n pd nd vr vdda vref p n pr nr xp xn a b inp inn vout
XD vdda 0 vr clk rst_n pd nd p n drv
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

XC clk rst_n pd nd vr vdda vref p n pr nr xp xn a b inp inn vout coreload
VIP p pr 0
VIN n nr 0

* the ideal settled state of level k: mean P = k/6 VR, mean N = (6 - k)/6 VR; on the mirror side
* XP -> B -> VREF through R0 + R1 + R3 = 20 units, INP = INN = A = B; XN -> A through R0 + R1
.param un0=7 un1=7 un3=6
.param vpm={k/6*vr} vnm={(6-k)/6*vr}
.param vb={vref + (vpm - vref)*un3/(un0+un1+un3)}
.ic v(xp)={vpm - (vpm - vref)*un0/(un0+un1+un3)} v(b)={vb} v(inp)={vb} v(a)={vb} v(inn)={vb}
.ic v(xn)={vnm - (vnm - vb)*un0/(un0+un1)} v(vout)={vb - (vnm - vb)*un3/(un0+un1)}

* R0 and C0 as extracted: one more rcpole, P and N at 0.5 V, XP and XN held at 0.6 V until
* 0.2 us and then XP ramped at 0.1 V/us: R0 (P side) from the held current, C0 (the capacitance
* at XP) from the ramp's
VTP tp 0 0.5
VTX tx 0 pwl(0 0.6 0.2u 0.6 0.7u 0.65)
VTXN txn 0 0.6
XRT tp tp tx txn 0 0 vdda 0 rcpole

.control
set num_threads=1
save v(clk) v(vr) v(p) v(n) i(vip) i(vin) i(vtx)
* level 3 first (the deck's k): the mean, and the model's figures. Steps of at most 500 ps:
* ngspice's default here (100 ps, the print step) took twice as long for the same error_mv to
* every printed digit at tt and slow; at fast a development run gave 1.46057 mV against 1.455, and
* the CI run of commit 4007c06 1.455 mV (doc/failures.rst F13)
tran 100p 750n 0 500p
* whole frames 2 to 6 (12 T to 36 T, T = 20.8333 ns)
meas tran vrv avg v(vr) from=249.9996n to=749.9988n
let dpn = v(p) - v(n)
meas tran d avg dpn from=249.9996n to=749.9988n
let err3_mv = abs(d - (3 - 3)/3*vrv)*3/7*1000
print err3_mv
* each run makes a new plot: VR and the worst error so far ride along as variables
set vrs = $&vrv
set emax = $&err3_mv
* frame 4 (24 T): P and N high late in slot 2 (27-27.4 T), low late in slot 5 (30-30.4 T)
meas tran vph avg v(p) from=562.4991n to=570.8324n
meas tran iph avg i(vip) from=562.4991n to=570.8324n
meas tran vpl avg v(p) from=624.999n to=633.3323n
meas tran ipl avg i(vip) from=624.999n to=633.3323n
meas tran vnh avg v(n) from=562.4991n to=570.8324n
meas tran inh avg i(vin) from=562.4991n to=570.8324n
meas tran vnl avg v(n) from=624.999n to=633.3323n
meas tran inl avg i(vin) from=624.999n to=633.3323n
let ronup_p_ohm = (vrv - vph)/iph
let rondn_p_ohm = vpl/(-ipl)
let ronup_n_ohm = (vrv - vnh)/inh
let rondn_n_ohm = vnl/(-inl)
print ronup_p_ohm rondn_p_ohm ronup_n_ohm rondn_n_ohm
* delays from CLK fall (half its swing) to P and N at VR/2 in frame 4: rise on slot 0's capture,
* fall on slot 3's
meas tran vck max v(clk) from=499.9992n to=624.999n
let ckh = vck/2
let vrh = vrv/2
meas tran tpr_p trig v(clk) val=$&ckh fall=1 td=499.9992n targ v(p) val=$&vrh rise=1 td=499.9992n
meas tran tpf_p trig v(clk) val=$&ckh fall=4 td=499.9992n targ v(p) val=$&vrh fall=1 td=499.9992n
meas tran tpr_n trig v(clk) val=$&ckh fall=1 td=499.9992n targ v(n) val=$&vrh rise=1 td=499.9992n
meas tran tpf_n trig v(clk) val=$&ckh fall=4 td=499.9992n targ v(n) val=$&vrh fall=1 td=499.9992n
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
meas tran ic0 avg i(vtx) from=400n to=600n
let r0_ohm = 0.1/(-ir0)
let c0_pf = (-ic0 - 0.13/r0_ohm)/1e5*1e12
print r0_ohm c0_pf
* the other levels; a mean that fails leaves d unset, and the run then stops on its error
foreach lev 0 1 2 4 5 6
  alterparam k = $lev
  reset
  tran 100p 750n 0 500p
  let dpn = v(p) - v(n)
  meas tran d avg dpn from=249.9996n to=749.9988n
  let errk = abs(d - ($lev - 3)/3*$vrs)*3/7*1000
  echo err{$lev}_mv = $&errk
  let em = $emax
  if errk > em
    set emax = $&errk
  end
end
let error_mv = $emax
print error_mv
.endc
.end
