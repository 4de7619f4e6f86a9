* opamp: open-loop gain, GBW, systematic offset and current (development deck)
* Each op-amp closes on itself at DC only: 1 GH from OUT to INN and 1 F from INN to ground keep
* the operating point (OUT = INN = INP + offset) and open the loop above a few uHz; INP carries
* the AC drive. xa drives 10 pF alone; xb also the MFB's DC path, R3 + R1 + R0 = 24 k to a driver
* at 0.6 V (the x1 stage; 9.6 k at x2.5).
* GBW is |A| x f at 100 kHz, in the -20 dB/decade region (dominant pole near 2 kHz); the 0 dB
* frequency (ugf) sits higher, lifted by the nulling resistor's zero.
* Prints: a0_db, a0_load_db, gbw_hz, gbw_load_hz, ugf_hz, vos_sys_v (OUT - INP, no mismatch),
* i_opamp_ua (from VDDA, with IB) and i_core_ua (without IB).
* Corner: tt; the slow and fast lines as in opamp_loop.sp (vdd, .temp, ibias and the kit files).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 ibias=19.1u vcm=0.81
.include ../../cells/opamp.sp

vdd vdda 0 {vdd}
vin inp 0 dc {vcm} ac 1
* a: 10 pF only
iba vdda iba {ibias}
xa vdda 0 inp inna outa iba opamp
lfa outa inna 1g
cfa inna 0 1
cla outa 0 10p
* b: 10 pF and the network's DC path
ibb vdda ibb {ibias}
xb vdda 0 inp innb outb ibb opamp
lfb outb innb 1g
cfb innb 0 1
clb outb 0 10p
rlb outb vdrv 24k
vdrv vdrv 0 0.6

.control
set num_threads=1
save v(outa) v(outb) v(inp) v(xa.tail) v(xa.d1) v(iba) i(vdd) i(vdrv)
op
let vos_sys_v = v(outa) - v(inp)
let i_opamp_ua = (-i(vdd) - i(vdrv))/2*1e6
let i_core_ua = i_opamp_ua - @iba[dc]*1e6
print vos_sys_v i_opamp_ua i_core_ua v(xa.tail) v(xa.d1) v(iba)
ac dec 20 1 1g
meas ac a0_db find vdb(outa) at=10
meas ac a0_load_db find vdb(outb) at=10
meas ac a100k_db find vdb(outa) at=100k
meas ac a100k_load_db find vdb(outb) at=100k
meas ac ugf_hz when vdb(outa)=0
let gbw_hz = 100e3*10^(a100k_db/20)
let gbw_load_hz = 100e3*10^(a100k_load_db/20)
print gbw_hz gbw_load_hz
.endc
.end
