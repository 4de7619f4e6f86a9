* meestep: the analog top of the 12-bit voltage-identification DAC.
*
* Ports: VDDA VSSA  analog supply (1.71-1.89 V) and ground
*        VREF       bench reference, 0.9 V = the mid-scale output
*        CLK RST_N  48 MHz clock and active-low reset (logic levels)
*        PD ND      the PWM slots from the logic (launched on CLK rise, retimed here on CLK fall)
*        FAST1 FAST0  fast-settle stage from the logic
*        VOUT       0.6-1.2 V into 10 pF: VOUT = VREF + (3/7)(VP - VN)avg
*
* Blocks: bias (constant-gm reference) -> refbuf (VR = 4/3 VREF, the drivers' supply) and the
* op-amp; drv (clock buffer, retiming flip-flops, the inverter pair on VR) -> rcpole (R0, C0 and
* its fast-settle branches) -> mfb (balanced multiple-feedback low-pass around the op-amp).
* The wire loads are estimates until the core is drawn.
*
.subckt meestep VDDA VSSA VREF CLK RST_N PD ND FAST1 FAST0 VOUT
Xbias VDDA VSSA ib_oa ib_rb bias
Xrb VDDA VSSA VREF VR ib_rb refbuf
Xcl VDDA VSSA CLK RST_N CLR_N clkloss
Xdrv VDDA VSSA VR CLK CLR_N PD ND P N drv
Xrc P N XP XN FAST1 FAST0 VDDA VSSA rcpole
Xmfb XP XN VREF VOUT FAST1 FAST0 VDDA VSSA ib_oa mfb

* estimated wire loads of the nets between blocks
Cw_vr VR VSSA 100f $ estimated wire load, refbuf to both inverters
Cw_ib_oa ib_oa VSSA 30f $ estimated wire load, bias to the op-amp
Cw_ib_rb ib_rb VSSA 30f $ estimated wire load, bias to the refbuf
Cw_vref VREF VSSA 50f $ estimated wire load, pin to refbuf and mirror network
Cw_clk CLK VSSA 20f $ estimated wire load, pin to the clock buffer
Cw_clr CLR_N VSSA 10f $ estimated wire load, clkloss to drv's clear
Cw_pd PD VSSA 20f $ estimated wire load, logic to the retiming flip-flop
Cw_nd ND VSSA 20f $ estimated wire load
Cw_f1 FAST1 VSSA 40f $ estimated wire load, logic to rcpole and mfb
Cw_f0 FAST0 VSSA 40f $ estimated wire load
.ends meestep
