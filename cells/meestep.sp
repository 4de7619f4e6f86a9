* meestep: the analog top: bias, refbuf, drv, rcpole, and mfb around the op-amp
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
