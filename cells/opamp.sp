* opamp: two-stage Miller op-amp of the MFB low-pass (NMOS pair, PMOS mirror, PMOS common source)
* Ports: VDDA VSSA INP INN OUT IB
*   INP INN  inputs, common mode 0.70-0.92 V over the codes (0.63 and 0.99 V in the static states)
*   OUT      to the MFB network and 10 pF; 0.35-1.45 V unclipped at typical
*   IB       20 uA sourced by the bias into the diode XMB (pin at 0.67 V at tt)
* Stage 1: low-Vt NMOS pair XM1/XM2 (4140 um2 a side, weak inversion) into the lvt PMOS mirror
* XM3/XM4 (1260 um2, strong inversion); stage 2: lvt PMOS XM6 at the mirror's current density
* (no systematic offset) against the NMOS sink XM7. Miller XCC 27 pF with the nulling resistor
* XRZ 1.66 k (LHP zero near the output pole, for the MFB's load of 10 pF plus C2 into R2).
* Budget (tt, IB 19.1 uA as the bias gives it; benches/blocks/opamp_*.sp): 454 uA from VDDA with
* IB (475 with IB = 20 uA; <= 500); A0 75.8 dB into 10 pF (68.3 dB with the network's DC path,
* 24 k to a driver); GBW 12.8 MHz (>= 8); PM in the MFB with 10 pF 77 deg at x1 and more in the
* faster stages; >= 69 deg over stages, slow and fast, and the static driver states (>= 50, target
* 60); offset sigma 0.14 mV from 40 mismatch samples (<= 0.35); en 4.8 nV/rtHz at 100 kHz
* (<= 5), flicker corner 1.5 kHz (<= 2 k); the tail keeps 0.17 V at 0.63 V common mode (tt) and
* 0.20 V at 0.70 V (ss, 1.71 V, 0 C).
.subckt opamp VDDA VSSA INP INN OUT IB

* ---- bias: IB diode and its mirrors, unit finger w=5 l=2 at 5 uA
XMB IB IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ diode, 4 units = IB
XM5 TAIL IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=220 l=2 nf=44 ad=31.9 as=33.35 pd=232.76 ps=243.34 $ tail 44 units = 11 IB = 220 uA: the pair's gm sets en <= 5 nV
XM7 OUT IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=240 l=2 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5 $ sink 48 units = 240 uA: sinks the network's 85 uA (x2.5, 0.39 V out) with room

* ---- input pair: lvt, weak inversion (gm/Id 23); INP on the output side, INN on the diode side
XM1 D1 INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=690 l=3 nf=23 ad=104.4 as=104.4 pd=726.96 ps=726.96 m=2 mult=2 $ 4140 um2: flicker corner, offset 0.12 mV sigma
XM2 O1 INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=690 l=3 nf=23 ad=104.4 as=104.4 pd=726.96 ps=726.96 m=2 mult=2 $ gm 2.3 mS; VGS 0.49 V leaves the tail 0.17 V at 0.63 V in

* ---- mirror: lvt (a regular pfet needs VSG ~ 1.1 V and would push the pair into triode at ss)
XM3 D1 D1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=210 l=6 nf=15 ad=32.48 as=32.48 pd=228.64 ps=228.64 $ l = 6, 1260 um2: its flicker and offset (x gm3/gm1 = 0.26) stay below the pair's
XM4 O1 D1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=210 l=6 nf=15 ad=32.48 as=32.48 pd=228.64 ps=228.64 $ VSG 0.82 V at tt; D1 0.82 V at ss, 1.71 V, 0 C

* ---- second stage: the mirror's VSG at 240 uA (zero systematic offset), l = 1.5 for gain
XM6 OUT O1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=98 l=1.5 nf=4 ad=14.21 as=21.315 pd=99.16 ps=148.74 $ gm 1.35 mS; sources up to ~400 uA

* ---- compensation: bottom plate of XCC on OUT (the low-impedance side)
XRZ O1 NZ VSSA sky130_fd_pr__res_high_po w=2 l=9 $ 1.66 k > 1/gm6 = 0.74 k: LHP zero, PM >= 72 deg at ss/ff with res high/low
XCC NZ OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15 mf=15 $ 27.3 pF: GBW = gm1/(2 pi Cc)

Cw_d1 D1 VSSA 3f $ estimated wire load
Cw_o1 O1 VSSA 5f $ estimated wire load
Cw_tail TAIL VSSA 5f $ estimated wire load
Cw_nz NZ VSSA 3f $ estimated wire load
.ends opamp
