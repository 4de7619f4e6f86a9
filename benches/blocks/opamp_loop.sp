* opamp: loop gain and phase margin in its MFB, four fast-settle stages (development deck)
* The op-amp sits in the balanced MFB of cells/mfb.sp, built here from ideal R and C (R0..R3
* divided by k = 1, 1.5, 2, 2.5), 10 pF on the output, VREF 0.9 V, both drivers at 0.6 V (AC
* ground, mid-code). Four independent copies, one a stage, solve in the same runs.
* Tian probe at the op-amp output: the loop is broken between the op-amp pin oaK and the network
* node voK by a 0 V source Vprb (+ on the op-amp side) with a current source Iprb into oaK. Run 1
* injects voltage (Vprb ac 1), run 2 current (Iprb ac 1); then
*   T = -1/(1 - 1/(2*(I1*V2 - V1*I2) + V1 + I2)),  V = v(oaK), I = i(VprbK), index = run
* (M. Tian et al., "Striving for small-signal stability", IEEE Circuits and Devices, 2001), exact
* with loading on both sides of the break (checked on a VCVS loop with an output resistance and a
* divider, whose loop gain is known). A measure that fails leaves pm_deg = 0 and fc_hz = 0.
* PM = 180 + phase(T) at the first 0 dB crossing; GM = -|T| in dB where the phase is -180.
* Corner: tt as written. Slow: ss devices with res/cap high (kit files parameters_fet_ss,
* parameters_res_high, parameters_cap_high, with the ss section's other includes), vdd=1.71,
* .temp 0, ibias=14.7u, rs=1.138 cs=1.115 (the network's res_high_po and MIM); fast: ff, res/cap
* low, vdd=1.89, .temp 100, ibias=28.0u, rs=0.852 cs=0.89. IB is the bias's corner current.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 ibias=19.1u vdrv=0.6 rs=1 cs=1
.param r0=8.4k r1=8.4k r2=3.6k r3=7.2k c0=412.6p c1=507.1p c2=69.15p
.include ../../cells/opamp.sp

* the balanced MFB around the op-amp's pins, resistors divided by k (fast-settle stage)
.subckt mfbnet DP DN VREF INP INN VO k=1
R0n DN xn {r0*rs/k}
C0n xn 0 {c0*cs}
R1n xn a {r1*rs/k}
C1n a 0 {c1*cs}
R2n a INN {r2*rs/k}
C2n INN VO {c2*cs}
R3n a VO {r3*rs/k}
R0p DP xp {r0*rs/k}
C0p xp 0 {c0*cs}
R1p xp b {r1*rs/k}
C1p b 0 {c1*cs}
R2p b INP {r2*rs/k}
C2p INP VREF {c2*cs}
R3p b VREF {r3*rs/k}
.ends mfbnet

vdd vdda 0 {vdd}
vref vref 0 0.9
vdp dp 0 {vdrv}
vdn dn 0 {vdrv}

* stage x1
ib1 vdda ib1 {ibias}
xoa1 vdda 0 inp1 inn1 oa1 ib1 opamp
Vprb1 oa1 vo1 dc 0 ac 0
Iprb1 0 oa1 dc 0 ac 0
cl1 vo1 0 10p
xn1 dp dn vref inp1 inn1 vo1 mfbnet k=1
* stage x1.5
ib2 vdda ib2 {ibias}
xoa2 vdda 0 inp2 inn2 oa2 ib2 opamp
Vprb2 oa2 vo2 dc 0 ac 0
Iprb2 0 oa2 dc 0 ac 0
cl2 vo2 0 10p
xn2 dp dn vref inp2 inn2 vo2 mfbnet k=1.5
* stage x2
ib3 vdda ib3 {ibias}
xoa3 vdda 0 inp3 inn3 oa3 ib3 opamp
Vprb3 oa3 vo3 dc 0 ac 0
Iprb3 0 oa3 dc 0 ac 0
cl3 vo3 0 10p
xn3 dp dn vref inp3 inn3 vo3 mfbnet k=2
* stage x2.5
ib4 vdda ib4 {ibias}
xoa4 vdda 0 inp4 inn4 oa4 ib4 opamp
Vprb4 oa4 vo4 dc 0 ac 0
Iprb4 0 oa4 dc 0 ac 0
cl4 vo4 0 10p
xn4 dp dn vref inp4 inn4 vo4 mfbnet k=2.5

.control
set num_threads=1
save v(oa1) v(oa2) v(oa3) v(oa4) i(vprb1) i(vprb2) i(vprb3) i(vprb4) v(vo1) v(inp1)
op
print v(vo1) v(inp1)
* run 1: voltage injection
alter vprb1 acmag=1
alter vprb2 acmag=1
alter vprb3 acmag=1
alter vprb4 acmag=1
ac dec 40 100 1g
set tv = $curplot
* run 2: current injection
alter vprb1 acmag=0
alter vprb2 acmag=0
alter vprb3 acmag=0
alter vprb4 acmag=0
alter iprb1 acmag=1
alter iprb2 acmag=1
alter iprb3 acmag=1
alter iprb4 acmag=1
ac dec 40 100 1g
set ti = $curplot
foreach k 1 2 3 4
  let t = -1/(1-1/(2*({$tv}.i(vprb$k)*{$ti}.v(oa$k)-{$tv}.v(oa$k)*{$ti}.i(vprb$k))+{$tv}.v(oa$k)+{$ti}.i(vprb$k)))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fc_hz = 0
  let phc = -180
  let tdb180 = 0
  meas ac t0_db find tdb at=100
  meas ac fc_hz when tdb=0 fall=1
  meas ac phc find tph at=fc_hz
  meas ac f180 when tph=-180 fall=1
  meas ac tdb180 find tdb at=f180
  let pm_deg = 180 + phc
  let gm_db = -tdb180
  echo stage$k pm_deg = $&pm_deg fc_hz = $&fc_hz t0_db = $&t0_db gm_db = $&gm_db
end
.endc
.end
