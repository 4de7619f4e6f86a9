* refbuf: reference buffer, VR = (4/3) VREF, the drivers' supply, with its MOS decoupling
.subckt refbuf VDDA VSSA VREF VR IB

* ---- bias: IB diode and its mirrors, unit nfet w=4 l=2 at 10 uA
XMNB IB IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 10 uA from the bias
XMNT tail IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail 50 uA: gm of the pair against the gp pole
XMNS VR IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink 80 uA: pass stays on (gm) at zero load

* ---- error amplifier: VREF on the output side, FB on the mirror's diode side (negative loop)
XMN1 d1 FB tail VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ lvt, wide: tail keeps 0.25 V at ss, 0 C
XMN2 gp VREF tail VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ offset sigma ~2 mV (x4/3 at VR)
XMP1 d1 d1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt mirror: saturated below the pass VSG at ff, 100 C
XMP2 gp d1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ l = 2 sets the gain (~45) at gp

* ---- pass device: regular Vt, shortest L for the highest gm/Cgs at the gp pole
XMPP VR gp VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 240 uA with gp at 0.59 V, ss, 1.71 V, 0 C

* ---- divider: four matched res_high_po units (to be interdigitated), FB = 3/4 VR; 4 x 10 k, 30 uA
XRD1 VR FB VSSA sky130_fd_pr__res_high_po w=2 l=60
XRD2 FB r2 VSSA sky130_fd_pr__res_high_po w=2 l=60
XRD3 r2 r3 VSSA sky130_fd_pr__res_high_po w=2 l=60
XRD4 r3 VSSA VSSA sky130_fd_pr__res_high_po w=2 l=60

* ---- decoupling: 1400 units w=20 l=5 nf=2 (0.77 pF each): 1.07 nF at every corner, 0.14 mm2
XMCD VSSA VR VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=5 nf=2 m=1400 mult=1400 ad=2.9 as=5.8 pd=20.58 ps=41.16

Cw_d1 d1 VSSA 2f $ estimated wire load
Cw_gp gp VSSA 5f $ estimated wire load
Cw_tail tail VSSA 2f $ estimated wire load
Cw_fb FB VSSA 5f $ estimated wire load
Cw_r2 r2 VSSA 2f $ estimated wire load
Cw_r3 r3 VSSA 2f $ estimated wire load
.ends refbuf
