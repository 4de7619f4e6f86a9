meestep step: a 150 mV quarter-span step up and down on the whole circuit, transistors with the logic acting
* CODE 1536 -> 2560 at 1 us and back to 1536 at 9 us (bits 11 and 10 change, through 50 ohm with
* 100 ps edges); the run starts from an .ic near 1536's settled state. benches/step_post.py gives
* settle_us, the worse of the two steps: the time from the code's change until VOUT last leaves
* its final value +- 5 mV (final: the mean of the last 1 us before the next change).

.param vdd=1.8 vddd=1.8 vref=0.9 code=1536
.include $ROOT/cells/meestep.sp
.include $ROOT/cells/mfb.sp
.include $ROOT/benches/inc/logic.sp
.include $ROOT/benches/inc/sources.sp

* CODE: bits 11 and 10 step; bit 9 is high in both codes; the others are low
VC11 c11_s 0 pwl(0 0 1u 0 1.0001u {vddd} 9u {vddd} 9.0001u 0)
RC11 c11_s c11 50
VC10 c10_s 0 pwl(0 {vddd} 1u {vddd} 1.0001u 0 9u 0 9.0001u {vddd})
RC10 c10_s c10 50
VC9 c9_s 0 {vddd}
RC9 c9_s c9 50
VC8 c8_s 0 0
RC8 c8_s c8 50
VC7 c7_s 0 0
RC7 c7_s c7 50
VC6 c6_s 0 0
RC6 c6_s c6 50
VC5 c5_s 0 0
RC5 c5_s c5 50
VC4 c4_s 0 0
RC4 c4_s c4 50
VC3 c3_s 0 0
RC3 c3_s c3 50
VC2 c2_s 0 0
RC2 c2_s c2 50
VC1 c1_s 0 0
RC1 c1_s c1 50
VC0 c0_s 0 0
RC0 c0_s c0 50

.include $ROOT/benches/inc/settled.sp

XDUT vdda 0 vref clk rst_n pd nd fast1 fast0 vout meestep
CL vout 0 10p
XLOGIC clk rst_n c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 pd nd fast1 fast0 meestep_logic_sim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
tran 1n 17u
wrdata step.txt v(vout)
.endc
