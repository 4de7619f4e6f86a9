* logic_drv_frames: the logic RTL (d_cosim, Icarus) driving the drv cell at tt, code 3001
* CLK, RST_N and CODE enter through 50 ohm with 100 ps edges. RST_N rises at 2.2 T, so the
* logic's first frame starts at the CLK rise 5 T (the third after release) and the drv shows
* slot s of frame f on P/N from the CLK fall at (5 + 6f + s + 0.5) T. Each slot is sampled in
* its middle, at (6 + 6f + s) T, and printed per frame with the Y that P's count of slots gives.
* For a hand run, write the project's root for $ROOT here and in benches/inc/logic.sp (sed into
* copies in a run folder). The reference Y for code 3001 from reset: 0 -1 0 2 0 1 0 2 1 0 1 0.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdda=1.8 vddd=1.8 vr=1.2 r0=8.4k T=20.8333n code=3001
.include $ROOT/benches/inc/logic.sp
.include $ROOT/cells/drv.sp
Vdda VDDA 0 {vdda}
Vssa VSSA 0 0
Vr VR 0 {vr}
Vclk clks 0 pulse(0 {vddd} 0 100p 100p {T/2-100p} {T})
Rclk clks CLK 50
Vrst rsts 0 pwl(0 0 {2.2*T} 0 {2.2*T+100p} {vddd})
Rrst rsts RST_N 50
* CODE bits, static, each through 50 ohm
V11 c11s 0 {vddd*(floor(code/2048)-2*floor(code/4096))}
V10 c10s 0 {vddd*(floor(code/1024)-2*floor(code/2048))}
V9 c9s 0 {vddd*(floor(code/512)-2*floor(code/1024))}
V8 c8s 0 {vddd*(floor(code/256)-2*floor(code/512))}
V7 c7s 0 {vddd*(floor(code/128)-2*floor(code/256))}
V6 c6s 0 {vddd*(floor(code/64)-2*floor(code/128))}
V5 c5s 0 {vddd*(floor(code/32)-2*floor(code/64))}
V4 c4s 0 {vddd*(floor(code/16)-2*floor(code/32))}
V3 c3s 0 {vddd*(floor(code/8)-2*floor(code/16))}
V2 c2s 0 {vddd*(floor(code/4)-2*floor(code/8))}
V1 c1s 0 {vddd*(floor(code/2)-2*floor(code/4))}
V0 c0s 0 {vddd*(floor(code/1)-2*floor(code/2))}
R11 c11s c11 50
R10 c10s c10 50
R9 c9s c9 50
R8 c8s c8 50
R7 c7s c7 50
R6 c6s c6 50
R5 c5s c5 50
R4 c4s c4 50
R3 c3s c3 50
R2 c2s c2 50
R1 c1s c1 50
R0 c0s c0 50
Xlogic CLK RST_N c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 PD ND FAST1 FAST0 meestep_logic_sim
Xdrv VDDA VSSA VR CLK RST_N PD ND P N drv
* the RC pole of each side, starting near its mid-code state
Rlp P xp {r0}
Rln N xn {r0}
Cp xp VSSA 412.6p
Cn xn VSSA 412.6p
Cwp P VSSA 50f
Cwn N VSSA 50f
.ic v(xp)=0.6 v(xn)=0.6
.control
set num_threads=1
save v(CLK) v(PD) v(ND) v(P) v(N) v(FAST1) v(FAST0)
tran 20p 1.65u
let T = 20.8333n
let nf = 12
let f = 0
while f < nf
  let s = 0
  let kp = 0
  let kn = 0
  set pstr = ""
  set nstr = ""
  while s < 6
    let ts = (6 + 6 * f + s) * T
    meas tran vps find v(P) at=$&ts
    meas tran vns find v(N) at=$&ts
    let bp = vps gt 0.6
    let bn = vns gt 0.6
    set pstr = "$pstr$&bp"
    set nstr = "$nstr$&bn"
    let kp = kp + bp
    let kn = kn + bn
    let s = s + 1
  end
  let tf = (6 + 6 * f) * T
  meas tran f1 find v(FAST1) at=$&tf
  meas tran f0 find v(FAST0) at=$&tf
  let fa = 2 * (f1 gt 0.9) + (f0 gt 0.9)
  let y = kp - 3
  let kn6 = 6 - kn
  echo frame $&f slots 012345 P $pstr N $nstr Y $&y (6 - kN = $&kn6) FAST $&fa
  let f = f + 1
end
.endc
.end
