* drv_char: the driver cell alone - Ron up and down, CLK-fall-to-output delays, P/N skew, clear
* PD and ND carry the same slot pattern (high 10 clk, low 10 clk) so that P and N switch together:
* their edge difference is the skew. The pole nodes are held at 0.3 V while the outputs are high
* and at 0.9 V while low (the largest currents the pole allows), through R0 = 8.4 kohm + 50 fF.
* RST_N is pulsed low inside the second high window: P and N must fall to 0 and stay there.
* Corner: edit the .lib section, .temp and vdda/vddd together (tt 1.8 V 27 C; ss 1.71 V 0 C;
* ff 1.89 V 100 C).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdda=1.8 vddd=1.8 vr=1.2 r0=8.4k T=20.8333n
.include ../../cells/drv.sp
Vdda VDDA 0 {vdda}
Vssa VSSA 0 0
Vr VR 0 {vr}
Vclk clks 0 pulse(0 {vddd} 0 100p 100p {T/2-100p} {T})
Rclk clks CLK 50
Vrst rsts 0 pwl(0 0 30n 0 30.1n {vddd} {28*T} {vddd} {28*T+100p} 0 {30*T} 0 {30*T+100p} {vddd})
Rrst rsts RST_N 50
* slot bits launched 0.45 ns after CLK rise (the logic's clk-to-Q), 150 ps edges, 100 ohm
Vpd pds 0 pulse(0 {vddd} {3*T+0.45n} 150p 150p {10*T-150p} {20*T})
Rpd pds PD 100
Vnd nds 0 pulse(0 {vddd} {3*T+0.45n} 150p 150p {10*T-150p} {20*T})
Rnd nds ND 100
* pole nodes: 0.3 V while the outputs are high, 0.9 V while low
Vx xs 0 pulse(0.9 0.3 {3*T+0.45n} 1n 1n {10*T-1n} {20*T})
Rlp P xs {r0}
Rln N xs {r0}
Cwp P VSSA 50f
Cwn N VSSA 50f
Xdrv VDDA VSSA VR CLK RST_N PD ND P N drv
.control
set num_threads=1
save v(CLK) v(P) v(N) v(xs) i(Vr) i(Vdda)
tran 10p 833.33n
let T = 20.8333n
* Ron up at the end of the first high window, down at the end of the first low window
meas tran vph avg v(P) from={12.5*T} to={12.9*T}
meas tran vnh avg v(N) from={12.5*T} to={12.9*T}
meas tran vpl avg v(P) from={22.5*T} to={22.9*T}
meas tran vnl avg v(N) from={22.5*T} to={22.9*T}
let ronup_p = (1.2 - vph) / ((vph - 0.3) / 8.4k)
let ronup_n = (1.2 - vnh) / ((vnh - 0.3) / 8.4k)
let rondn_p = vpl / ((0.9 - vpl) / 8.4k)
let rondn_n = vnl / ((0.9 - vnl) / 8.4k)
print ronup_p ronup_n rondn_p rondn_n
* delays from CLK fall (half VDDD) to the output at half VR
meas tran tpr_p trig v(CLK) val=0.9 fall=4 targ v(P) val=0.6 rise=1
meas tran tpr_n trig v(CLK) val=0.9 fall=4 targ v(N) val=0.6 rise=1
meas tran tpf_p trig v(CLK) val=0.9 fall=14 targ v(P) val=0.6 fall=1
meas tran tpf_n trig v(CLK) val=0.9 fall=14 targ v(N) val=0.6 fall=1
let skew_r = (tpr_p - tpr_n) * 1e12
let skew_f = (tpf_p - tpf_n) * 1e12
print skew_r skew_f
meas tran trise_p trig v(P) val=0.12 rise=1 targ v(P) val=1.08 rise=1
meas tran tfall_p trig v(P) val=1.08 fall=1 targ v(P) val=0.12 fall=1
* clear: RST_N falls at 28 T with PD high; P must be below 10 mV 2 ns later and stay low
meas tran vp_clr max v(P) from={28*T+2n} to={30*T}
meas tran vn_clr max v(N) from={28*T+2n} to={30*T}
* supply charge from VR over one 20-clk period (two edges of each output)
meas tran q_vr integ i(Vr) from={3*T} to={23*T}
meas tran i_vdda avg i(Vdda) from={3*T} to={23*T}
.endc
.end
