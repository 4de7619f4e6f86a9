* rcpole: the first pole, R0-C0 a side, with its fast-settle copies of R0
.subckt rcpole P N XP XN FAST1 FAST0 VDDA VSSA

* stage decode: local buffers on VDDA (FAST arrives at VDDD levels, equal to VDDA within the range)
XNi1 f1i FAST1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter, a small load on the logic
XPi1 f1i FAST1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNo1 f1 f1i VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 1: drives 0.3 pF of NMOS gates (f) and 0.7 pF of PMOS gates (fb), each in a few ns
XPo1 f1 f1i VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNb1 f1b f1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPb1 f1b f1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNi0 f0i FAST0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter, a small load on the logic
XPi0 f0i FAST0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNo0 f0 f0i VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 0: drives half the gate load of bit 1
XPo0 f0 f0i VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNb0 f0b f0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPb0 f0b f0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- P side ----
* R0: 7 units, P/N to X; every filter resistor is this unit, so the DC gain is a ratio of unit counts
XR0P0 P r0p_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0P1 r0p_1 r0p_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0P2 r0p_2 r0p_3 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0P3 r0p_3 r0p_4 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0P4 r0p_4 r0p_5 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0P5 r0p_5 r0p_6 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0P6 r0p_6 XP VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
* bit-1 branch: a copy of R0 and a 120 um low-Vt gate (10-60 ohm over the corners at 0.3-0.9 V, <= 0.75 % of the branch)
XR0F1P0 P r0f1p_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F1P1 r0f1p_1 r0f1p_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F1P2 r0f1p_2 r0f1p_3 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F1P3 r0f1p_3 r0f1p_4 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F1P4 r0f1p_4 r0f1p_5 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F1P5 r0f1p_5 r0f1p_6 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F1P6 r0f1p_6 s1p VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XNS1P s1p f1 XP VSSA sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XPS1P s1p f1b XP VDDA sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
* bit-0 branch: a copy of 2 R0 and a 60 um gate (the same fraction of its branch)
XR0F0P0 P r0f0p_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0P1 r0f0p_1 r0f0p_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0P2 r0f0p_2 r0f0p_3 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0P3 r0f0p_3 r0f0p_4 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0P4 r0f0p_4 r0f0p_5 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0P5 r0f0p_5 r0f0p_6 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0P6 r0f0p_6 r0f0p_7 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0P7 r0f0p_7 r0f0p_8 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0P8 r0f0p_8 r0f0p_9 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0P9 r0f0p_9 r0f0p_10 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0P10 r0f0p_10 r0f0p_11 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0P11 r0f0p_11 r0f0p_12 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0P12 r0f0p_12 r0f0p_13 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0P13 r0f0p_13 s0p VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XNS0P s0p f0 XP VSSA sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XPS0P s0p f0b XP VDDA sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
* C0: 113 stacked MIM pairs of 30 x 30 um (1.818 pF a layer); the shared middle plate (first top, second bottom) on XP
XC0Pa XP VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=113 mf=113
XC0Pb VSSA XP sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=113 mf=113

* ---- N side ----
* R0: 7 units, P/N to X
XR0N0 N r0n_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0N1 r0n_1 r0n_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0N2 r0n_2 r0n_3 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0N3 r0n_3 r0n_4 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0N4 r0n_4 r0n_5 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0N5 r0n_5 r0n_6 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0N6 r0n_6 XN VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
* bit-1 branch: a copy of R0 and a 120 um low-Vt gate (10-60 ohm over the corners at 0.3-0.9 V, <= 0.75 % of the branch)
XR0F1N0 N r0f1n_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F1N1 r0f1n_1 r0f1n_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F1N2 r0f1n_2 r0f1n_3 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F1N3 r0f1n_3 r0f1n_4 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F1N4 r0f1n_4 r0f1n_5 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F1N5 r0f1n_5 r0f1n_6 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F1N6 r0f1n_6 s1n VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XNS1N s1n f1 XN VSSA sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XPS1N s1n f1b XN VDDA sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
* bit-0 branch: a copy of 2 R0 and a 60 um gate (the same fraction of its branch)
XR0F0N0 N r0f0n_1 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0N1 r0f0n_1 r0f0n_2 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0N2 r0f0n_2 r0f0n_3 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0N3 r0f0n_3 r0f0n_4 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0N4 r0f0n_4 r0f0n_5 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0N5 r0f0n_5 r0f0n_6 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0N6 r0f0n_6 r0f0n_7 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0N7 r0f0n_7 r0f0n_8 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0N8 r0f0n_8 r0f0n_9 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0N9 r0f0n_9 r0f0n_10 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0N10 r0f0n_10 r0f0n_11 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0N11 r0f0n_11 r0f0n_12 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0N12 r0f0n_12 r0f0n_13 VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XR0F0N13 r0f0n_13 s0n VSSA sky130_fd_pr__res_high_po w=5.73 l=19.9
XNS0N s0n f0 XN VSSA sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XPS0N s0n f0b XN VDDA sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
* C0: 113 stacked MIM pairs of 30 x 30 um (1.818 pF a layer); the shared middle plate (first top, second bottom) on XN
XC0Na XN VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=113 mf=113
XC0Nb VSSA XN sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=113 mf=113

.ends rcpole
