meestep datasheet
=================

meestep is a 12-bit voltage-identification DAC for SKY130 that sets the regulator setpoint of an
accelerator's core rail. This sheet describes the first circuit: every analog block on first-cut
transistors (schematics with junction areas and estimated wire loads), the logic in
SystemVerilog, simulated together in ngspice. Nothing is drawn yet.

Transfer
--------

VOUT = (2/3) VREF (1 + CODE/4096): 0.600 V at 0, 0.900 V at 2048 (= VREF), 1.19985 V at 4095;
146.5 uV a code; a quarter span (1024 codes) is 150 mV.

The logic maps CODE to X = 7 (CODE - 2048) in units of 1/8192 level (F = 1.75 of +-3 levels);
the MASH 1-2 gives Y in -3..3 each 8 MHz frame; the slot mapper puts k = Y + 3 of six 48 MHz slots
high on P and 6 - k on N, P - N symmetric about the frame centre. The drivers swing 0..VR with
VR = (4/3) VREF = 1.2 V, so (VP - VN)avg = (Y/3) VR, and the filter's DC gain G = 3/7 gives
VOUT - VREF = G (VP - VN)avg. Settled states used by the benches (ideal parts, with
R0 = R1 = 7, R3 = 6 units): XP = VP - 0.35 (VP - VREF), A = B = INP = INN = VREF + 0.3 (VP - VREF),
XN = (VN + A)/2.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - block
     - function
   * - VDDA, VSSA
     - analog top
     - 1.71-1.89 V analog supply, ground
   * - VDDD
     - logic
     - logic supply (the benches use the corner's vddd)
   * - VREF
     - analog top
     - 0.9 V reference, the mid-scale output (a MOS gate in refbuf and the MFB's mirror network:
       about 11 uA at mid-code)
   * - CLK
     - logic, drv
     - 48 MHz; PD/ND launch on its rise and are retimed on its fall
   * - RST_N
     - logic, drv
     - asynchronous active-low reset: every logic state cleared, P = N = 0, VOUT = VREF
   * - CODE[11:0]
     - logic
     - the setpoint; synchronised to CLK, a new value taken when two successive samples agree
   * - VOUT
     - analog top
     - 0.6-1.2 V into 10 pF

Block ports
-----------

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - block
     - ports
     - what they carry
   * - bias
     - VDDA VSSA IB_OA IB_RB
     - IB_OA sources 20 uA (nominal) into the op-amp's diode, IB_RB 10 uA into the refbuf's
   * - refbuf
     - VDDA VSSA VREF VR IB
     - VREF a MOS gate; VR = (4/3) VREF out, 0-120 uA of DC load plus the drivers' slot pulses;
       IB the 10 uA from the bias
   * - drv
     - VDDA VSSA VR CLK RST_N PD ND P N
     - VR the drivers' supply (the output PMOS sit in an n-well at VR); PD, ND captured on CLK
       fall; RST_N low clears both flip-flops (P = N = 0); P = VR when the captured PD is 1,
       else 0, N likewise
   * - rcpole
     - P N XP XN FAST1 FAST0 VDDA VSSA
     - P, N from drv; XP, XN into the MFB; FAST1, FAST0 at logic levels (x2.5, x2, x1.5, x1 for
       FAST = 3, 2, 1, 0)
   * - mfb
     - XP XN VREF VOUT FAST1 FAST0 VDDA VSSA IB
     - inverting side XN -R1- A, A -C1- VSSA, A -R2- INN, INN -C2- VOUT, A -R3- VOUT; mirror side
       XP -R1- B, B -C1- VSSA, B -R2- INP, INP -C2- VREF, B -R3- VREF; IB into the op-amp
   * - opamp
     - VDDA VSSA INP INN OUT IB F1 F0
     - inputs at 0.70-0.92 V common mode over the codes (0.63 and 0.99 V in the static states);
       OUT into the network and 10 pF; IB 20 uA into its diode; F1, F0 the decoded fast-settle
       bits (VDDA levels) that add bias in the fast stages
   * - meestep
     - VDDA VSSA VREF CLK RST_N PD ND FAST1 FAST0 VOUT
     - the analog top; VOUT = VREF + (3/7) (VP - VN)avg

Blocks
------

.. list-table::
   :header-rows: 1

   * - block
     - file
     - what it is, and its first-cut figures (development decks in benches/blocks/, tt unless
       noted; schematic)
   * - bias
     - cells/bias.sp
     - beta multiplier, res_high_po, start-up that turns off; 38.5 uA; IB_OA 19.1 uA
       (14.7 slow, 28.0 fast), IB_RB 9.6 uA
   * - refbuf
     - cells/refbuf.sp
     - NMOS-pair error amplifier, PMOS pass, 80 uA sink, divider of four 10 kOhm units, 1.07 nF
       MOS decoupling; 160 uA; loop 8.1 MHz at 0 uA, 11.1 MHz at 120 uA
   * - drv
     - cells/drv.sp
     - clock buffer, two static master-slave flip-flops (CLK fall, clear), inverters on VR;
       Ron 44/43 ohm up/down (57/46 slow, 34/45 fast); P/N skew sigma 2.0/2.7 ps
   * - rcpole
     - cells/rcpole.sp
     - R0 = 7 units of 1.2 kOhm (8.4 kOhm), C0 = 410.9 pF a side; fast copies R0 and 2 R0
       through low-Vt gates
   * - mfb
     - cells/mfb.sp
     - balanced MFB: R1 = 7, R2 = 3, R3 = 6 units, C1 = 505.4 pF, C2 = 69.1 pF; real pole
       100.4 kHz, pair 160.3 kHz, Q 1.00 (tools/filter_design.py, ideal op-amp)
   * - opamp
     - cells/opamp.sp
     - two-stage Miller, low-Vt NMOS pair 4140 um2 a side; 454 uA; GBW 12.8 MHz; A0 75.8 dB
       into 10 pF (68.3 dB with the network's DC load); offset sigma 0.14 mV (40 samples);
       en 4.8 nV/rtHz, flicker corner 1.5 kHz

Fast-settle
-----------

A change of the accepted code by more than 32 codes raises FAST to 3 for 16 frames, then 2 for
6 and 1 for 6 (3.5 us in all); a new step restarts it. Each bit switches copies of every filter
resistor in parallel: bit 1 a copy of R, bit 0 a copy of 2 R, so the bandwidth is x2.5, x2, x1.5
and x1 for FAST = 3, 2, 1, 0 and the DC gain is a ratio of unit counts in every stage (with the
op-amp as built, VOUT at +-0.35 V differential input differed by at most 0.15 mV across the
stages; development run, tt).

Latency: CODE passes two synchroniser flip-flops and the two-sample agreement, waits for the
frame start, and the MASH delays X by two frames; the output starts to move about 0.5-0.75 us
after a code change (step bench, tt).

Performance
-----------

The sign-off figures are in the README's table, from the runs that it names. Curves (schematic,
tt; doc/plots.py draws them from a run's tables): the step from the whole sign-off run of commit
bcfbc97, the held codes and the loop gain from the CI run of commit 110b5d1:

.. image:: step_tt.png
.. image:: levels_tt.png
.. image:: loop_tt.png

What is not built yet (the real-number model and its rows, the logic bench, the flow, the drawn
core, the crossings) is listed in signoff/pending.
