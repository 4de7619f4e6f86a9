meestep design review
=====================

The plan was reviewed before design work by reviewers who had no part in it (three reviews, each
hunting one kind of failure, cases worked by hand; nothing simulated), and a second reading of the
plan and the specification added three cases (R2-1 to R2-3). Each finding below names its failing
case, its severity, the fix or the reason for none, and the test or run that covers it. Where that
test or part is not built yet, the row says so, and the part stands in ``signoff/pending``.
DR11 (made while sizing the filter for the first circuit) and DR12 are the project's own
findings. R3-1 to R3-8 come from a review of the first circuit (its netlists, benches and docs,
and the README's two commands run on a clean clone). R4-17 and R4-18 come from a clean clone of
commit 8f83dc8 tried as a new user would (make run, make test, then CI).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - No fixed filter corner holds settling and ripple together: a real pole at 140 kHz and a pair
       at 230 kHz settle in 3.4 us at typical but 4.1 us at RC x1.257; the worst 2 us ripple
       window of the burst codes (1208, 2888, 560) reaches 6.7 mV at RC x0.789.
     - blocks settle, ripple
     - Steady-state placement lowered to a real pole of 100 kHz and a pair of 160 kHz, Q 1.0;
       settling restored by the fast-settle window (bandwidth x2.5, x2, x1.5 in stages, DC gain
       kept by unit-resistor ratios).
     - levels bench holds the burst codes (rows ripple, function); step bench (rows settle_tt,
       settle). Every code on the ideal-part network at five RC scales (make sweep); the worst
       codes on the real-number model at the three corners (make model-sweep,
       doc/model_ripple.txt: 1.01 / 0.51 / 2.09 mV, the transistors' own figures).
   * - DR2
     - A hard exit from the fast window is a cliff: N = 16 settles in 2.1 us at RC x1.257 but
       N = 20-24 in 5.9-7.8 us.
     - risks settle, model_agree
     - Staged exit in the logic (module parameters): now FAST = 3 for N3 = 16 frames, 2 for 1,
       1 for 20, the least worst schedule of the ideal network's sweep over step moments, RC
       x0.747..x1.33 and N3 +- 4 (4.84 us worst; doc/failures.rst F8). No three-stage schedule
       meets 4 us at every step moment: settle stays pending.
     - step bench at the three corners (settled start); make settle-sweep (tools/settle_sweep.py,
       N3 +- 4 at the five RC scales, eight step moments, ideal-part network); make crossings runs
       the step bench with N3 +- 4 on transistors at the RC extremes (doc/crossings.txt, runs of
       commit e768f85: 5.50 / 4.52 us at x1.33, 3.14 / 2.83 us at x0.747 for N3 = 12 / 20).
   * - DR3
     - The locked corners are not the RC extremes: res_high_po's temperature coefficient gives
       RC x1.33 and x0.747 at the crossings against x1.257 and x0.789 at the corners.
     - blocks settle and ripple at the crossings
     - Filter and fast-settle sized for 0.747-1.33 (DR2's analysis covers both ends).
     - make crossings (tools/crossings.toml: six crossing corners outside signoff/, each block's
       shortest bench, the core extracted; table doc/crossings.txt, runs of commits 84689a4 to
       e768f85: every row met at all six except settle, missed at three); make sweep and make
       settle-sweep at x0.747 and x1.33 on the ideal-part network.
   * - DR4
     - With slot order 2,3,1,4,0,5 the odd-k pulses were off-centre: a data-dependent 10.4 ns
       delay, THD -75 to -79 dB.
     - risks THD, noise
     - Slot mapper: even k centred, odd k from slot 0 (P = 0..k-1, N = 0..5-k), so P - N is
       symmetric about the frame centre for every Y.
     - The RTL test (tests/rtl) checks the differential first moment at 3.0 slots for all seven
       Y; the logic bench around the model checks the moment and the symmetry in every frame
       (failures = 0); the model's THD -73.1 / -73.8 / -72.2 dB at tt / slow / fast (row thd;
       CI run of commit 8510c7d).
   * - DR5
     - 20 pF on VR cannot carry the drivers' slot-rate charge (about 100 mV a frame); the
       code-dependent droop gives THD -71 to -84 dB.
     - risks THD, INL
     - 1.07 nF of nfet_01v8 decoupling on VR inside refbuf; buffer loop 8-11 MHz (the plan's
       10 MHz is missed at zero load, see doc/failures.rst); VR <= 10 mV p-p.
     - levels bench prints vr_pp_mv at every corner; loop bench at 0 and 120 uA (row pm_refbuf).
       The model's VR is the refbuf's fitted output impedance on its decoupling, loaded by the
       drivers slot by slot; its THD -72.2 dB at worst (fast), set mostly by VREF's source
       resistance, not by VR's droop (doc/failures.rst F21).
   * - DR6
     - With 250 pF a side the in-band noise was 22-26 uV (row: 20 uV): the op-amp's noise gain
       rises to 5-6 near 125 kHz.
     - blocks noise
     - About 1 nF a side (0.99 nF), G = 3/7 with VR = 1.2 V, op-amp en <= 5 nV/rtHz with a
       flicker corner <= 2 kHz; the C split chosen for least noise: 14.2 uV estimated at typical
       (ideal op-amp network analysis, tools/filter_design.py).
     - The model bench's .noise estimate at every corner (row noise): 16.6 / 17.9 / 16.7 uV at
       tt / slow / fast, resistors 12-15 uV, refbuf 8-10 uV, op-amp 5-6 uV (CI run of commit
       8510c7d); the planted fault refbuf_pair_width (the refbuf's pair a tenth as wide) reads
       57.9-75.1 uV over the corners and is caught.
   * - DR7
     - The op-amp's input common mode reaches 0.83-0.90 V; a low-Vt PMOS pair then leaves its
       tail 0.07-0.16 V at ss, 0 C.
     - risks function, settle at slow; midcode
     - Low-Vt NMOS input pair (common mode 0.70-0.92 V over the codes).
     - loop bench at codes 0, 2048 and 4095 at every corner (row pm_opamp); levels bench at
       codes 0 and 4095 at the slow corner (row function).
   * - DR8
     - With PMOS-pair shunts the mid-code 3 sigma + mean reached 3.3-3.7 mV; thirty samples can
       read sigma 1.34 times high.
     - risks midcode
     - Large low-Vt pair (offset sigma <= 0.35 mV budget), design value <= 2.8 mV.
     - midcode row, 30 fixed-seed samples.
   * - DR9
     - A stopped clock freezes a static driver state (VOUT 1.414 V or 0.386 V, outside the core
       rail's range); RST_N could not clear the retiming flip-flops.
     - product hazard, no row
     - Asynchronous clear of both retiming flip-flops from RST_N (P = N = 0, VOUT = VREF); and the
       clock-loss clear, its own block cells/clkloss.sp between RST_N and drv's clear (two timers
       emptied by CLK high and CLK low, about four periods), so drv as drawn is unchanged.
     - clockloss bench of signoff/meestep.toml with the project's own rows (clock stopped at code
       4095; power-up without a clock), at every corner (CI run of commit c5d2e0f: clear 89.0 /
       111.1 / 73.3 ns at tt / slow / fast, every row met); make crossings at the six crossings.
   * - DR10
     - CI time was underestimated (about 900 us of whole-circuit transients); the levels holds
       were shorter than the filter's tail at slow.
     - risks the 30-minute aim; ripple and function readings
     - levels starts each code from an .ic near its settled state and fails unless its last two
       2 us means agree within 0.1 mV; midcode starts each state from its own operating point
       (only the flip-flops and the clear's timers set), 3 us a state; clockloss starts settled
       and stops the clock 1.5-2 us later; the model bench will run one transistor step.
     - CI wall time in each landing's closing note: 1585 s in the CI run of commit c5d2e0f (the
       midcode states from their own operating point, clockloss from the settled start, reltol
       1e-3 with KLU, levels holds of 12 us: doc/failures.rst F16).
   * - DR11
     - Fast-settle branches switched in the MFB alone cannot speed up the real pole: C0 sits
       behind R0, which is in rcpole. With R1, R2 and R3 switched (DC gain kept) the best
       found network still took 4.2 us at RC x1.33 and hard-exit N +- 4 (ideal op-amp).
     - blocks settle
     - rcpole carries switched copies of R0 too, with FAST1, FAST0 and VDDA among its ports;
       every resistor of the filter scales together (x2.5, x2, x1.5).
     - step bench (rows settle_tt, settle).
   * - DR12
     - The step bench runs only 1536 <-> 2560, at one moment, yet the documents gave its figures
       as the row's worst; other steps take longer, at slow too.
     - misleads a user
     - Figures scoped to those steps; missed at every corner.
     - signoff/pending (settle, settle_tt).
   * - R2-1
     - The transistor ripple run measures 2 us that rarely hold the worst burst: bursts return
       every 64-256 us, so a circuit whose worst window is 3.5 mV can read 0.9-1.8 mV.
     - risks ripple (a false pass)
     - The ideal-part network driven by the logic's own sequence sweeps every code for 300 us at
       five RC scales (make sweep, doc/ripple_sweep.txt); the levels bench holds 0, 2048, 4095 and
       the corner's three worst codes of that table, each started from the logic state (loaded
       by the d_cosim wrapper) and the network's node voltages a few us before its worst window.
     - levels bench at every corner (row ripple; CI run of commit c5d2e0f, extracted core:
       2.09 / 1.01 / 0.51 mV on the transistors against the network's 2.14 / 1.05 / 0.54 mV at
       fast / tt / slow, each corner's worst codes); make sweep (doc/ripple_sweep.txt, commit
       48b18eb).
   * - R2-2
     - A clock-loss clear resets both retiming flip-flops about 83 ns after the mid-code bench
       stops the clock, so both "states" read 0.9 V and their mean looks right.
     - risks midcode (a false pass)
     - The midcode bench's measurement refuses states that do not differ by 2 G VR = 1.03 V
       +- 30 mV, and the bench keeps CLK edges coming until the end of each state, now that the
       clock-loss clear is built.
     - midcode bench (row midcode, 30 samples; CI run of commit c5d2e0f at tt: -0.83 .. +0.56 mV,
       every sample a figure); make midcode-corners at slow and fast (doc/midcode_corners.txt);
       its post script refuses a state with fewer than 43 CLK rises in its last 1 us
       (tests/test_midcode_post.py: swapped and cleared states, a stopped clock give no figure).
   * - R2-3
     - CODE has no timing contract: 2047 -> 2048 with bit skew across the sampling edge can be
       latched as 4095 for a frame, raising FAST and a 25 mV glitch.
     - product hazard
     - CODE is synchronised to CLK (two flip-flops a bit) and a new value is accepted only when
       two successive samples agree.
     - The RTL test (tests/rtl) skews the bits across sampling edges. The logic bench around
       the model (tests/logic/tb_meestep_model.sv, case skew_2047_2048) changes every bit of
       2047 <-> 2048 within 8 ns of one rise, 120 times: no window opened and Y and FAST matched
       the reference in every frame (row logic_bench, failures = 0, CI run of commit 8510c7d).
   * - R3-1
     - The step bench distorts its figure: the up step lands while the window opened at reset is
       still on, and at fast the down step starts on the up step's tail.
     - risks settle (a wrong figure either way)
     - Each step starts from its code's settled state (logic registers loaded by the d_cosim
       wrapper, the ideal network's node voltages as .ic), up and down as two runs.
     - step bench (benches/step.py); tests/test_settled_start.py.
   * - R3-2
     - The overshoot after the fast window: the op-amp's loop gain falls in the fast stages, the
       modulator's transient adds to it, and the figure depends on the step's moment.
     - blocks settle
     - Tried: more op-amp bias while FAST is up (its switched units kicked VOUT at every stage
       change) and slow switch turn-off (its half-on switches broke the DC gain ratio); both
       taken out. Kept: the schedule (16, 1, 20). Out of reach with a three-stage exit (F8).
     - step bench; make settle-sweep; signoff/pending (settle).
   * - R3-3
     - signoff/pending missed three unmet figures: CI's wall time against the 30-minute aim, the
       refbuf's 8.1 MHz loop (7.907 MHz in the loop bench at tt, CI run of commit 4007c06) against 10 MHz, the op-amp's 68.3 dB against 70 dB.
     - hides unmet budgets
     - Rows ci_wall_time, budget_refbuf_loop and budget_opamp_a0 in signoff/pending.
     - signoff/pending, printed by CI.
   * - R3-4
     - The test of a missing SIGNOFF_HEADER passed because the compiled logic was missing, and
       no test failed when the runner ignored ngspice's exit status.
     - a test that tests nothing
     - The test stands in an empty compiled logic and checks that each missing variable is named;
       a stand-in ngspice that exits 1 with a clean log must fail the runner.
     - tests/test_measure.py.
   * - R3-5
     - The MIM capacitors took mult, which their model ignores: C0, C1 and C2 were sampled with
       the mismatch of one 30 x 30 um unit.
     - risks midcode (optimistic mismatch)
     - Every MIM array takes mf (its count), the kit's mismatch parameter.
     - midcode bench (30 samples).
   * - R3-6
     - Cells opened with 10-25 line headers of ports and measured figures, which went stale.
     - documentation drift
     - One line a cell; ports in the datasheet's block table; figures in the datasheet, each
       naming its run.
     - doc/datasheet.rst.
   * - R3-7
     - benches/blocks/ held 666 lines of development decks that no target ran, quoted by the
       datasheet.
     - figures without a run
     - The six that feed a figure run by make blocks (benches/blocks/run.py); the rest dropped.
     - make blocks.
   * - R3-8
     - Stale comments (the lowercase path rule, the Makefile setting SIGNOFF_*); CI did not check
       the Icarus shim or the kit, installed rsync unused; doc/plots.py's matplotlib was
       installed by nothing.
     - a check that cannot run
     - Comments mended; .ci/run checks ivlng.so/.vpi, the kit's files and magic, no rsync;
       make plots installs matplotlib in a venv under build/.
     - .ci/run; make plots.
   * - R4-17
     - CI can go red on a busy machine: a clean-clone CI run of commit 8f83dc8 took 3464 s and
       exited 1, meestep_core's core bench at tt past signoff's 30-minute time-out (a failure
       that signoff/pending does not hold), its DRC 1120 s. CI ran about 30 simulations on 8
       cores: -j 12 counted one slot a bench run, but levels starts six ngspice runs, step two.
     - CI red; figures lost
     - One pool of tokens, one a core (benches/slots.py; .ci/run makes it): every simulation of
       meestep's benches holds one (command benches in their code, the plain decks startup and
       midcode by their .control's first line, the flow two), so signoff's -j 12 bounds only the
       runs that wait (and gives each planted fault four); the drawn core's run keeps one core
       (-j 1), which joins the pool when it ends. Core bench steps at most 500 ps (F13). Every
       bench's time-out set: 180 minutes in meestep, where a run's time includes its wait, and
       60 for the core bench, over three times the busy run's longest (doc/failures.rst F22).
     - tests/test_slots.py (the pool bounds what runs at once, a nested hold runs on its token, a
       dead holder's token comes back, a deck's ngspice holds one token for its whole run, a
       missing pool fails); tools/bench_times.py, printed by CI, each bench's longest run against
       its time-out (tests/test_bench_times.py). CI runs of commit 4007c06 on clean clones with the
       shared folder beside them and an empty HOME: idle 1702 s, exit 0 (SIGNOFF OPEN for meestep
       with every failure on the pending list, SIGNOFF PASS for meestep_core), every row's figure
       as in the CI run of commit 8510c7d; the same commit beside eight one-thread load
       processes (yes > /dev/null): 3232 s, exit 0, the same verdicts and figures. Longest runs
       (tools/bench_times.py), idle / busy: levels 1002 / 2401 s, step 1125 / 1197 s, the core
       bench 386 / 848 s; the time-outs then 120 and 30 minutes, now 180 and 60 (4.5 and 4.2
       times the busy run's). Sampled every 5 s, at most 8 simulator processes ran at once in
       332 of the idle run's 339 samples and 635 of the busy run's 642; the other 7 in each had
       9, in the busy run (whose monitor logged their names) each time with a midcode deck
       among them: a plain deck reads its netlist (under a
       second) before its .control takes a
       token.
   * - R4-18
     - A newcomer's first run: make run printed 44,580 lines, 44,540 of them Magic's; CI printed
       every build/signoff/\*/spec/table.md, an earlier make run's too; pending's figures had
       drifted from their runs (8.1 MHz where the loop bench gives 7.907, settle citing commit
       c5d2e0f); ripple.png and thd.png had their titles cut, ripple.png no codes, noise.png a
       stub of the model's curve and one .noise state hidden under the other, core_layout.png
       no title, scale or label and no make target.
     - misleads a user
     - make layout writes Magic's output to build/layout/magic.log (make run and CI print two
       lines of it); CI empties and prints only build/signoff/NAME/spec/table.md of the
       configurations it ran; every pending row names its run (the CI run of commit 4007c06 and
       make blocks at that commit) and its figures from it, F3 too; doc/plots.py's titles on two
       lines with the run's label whole, ripple.png's codes on its axis, noise.png to 4 MHz with
       the model's in-band rms in its legend and the states' ratio below; doc/core_layout.py
       with a title, a 100 um scale and its label, made by make layout-png ($PYTHON_EXE with
       KLayout's module, named in README).
     - make run on a clean clone of commit a7b3d05: 11 lines, 254 s on 8 cores;
       the CI log of commit 4007c06 (two tables, bench_times, pending); make plots and make
       layout-png from that run (doc/\*.png).
