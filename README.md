# meestep

A 12-bit voltage-identification DAC IP on SKY130 that sets the regulator setpoint of an
accelerator's core rail: VOUT = (2/3) VREF (1 + CODE/4096), 0.600-1.19985 V into 10 pF
(146.5 uV a code), DVFS steps settled within 4 us, from 1.71-1.89 V and 0-100 C, a 48 MHz clock
and a 0.9 V reference.

A two-stage triple-integration MASH noise shaper (1-2, seven levels, local feedback a = 1/4) in
SystemVerilog drives a differential six-slot PWM of retimed CMOS inverters on VR = (4/3) VREF; an
RC pole and a two-stage Miller op-amp in a balanced multiple-feedback low-pass smooth it. After a
code step of more than 32 codes the logic opens a fast-settle window in which every resistor of
the filter is switched to 1/2.5, 1/2 and 1/1.5 of itself in stages, keeping the DC gain. A
clock-loss clear empties the drivers when CLK stops. The core (drv and rcpole) is drawn in Magic
and simulated from its extraction.

```
 CODE[11:0] +------------------------- logic (rtl/, VDDD) --------------------------+
 ---------->| synchroniser -> MASH 1-2 (8 MHz frames) --Y--> six-slot PWM mapper   |--PD, ND---+
 CLK 48 MHz | RST_N          step detector ------------------------------------>   |--FAST1:0-+
 --+------->+--------------------------------------------------------------------+           |
   |   +----------------------------------- analog top (cells/meestep.sp) ----------------v--+
   +-->| clkloss: RST_N and "CLK seen in the last ~4 periods" -> clear                          |
       | drv: clock buffer, two retiming flip-flops (CLK fall, clear), two inverters on VR      |
       |      -> P, N  (drawn)                                                                  |
 VREF  | refbuf: VR = 4/3 VREF, 1.07 nF MOS decoupling    bias: constant-gm reference, start-up |
 ----->| rcpole: R0 || fast copies, C0 to VSSA -> XP, XN                                      |
       | mfb: balanced MFB (R1 R2 R3 C1 C2, fast copies), mirror side to VREF, op-amp -> VOUT  |
       +----------------------------------------------------------------------------------------+
```

## Results

Figures from the CI run of commit c5d2e0f (`.ci/run` on a clean clone with the shared folder
beside it, empty HOME, 8 cores: 1585 s, exit 0; SIGNOFF OPEN for meestep, every failure on the
pending list; SIGNOFF PASS for meestep_core): transistors with junction areas, drv and rcpole
simulated from their extracted layout (signoff's tables say "on the schematic" because bias,
refbuf, opamp and clkloss are not drawn), the logic acting through d_cosim; corners tt (1.8 V,
27 C), slow (ss, 1.71 V, 0 C, R and C high), fast (ff, 1.89 V, 100 C, R and C low).

| row | limit | worst | where | status |
|---|---|---|---|---|
| function: worst \|mean VOUT - ideal\| over the held codes | <= 5 mV | 1.41 mV | slow, code 4095 (tt 0.97, fast 0.74) | met |
| settle_tt, settle: 150 mV step to within 5 mV, from a settled start | <= 4 us | 4.82 us | tt (slow 3.27, fast 4.31) | **missed**, pending (out of reach with this exit, doc/failures.rst F8) |
| ripple: peak-to-peak over the corner's worst 2 us windows | <= 3 mV | 2.09 mV | fast, code 1214 (tt 1.01, slow 0.51) | met; the ideal network's worst windows 2.14 / 1.05 / 0.54 mV at fast / tt / slow |
| power: analog power from VDDA | <= 2.5 mW | 1.40 mW | tt, code 4095 | met |
| pm_opamp: op-amp phase margin in its MFB, every fast stage | >= 50 deg | 68.9 deg | fast | met |
| pm_refbuf: buffer phase margin with decoupling, 0 and 120 uA | >= 50 deg | 60.0 deg | tt | met |
| startup: bias current after each ramp / wanted state | >= 0.9 | 1.00 | all | met |
| midcode: mean-of-states error, mean +- 3 sigma, 30 samples | +-4 mV | -0.83 .. +0.56 mV | tt | met |
| clockloss rows (project's own): clear after the clock stops, no clear while it runs, VOUT after the stop, power-up without a clock | <= 167 ns clear | 111 ns clear | slow (tt 89, fast 73) | met, every row at every corner |
| core.error_mv (meestep_core, extracted): mean differential level error, referred to VOUT | <= 5 mV | 1.46 mV | fast | met (DRC, LVS, extraction and the layout fault pass) |
| noise, thd, model_agree, inl (model); logic_bench, logic_reset, flow_* | | | | not built: pending |

Outside CI, on the same circuit (doc/datasheet.rst): at the six crossings of `make crossings`
every row is met except settle (4.25-4.83 us at three of them); the midcode samples at slow and
fast give -0.94 .. +0.52 mV and -0.74 .. +0.58 mV (`make midcode-corners`).

Nothing here is signed off: only SIGNOFF PASS is, and `signoff/pending` lists what is open.

## Use

Tools it needs, all on the build machine: `signoff` (the project's sign-off command; only its
last line SIGNOFF PASS is signed off: SIGNOFF OPEN means that all that failed is on the list in
`signoff/pending`), ngspice 45 with XSPICE and its Icarus shim, Icarus Verilog, Magic, Python 3
with NumPy, make; matplotlib only for `make plots`, which installs it in a venv under build/.
The kit is sky130A under `$PDK_ROOT`.

    make run     # the whole circuit at typical, transistors with the logic acting: VOUT at the held codes
    make test    # the project's tests (what .ci/run calls before the sign-off run)

`make signoff` runs the whole sign-off of `signoff/meestep_core.toml` (the drawn core: DRC, LVS,
extraction, the core bench) and `signoff/meestep.toml` (every bench at every corner; tens of
minutes). `.ci/run` builds everything from source (the logic and the layout), runs the tests, runs
`signoff run` on each configuration in `signoff/` (both at once) and prints `signoff/pending`;
about 27 minutes on 8 cores. Outside CI: `make layout`, `make blocks` (the block decks), `make
sweep` (every code's worst ripple window on the ideal-part network), `make settle-sweep`, `make
crossings` (the specification's crossings), `make midcode-corners` (the midcode samples at slow
and fast), `make plots`.

## Where things are

| folder | what |
|---|---|
| cells/ | one block a file: bias, refbuf, drv, rcpole, opamp, clkloss (the leaf cells), mfb (around the op-amp), meestep (the analog top) |
| layout/ | core.tcl: drv and rcpole drawn from the kit's device generators (make layout) |
| rtl/ | the logic: synchroniser, MASH 1-2, slot mapper, fast-settle control; rtl/cosim/ wraps it for ngspice's d_cosim (with the settled start's state load) |
| benches/ | the sign-off benches (levels, step, loop, startup, midcode, clockloss, core), their measurements, and the block decks in benches/blocks/ |
| signoff/ | the two sign-off configurations (meestep, meestep_core), their locked limits, and the pending list |
| tests/ | the measurements' and tools' tests, the logic's Icarus test, the planted faults |
| tools/ | the ideal-part network driven by the logic's own sequence (network.py, logic_trace.sv), the ripple and settle sweeps, the settled start, the crossings, filter_design.py |
| doc/ | the datasheet, the design review table, the design failures, the ripple sweep, crossings and midcode-corners tables |
