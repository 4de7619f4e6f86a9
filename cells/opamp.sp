* opamp: two-stage Miller op-amp (low-Vt NMOS pair, PMOS mirror, PMOS common source)
.subckt opamp VDDA VSSA INP INN OUT IB

* ---- bias: IB diode and its mirrors, unit finger w=5 l=2 at 5 uA
XMB IB IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ diode, 4 units = IB
XM5 TAIL IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=220 l=2 nf=44 ad=31.9 as=33.35 pd=232.76 ps=243.34 $ tail 44 units = 11 IB = 220 uA: the pair's gm sets en <= 5 nV
XM7 OUT IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=240 l=2 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5 $ sink 48 units = 240 uA: sinks the network's 85 uA (x2.5, 0.39 V out) with room

* ---- input pair: lvt, weak inversion (gm/Id 23); INP on the output side, INN on the diode side
XM1 D1 INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=690 l=3 nf=23 ad=104.4 as=104.4 pd=726.96 ps=726.96 m=2 mult=2 $ 4140 um2: sets the flicker corner and the offset sigma (budgets 2 kHz, 0.35 mV)
XM2 O1 INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=690 l=3 nf=23 ad=104.4 as=104.4 pd=726.96 ps=726.96 m=2 mult=2 $ weak inversion for gm (en <= 5 nV/rtHz); lvt leaves the tail its headroom at 0.63 V in

* ---- mirror: lvt (a regular pfet needs VSG ~ 1.1 V and would push the pair into triode at ss)
XM3 D1 D1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=210 l=6 nf=15 ad=32.48 as=32.48 pd=228.64 ps=228.64 $ l = 6, 1260 um2: its flicker and offset (x gm3/gm1 = 0.26) stay below the pair's
XM4 O1 D1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=210 l=6 nf=15 ad=32.48 as=32.48 pd=228.64 ps=228.64 $ lvt: D1 stays high enough for the pair at ss, 1.71 V, 0 C

* ---- second stage: the mirror's VSG at 240 uA (zero systematic offset), l = 1.5 for gain
XM6 OUT O1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=98 l=1.5 nf=4 ad=14.21 as=21.315 pd=99.16 ps=148.74 $ its gm sets the output pole; wide enough to source the network's peak current

* ---- compensation: bottom plate of XCC on OUT (the low-impedance side)
XRZ O1 NZ VSSA sky130_fd_pr__res_high_po w=2 l=9 $ above 1/gm6: a left-half-plane zero near the output pole
XCC NZ OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15 mf=15 $ 27.3 pF: GBW = gm1/(2 pi Cc), >= 8 MHz with the filter's pair well inside

Cw_d1 D1 VSSA 3f $ estimated wire load
Cw_o1 O1 VSSA 5f $ estimated wire load
Cw_tail TAIL VSSA 5f $ estimated wire load
Cw_nz NZ VSSA 3f $ estimated wire load
.ends opamp
