* clkloss: clock-loss clear, CLR_N = RST_N and (a CLK edge within the last ~4 periods); ports VDDA VSSA CLK RST_N CLR_N
.subckt clkloss VDDA VSSA CLK RST_N CLR_N
* --- clock buffer: a small load on CLK; ck resets timer A while CLK is high, ckb timer B while low
XMPc1   ckb   CLK   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 2 fF on CLK
XMNc1   ckb   CLK   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPc2   ck    ckb   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one reset gate and the wire
XMNc2   ck    ckb   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- timer A (CLK stuck low): RA charges CA from VDDA; ck high empties it each period
XRA1    VDDA  ra1   VSSA  sky130_fd_pr__res_high_po w=0.35 l=60 $ 4 units, ~240 kOhm: RA CA ~120 ns, ~0.7 RA CA to the trip at ~VDDA/2 (~4 CLK periods)
XRA2    ra1   ra2   VSSA  sky130_fd_pr__res_high_po w=0.35 l=60 $ narrowest poly, least area for the value
XRA3    ra2   ra3   VSSA  sky130_fd_pr__res_high_po w=0.35 l=60
XRA4    ra3   ta    VSSA  sky130_fd_pr__res_high_po w=0.35 l=60
XCA     ta    VSSA  sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ ~0.5 pF MIM: linear, and its spread is the RC corners' own
XMNra   ta    ck    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ empties CA within a CLK phase; near VSSA against RA's few uA
* --- timer B (CLK stuck high): the same, emptied while CLK is low
XRB1    VDDA  rb1   VSSA  sky130_fd_pr__res_high_po w=0.35 l=60 $ as RA
XRB2    rb1   rb2   VSSA  sky130_fd_pr__res_high_po w=0.35 l=60
XRB3    rb2   rb3   VSSA  sky130_fd_pr__res_high_po w=0.35 l=60
XRB4    rb3   tb    VSSA  sky130_fd_pr__res_high_po w=0.35 l=60
XCB     tb    VSSA  sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ as CA
XMNrb   tb    ckb   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMNra
* --- trip inverters: oka, okb high while the timers are below about VDDA/2
XMPta   oka   ta    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ P/N 2:1: trip near VDDA/2
XMNta   oka   ta    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPtb   okb   tb    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMPta
XMNtb   okb   tb    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- clr = NAND(RST_N, oka, okb), CLR_N = not clr
XMPn1   clr   RST_N VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-ups, one a input
XMPn2   clr   oka   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPn3   clr   okb   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNn1   clr   RST_N xn1   VSSA  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ three in series: 3x the width
XMNn2   xn1   oka   xn2   VSSA  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMNn3   xn2   okb   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XMPo    CLR_N clr   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=4.04 ps=4.04 $ drives drv's clear inverter (~5 fF) and the wire
XMNo    CLR_N clr   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* --- estimated wire loads
Cw_ck   ck    VSSA 2f $ estimated wire load
Cw_ckb  ckb   VSSA 2f $ estimated wire load
Cw_ta   ta    VSSA 2f $ estimated wire load
Cw_tb   tb    VSSA 2f $ estimated wire load
Cw_oka  oka   VSSA 1f $ estimated wire load
Cw_okb  okb   VSSA 1f $ estimated wire load
Cw_clr  clr   VSSA 1f $ estimated wire load
.ends clkloss
