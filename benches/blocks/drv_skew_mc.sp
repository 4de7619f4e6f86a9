* drv_skew_mc: P/N edge skew under device mismatch (tt_mm), one rise and one fall of each output
* PD and ND carry the same bits; skew = t(P) - t(N) at half VR, rising and falling edges.
* Samples: seeds 0..39, each a fresh parse of the deck (mc_source), fixed for repeatability.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.param mc_mm_switch=1
.temp 27
.param vdda=1.8 vddd=1.8 vr=1.2 r0=8.4k T=20.8333n
.include ../../cells/drv.sp
Vdda VDDA 0 {vdda}
Vssa VSSA 0 0
Vr VR 0 {vr}
Vclk clks 0 pulse(0 {vddd} 0 100p 100p {T/2-100p} {T})
Rclk clks CLK 50
Vrst rsts 0 pwl(0 0 5n 0 5.1n {vddd})
Rrst rsts RST_N 50
Vpd pds 0 pwl(0 0 {T+0.45n} 0 {T+0.6n} {vddd} {2*T+0.45n} {vddd} {2*T+0.6n} 0)
Rpd pds PD 100
Vnd nds 0 pwl(0 0 {T+0.45n} 0 {T+0.6n} {vddd} {2*T+0.45n} {vddd} {2*T+0.6n} 0)
Rnd nds ND 100
Vx xs 0 0.6
Rlp P xs {r0}
Rln N xs {r0}
Cwp P VSSA 50f
Cwn N VSSA 50f
Xdrv VDDA VSSA VR CLK RST_N PD ND P N drv
.control
set num_threads=1
save v(P) v(N)
let nmc = 40
let sr = vector(nmc)
let sf = vector(nmc)
let k = 0
while k < nmc
  setseed $&k
  mc_source
  tran 10p 60n
  meas tran tpr trig v(N) val=0.6 rise=1 targ v(P) val=0.6 rise=1
  meas tran tpf trig v(N) val=0.6 fall=1 targ v(P) val=0.6 fall=1
  let sr[k] = tpr * 1e12
  let sf[k] = tpf * 1e12
  destroy all
  let k = k + 1
end
let mr = mean(sr)
let mf = mean(sf)
let sigr = sqrt(mean((sr - mr)^2))
let sigf = sqrt(mean((sf - mf)^2))
print sr sf
print mr sigr mf sigf
.endc
.end
