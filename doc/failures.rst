meestep design failures
=======================

Each design failure met while building meestep: what failed, its cause, and the fix. Figures name
the run that made them and whether it was the schematic (transistors) or a network analysis.

First circuit (whole circuit on first-cut transistors, typical corner)
----------------------------------------------------------------------

F1. Fast-settle branches in the MFB alone could not settle a 150 mV step in 4 us.
    Cause: the real pole is C0 behind R0, and R0 sits in rcpole, outside the MFB. With R1, R2 and
    R3 switched (DC gain kept) the best network found still took 4.2 us at RC x1.33 with a hard
    exit at N +- 4 frames (ideal op-amp network analysis).
    Fix: rcpole carries switched copies of R0 too (ports FAST1, FAST0, VDDA added); every resistor
    of the filter is switched with a copy of itself (bit 1) and of twice itself (bit 0), so the
    bandwidth is x2.5, x2, x1.5 in the stages and the ratios that set the DC gain stay unit
    counts. tools/filter_design.py (ideal op-amp): at most 2.85 us to within 5 mV over RC
    x0.747-x1.33 with N3 = 12, 16, 20 frames at FAST = 3. Review row DR11.

F2. Regular-Vt transmission gates made the fast-settle DC gain depend on the node voltage.
    Cause: a 10 um nfet_01v8/pfet_01v8 gate measured 95, 152 and 705 ohm at 0.3, 0.6 and 0.9 V
    (tt, VDDA 1.8 V; 760 ohm at 0.9 V, ss, 1.71 V, 0 C): at the A/B nodes (0.7-0.9 V) its
    on-resistance is a large and varying share of its branch.
    Fix: low-Vt gates (nfet_01v8_lvt L 0.15, pfet_01v8_lvt L 0.35), widths in proportion to the
    branch conductance (120 um for 8.4 kOhm), so each gate is 0.1-0.75 % of its branch. With an
    ideal op-amp the DC gain of the four stages was 0.428533, 0.428610, 0.428649, 0.428672 (ideal
    3/7 = 0.428571; a development run of rcpole and mfb, tt).

F3. The refbuf's loop bandwidth is 7.907 MHz at zero load at tt (6.92 slow, 5.461 fast; loop bench,
    CI run of commit 4007c06; the development decks of the first circuit read 8.1 MHz), under the
    plan's 10 MHz.
    Cause: with 1.07 nF on VR the output is the dominant pole; the pass device's gate is the
    second, and variants reaching 10 MHz at zero load fell to 46 degrees at 120 uA.
    Fix: none yet; the budget that it serves holds: VR 3.3-4.5 mV p-p under an emulated driver
    load against 10 mV, and the phase margin is 60-80 degrees (development decks, tt, slow, fast).

F4. The op-amp's DC gain is 68.3 dB with the network's DC load, under the 70 dB budget.
    Cause: the kit's low-Vt NMOS output conductance levels off near 12 uS however long L is, which
    limits the first stage to about 44 dB; the second stage's gm is held at 1.35 mS by the choice of
    zero systematic offset. Into 10 pF alone it is 75.8 dB.
    Fix: none yet; the loss is 0.04 % of the output's excursion at DC and is inside the levels
    bench's error. Options: a partly bled mirror or a cascoded pair (tight at ss, 1.71 V).

F5. The P/N edge skew of the driver was 9.6 / 12.4 ps sigma at the slow corner with flip-flops at
    the kit's standard-cell sizes (40 mismatch samples, development deck), over the 10 ps budget.
    Cause: the slave's clocked inverter and NOR set the clock-to-output spread.
    Fix: those devices made 3-4 times wider: 2.8 / 3.9 ps at slow, 2.0 / 2.7 ps at tt.

F6. The levels runs did not settle within 8 us.
    Cause: after reset the logic needs about 3.5 frames (synchroniser, agreement of two samples,
    the MASH's two-frame delay) before its output follows the code; the filter, started from the
    code's settled state, takes that as a kick of up to 75 mV at the end codes (code 0: +62 mV
    mean over 1-2 us), and the fast-settle window it opens leaves a 160 kHz tail of a few mV.
    At 8 us the last two 2 us means of code 0 differed by 3.2 mV (levels at tt, first run); at
    12 us they still differed by 0.205 mV at the fast corner (levels, fast), and at 16 us by
    0.167 and 0.179 mV for codes 560 and 1208 at the slow corner, whose slowest mode (the pair at
    127 kHz, Q 1) decays with 2.5 us (first whole sign-off run).
    Fix: each code is held 20 us. A start that does not kick the filter (the model's saved logic
    state, R2-1) would let the holds be shorter.

F7. The startup bench passed a bias whose start-up device could not act.
    Cause: from all-zero nodes the supply ramp couples the core on by itself in simulation, so a
    start-up kick device wired with its gate on the wrong node still read ratio_min = 1.
    Fix: a fourth copy holds the core off through its ramp and releases it at 0.5 ms, so only the
    start-up circuit can start it: the miswired bias now reads 5.5e-6 (startup bench, tt); the
    circuit as built reads 1.0 at tt, slow and fast. The miswiring is the planted fault of the
    startup row (tests/faults/bias_startup_gate.patch).

F8. The 150 mV step misses 4 us (rows settle and settle_tt).
    Cause: on transistors the fast-settle window leaves an overshoot of 5-9 mV that the x1 filter
    then takes 1.5-2.5 us to bring inside 5 mV; the ideal-op-amp network analysis predicts 1.5 mV.
    The overshoot comes in the window and at its stage changes, while the response still moves
    (with a static input the stage changes alone move VOUT by 3-4 mV for about 50 ns and
    0.5 mV after; development run, tt). Where the rest comes from (the op-amp, the drivers, the
    MASH's shaped noise passed at 2.5 times the bandwidth) is not found yet.
    Attempt 1, N3 = 16 frames (step bench): settle_us 3.73 at tt, 4.99 at slow, 4.61 at fast.
    Attempt 2, N3 = 24 frames (step bench): 4.82 at tt, 4.72 at slow, 4.73 at fast: the longer
    window let the fast-mode ringing run on at tt. N3 is back at 16.
    Attempt 3 (corners issue), the op-amp's bias raised while FAST is up (tail and sink units
    x1.75 / x1.5 / x1.25 in FAST = 3 / 2 / 1) and the schedule (N3, N2, N1) = (14, 2, 21), the
    ideal network's best at one step moment; step bench with each code settled before its step
    (steps at 8 and 20 us, a development copy): 4.86 us at slow, 4.88 us at fast. Cause: each
    switched unit stepped the op-amp's output current, and VOUT jumped 30 mV at every stage change
    (tail units only: 12 mV; tail switches ramped over 150 ns: 5 mV and a 3.6 mV dip as the ramp
    ended). The boost is taken out.
    Attempt 4, no boost, (14, 2, 21): 4.85 us at slow (up; 3.27 down). The exit still kicked VOUT
    by 5.6 mV: on a static bench (FAST0 falling, drivers held, slow) the MFB's R3 copy, switched
    off within a few ns, cut its current into VOUT faster than the loop follows (4.5 mV of the
    kick; rcpole's switches 0.6 mV). Attempt 5: the MFB's switches turn off over a ~300 ns ramp
    (weak pull-down of f, weak pull-up of fb; turn-on stays fast): the static kick falls to
    1.4 mV, and the same bench gives 3.23 us at slow, 4.65 us at fast; but on the settled step
    bench (below) it gave 5.46 / 5.39 us at tt (up / down) where fast edges give 4.82 / 2.34 us
    (same commit, extracted core): while a switch is half on, its branch breaks the ratio that
    sets the DC gain, and the ramp feeds that error into the filter's slow mode. Taken out.
    Then the ideal network (tools/network.py driven by the logic's own PD/ND, tools/settle_sweep.py;
    it tracks the transistor step within 1 mV rms) showed the figure depends on where the step
    lands in the code's MASH pattern: for (16, 6, 6), 2.3 to 6.8 us at tt over eight moments.
    Cause: the shaped noise that the fast stages pass moves VOUT by up to 5 mV; the deviation is
    frozen at each stage change and rings out through the Q = 1 pair. Worst over eight moments,
    RC x0.747..x1.33 and N3 +- 4, with the circuit's op-amp (12.8 MHz): (16, 6, 6) 8.41 us,
    (14, 2, 21) 5.21 us, (16, 1, 20) 4.84 us, (16, 1, 28) 4.83 us; the best of the whole sweep,
    with the op-amp's GBW doubled while FAST is up, 4.25 us ((16, 1, 20), 16 MHz). The schedule is
    now (16, 1, 20), and the step bench starts each step from its code's settled state (logic
    state and network .ic) at one moment, 13 us after reset.
    Out of reach with this exit: no schedule of the three stages meets 4 us at every moment on
    the ideal network. It needs a different exit (finer stages, or the modulator's noise held
    out of the fast window), which is a change of the architecture; the row stays in
    signoff/pending with its best figure, and the out_of_reach record is asked of the lock's owner.

F9. Three of thirty mid-code mismatch samples gave no figure: their static states had not settled
    to 0.05 mV between the last two 1 us windows after 8 us (0.052-0.062 mV; first whole sign-off
    run, tt samples 9, 25 and 27).
    Cause: the mismatch moves each sample's settled state by up to a few mV from the .ic, and the
    slowest mode of the filter (2 us) leaves about 0.05 mV at 8 us.
    Fix: each static state runs 16 us (about 13 s of simulation a sample).

F10. The whole sign-off run lost its step and levels figures to time-outs.
    Cause: a bench's run may take 30 minutes unless its entry says more; with every corner's
    levels codes and steps running together (18 ngspice runs on 8 cores) the 17 us step took
    longer than that, and so had the levels command before its codes ran together.
    Fix: the levels and step entries allow 90 minutes (signoff/meestep.toml).

Corners and the drawn core
--------------------------

F11. The stacked MIM pairs of C0 broke the kit's rules cap2m.8, cap2m.11 and m4.5ab.
    Cause: the generator's first capacitor ends its bottom-plate contact on metal4, and the two
    capacitors of a pair were drawn offset.
    Fix: layout/core.tcl turns the second capacitor half round and places it 0.22 um left of the
    first one; DRC is clean in the kit's KLayout deck and in Magic.

F12. LVS failed on the second MIM layer of C0.
    Cause: in a stacked pair the shared middle plate is the first capacitor's top and the second
    one's bottom: the plate order is fixed by the stack, not by the netlist.
    Fix: cells/rcpole.sp lists the second layer with its VSSA plate first (XC0Pb VSSA XP); the
    kit's model of this MIM is a symmetric capacitor, so the simulation is unchanged.

F13. The first core bench, seven copies of the core in one deck, had not finished after 13 minutes.
    Cause: seven extracted rcpoles (452 MIM units each) in one matrix.
    Fix: one copy of the core, run once a level with alterparam and reset: about 5 minutes a
    corner. Later (R4-17) steps of at most 500 ps in place of ngspice's default 100 ps (the print
    step): development runs of signoff's own decks of commit 8f83dc8, four side by side, took
    125 s at tt against 231 s; error_mv 1.34057 and 1.39971 mV at tt and slow with either, at fast
    1.46057 against 1.455 mV; the CI run of commit 4007c06 (500 ps) gave 1.3406 / 1.3997 / 1.455 mV,
    the CI run of commit 8510c7d's figures, its longest corner 386 s on the configuration's own core.

F14. The clock-loss bench first measured the fast-settle window's overshoot, not the clear.
    Cause: it stopped the clock 0.4 us after the window closed, while VOUT still moved (1.205 V
    at the stop at tt; a further 2.2 mV rise after the stop at slow).
    Fix: the clock stops in a k = 4 frame at 10.1 us, once VOUT has settled.

F15. The levels bench gave no figure at tt and slow in the first CI run of this circuit (commit
    00a3e09): code 0's last two 2 us means moved 0.115 mV (tt) and 0.26 mV (slow) after a 10 us
    hold, against 0.1 mV.
    Cause: the ideal network's .ic does not match the transistors exactly (VR 2.3 mV low, the
    op-amp's finite gain); the start kicks VOUT by 2-3 mV, which rings out with the filter's slow
    mode (about 2 us).
    Fix: 14 us holds. Hand runs of benches/levels.py with that run's header and netlists: code 0 at
    slow and code 1211 at tt now pass the check (error 0.42 mV and 0.42 mV).

F16. The CI run of commit f3eb330 did not finish within CI's 7200 s.
    Cause: about 1340 us of whole-circuit transients on the extracted core (levels 252 us, step
    78 us, midcode 30 samples of 32 us, clockloss 3 x 18 us), at reltol 1e-4 and ngspice's
    default sparse solver, run 24 at a time on 8 cores. The midcode states began from an .ic of
    ideal values 4 mV off, which rang out with the filter's slowest pole (41 kHz at tt, 33 kHz at
    slow) for 12 us; the clockloss bench ran 10 us from reset before stopping the clock.
    Fix: reltol 1e-3 with KLU (development runs at tt, extracted core: step 4.824 us and midcode
    -0.0072 mV with either tolerance, levels code 1211 0.414 / 0.415 mV error and 0.999 mV ripple;
    1.6 times faster, KLU a further 14%); midcode starts each state from its own operating point,
    with only the flip-flops' and the clear's timers' nodes set (flat within 0.1 uV from 0 us; 3 us
    a state, 65 CPU-s a sample against 330-540); clockloss starts from the settled state of code
    4095 and stops the clock at the first slot 1 of a k = 4 frame at least 1.5 us on (111 CPU-s at
    tt against 13 minutes); the settled start empties the clear's timers (its operating point had
    timer A full, the clear acting until the first CLK rise); .ci/run runs both configurations at
    once. The CI run of commit fddbe16 then took 1864 s. Its levels waveforms (14 us holds, the
    timers emptied) show the settling check's quantity at 0.083 mV after 10 us and 0.032 mV after
    12 us at worst (slow, code 4095; limit 0.1 mV): the holds are now 12 us, and the CI run of
    commit c5d2e0f took 1585 s with every levels run past its settling check.

F17. At a power-up with no clock and VREF already present (clockloss bench, XPU), VOUT rises to
    1.65-1.73 V for about 3 us, though the clear holds P = N = 0 from 0.2 us (slow, development
    run of the circuit of commit fddbe16: 1.65 V at 1.5-2 us, 0.81 V at 8 us).
    Cause, likely but not yet shown by a run of its own: the filter's capacitors to VSSA start
    empty and on the inverting side charge to the common mode only through the op-amp's output.
    Fix: none built yet; signoff/pending (powerup_vout) lists it.

F18. The model's settle time agrees with the transistors' at slow and fast (0.5 % and 0.3 %), not at
    tt: 2.38 us against 4.82 us (development runs `signoff sim signoff/meestep.toml model` of
    commits 0eb13ea and 381da33, drv and rcpole extracted).
    Cause: the settle figure is a cliff. The transistors' step comes back inside final +- 5 mV
    for good only after a dip of 80 uV lasting about 1 ns, 0.7 ns after the CLK rise at which FAST
    goes from 1 to 0 (5.824 us after the bench's start), which takes VOUT 5.06 mV below its final
    value; at that moment the model is 4.95 mV below (within 0.03 mV of the transistors at every
    CLK rise from 5.6 to 6.0 us), so its last exit is the step's first crossing, at 2.38 us.
    Attempts (each a run of the model bench at tt): (1) the op-amp as one pole behind its output
    resistance at 1 MHz, VREF ideal: 2.33 us (52 %), the transistors 0.6 mV lower throughout and
    1.9 mV behind in the FAST = 3 window; (2) VREF through the bench's 50 ohm, loaded by the
    mirror side, whose current the fast-settle stages multiply: within 0.25 mV of the
    transistors from 3.5 us on, 2.37 us (51 %); (3) eight samples a slot (the transistors' last
    exit lies inside a slot): 2.38 us; (4) the fast-settle switches' charge at each FAST edge,
    measured node by node (200-490 fC on A and B, the same on both sides): 2.38 us, the dip
    4.95 mV. A 1-ns dip is beyond a one-pole op-amp. Doubling the op-amp's output resistance gave
    4.82 us but moved the waveform 2.8 mV off the transistors' in the fast window: not a fix.
    Fix: none; model_agree stands pending at tt with its best figure, 50.6 %.

F19. The model bench's first .noise runs gave P and N both high, and KLU refused the analysis.
    Cause: the bias block kept Newton from converging, ngspice fell back to gmin stepping, which
    drops .nodeset, and drv's latches settled with both outputs high; ngspice-45 refuses .noise
    under KLU ("not (yet) supported"), which the configuration's options select; and the core's
    delays read 17 ps long with 100 ps steps at reltol 1e-3.
    Fix: two passes a state (an operating point with P and N tied to their static levels, then
    .nodeset at every node with drv in the wanted state), failing on gmin or source stepping in
    the log; `.option sparse` after the header (the last solver option wins) with the log's
    "Using SPARSE 1.3" checked; the core's steps at most 20 ps.

F20. The drivers' current after the clock-loss clear first read 2 nA at tt, an artefact.
    Cause: behind a 0 V source on a capacitive node, ngspice's trapezoidal steps made the current
    flip by +-35 uA from one step to the next; a window mean with interpolated ends kept up to
    35 nA of it.
    Fix: means over the simulator's own steps (step_mean in benches/clockloss_post.py): -20 pA
    at tt.

F21. The model's THD sits at -73.1 dB (tt) and -72.2 dB (fast) against -72 dB, and its INL at
    1.6-2.0 LSB against the stretch row's 1 LSB, where the model before VREF's source resistance
    gave -88.8 dB and 0.65 LSB (development runs at tt, commit 381da33).
    Cause: the mirror side's current into VREF follows the signal, and through the bench's 50 ohm
    it moves VREF, which sets both the output's reference and, through the refbuf, VR: the product
    of the two gives a second harmonic and a bow. With the source at 0.1 mohm the same model
    gives -88.8 dB.
    Fix: none built; thd is met with 0.2 dB to spare at fast. A mend would keep VR from following
    the pin's drop, or take the mirror side's current from VR's side (new design work).

F22. A clean-clone CI run of commit 8f83dc8 went red (3464 s, exit 1): meestep_core's core bench at
    tt had not finished after signoff's 30 minutes, and its DRC took 1120 s (design review R4-17).
    Cause: CI ran about four times as many simulations as the machine has cores. signoff's -j 12
    for meestep counted one slot a bench run, but levels starts six ngspice runs a corner, step
    two and the model bench three, and the drawn core's run took all eight cores besides: about
    30 simulations shared 8 cores (load 30-36), and the core bench, about 5 minutes a corner on an
    idle machine, got through 4 of its 7 levels in 30 minutes.
    Fix: one pool of tokens, one a core (benches/slots.py, made by .ci/run): every simulation of
    meestep's benches holds one (command benches in their code, the plain decks startup and
    midcode by the first line of their .control), signoff's -j 12 bounds only the runs that wait;
    the drawn core's run keeps one core (-j 1) and gives it to the pool when it ends. The core
    bench's steps at most 500 ps (F13), and every bench's time-out set (180 minutes in meestep,
    where a run's time includes its wait for tokens; 60 for the core bench). The CI run of commit
    4007c06 on a clean clone took 1702 s, exit 0, the same figures; with eight one-thread load
    processes beside it, 3232 s, exit 0, the same verdicts; its longest runs, levels 2401 s and a
    core corner 848 s, set the time-outs, which had been 120 and 30 minutes in those two runs
    (design review R4-17).
