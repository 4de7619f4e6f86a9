* refbuf: loop gain and phase margin at 0 and 120 uA DC load (development deck)
* The loop closes inside the cell (VR -> divider -> FB -> pair -> gp -> pass -> VR), so this deck
* runs on a probe copy of the cell with a 0 V source between the divider tap FB and the pair's
* gate (fbg), made in the run folder from the cell itself:
*   sed -e 's/^XMN1 d1 FB tail/XMN1 d1 fbg tail/' -e 's/^\.subckt refbuf /.subckt refbuf_probe /' \
*       -e 's/^\.ends refbuf/Vprobe fbg FB dc 0 ac 1\n.ends refbuf_probe/' cells/refbuf.sp > refbuf_probe.sp
* Voltage injection (Middlebrook) at a MOS gate: the gate's impedance is a few tens of fF against
* the divider's 7.5 k, so T = -v(FB)/v(fbg) is the loop gain to well past 1 GHz.
* IB is the bias's current as an ideal source (10 uA at tt; 7.4 uA slow, 14.1 uA fast from the bias).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vref=0.9 ibias=10u
.param iload=0
.include refbuf_probe.sp
vdd vdda 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 50
ib vdda ib {ibias}
xr vdda 0 vref vr ib refbuf_probe
il vr 0 {iload}
.control
set num_threads=1
op
let i_refbuf_ua = (-i(vdd) - @ib[dc])*1e6
print v(vr) i_refbuf_ua
ac dec 40 1k 1g
let T = -v(xr.fb)/v(xr.fbg)
meas ac a0_db find vdb(T) at=1k
meas ac ugf0 when vdb(T)=0
let ph = 180/pi*cph(T)
meas ac ph0 find ph at=ugf0
let pm0_deg = ph0 + 180
print pm0_deg
alterparam iload=120u
reset
op
print v(vr)
ac dec 40 1k 1g
let T = -v(xr.fb)/v(xr.fbg)
meas ac ugf120 when vdb(T)=0
let ph = 180/pi*cph(T)
meas ac ph120 find ph at=ugf120
let pm120_deg = ph120 + 180
print pm120_deg
.endc
.end
