* opamp: output swing in its MFB, settled levels from a transient (development deck)
* The op-amp in the MFB of opamp_loop.sp (ideal R and C, 10 pF), at x1 and at x2.5 (all R / 2.5).
* The drivers step through VP - VN = d (VP = 0.6 + d/2, VN = 0.6 - d/2), each level held 20 us
* (the filter's slowest pole is 100 kHz): d = -1.28 -1.2 -0.7 0 0.7 1.2 1.28, so that the ideal
* VOUT = 0.9 + (3/7) d is 0.351 0.386 0.6 0.9 1.2 1.414 1.449 V (1.2 V drivers give 0.386-1.414).
* Prints, at the end of each hold, VOUT at x1 (vo1_N) and the error against the ideal line in
* x1 and x2.5 (e1_N, e4_N, volts); the difference of two errors is what the op-amp adds between
* two levels. Corner: tt.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 ibias=19.1u rs=1 cs=1
.param r0=8.4k r1=8.4k r2=3.6k r3=7.2k c0=412.6p c1=507.1p c2=69.15p
.include ../../cells/opamp.sp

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
* d steps every 20 us with 1 us ramps
vd d 0 pwl(0 -1.28 20u -1.28 21u -1.2 40u -1.2 41u -0.7 60u -0.7 61u 0 80u 0 81u 0.7 100u 0.7
+ 101u 1.2 120u 1.2 121u 1.28 140u 1.28)
bp dp 0 v=0.6+v(d)/2
bn dn 0 v=0.6-v(d)/2
ib1 vdda ib1 {ibias}
xoa1 vdda 0 inp1 inn1 vo1 ib1 opamp
cl1 vo1 0 10p
xn1 dp dn vref inp1 inn1 vo1 mfbnet k=1
ib4 vdda ib4 {ibias}
xoa4 vdda 0 inp4 inn4 vo4 ib4 opamp
cl4 vo4 0 10p
xn4 dp dn vref inp4 inn4 vo4 mfbnet k=2.5

.control
set num_threads=1
save v(d) v(vo1) v(vo4)
tran 20n 140u 0 50n
let e1 = v(vo1) - 0.9 - 3/7*v(d)
let e4 = v(vo4) - 0.9 - 3/7*v(d)
meas tran vo1_1 find v(vo1) at=19.5u
meas tran vo1_2 find v(vo1) at=39.5u
meas tran vo1_3 find v(vo1) at=59.5u
meas tran vo1_4 find v(vo1) at=79.5u
meas tran vo1_5 find v(vo1) at=99.5u
meas tran vo1_6 find v(vo1) at=119.5u
meas tran vo1_7 find v(vo1) at=139.5u
meas tran e1_1 find e1 at=19.5u
meas tran e1_2 find e1 at=39.5u
meas tran e1_3 find e1 at=59.5u
meas tran e1_4 find e1 at=79.5u
meas tran e1_5 find e1 at=99.5u
meas tran e1_6 find e1 at=119.5u
meas tran e1_7 find e1 at=139.5u
meas tran e4_1 find e4 at=19.5u
meas tran e4_2 find e4 at=39.5u
meas tran e4_3 find e4 at=59.5u
meas tran e4_4 find e4 at=79.5u
meas tran e4_5 find e4 at=99.5u
meas tran e4_6 find e4 at=119.5u
meas tran e4_7 find e4 at=139.5u
.endc
.end
