meestep step: one 150 mV quarter-span step on the whole circuit, transistors with the logic acting
* CODE codea -> codeb at tstep (every bit through 50 ohm with 100 ps edges), from codea's settled
* state: the logic's registers saved 13 us after its reset with codea held (+state= in the logic's
* model line) and an .ic of the filter's nodes, the drivers' flip-flops and VR at that moment
* (benches/inc/settled.sp), RST_N high from time 0; 1 us held, then 12 us after the step.
* benches/step.py runs it twice, 1536 -> 2560 and 2560 -> 1536 (d_cosim runs one transient a
* process), and gives settle_us, the worse of the two:
* the time from the code's change until VOUT last leaves its final value +- 5 mV (final: the mean
* of the last 1 us; before: the mean of the 1 us before the step).
* signoff gives the models, the temperature, vdd and the corner's params (vddd, vref).

.param vdd=1.8 vddd=1.8 vref=0.9 codea=1536 codeb=2560 tstep=1u
.include $ROOT/cells/meestep.sp
.include $ROOT/cells/mfb.sp
.include $ROOT/benches/inc/logic.sp
.include $ROOT/benches/inc/sources.sp

* CODE: each bit codea's until tstep, then codeb's
.param a11={floor(codea/2048)-2*floor(codea/4096)} b11={floor(codeb/2048)-2*floor(codeb/4096)}
.param a10={floor(codea/1024)-2*floor(codea/2048)} b10={floor(codeb/1024)-2*floor(codeb/2048)}
.param a9={floor(codea/512)-2*floor(codea/1024)} b9={floor(codeb/512)-2*floor(codeb/1024)}
.param a8={floor(codea/256)-2*floor(codea/512)} b8={floor(codeb/256)-2*floor(codeb/512)}
.param a7={floor(codea/128)-2*floor(codea/256)} b7={floor(codeb/128)-2*floor(codeb/256)}
.param a6={floor(codea/64)-2*floor(codea/128)} b6={floor(codeb/64)-2*floor(codeb/128)}
.param a5={floor(codea/32)-2*floor(codea/64)} b5={floor(codeb/32)-2*floor(codeb/64)}
.param a4={floor(codea/16)-2*floor(codea/32)} b4={floor(codeb/16)-2*floor(codeb/32)}
.param a3={floor(codea/8)-2*floor(codea/16)} b3={floor(codeb/8)-2*floor(codeb/16)}
.param a2={floor(codea/4)-2*floor(codea/8)} b2={floor(codeb/4)-2*floor(codeb/8)}
.param a1={floor(codea/2)-2*floor(codea/4)} b1={floor(codeb/2)-2*floor(codeb/4)}
.param a0={codea-2*floor(codea/2)} b0={codeb-2*floor(codeb/2)}
VC11 c11_s 0 pwl(0 {a11*vddd} {tstep} {a11*vddd} {tstep+100p} {b11*vddd})
RC11 c11_s c11 50
VC10 c10_s 0 pwl(0 {a10*vddd} {tstep} {a10*vddd} {tstep+100p} {b10*vddd})
RC10 c10_s c10 50
VC9 c9_s 0 pwl(0 {a9*vddd} {tstep} {a9*vddd} {tstep+100p} {b9*vddd})
RC9 c9_s c9 50
VC8 c8_s 0 pwl(0 {a8*vddd} {tstep} {a8*vddd} {tstep+100p} {b8*vddd})
RC8 c8_s c8 50
VC7 c7_s 0 pwl(0 {a7*vddd} {tstep} {a7*vddd} {tstep+100p} {b7*vddd})
RC7 c7_s c7 50
VC6 c6_s 0 pwl(0 {a6*vddd} {tstep} {a6*vddd} {tstep+100p} {b6*vddd})
RC6 c6_s c6 50
VC5 c5_s 0 pwl(0 {a5*vddd} {tstep} {a5*vddd} {tstep+100p} {b5*vddd})
RC5 c5_s c5 50
VC4 c4_s 0 pwl(0 {a4*vddd} {tstep} {a4*vddd} {tstep+100p} {b4*vddd})
RC4 c4_s c4 50
VC3 c3_s 0 pwl(0 {a3*vddd} {tstep} {a3*vddd} {tstep+100p} {b3*vddd})
RC3 c3_s c3 50
VC2 c2_s 0 pwl(0 {a2*vddd} {tstep} {a2*vddd} {tstep+100p} {b2*vddd})
RC2 c2_s c2 50
VC1 c1_s 0 pwl(0 {a1*vddd} {tstep} {a1*vddd} {tstep+100p} {b1*vddd})
RC1 c1_s c1 50
VC0 c0_s 0 pwl(0 {a0*vddd} {tstep} {a0*vddd} {tstep+100p} {b0*vddd})
RC0 c0_s c0 50

* the settled start: .ic of the network and the drivers, RST_N held high (node rst_hold)
.include $ROOT/benches/inc/settled.sp

XDUT vdda 0 vref clk rst_hold pd nd fast1 fast0 vout meestep
CL vout 0 10p
XLOGIC clk rst_hold c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 pd nd fast1 fast0 meestep_logic_sim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
tran 1n 13u
wrdata step.txt v(vout)
.endc
