* bias: output mirrors' compliance and supply sensitivity (development deck)
* VDDA ramps to vdd in 10 us; both outputs are held by sources at VPIN = 0.6 V, then VPIN ramps
* 0.6 -> 1.2 V from 50 us to 150 us (slow enough to be settled). Prints each output current at
* VPIN = 0.6, 0.9 and 1.0 V and the ratio at 0.9 V against 0.6 V (mirror still saturated: ~1),
* the total VDDA current, and the start-up node st (low: the start-up is off).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../../cells/bias.sp
vdda vdda 0 pwl(0 0 10u {vdd})
vpin pin 0 pwl(0 0.6 50u 0.6 150u 1.2)
vmoa oa pin 0
vmrb rb pin 0
xb vdda 0 oa rb bias
.control
set num_threads=1
save i(vmoa) i(vmrb) i(vdda) v(xb.st) v(xb.nb)
tran 10n 150u 0 0.5u uic
meas tran ioa06 find i(vmoa) at=50u
meas tran ioa09 find i(vmoa) at=100u
meas tran ioa10 find i(vmoa) at=116.67u
meas tran irb06 find i(vmrb) at=50u
meas tran irb09 find i(vmrb) at=100u
meas tran idd find i(vdda) at=50u
meas tran vst find v(xb.st) at=50u
let oa_ratio_09 = ioa09/ioa06
let rb_ratio_09 = irb09/irb06
print oa_ratio_09 rb_ratio_09
.endc
.end
