* mfb: balanced multiple-feedback low-pass around the op-amp (mirror side to VREF), fast-settle copies
.subckt mfb XP XN VREF VOUT FAST1 FAST0 VDDA VSSA IB

* stage decode: local buffers on VDDA; each bit drives about 4 pF of switch gates
XNi1 f1i FAST1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter, a small load on the logic
XPi1 f1i FAST1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNo1 f1 f1i VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ bit 1: drives 1.5 pF of NMOS gates (f) and 3.4 pF of PMOS gates (fb), each in a few ns
XPo1 f1 f1i VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XNb1 f1b f1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPb1 f1b f1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XNi0 f0i FAST0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter, a small load on the logic
XPi0 f0i FAST0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNo0 f0 f0i VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bit 0: drives half the gate load of bit 1
XPo0 f0 f0i VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XNb0 f0b f0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPb0 f0b f0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ---- inverting side ----
* R1: 7 units, XN to A; fast copies R1 (bit 1) and 2 R1 (bit 0)
XR1N0 XN r1n_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1N1 r1n_1 r1n_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1N2 r1n_2 r1n_3 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1N3 r1n_3 r1n_4 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1N4 r1n_4 r1n_5 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1N5 r1n_5 r1n_6 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1N6 r1n_6 A VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F1N0 XN r1f1n_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F1N1 r1f1n_1 r1f1n_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F1N2 r1f1n_2 r1f1n_3 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F1N3 r1f1n_3 r1f1n_4 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F1N4 r1f1n_4 r1f1n_5 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F1N5 r1f1n_5 r1f1n_6 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F1N6 r1f1n_6 t1n VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XNT1N t1n f1 A VSSA sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XPT1N t1n f1b A VDDA sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XR1F0N0 XN r1f0n_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0N1 r1f0n_1 r1f0n_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0N2 r1f0n_2 r1f0n_3 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0N3 r1f0n_3 r1f0n_4 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0N4 r1f0n_4 r1f0n_5 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0N5 r1f0n_5 r1f0n_6 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0N6 r1f0n_6 r1f0n_7 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0N7 r1f0n_7 r1f0n_8 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0N8 r1f0n_8 r1f0n_9 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0N9 r1f0n_9 r1f0n_10 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0N10 r1f0n_10 r1f0n_11 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0N11 r1f0n_11 r1f0n_12 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0N12 r1f0n_12 r1f0n_13 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0N13 r1f0n_13 t0n VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XNT0N t0n f0 A VSSA sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XPT0N t0n f0b A VDDA sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
* R2: 3 units, A to INN; fast copies with gates of 280 and 140 um
XR2N0 A r2n_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2N1 r2n_1 r2n_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2N2 r2n_2 INN VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2F1N0 INN r2f1n_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2F1N1 r2f1n_1 r2f1n_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2F1N2 r2f1n_2 u1n VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XNU1N u1n f1 A VSSA sky130_fd_pr__nfet_01v8_lvt w=280 l=0.15 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82
XPU1N u1n f1b A VDDA sky130_fd_pr__pfet_01v8_lvt w=280 l=0.35 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82
XR2F0N0 INN r2f0n_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2F0N1 r2f0n_1 r2f0n_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2F0N2 r2f0n_2 r2f0n_3 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2F0N3 r2f0n_3 r2f0n_4 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2F0N4 r2f0n_4 r2f0n_5 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2F0N5 r2f0n_5 u0n VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XNU0N u0n f0 A VSSA sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
XPU0N u0n f0b A VDDA sky130_fd_pr__pfet_01v8_lvt w=140 l=0.35 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
* R3: 6 units, A to VOUT; fast copies with gates of 140 and 70 um
XR3N0 A r3n_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3N1 r3n_1 r3n_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3N2 r3n_2 r3n_3 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3N3 r3n_3 r3n_4 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3N4 r3n_4 r3n_5 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3N5 r3n_5 VOUT VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F1N0 VOUT r3f1n_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F1N1 r3f1n_1 r3f1n_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F1N2 r3f1n_2 r3f1n_3 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F1N3 r3f1n_3 r3f1n_4 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F1N4 r3f1n_4 r3f1n_5 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F1N5 r3f1n_5 v1n VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XNV1N v1n f1 A VSSA sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
XPV1N v1n f1b A VDDA sky130_fd_pr__pfet_01v8_lvt w=140 l=0.35 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
XR3F0N0 VOUT r3f0n_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F0N1 r3f0n_1 r3f0n_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F0N2 r3f0n_2 r3f0n_3 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F0N3 r3f0n_3 r3f0n_4 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F0N4 r3f0n_4 r3f0n_5 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F0N5 r3f0n_5 r3f0n_6 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F0N6 r3f0n_6 r3f0n_7 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F0N7 r3f0n_7 r3f0n_8 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F0N8 r3f0n_8 r3f0n_9 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F0N9 r3f0n_9 r3f0n_10 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F0N10 r3f0n_10 r3f0n_11 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F0N11 r3f0n_11 v0n VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XNV0N v0n f0 A VSSA sky130_fd_pr__nfet_01v8_lvt w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
XPV0N v0n f0b A VDDA sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
* C1: 139 stacked MIM pairs, top plates on A
XC1Na A VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=139 mf=139
XC1Nb A VSSA sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=139 mf=139
* C2: 19 stacked MIM pairs, top plates on INN (the quiet input), bottom on VOUT
XC2Na INN VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=19 mf=19
XC2Nb INN VOUT sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=19 mf=19

* ---- mirror side ----
* R1: 7 units, XP to B; fast copies R1 (bit 1) and 2 R1 (bit 0)
XR1P0 XP r1p_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1P1 r1p_1 r1p_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1P2 r1p_2 r1p_3 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1P3 r1p_3 r1p_4 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1P4 r1p_4 r1p_5 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1P5 r1p_5 r1p_6 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1P6 r1p_6 B VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F1P0 XP r1f1p_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F1P1 r1f1p_1 r1f1p_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F1P2 r1f1p_2 r1f1p_3 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F1P3 r1f1p_3 r1f1p_4 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F1P4 r1f1p_4 r1f1p_5 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F1P5 r1f1p_5 r1f1p_6 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F1P6 r1f1p_6 t1p VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XNT1P t1p f1 B VSSA sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XPT1P t1p f1b B VDDA sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XR1F0P0 XP r1f0p_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0P1 r1f0p_1 r1f0p_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0P2 r1f0p_2 r1f0p_3 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0P3 r1f0p_3 r1f0p_4 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0P4 r1f0p_4 r1f0p_5 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0P5 r1f0p_5 r1f0p_6 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0P6 r1f0p_6 r1f0p_7 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0P7 r1f0p_7 r1f0p_8 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0P8 r1f0p_8 r1f0p_9 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0P9 r1f0p_9 r1f0p_10 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0P10 r1f0p_10 r1f0p_11 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0P11 r1f0p_11 r1f0p_12 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0P12 r1f0p_12 r1f0p_13 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR1F0P13 r1f0p_13 t0p VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XNT0P t0p f0 B VSSA sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XPT0P t0p f0b B VDDA sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
* R2: 3 units, B to INP; fast copies with gates of 280 and 140 um
XR2P0 B r2p_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2P1 r2p_1 r2p_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2P2 r2p_2 INP VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2F1P0 INP r2f1p_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2F1P1 r2f1p_1 r2f1p_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2F1P2 r2f1p_2 u1p VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XNU1P u1p f1 B VSSA sky130_fd_pr__nfet_01v8_lvt w=280 l=0.15 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82
XPU1P u1p f1b B VDDA sky130_fd_pr__pfet_01v8_lvt w=280 l=0.35 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82
XR2F0P0 INP r2f0p_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2F0P1 r2f0p_1 r2f0p_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2F0P2 r2f0p_2 r2f0p_3 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2F0P3 r2f0p_3 r2f0p_4 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2F0P4 r2f0p_4 r2f0p_5 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR2F0P5 r2f0p_5 u0p VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XNU0P u0p f0 B VSSA sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
XPU0P u0p f0b B VDDA sky130_fd_pr__pfet_01v8_lvt w=140 l=0.35 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
* R3: 6 units, B to VREF; fast copies with gates of 140 and 70 um
XR3P0 B r3p_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3P1 r3p_1 r3p_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3P2 r3p_2 r3p_3 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3P3 r3p_3 r3p_4 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3P4 r3p_4 r3p_5 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3P5 r3p_5 VREF VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F1P0 VREF r3f1p_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F1P1 r3f1p_1 r3f1p_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F1P2 r3f1p_2 r3f1p_3 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F1P3 r3f1p_3 r3f1p_4 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F1P4 r3f1p_4 r3f1p_5 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F1P5 r3f1p_5 v1p VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XNV1P v1p f1 B VSSA sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
XPV1P v1p f1b B VDDA sky130_fd_pr__pfet_01v8_lvt w=140 l=0.35 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
XR3F0P0 VREF r3f0p_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F0P1 r3f0p_1 r3f0p_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F0P2 r3f0p_2 r3f0p_3 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F0P3 r3f0p_3 r3f0p_4 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F0P4 r3f0p_4 r3f0p_5 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F0P5 r3f0p_5 r3f0p_6 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F0P6 r3f0p_6 r3f0p_7 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F0P7 r3f0p_7 r3f0p_8 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F0P8 r3f0p_8 r3f0p_9 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F0P9 r3f0p_9 r3f0p_10 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F0P10 r3f0p_10 r3f0p_11 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR3F0P11 r3f0p_11 v0p VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XNV0P v0p f0 B VSSA sky130_fd_pr__nfet_01v8_lvt w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
XPV0P v0p f0b B VDDA sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
* C1: 139 stacked MIM pairs, top plates on B
XC1Pa B VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=139 mf=139
XC1Pb B VSSA sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=139 mf=139
* C2: 19 stacked MIM pairs, top plates on INP (the quiet input), bottom on VREF
XC2Pa INP VREF sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=19 mf=19
XC2Pb INP VREF sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=19 mf=19

* the op-amp (opamp.sp): INP on the mirror side, INN on the inverting side
Xoa VDDA VSSA INP INN VOUT IB opamp

* estimated wire loads
Cw_a A VSSA 20f $ estimated wire load
Cw_b B VSSA 20f $ estimated wire load
Cw_inn INN VSSA 10f $ estimated wire load, kept short beside the op-amp
Cw_inp INP VSSA 10f $ estimated wire load
Cw_out VOUT VSSA 50f $ estimated wire load, to the output pin
Cw_f1 f1 VSSA 20f $ estimated wire load
Cw_f1b f1b VSSA 20f $ estimated wire load
Cw_f0 f0 VSSA 20f $ estimated wire load
Cw_f0i f0i VSSA 5f $ estimated wire load
Cw_f1i f1i VSSA 5f $ estimated wire load
Cw_f0b f0b VSSA 20f $ estimated wire load
.ends mfb
