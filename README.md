# meestep

A 12-bit voltage-identification DAC IP on SKY130 that sets the regulator setpoint of an
accelerator's core rail: VOUT = (2/3) VREF (1 + CODE/4096), 0.600-1.19985 V into 10 pF
(146.5 uV a code), DVFS steps of 150 mV specified to settle within 4 us (missed at every corner:
4.82 us at typical for the steps 1536 <-> 2560, longer for others, see Results), from 1.71-1.89 V
and 0-100 C, a 48 MHz clock and a 0.9 V reference.

A two-stage triple-integration MASH noise shaper (1-2, seven levels, local feedback a = 1/4) in
SystemVerilog drives a differential six-slot PWM of retimed CMOS inverters on VR = (4/3) VREF; an
RC pole and a two-stage Miller op-amp in a balanced multiple-feedback low-pass smooth it. After a
code step of more than 32 codes the logic opens a fast-settle window in which every resistor of
the filter is switched to 1/2.5, 1/2 and 1/1.5 of itself in stages, keeping the DC gain. A
clock-loss clear empties the drivers when CLK stops. The core (drv and rcpole) is drawn in Magic
and simulated from its extraction. A real-number model in SystemVerilog (the RTL itself driving the
analog half's state equations, its parameters from block simulations at each corner) carries the
noise, distortion and linearity figures and the long records.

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

Figures from the CI run of commit 4007c06 (`.ci/run` on a clean clone with the shared folder
beside it, empty HOME, 8 cores: 1702 s, exit 0; SIGNOFF OPEN for meestep, every failure on the
pending list; SIGNOFF PASS for meestep_core), every one as in the CI run of commit 8510c7d.
Views: "transistors" is the whole circuit with the logic acting through d_cosim, drv and rcpole
simulated from their extracted layout (signoff's tables say "on the schematic" because bias,
refbuf, opamp and clkloss are not drawn); "model" is the real-number model with its parameters
from block simulations at the same corner. Corners tt (1.8 V, 27 C), slow (ss, 1.71 V, 0 C, R and
C high), fast (ff, 1.89 V, 100 C, R and C low).

| row | limit | worst | where | view | status |
|---|---|---|---|---|---|
| function: worst \|mean VOUT - ideal\| over the held codes | <= 5 mV | 1.41 mV | slow, code 4095 (tt 0.97, fast 0.74) | transistors | met |
| settle_tt, settle: 150 mV step to within 5 mV, from a settled start | <= 4 us | 4.82 us for the steps 1536 <-> 2560 | tt (slow 3.27, fast 4.31); other quarter-span steps take longer, and the row is missed at every corner, slow included | transistors | **missed**, pending (out of reach with this exit, doc/failures.rst F8) |
| ripple: peak-to-peak over the corner's worst 2 us windows | <= 3 mV | 2.09 mV | fast, code 1214 (tt 1.01, slow 0.51) | transistors | met; the model's worst windows the same to 0.01 mV |
| power: analog power from VDDA | <= 2.5 mW | 1.40 mW | tt, code 4095 | transistors | met |
| pm_opamp: op-amp phase margin in its MFB, every fast stage | >= 50 deg | 68.9 deg | fast | schematic | met |
| pm_refbuf: buffer phase margin with decoupling, 0 and 120 uA | >= 50 deg | 60.0 deg | tt | schematic | met |
| startup: bias current after each ramp / wanted state | >= 0.9 | 1.00 | all | schematic | met |
| midcode: mean-of-states error, mean +- 3 sigma, 30 samples | +-4 mV | -0.83 .. +0.56 mV | tt | transistors | met |
| noise: in-band 1 Hz - 125 kHz at mid-code (.noise of the static circuit, an estimate, with the model's shaped quantisation) | <= 20 uV | 17.9 uV | slow (tt 16.6, fast 16.7) | .noise and model | met |
| thd: 10 kHz tone at -6 dBFS, harmonics 2-10 | <= -72 dB | -72.2 dB | fast (tt -73.1, slow -73.8) | model | met (0.2 dB to spare: VREF's source resistance, F21) |
| model_agree: the step's settle time, model against transistors | <= 10 % | 50.6 % | tt (slow 0.5, fast 0.3) | model, transistors | **missed**, pending (doc/failures.rst F18) |
| inl (stretch): every code against the best line | <= 1 LSB | 1.96 LSB | fast (tt 1.69, slow 1.60) | model | missed; a stretch row, gates nothing |
| logic_bench: failures of the self-checking bench around the model | 0 | 0 | | RTL and model, Icarus | met |
| logic_reset: unknown outputs after reset | 0 | 0 | | RTL and model, Icarus | met |
| flow_setup, flow_hold: stock OpenROAD flow, 48 MHz, 5 % derate | >= 0 ns | 6.80 ns, 0.122 ns | slow, fast Liberty | routed netlist | met |
| flow_route: routing and antenna violations | 0 | 0 | | routed layout | met |
| clockloss rows (project's own): clear after the clock stops, no clear while it runs, VOUT after the stop, power-up without a clock, the drivers' current after the clear | <= 167 ns clear, <= 1 uA | 111 ns clear, 3.5e-4 uA | slow (tt 89, fast 73) | transistors | met, every row at every corner |
| core.error_mv (meestep_core, extracted): mean differential level error, referred to VOUT | <= 5 mV | 1.46 mV | fast | extracted | met (DRC, LVS, extraction and the layout fault pass) |

Planted faults, each caught in CI: bias_startup_gate (row startup), refbuf_pair_width (row noise:
57.9-75.1 uV over the corners), logic_fast_threshold (row logic_bench), layout_open_finger (LVS of
the drawn core).

Outside CI, on the same circuit (doc/datasheet.rst): at the six crossings of `make crossings`
every row is met except settle (4.25-4.83 us at three of them for the steps 1536 <-> 2560); the
midcode samples at slow and fast give -0.94 .. +0.52 mV and -0.74 .. +0.58 mV (`make
midcode-corners`); the worst ripple codes on the model match the transistors' (`make
model-sweep`, doc/model_ripple.txt).

Nothing here is signed off: only SIGNOFF PASS is, and `signoff/pending` lists what is open.

## Use

Tools it needs, all on the build machine: `signoff` (the project's sign-off command; only its
last line SIGNOFF PASS is signed off: SIGNOFF OPEN means that all that failed is on the list in
`signoff/pending`), ngspice 45 with XSPICE and its Icarus shim, Icarus Verilog, Magic, OpenROAD
and Yosys with the kit's stock flow under `$FLOW_HOME`, Python 3 with NumPy, make; matplotlib only
for `make plots`, which installs it in a venv under build/; KLayout's Python module only for
`make layout-png` (doc/core_layout.png), in the Python that `$PYTHON_EXE` names.
The kit is sky130A under `$PDK_ROOT`.

    make run     # the whole circuit at typical, transistors with the logic acting: VOUT at the held codes
    make test    # the project's tests (what .ci/run calls before the sign-off run)

`make run` builds the logic and the layout (Magic's output goes to build/layout/magic.log) and runs
the levels bench at tt, its six held codes side by side: 11 lines, the VOUT of each held code and
the rows they meet, in 254 s on 8 cores (a clean clone of commit a7b3d05).

`make signoff` runs the whole sign-off of `signoff/meestep_core.toml` (the drawn core: DRC, LVS,
extraction, the core bench) and `signoff/meestep.toml` (every bench at every corner; tens of
minutes). `.ci/run` builds everything from source (the logic and the layout), runs the tests, runs
`signoff run` on each configuration in `signoff/` (both at once, sharing the cores: every
simulation of meestep's benches holds one of a pool of tokens, one a core, benches/slots.py; the
drawn core's run keeps one core), prints the tables of those runs, each bench's longest run
against its time-out (tools/bench_times.py) and `signoff/pending`: 1702 s on 8 cores in the CI
run of commit 4007c06, 3232 s with eight one-thread load processes beside it. Outside CI: `make layout`,
`make blocks` (the block decks), `make sweep` (every code's worst ripple window on the ideal-part
network), `make model-sweep` (the worst codes on the real-number model), `make settle-sweep`,
`make crossings` (the specification's crossings), `make midcode-corners` (the midcode samples at
slow and fast), `make plots`, `make layout-png`.

## Where things are

| folder | what |
|---|---|
| cells/ | one block a file: bias, refbuf, drv, rcpole, opamp, clkloss (the leaf cells), mfb (around the op-amp), meestep (the analog top) |
| layout/ | core.tcl: drv and rcpole drawn from the kit's device generators (make layout) |
| rtl/ | the logic: synchroniser, MASH 1-2, slot mapper, fast-settle control; rtl/cosim/ wraps it for ngspice's d_cosim (with the settled start's state load) |
| model/ | the real-number model: the logic's RTL driving the analog half's state equations (meestep_analog.sv), and its runs for the model bench |
| flow/ | the logic through the kit's stock OpenROAD flow (config.mk, constraint.sdc, run.py) |
| benches/ | the sign-off benches (levels, step, loop, startup, midcode, clockloss, core, model, logic), their measurements, the model's block simulations (model_blocks.py), and the block decks in benches/blocks/ |
| signoff/ | the two sign-off configurations (meestep, meestep_core), their locked limits, and the pending list |
| tests/ | the measurements' and tools' tests, the logic's Icarus tests (tests/rtl; tests/logic: the bench around the model and the reset test), the planted faults |
| tools/ | the ideal-part network driven by the logic's own sequence (network.py, logic_trace.sv), the ripple and settle sweeps, the settled start, the crossings, filter_design.py |
| doc/ | the datasheet, the design review table, the design failures, the ripple sweeps (network and model), crossings and midcode-corners tables, the curves |
