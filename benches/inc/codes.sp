* meestep benches: a static CODE from the parameter code, each bit through 50 ohm.
.param b11={floor(code/2048)-2*floor(code/4096)} b10={floor(code/1024)-2*floor(code/2048)}
.param b9={floor(code/512)-2*floor(code/1024)} b8={floor(code/256)-2*floor(code/512)}
.param b7={floor(code/128)-2*floor(code/256)} b6={floor(code/64)-2*floor(code/128)}
.param b5={floor(code/32)-2*floor(code/64)} b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
VC11 c11_s 0 {b11*vddd}
RC11 c11_s c11 50
VC10 c10_s 0 {b10*vddd}
RC10 c10_s c10 50
VC9 c9_s 0 {b9*vddd}
RC9 c9_s c9 50
VC8 c8_s 0 {b8*vddd}
RC8 c8_s c8 50
VC7 c7_s 0 {b7*vddd}
RC7 c7_s c7 50
VC6 c6_s 0 {b6*vddd}
RC6 c6_s c6 50
VC5 c5_s 0 {b5*vddd}
RC5 c5_s c5 50
VC4 c4_s 0 {b4*vddd}
RC4 c4_s c4 50
VC3 c3_s 0 {b3*vddd}
RC3 c3_s c3 50
VC2 c2_s 0 {b2*vddd}
RC2 c2_s c2 50
VC1 c1_s 0 {b1*vddd}
RC1 c1_s c1 50
VC0 c0_s 0 {b0*vddd}
RC0 c0_s c0 50
