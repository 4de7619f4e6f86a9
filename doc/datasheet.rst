meestep datasheet
=================

meestep is a 12-bit voltage-identification DAC for SKY130 that sets the regulator setpoint of an
accelerator's core rail. This sheet describes the circuit as signed off: every analog block on
transistors (schematics with junction areas and estimated wire loads), the core (drv and rcpole)
drawn in Magic and simulated from its extraction, the logic in SystemVerilog, all simulated
together in ngspice; a real-number model of the whole (model/, Icarus) whose parameters come from
block simulations at each corner; the logic through the kit's stock OpenROAD flow. Each figure
names its run and its view: extracted layout (drv and rcpole; the other blocks are schematics in
the same runs), schematic, the model, or the ideal-part network (tools/network.py, driven by the
logic's own sequence).

Figures
-------

Every row of the specification, worst over tt (1.8 V, 27 C), slow (ss, 1.71 V, 0 C, R and C high)
and fast (ff, 1.89 V, 100 C, R and C low), from the CI run of commit 4007c06 (`.ci/run` on a clean
clone; every figure as in the CI run of commit 8510c7d). "Transistors" means the whole circuit
with the logic acting through d_cosim, drv and rcpole from their extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 26 12 14 20 14 14

   * - row
     - limit
     - worst
     - where (others)
     - view
     - status
   * - function: worst \|mean VOUT - ideal\| over the held codes
     - <= 5 mV
     - 1.41 mV
     - slow, code 4095 (tt 0.97, fast 0.74)
     - transistors
     - met
   * - settle_tt, settle: 150 mV step to within 5 mV
     - <= 4 us
     - 4.82 us for the steps 1536 <-> 2560
     - tt (slow 3.27, fast 4.31); other quarter-span steps take longer, and the row is missed at
       every corner, slow included
     - transistors
     - missed (F8)
   * - ripple: worst 2 us peak-to-peak
     - <= 3 mV
     - 2.09 mV
     - fast, code 1214 (tt 1.01, slow 0.51)
     - transistors
     - met
   * - power: analog power from VDDA
     - <= 2.5 mW
     - 1.40 mW
     - tt, code 4095
     - transistors
     - met
   * - pm_opamp, pm_refbuf: phase margins
     - >= 50 deg
     - 68.9, 60.0 deg
     - fast, tt
     - schematic
     - met
   * - startup: bias after each ramp
     - >= 0.9
     - 1.00
     - every corner
     - schematic
     - met
   * - midcode: mean of the static states, mean +- 3 sigma of 30 samples
     - +- 4 mV
     - -0.83 .. +0.56 mV
     - tt
     - transistors
     - met
   * - noise: in-band, 1 Hz - 125 kHz, mid-code
     - <= 20 uV
     - 17.9 uV
     - slow (tt 16.6, fast 16.7)
     - .noise estimate and the model
     - met
   * - thd: 10 kHz at -6 dBFS
     - <= -72 dB
     - -72.2 dB
     - fast (tt -73.1, slow -73.8)
     - model
     - met
   * - model_agree: settle time, model against transistors
     - <= 10 %
     - 50.6 %
     - tt (slow 0.5, fast 0.3)
     - model, transistors
     - missed (F18)
   * - inl (stretch): at 12 bits
     - <= 1 LSB
     - 1.96 LSB
     - fast, code 4093 (tt 1.69, slow 1.60)
     - model
     - missed; gates nothing
   * - logic_bench: failures of the bench around the model
     - 0
     - 0
     - (no corner)
     - RTL and model
     - met
   * - logic_reset: unknown outputs after reset
     - 0
     - 0
     - (no corner)
     - RTL and model
     - met
   * - flow_setup, flow_hold: slack, 5 % derate
     - >= 0 ns
     - 6.80, 0.122 ns
     - slow, fast Liberty
     - routed netlist
     - met
   * - flow_route: routing and antenna violations
     - 0
     - 0
     - 
     - routed layout
     - met
   * - core.error_mv (meestep_core): the drawn core's level error
     - <= 5 mV
     - 1.46 mV
     - fast
     - extracted
     - met

The project's own rows (clock loss, at every corner) are in the section Clock loss; what is not
met is listed, with its reason, in signoff/pending.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
     - notes
   * - VDDA (analog), VDDD (logic)
     - 1.71-1.89 V
     - the corners take VDDD = VDDA
   * - temperature
     - 0-100 C
     - 
   * - VREF
     - 0.9 V
     - through the bench's 50 ohm; it carries the mirror side's current (about 11 uA at mid-code), which the figures include
   * - CLK
     - 48 MHz
     - 100 ps edges in the benches; no edge for about four periods clears the drivers
   * - VOUT load
     - 10 pF
     - 
   * - code
     - 0-4095
     - VOUT 0.600-1.19985 V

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
     - 48 MHz; PD/ND launch on its rise and are retimed on its fall; no edge for about four
       periods clears the drivers (VOUT goes to VREF), and a power-up with no clock ends cleared
   * - RST_N
     - logic, drv
     - asynchronous active-low reset: every logic state cleared, P = N = 0, VOUT = VREF
   * - CODE[11:0]
     - logic
     - the setpoint; synchronised to CLK, a new value taken when two successive samples agree
   * - VOUT
     - analog top
     - 0.6-1.2 V into 10 pF

Timing
------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - from
   * - CLK
     - 48 MHz (20.83 ns); an 8 MHz frame is six slots
     - specification
   * - CODE to the modulator
     - two synchroniser flops, taken when two successive samples agree, at the next frame start
     - rtl/meestep_codesync.sv
   * - CODE change to VOUT moving
     - 0.5-0.75 us
     - step bench, tt
   * - 150 mV step to within 5 mV
     - 4.82 / 3.27 / 4.31 us (tt / slow / fast)
     - step bench (steps 1536 <-> 2560; missed at every corner)
   * - fast-settle window after a step of more than 32 codes
     - FAST = 3, 2, 1 for 16, 1, 20 frames (4.6 us)
     - rtl/meestep_fastctl.sv
   * - PD, ND launch to capture
     - launched on CLK rise, retimed by drv on CLK fall: 10.4 ns for the logic's output path
     - flow/constraint.sdc
   * - CLK fall to P, N at VR/2
     - 671 / 746 ps rise / fall at tt (876 / 959 slow, 545 / 620 fast)
     - model bench, blocks (extracted drv)
   * - last CLK edge to the clock-loss clear
     - 89.0 / 111.1 / 73.3 ns
     - clockloss bench
   * - RST_N
     - asynchronous; every register cleared at once, P = N = 0; released through two flops
     - rtl/meestep_logic.sv, logic bench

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
     - VDDA VSSA INP INN OUT IB
     - inputs at 0.70-0.92 V common mode over the codes (0.63 and 0.99 V in the static states);
       OUT into the network and 10 pF; IB 20 uA into its diode (its bias is the same in every
       fast-settle stage: the boost of attempt 3 in doc/failures.rst F8 was taken out)
   * - meestep
     - VDDA VSSA VREF CLK RST_N PD ND FAST1 FAST0 VOUT
     - the analog top; VOUT = VREF + (3/7) (VP - VN)avg
   * - clkloss
     - VDDA VSSA CLK RST_N CLR_N
     - CLR_N low (drv cleared) while RST_N is low or CLK has had no edge for about four periods

Blocks
------

.. list-table::
   :header-rows: 1

   * - block
     - file
     - what it is, and its figures (make blocks at commit f9952bb: the decks of benches/blocks/,
       schematic, tt; the refbuf's loop from the loop bench)
   * - bias
     - cells/bias.sp
     - beta multiplier, res_high_po, start-up that turns off; 38.5 uA from VDDA; IB_OA 19.0 uA
       and IB_RB 9.5 uA with the pin at 0.9 V (98.8% of their value at 0.6 V)
   * - refbuf
     - cells/refbuf.sp
     - NMOS-pair error amplifier, PMOS pass, 80 uA sink, divider of four 10 kOhm units, 1.07 nF
       MOS decoupling; 160 uA; loop 7.9 MHz at 0 uA, 11.0 MHz at 120 uA (loop bench, tt,
       ugf_refbuf_mhz)
   * - drv
     - cells/drv.sp
     - clock buffer, two static master-slave flip-flops (CLK fall, clear), inverters on VR;
       Ron 43.9/42.9 ohm up/down; P/N skew sigma 1.9/2.3 ps rise/fall (40 mismatch samples);
       drawn (see the drawn core below)
   * - rcpole
     - cells/rcpole.sp
     - R0 = 7 units of 1.2 kOhm (8.4 kOhm), C0 = 410.9 pF a side as drawn (430.9 pF extracted);
       fast copies R0 and 2 R0 through low-Vt gates; drawn
   * - mfb
     - cells/mfb.sp
     - balanced MFB: R1 = 7, R2 = 3, R3 = 6 units, C1 = 505.4 pF, C2 = 69.1 pF; real pole
       100.4 kHz, pair 160.3 kHz, Q 1.00 (tools/filter_design.py, ideal op-amp)
   * - opamp
     - cells/opamp.sp
     - two-stage Miller, low-Vt NMOS pair 4140 um2 a side; 454 uA; GBW 12.8 MHz; A0 75.8 dB
       into 10 pF (68.3 dB with the network's DC load: under the plan's 70 dB, pending);
       offset sigma 0.135 mV (40 samples); en 4.8 nV/rtHz, flicker corner 1.46 kHz
   * - clkloss
     - cells/clkloss.sp
     - two RC timers (240 kOhm of res_high_po, 0.5 pF MIM), one emptied by each CLK phase, and a
       NAND with RST_N into drv's clear: from the last CLK edge to P = N = 0 in 89.0 / 111.1 /
       73.3 ns at tt / slow / fast (clockloss bench, CI runs of commits fddbe16 and c5d2e0f,
       drv and rcpole extracted); no clear with CLK at 48 MHz (CLR_N at least 0.989 of VDDA)

Fast-settle
-----------

A change of the accepted code by more than 32 codes raises FAST to 3 for 16 frames, then 2 for
1 and 1 for 20 (4.6 us in all); a new step restarts it. Each bit switches copies of every filter
resistor in parallel: bit 1 a copy of R, bit 0 a copy of 2 R, so the bandwidth is x2.5, x2, x1.5
and x1 for FAST = 3, 2, 1, 0 and the DC gain is a ratio of unit counts in every stage. Each stage
change kicks VOUT for about 50 ns as a switched branch's current into VOUT stops (4.5 mV at the
exit, static bench, slow corner, development run); slower switch edges were tried and made the
step worse (doc/failures.rst, F8).

The schedule (16, 1, 20) is the least worst of the ideal network's sweep (make settle-sweep):
worst 4.84 us over eight moments of the steps 1536 <-> 2560, RC x0.747 to x1.33 and N3 +- 4,
against 8.41 us for the first circuit's (16, 6, 6). The 150 mV step does not meet 4 us at every
moment: the shaped noise that the fast stages pass is frozen at each stage change and rings out
through the Q = 1 pair (doc/failures.rst, F8). The settle row stays in signoff/pending.

Latency: CODE passes two synchroniser flip-flops and the two-sample agreement, waits for the
frame start, and the MASH delays X by two frames; the output starts to move about 0.5-0.75 us
after a code change (step bench, tt).

Ripple: the worst 2 us window
-----------------------------

Every code held 300 us on the ideal-part network at five RC scales (make sweep; the table
doc/ripple_sweep.txt, generated from commit 48b18eb; one-pole op-amp of 12.8 MHz, 68 dB). No code
exceeds the 3 mV row:

.. list-table::
   :header-rows: 1

   * - RC scale
     - worst window
     - median
     - worst codes
   * - x0.747 (crossing)
     - 2.52 mV
     - 1.41 mV
     - 2882, 1214
   * - x0.789 (fast)
     - 2.14 mV
     - 1.20 mV
     - 2882, 1214
   * - x1 (tt)
     - 1.05 mV
     - 0.60 mV
     - 2882, 1214
   * - x1.257 (slow)
     - 0.54 mV
     - 0.30 mV
     - 1713, 2383
   * - x1.33 (crossing)
     - 0.45 mV
     - 0.26 mV
     - 1713, 2383

The same 20 worst codes of each corner on the real-number model (make model-sweep, doc/model_ripple.txt,
the model bench's parameters of development runs at tt, slow and fast with the model of commit
381da33): 1.01 / 0.51 / 2.09 mV at worst (tt / slow / fast), 2-6 % under the network's, and the
same as the transistors' levels bench at each corner's worst code.

The levels bench holds 0, 2048, 4095 and each corner's three worst codes of that table on
transistors, each run started from the logic state and the network's node voltages a few us
before the code's worst window, so the 2 us it measures hold the burst.

Crossings
---------

make crossings (tools/crossings.py, table doc/crossings.txt) runs each block's shortest bench at
six crossings of the specification's ranges, outside CI, with drv and rcpole extracted: ss at 0 C
and 1.71 V; ff at 100 C and 1.71 V; ss with R and C low; ff with R and C high; and the RC extremes
x1.33 (R and C high, 100 C) and x0.747 (R and C low, 0 C). In the runs of commits 84689a4 to
e768f85 (these differ only in docs and tools/midcode_corners.py) every row is met at every crossing
except settle: function 1.43 mV worst (ss_rc_low), ripple 2.08 mV (codes 0 and 4095 only, RC
x0.747), power 1.60 mW, pm_opamp 69.5 deg, pm_refbuf 59.9 deg, start-up 1.00, the clock-loss clear
65-125 ns; settle, for the steps 1536 <-> 2560, 4.83 us at ss_cold, 4.25 us at ss_rc_low and
4.26 us at x0.747 (under 4 us at the other three, 2.54-3.50 us); with N3 = 12 and 20 frames it
is 5.50 and 4.52 us at x1.33 and 3.14 and 2.83 us at x0.747.

Mismatch
--------

The midcode row (untrimmed mid-code error: the mean of the two static driver states, mean +- 3
sigma of 30 fixed-seed samples, limit +-4 mV), drv and rcpole extracted:

.. list-table::
   :header-rows: 1

   * - corner
     - mean
     - sigma
     - mean +- 3 sigma
     - run
   * - tt
     - -0.13 mV
     - 0.23 mV
     - -0.83 .. +0.56 mV
     - CI runs of commits fddbe16 and c5d2e0f
   * - slow
     - -0.21 mV
     - 0.24 mV
     - -0.94 .. +0.52 mV
     - make midcode-corners (doc/midcode_corners.txt, commits 21dec83 and 543c8c6)
   * - fast
     - -0.08 mV
     - 0.22 mV
     - -0.74 .. +0.58 mV
     - make midcode-corners

Every sample gave a figure. Each state starts from its own operating point (the flip-flops set,
CLK running), so a sample takes about a minute.

Clock loss
----------

cells/clkloss.sp sits between RST_N and drv's clear: two timers, one emptied while CLK is high and
one while it is low, each tripping after about four periods. A clock stopped high or low clears
both retiming flip-flops (P = N = 0, VOUT goes to VREF, the drivers draw no static current); a
power-up without a clock ends cleared. Its bench (clockloss) and the project's rows are in
signoff/meestep.toml: code 4095 from its settled state, the clock stopped low after the first fall
at least 1.5 us on that captures slot 1 of a k = 4 frame (P high, N low: the state that would take
VOUT towards 1.414 V). In the CI runs of commits fddbe16 and c5d2e0f (drv and rcpole extracted;
the same figures in both), at tt / slow / fast: P and N both low 89.0 / 111.1 / 73.3 ns after the
last edge (row: 167 ns, eight periods); VOUT rose 0.10 / 0.12 / 0.09 mV before the clear and went
no lower than 0.895 V on its way to VREF; a power-up without a clock ended with P and N at most
1.9 mV and CLR_N cleared. The drivers' current from VR after the clear, measured through a 0 V
source at drv's VR port in a probe copy of the top (row clockloss_idrv, <= 1 uA): -2.0e-5 /
-2.3e-5 / +3.5e-4 uA, leakage (61.1 / 57.7 / 65.2 uA while the clock runs; CI run of commit
8510c7d).

At that power-up (VDDA ramped in 0.1 us with VREF already present) VOUT rises to 1.65-1.73 V for
about 3 us before it settles to VREF (0.81 V at 8 us, 0.87 V at 9.5 us), though P and N are held
low from 0.2 us (the clockloss bench's waveforms, slow, development run of the circuit of commit
fddbe16). The likely cause, not yet shown by a run of its own: the filter's capacitors to VSSA
(C0 and C1, about 0.9 nF a side) start empty and must charge to the common mode of about 0.9 V,
and on the inverting side only the op-amp's output, through R3 and R2, charges them, so the
op-amp drives high until they do. A rail regulator that follows VOUT from power-up
would see that setpoint; the mend (a start-up path for the inverting side, or the output held at
VREF until the network is charged) is not built, and signoff/pending lists it (powerup_vout).

Reset
-----

RST_N low clears every register of the logic at once (the modulator, the synchroniser, the step
detector, the frame counter) and, through clkloss, both of drv's retiming flip-flops: P = N = 0
and VOUT goes to VREF. Its release passes two flops, so the first frame starts at the third CLK
rise after it. The reset test (tests/logic/tb_meestep_reset.sv, the logic bench's second part)
starts two models with every flop unknown, one reset 13 periods after power-up and one from
1 ps, and counts every output that is unknown, or VOUT that is not a number, at each CLK edge over
300 frames of code changes after the release, and every output that is not 0 while RST_N is low:
reset_unknown = 0 (signoff bench logic, CI run of commit 8510c7d).

The real-number model
---------------------

model/meestep_model.sv instantiates the logic's RTL unchanged and model/meestep_analog.sv puts the
analog half in its place as state equations (read its header for them): each retiming flip-flop
takes PD or ND at the CLK fall and its inverter switches its rise or fall delay later; P and N
join VR or VSSA through their on-resistance up or down; R0-C0 a side; the balanced MFB with every
resistor as measured in each FAST stage and the fast-settle switches' charge put on the nodes at
each FAST edge; the op-amp as one pole (A0, GBW) behind its output resistance into 10 pF; VR on
its decoupling behind the refbuf's fitted output impedance, following VREF, and VREF itself
through the bench's 50 ohm. In each slot FAST holds and each driver switches at most once, so a
slot is one exact map (a product of matrix exponentials), made once for each pattern and kept.

Its parameters come from block simulations that the model bench (benches/model.py,
benches/model_blocks.py) makes at its corner through signoff's netlists, drv and rcpole extracted
(CI run of commit 8510c7d):

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow
     - fast
   * - Ron up / down, P (ohm; N within 0.01)
     - 43.8 / 42.8
     - 56.5 / 45.7
     - 33.5 / 45.1
   * - CLK fall to P, rise / fall (ps; N 3-5 ps earlier)
     - 671 / 746
     - 876 / 959
     - 545 / 620
   * - R0 = R1, R2, R3 at FAST = 0 (kohm)
     - 8.40, 3.60, 7.20
     - 9.42, 4.04, 8.08
     - 7.48, 3.21, 6.41
   * - C0, C1, C2 (pF)
     - 430.7, 506.2, 69.1
     - 480.9, 567.9, 77.5
     - 383.2, 447.7, 61.1
   * - op-amp A0 with the network's load, GBW, output resistance at 1 MHz
     - 2620, 12.5 MHz, 755 ohm
     - 2559, 9.4 MHz, 797 ohm
     - 2569, 17.3 MHz, 709 ohm
   * - refbuf: VR at zero load, small-signal output resistance; fit L, C (error)
     - 1.2005 V, 17.4 ohm; 138 nH, 1.06 nF (2.9 %)
     - 1.1995 V, 20.0 ohm; 172 nH, 1.06 nF (2.8 %)
     - 1.2039 V, 26.4 ohm; 133 nH, 1.06 nF (1.2 %)
   * - the FAST0 / FAST1 switches' charge on A and B as each turns off
     - -230 / -460 fC
     - -230 / -466 fC
     - -159 / -313 fC

Against the transistors, at each corner (model bench, the transistors' step up rerun in the same
run; the ripple from doc/model_ripple.txt beside the levels bench):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - 150 mV step up (1536 -> 2560), settle time: model / transistors
     - 2.38 / 4.82 us
     - 3.29 / 3.27 us
     - 4.30 / 4.31 us
   * - worst ripple window: model / transistors (code)
     - 1.01 / 1.01 mV (2882)
     - 0.51 / 0.51 mV (2882, 1713)
     - 2.09 / 2.09 mV (1214)

At tt the two waveforms of the step lie within 0.03 mV of each other at every CLK rise from 5.6
to 6.0 us, but the transistors' last exit from final +- 5 mV is an 80 uV dip lasting about 1 ns
at the CLK rise where FAST goes from 1 to 0, 5.06 mV below final, which the model (4.95 mV) does
not reach: the settle time jumps from 4.82 to 2.38 us on that difference, and model_agree misses at
tt (doc/failures.rst F18).

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the in-band
noise is an estimate: .noise of the chain (bias, refbuf, drv, rcpole, mfb with the op-amp, 10 pF)
with the drivers held in each static state (P high, N low; and the reverse), integrated from 1 Hz
to 125 kHz, the two states' powers averaged (mid-code spends about half its time in each), plus
the model's own in-band fluctuation at mid-code (the shaped quantisation; 0.000 uV at code 2048,
whose modulator idles on -1, 0, 1, 0). The poly resistors make their 4kTR in .noise: each run
checks one res_high_po unit's noise against 4kTR (bound 0.8-1.25; 1.0000 at every corner); the
noise decks use the sparse solver, since KLU refuses .noise.

.. list-table::
   :header-rows: 1

   * - uV rms, 1 Hz - 125 kHz
     - tt
     - slow
     - fast
   * - total (row noise, <= 20 uV)
     - 16.6
     - 17.9
     - 16.7
   * - network resistors (state P high)
     - 13.2
     - 14.7
     - 12.3
   * - refbuf (its error amplifier's pair)
     - 8.4
     - 7.7
     - 10.2
   * - op-amp
     - 5.4
     - 6.3
     - 4.8
   * - bias, drivers
     - 1.1, 0.15
     - 1.5, 0.15
     - 1.1, 0.16

In a static state VR feeds one side only, so the refbuf's noise passes at the filter's gain; in
the running circuit P and N are high in the same slots much of the time, and part of it is common
mode: the estimate is pessimistic there.

THD and INL
-----------

THD is measured on the model: a tone of 41 cycles in 32768 frames (10.01 kHz) at -6 dBFS (codes
2048 +- 1024), coherently sampled, each frame's mean of VOUT, a rectangular window, harmonics 2 to
10 against the fundamental: -73.1 / -73.8 / -72.2 dB at tt / slow / fast (row thd, -72 dB). The
12-bit code sequence alone gives -103.3 dB. The harmonics come mostly from VREF: the mirror side's
current into the pin follows the signal, and through the source's 50 ohm it moves both the output's
reference and VR, which the refbuf derives from VREF; with the source at 0.1 mohm the same model
gives -88.8 dB at tt (doc/failures.rst F21). A reference of lower impedance at the pin is worth
the margin.

INL (stretch row, 1 LSB = (2/3) VREF / 4096): every code held 16 frames on the model, the mean of
its last 12 against the best straight line. The short window's ripple is taken out by subtracting
an ideal copy of the network driven by the same logic (ideal drivers, VR fixed), whose mean is
exactly linear in the code: 1.69 / 1.60 / 1.96 LSB at tt / slow / fast, a bow with its worst near
the top codes, from the same VREF coupling.

The logic
---------

The logic bench (tests/logic/tb_meestep_model.sv, signoff bench logic) runs the model in Icarus
with reference difference equations written in the bench apart from the RTL: frame by frame it
decodes Y from the six PD/ND slots and checks it, the P and N masks (the first moment of P - N at
3.0 slots, symmetric), FAST in every slot, and the modulator's states after each step, for every
code held, full-scale steps, steps of 1, 31, 32 (no window) and 33 codes, restarts in each FAST
stage, a reset in each slot of a frame, and CODE bits skewed across the sampling edge (120
changes of 2047 <-> 2048 with every bit within 8 ns of one rise, and random one-bit changes); it
also checks that VOUT settles near its ideal value at five codes (a loose 10 mV bound, for the
hookup): failures = 0 over 14,747 frames (CI run of commit 8510c7d). The RTL's own Icarus test
(tests/rtl, make test) adds the modulator's mean, square waves, random steps and its registers'
ranges (the spare bit unused). A planted fault (tests/faults/logic_fast_threshold.patch: >= for >
at the 32-code threshold) is caught.

flow/run.py (signoff bench flow) runs the kit's stock OpenROAD flow on the logic: sky130hd,
synthesis through read_slang, 40 % utilisation, 48 MHz, a 10.4 ns budget on PD, ND and FAST, a
5 % early/late derate, the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty together
(both outside the specification's range, so the margins hold inside it), seed 42. Routed: worst
setup slack 6.80 ns at slow, worst hold slack 0.122 ns at fast, 0 routing and antenna violations;
1269 cells (138 flip-flops) on a 27,782 um2 core (development runs of commits e74da9a and cd902ab;
the CI runs of commits bf1c19f and 8510c7d gave the same figures). The flow's own `make lvs`
fails as installed and is not called.

The drawn core
--------------

drv and rcpole are drawn by layout/core.tcl (make layout) from the kit's device generators: the P
and N halves mirrored about one axis, the output inverters' fingers in ABBA order with dummies,
the clock buffer split into mirrored pairs so that ck and ckb reach both flip-flops equally, R0
units interdigitated, the C0 arrays common-centroid by column. DRC (the kit's KLayout deck and
Magic) and LVS (netgen) are signoff's, in signoff/meestep_core.toml; the whole-circuit benches
simulate the extracted core. Figures of the core bench on the extracted layout (the CI run of
commit 4007c06, steps of at most 500 ps, doc/failures.rst F13; within 1 ps and 0.1 ohm of signoff
sim signoff/meestep_core.toml core at commit a699f03, 100 ps; tt / slow / fast):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - core.error_mv (row core, <= 5 mV)
     - 1.34
     - 1.40
     - 1.46
   * - Ron up, P and N (ohm)
     - 43.8
     - 56.4
     - 33.5
   * - Ron down, P and N (ohm)
     - 42.8
     - 45.7
     - 45.1
   * - CLK fall to P, rise / fall (ps)
     - 669 / 745
     - 874 / 958
     - 543 / 620
   * - R0 (ohm)
     - 8400
     - 9422
     - 7479
   * - C0 at XP (pF)
     - 430.9
     - 481.1
     - 383.4

N's delays are within 5 ps of P's. C0 is about 20 pF a side above the drawn MIM value: wiring of
the stacked plates. Areas: drv 8,421 um2, rcpole 330,900 um2 (mostly C0).

.. image:: core_layout.png

Curves
------

Drawn by doc/plots.py from the CI run of commit 4007c06 (make plots; ripple.png from
doc/model_ripple.txt), and by doc/core_layout.py for the layout (make layout-png, at commit 4007c06).

.. image:: step.png
.. image:: ripple.png
.. image:: noise.png
.. image:: thd.png
.. image:: inl.png
