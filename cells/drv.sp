* drv: meestep's PWM driver: a shared clock buffer, two static master-slave D flip-flops that
* retime PD and ND on the CLK falling edge, and two CMOS inverters on VR that drive P and N.
* Ports: VDDA VSSA   analog supply (1.71-1.89 V) and ground
*        VR         driver supply, 1.2 V from the refbuf (the output PMOS sit in an n-well at VR)
*        CLK        48 MHz clock at logic level; PD and ND are launched on its rise by the logic
*        RST_N      asynchronous clear, active low: P = N = 0 while low
*        PD ND      slot bits from the logic, captured on CLK fall (10.4 ns after launch)
*        P N        P = VR when the captured PD = 1, else 0; N likewise from ND
* Budget: Ron up and down <= 1% of R0 = 84 ohm at every corner (the PMOS gate swings 0..VDDA
* against a source at VR, so its overdrive is only VR - |Vtp|); P/N edge skew sigma <= 10 ps;
* P and N matched: same devices, same clock route, same loads.
* Load on each of P, N: 8.4 kohm (3.36 kohm in fast-settle) to the 412.6 pF pole.
* Measured (benches/blocks/drv_char.sp, drv_skew_mc.sp; tt / slow / fast corners):
*   Ron up 44 / 57 / 34 ohm, down 43 / 46 / 45 ohm (pole at 0.3 / 0.9 V through 8.4 kohm)
*   CLK fall to P, N at VR/2: rise 375 / 475 / 310 ps, fall 416 / 522 / 352 ps; edges ~30-45 ps
*   P/N skew sigma (40 mismatch samples, seeds 0-39): rise 2.0, fall 2.7 ps at tt; 2.8, 3.9 ps
*   at slow (ss, 1.71 V, 0 C)
* Flip-flop: clocked-inverter input (isolates PD/ND from the latch), NOR2 with clr in both
* latches (clear gives Q = 0 without fighting either keeper), clocked-inverter keepers. The
* master and the keepers are at the kit's hd flip-flop sizes; the slave's clocked inverter and
* NOR, which with the pre-driver set the CLK-to-output delay, are 3-4x wider so that P and N
* match (at hd sizes the skew sigma was 9.6 / 12.4 ps at slow). Series-stack nodes (x*) are
* shared diffusion with no wire.
.subckt drv VDDA VSSA VR CLK RST_N PD ND P N
* --- shared clock buffer and clear
XMPclk1    ckb   CLK   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CLK in, same route to both sides
XMNclk1    ckb   CLK   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPclk2    ck    ckb   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNclk2    ck    ckb   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPrst     clr   RST_N VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clr = not RST_N, active high
XMNrst     clr   RST_N VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* --- P side: master latch, transparent while CLK is high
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
* --- P side: slave latch, transparent while CLK is low (captures on CLK fall)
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
* --- N side: master latch, transparent while CLK is high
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
* --- N side: slave latch, transparent while CLK is low (captures on CLK fall)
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
XMPop     P     qcp   VR    VR    sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ Ron up 44/57/34 ohm tt/slow/fast: VR - |Vtp| drive; own n-well at VR
XMNop     P     qcp   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 $ Ron down 43/46/45 ohm tt/slow/fast
* --- N side: pre-driver (fan-out 2-4 a stage) and the output inverter on VR
XMPan     qan   qn    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x2
XMNan     qan   qn    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPbn     qbn   qan   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ x6
XMNbn     qbn   qan   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPcn     qcn   qbn   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ x14: drives the output gates, about 0.35 pF
XMNcn     qcn   qbn   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XMPon     N     qcn   VR    VR    sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ Ron up 44/57/34 ohm tt/slow/fast: VR - |Vtp| drive; own n-well at VR
XMNon     N     qcn   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 $ Ron down 43/46/45 ohm tt/slow/fast
.ends drv
