* drv: clock buffer, two retiming flip-flops (capture on CLK fall, clear from RST_N), inverter pair on VR
.subckt drv VDDA VSSA VR CLK RST_N PD ND P N
* --- shared clock buffer and clear
XMPclk1    ckb   CLK   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CLK in, same route to both sides
XMNclk1    ckb   CLK   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPclk2    ck    ckb   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNclk2    ck    ckb   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPrst     clr   RST_N VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clr = not RST_N, active high
XMNrst     clr   RST_N VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* --- P side: master latch, transparent while CLK is high; the kit's hd flip-flop sizes
XMPi1p    xpip  PD    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input clocked inverter: isolates PD/ND
XMPi2p    map   ckb   xpip  VDDA  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNi2p    map   ck    xnip  VSSA  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNi1p    xnip  PD    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ from the logic
XMPm1p    xpmp  map   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NOR(ma, clr): clear forces mb = 0
XMPm2p    mbp   clr   xpmp  VDDA  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair twice the width
XMNm1p    mbp   map   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNm2p    mbp   clr   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPk1p    xpkp  mbp   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper (clocked), on while CLK is low
XMPk2p    map   ck    xpkp  VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNk2p    map   ckb   xnkp  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNk1p    xnkp  mbp   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- P side: slave latch, transparent while CLK is low (captures on CLK fall); 3-4x wider in
* the CLK-to-output path so that the P and N edges match
XMPs1p    xpsp  mbp   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clocked inverter mb -> sa: in the CLK-to-P path, sized for mismatch
XMPs2p    sap   ck    xpsp  VDDA  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNs2p    sap   ckb   xnsp  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNs1p    xnsp  mbp   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPq1p    xpqp  sap   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR(sa, clr) = Q: clear forces Q = 0; in the path, sized for mismatch
XMPq2p    qp    clr   xpqp  VDDA  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNq1p    qp    sap   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNq2p    qp    clr   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPl1p    xplp  qp    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper (clocked), on while CLK is high
XMPl2p    sap   ckb   xplp  VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNl2p    sap   ck    xnlp  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNl1p    xnlp  qp    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- N side: master latch, transparent while CLK is high; the kit's hd flip-flop sizes
XMPi1n    xpin  ND    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input clocked inverter: isolates PD/ND
XMPi2n    man   ckb   xpin  VDDA  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNi2n    man   ck    xnin  VSSA  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNi1n    xnin  ND    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ from the logic
XMPm1n    xpmn  man   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NOR(ma, clr): clear forces mb = 0
XMPm2n    mbn   clr   xpmn  VDDA  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair twice the width
XMNm1n    mbn   man   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNm2n    mbn   clr   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPk1n    xpkn  mbn   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper (clocked), on while CLK is low
XMPk2n    man   ck    xpkn  VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNk2n    man   ckb   xnkn  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNk1n    xnkn  mbn   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- N side: slave latch, transparent while CLK is low (captures on CLK fall); 3-4x wider in
* the CLK-to-output path so that the P and N edges match
XMPs1n    xpsn  mbn   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clocked inverter mb -> sa: in the CLK-to-P path, sized for mismatch
XMPs2n    san   ck    xpsn  VDDA  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNs2n    san   ckb   xnsn  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNs1n    xnsn  mbn   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPq1n    xpqn  san   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR(sa, clr) = Q: clear forces Q = 0; in the path, sized for mismatch
XMPq2n    qn    clr   xpqn  VDDA  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNq1n    qn    san   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNq2n    qn    clr   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPl1n    xpln  qn    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper (clocked), on while CLK is high
XMPl2n    san   ckb   xpln  VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNl2n    san   ck    xnln  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNl1n    xnln  qn    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- P side: pre-driver (fan-out 2-4 a stage) and the output inverter on VR
XMPap     qap   qp    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x2
XMNap     qap   qp    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPbp     qbp   qap   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ x6
XMNbp     qbp   qap   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPcp     qcp   qbp   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ x14: drives the output gates, about 0.35 pF
XMNcp     qcp   qbp   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XMPop     P     qcp   VR    VR    sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ Ron up <= 1% of R0 at every corner though its drive is only VR - |Vtp|; own n-well at VR
XMNop     P     qcp   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 $ Ron down <= 1% of R0, near the up side's so P and N edges match
* --- N side: pre-driver (fan-out 2-4 a stage) and the output inverter on VR
XMPan     qan   qn    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x2
XMNan     qan   qn    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPbn     qbn   qan   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ x6
XMNbn     qbn   qan   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPcn     qcn   qbn   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ x14: drives the output gates, about 0.35 pF
XMNcn     qcn   qbn   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XMPon     N     qcn   VR    VR    sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ Ron up <= 1% of R0 at every corner though its drive is only VR - |Vtp|; own n-well at VR
XMNon     N     qcn   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 $ Ron down <= 1% of R0, near the up side's so P and N edges match
.ends drv
