* bias: constant-gm (beta multiplier) reference with a start-up that turns itself off
.subckt bias VDDA VSSA IB_OA IB_RB

* ---- core: MN1 (x1) and MN2 (x4) share their gate nb; RS degenerates MN2; MP1/MP2 force equal currents
XMN1 nb nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L = 2 for ro and matching; moderate inversion at 5 uA
XMN2 pb nb ns VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4: gm1 = 1/RS
XRS ns VSSA VSSA sky130_fd_pr__res_high_po w=2 l=90 $ RS ~ 15 k sets 5 uA
XMP1 nb pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: VSG + VGS(MN1) fits 1.71 V at ss, 0 C
XMP2 pb pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode; the unit of every output mirror

* ---- outputs: units of MP2, sourcing into the consumers' diodes
XMPOA IB_OA pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 x 5 uA = 20 uA
XMPRB IB_RB pb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x 5 uA = 10 uA

* ---- start-up: with the core off nb = 0, MS2 pulls st high and MS1 bleeds pb into nb;
* once MN1 conducts, MS3 (gate nb) pulls st to VSSA and MS1 is off (VGS = -V(nb))
XMS1 pb st nb VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick device, off in the wanted state
XMS2 st nb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up; gate on nb so it nearly shuts once the core runs
XMS3 st nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down once nb is up

Cw_nb nb VSSA 5f $ estimated wire load
Cw_pb pb VSSA 10f $ estimated wire load
Cw_ns ns VSSA 2f $ estimated wire load
Cw_st st VSSA 2f $ estimated wire load
.ends bias
