* opamp: input offset sigma from device mismatch, 40 samples, fixed seed (development deck)
* 40 op-amps, each a unity follower at DC (OUT tied to INN; only the operating point is run),
* all at INP = 0.81 V; OUT - INP is each one's input offset. The kit's tt_mm section
* (mc_mm_switch = 1) draws every device's mismatch when the netlist is read: setseed 1, then
* mc_source reads it again with that seed, so the 40 samples are the same on every run.
* Prints vos_mean_v, vos_sigma_v (population sigma of the 40) and vos_max_v.
* Corner: tt.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.param mc_mm_switch=1
.temp 27
.param vdd=1.8 ibias=19.1u vcm=0.81
.include ../../cells/opamp.sp

vdd vdda 0 {vdd}
vin inp 0 {vcm}
ib0 vdda ib0 {ibias}
x0 vdda 0 inp out0 out0 ib0 opamp
ib1 vdda ib1 {ibias}
x1 vdda 0 inp out1 out1 ib1 opamp
ib2 vdda ib2 {ibias}
x2 vdda 0 inp out2 out2 ib2 opamp
ib3 vdda ib3 {ibias}
x3 vdda 0 inp out3 out3 ib3 opamp
ib4 vdda ib4 {ibias}
x4 vdda 0 inp out4 out4 ib4 opamp
ib5 vdda ib5 {ibias}
x5 vdda 0 inp out5 out5 ib5 opamp
ib6 vdda ib6 {ibias}
x6 vdda 0 inp out6 out6 ib6 opamp
ib7 vdda ib7 {ibias}
x7 vdda 0 inp out7 out7 ib7 opamp
ib8 vdda ib8 {ibias}
x8 vdda 0 inp out8 out8 ib8 opamp
ib9 vdda ib9 {ibias}
x9 vdda 0 inp out9 out9 ib9 opamp
ib10 vdda ib10 {ibias}
x10 vdda 0 inp out10 out10 ib10 opamp
ib11 vdda ib11 {ibias}
x11 vdda 0 inp out11 out11 ib11 opamp
ib12 vdda ib12 {ibias}
x12 vdda 0 inp out12 out12 ib12 opamp
ib13 vdda ib13 {ibias}
x13 vdda 0 inp out13 out13 ib13 opamp
ib14 vdda ib14 {ibias}
x14 vdda 0 inp out14 out14 ib14 opamp
ib15 vdda ib15 {ibias}
x15 vdda 0 inp out15 out15 ib15 opamp
ib16 vdda ib16 {ibias}
x16 vdda 0 inp out16 out16 ib16 opamp
ib17 vdda ib17 {ibias}
x17 vdda 0 inp out17 out17 ib17 opamp
ib18 vdda ib18 {ibias}
x18 vdda 0 inp out18 out18 ib18 opamp
ib19 vdda ib19 {ibias}
x19 vdda 0 inp out19 out19 ib19 opamp
ib20 vdda ib20 {ibias}
x20 vdda 0 inp out20 out20 ib20 opamp
ib21 vdda ib21 {ibias}
x21 vdda 0 inp out21 out21 ib21 opamp
ib22 vdda ib22 {ibias}
x22 vdda 0 inp out22 out22 ib22 opamp
ib23 vdda ib23 {ibias}
x23 vdda 0 inp out23 out23 ib23 opamp
ib24 vdda ib24 {ibias}
x24 vdda 0 inp out24 out24 ib24 opamp
ib25 vdda ib25 {ibias}
x25 vdda 0 inp out25 out25 ib25 opamp
ib26 vdda ib26 {ibias}
x26 vdda 0 inp out26 out26 ib26 opamp
ib27 vdda ib27 {ibias}
x27 vdda 0 inp out27 out27 ib27 opamp
ib28 vdda ib28 {ibias}
x28 vdda 0 inp out28 out28 ib28 opamp
ib29 vdda ib29 {ibias}
x29 vdda 0 inp out29 out29 ib29 opamp
ib30 vdda ib30 {ibias}
x30 vdda 0 inp out30 out30 ib30 opamp
ib31 vdda ib31 {ibias}
x31 vdda 0 inp out31 out31 ib31 opamp
ib32 vdda ib32 {ibias}
x32 vdda 0 inp out32 out32 ib32 opamp
ib33 vdda ib33 {ibias}
x33 vdda 0 inp out33 out33 ib33 opamp
ib34 vdda ib34 {ibias}
x34 vdda 0 inp out34 out34 ib34 opamp
ib35 vdda ib35 {ibias}
x35 vdda 0 inp out35 out35 ib35 opamp
ib36 vdda ib36 {ibias}
x36 vdda 0 inp out36 out36 ib36 opamp
ib37 vdda ib37 {ibias}
x37 vdda 0 inp out37 out37 ib37 opamp
ib38 vdda ib38 {ibias}
x38 vdda 0 inp out38 out38 ib38 opamp
ib39 vdda ib39 {ibias}
x39 vdda 0 inp out39 out39 ib39 opamp

.control
set num_threads=1
setseed 1
mc_source
op
let vos = vector(40)
let vos[0] = v(out0) - v(inp)
let vos[1] = v(out1) - v(inp)
let vos[2] = v(out2) - v(inp)
let vos[3] = v(out3) - v(inp)
let vos[4] = v(out4) - v(inp)
let vos[5] = v(out5) - v(inp)
let vos[6] = v(out6) - v(inp)
let vos[7] = v(out7) - v(inp)
let vos[8] = v(out8) - v(inp)
let vos[9] = v(out9) - v(inp)
let vos[10] = v(out10) - v(inp)
let vos[11] = v(out11) - v(inp)
let vos[12] = v(out12) - v(inp)
let vos[13] = v(out13) - v(inp)
let vos[14] = v(out14) - v(inp)
let vos[15] = v(out15) - v(inp)
let vos[16] = v(out16) - v(inp)
let vos[17] = v(out17) - v(inp)
let vos[18] = v(out18) - v(inp)
let vos[19] = v(out19) - v(inp)
let vos[20] = v(out20) - v(inp)
let vos[21] = v(out21) - v(inp)
let vos[22] = v(out22) - v(inp)
let vos[23] = v(out23) - v(inp)
let vos[24] = v(out24) - v(inp)
let vos[25] = v(out25) - v(inp)
let vos[26] = v(out26) - v(inp)
let vos[27] = v(out27) - v(inp)
let vos[28] = v(out28) - v(inp)
let vos[29] = v(out29) - v(inp)
let vos[30] = v(out30) - v(inp)
let vos[31] = v(out31) - v(inp)
let vos[32] = v(out32) - v(inp)
let vos[33] = v(out33) - v(inp)
let vos[34] = v(out34) - v(inp)
let vos[35] = v(out35) - v(inp)
let vos[36] = v(out36) - v(inp)
let vos[37] = v(out37) - v(inp)
let vos[38] = v(out38) - v(inp)
let vos[39] = v(out39) - v(inp)
let vos_mean_v = mean(vos)
let vos_sigma_v = sqrt(mean((vos - vos_mean_v)^2))
let vos_max_v = maximum(abs(vos))
print vos
print vos_mean_v vos_sigma_v vos_max_v
.endc
.end
