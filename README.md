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

Figures from the schematic (transistors with junction areas and estimated wire loads, the logic
acting through d_cosim; nothing is drawn yet), at the corners tt (1.8 V, 27 C), slow (ss, 1.71 V,
0 C, R and C high) and fast (ff, 1.89 V, 100 C, R and C low). Source: `spec/table.md` of the CI
run of commit de8d523 (`.ci/run` on a clean clone with an empty HOME, 8 cores, 2717 s, exit 0).

| row | limit | worst | where | status |
|---|---|---|---|---|
| function_tt: worst \|mean VOUT - ideal\| over the held codes, typical | <= 5 mV | 1.04 mV | tt | met |
| function: the same at every corner | <= 5 mV | 1.41 mV | slow | met |
| settle_tt: 150 mV step to within 5 mV, typical | <= 4 us | 3.73 us | tt | met |
| settle: the same at every corner | <= 4 us | 4.99 us | slow (4.61 fast) | **missed**, pending |
| ripple: peak-to-peak over 2 us, worst held code | <= 3 mV | 0.63 mV | fast | met |
| power: analog power from VDDA | <= 2.5 mW | 1.33 mW | tt | met |
| pm_opamp: op-amp phase margin in its MFB, 10 pF, every fast stage | >= 50 deg | 68.9 deg | fast | met |
| pm_refbuf: buffer phase margin with decoupling, 0 and 120 uA | >= 50 deg | 60.0 deg | tt | met |
| startup: bias current after each ramp / wanted state | >= 0.9 | 1.00 | all | met |
| midcode: mean-of-states error, mean +- 3 sigma, 30 samples | +-4 mV | -0.76 .. +0.78 mV | tt | met |
| noise, thd, model_agree, inl (model) | | | | not built: pending |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | | | not built: pending |

The verdict of that run is SIGNOFF OPEN: everything that fails stands in `signoff/pending`.
Nothing here is signed off: only SIGNOFF PASS is.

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
`signoff run` on each configuration in `signoff/` and prints `signoff/pending`. Outside CI:
`make layout`, `make blocks` (the block decks), `make sweep` (every code's worst ripple window on
the ideal-part network), `make settle-sweep`, `make crossings`, `make plots`.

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
| doc/ | the datasheet, the design review table, the design failures, the ripple sweep and crossings tables |
