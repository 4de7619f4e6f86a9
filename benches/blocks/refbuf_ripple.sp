* refbuf: VR ripple with the two driver inverters emulated by a PWL current load (development deck)
* Each 125 ns frame both sides draw together in the frame centre: IPK per side with 100 ps edges
* for TON, i.e. 2*IPK*TON per frame (150 uA, 13.3 ns: 4 pC, the mid-code figure; TON = 20.8 ns,
* a whole slot: 6.25 pC). IB is the bias's current as an ideal source (10 uA tt; 7.4 uA slow, 14.1 uA fast). Prints VR p-p over the
* last 2 us (16 frames) after 8 us of settling, and VR's mean.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vref=0.9 ibias=10u
.param ipk=150u ton=13.3n idc=0
.include ../../cells/refbuf.sp
vdd vdda 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 50
ib vdda ib {ibias}
xr vdda 0 vref vr ib refbuf
* both sides together: one source of 2*ipk; idc a DC load beside it
ild vr 0 {idc}
il vr 0 pulse(0 {2*ipk} {62.5n-ton/2} 100p 100p {ton-100p} 125n)
.control
set num_threads=1
save v(vr) i(vdd)
tran 0.1n 10u 0 0.5n
meas tran vrmax max v(vr) from=8u to=10u
meas tran vrmin min v(vr) from=8u to=10u
meas tran vrmean avg v(vr) from=8u to=10u
meas tran idd avg i(vdd) from=8u to=10u
let vr_pp_mv = (vrmax - vrmin)*1e3
print vr_pp_mv
.endc
.end
