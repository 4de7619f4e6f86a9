"""model: the real-number model at one corner, with its parameters from block simulations there,
and the transistors' step beside it.

A command bench (signoff runs it at each corner; nothing is kept between runs), in $SIGNOFF_DIR:
 1. the blocks (benches/model_blocks.py, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST: drv and
    rcpole as extracted, the others from their netlists): the drivers' on-resistances and
    delays, R and C of the filter in every FAST stage, the op-amp's A0, GBW and output
    resistance, the refbuf's output impedance; and the in-band noise by .noise of the chain with
    the drivers in each static state. They go to model_params.txt.
 2. the model (model/meestep_model_bench.sv in Icarus, the logic's RTL unchanged) on those
    parameters: the 150 mV step, a 10 kHz tone at -6 dBFS, mid-code held, every code (INL).
 3. the transistors' 150 mV step up (benches/step.py's run: the whole circuit with the logic,
    from code 1536's settled state 13 us after reset), rerun here.
Figures:
  settle_model_us, settle_tran_us  the step up 1536 -> 2560 on each (benches/step_post.py one_step:
                   from the code's change until VOUT last leaves its final value +- 5 mV); the
                   model runs the same logic from reset, so the step lands on the same frame
  settle_agree_pct |model - transistors| / transistors (row model_agree)
  thd_db           harmonics 2 to 10 of 41 cycles in 32768 frames (10.01 kHz, -6 dBFS) over the
                   fundamental, frame means of VOUT, rectangular window (coherent sampling)
  thd_code_db      the same of the 12-bit code sequence itself (it must sit far below thd_db)
  noise_analog_uv  the .noise estimate: rms 1 Hz - 125 kHz at VOUT, the mean power of the two
                   static driver states (ngspice has no periodic noise analysis and its devices
                   are silent in transient: an estimate, not a measurement of the running circuit)
  noise_q_uv       the model's own in-band fluctuation at mid-code (the shaped quantisation noise;
                   the model is noiseless otherwise), 16384 frame means, Hann window, 3rd bin to 125 kHz
  noise_uv         sqrt(noise_analog^2 + noise_q^2) (row noise)
  inl_lsb          every code's mean on the model against the best straight line, in LSB of
                   (2/3) VREF / 4096 (stretch row inl). Each code is held 16 frames and its last 12
                   averaged; the short window's ripple is taken out by subtracting an ideal copy of
                   the network driven by the same logic (ideal drivers, VR fixed), whose mean is
                   exactly linear in the code: INL is that difference's departure from its line
Usage: python3 benches/model.py   (in $SIGNOFF_DIR, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST)
"""

import concurrent.futures
import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model_blocks  # noqa: E402
import model_post as mp  # noqa: E402
import settled_start  # noqa: E402
import slots  # noqa: E402
import step  # noqa: E402
from measure import MeasureError, condition, run  # noqa: E402
from step_post import one_step  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CODEA, CODEB = 1536, 2560
T_START = (settled_start.QUIET_SLOT + 1) / 48e6      # the transistor run's time 0 in the model: 13 us
FS_FRAME = 8e6
TONE_FRAMES, TONE_CYCLES, TONE_LEAD = 32768, 41, 400
HOLD_FRAMES, HOLD_LEAD = 16384, 160
INL_FRAMES, INL_LEAD = 16, 160
# what the circuit benches put round the IP (benches/inc/sources.sp, cells/meestep.sp): VREF's source
# resistance and the pin's wire load, and VOUT's load (10 pF and the wire load of cells/mfb.sp)
SUB = 8                        # the step's VOUT samples a slot (the transistors' last exit can lie inside one)
BENCH = {"r_vref": 50.0, "c_vref": 50e-15, "cl": 10.05e-12}


def compile_model(folder):
    """model/*.sv and rtl/meestep_*.sv into folder/model.vvp."""
    sources = sorted(str(p) for p in (ROOT / "model").glob("*.sv")) + \
        sorted(str(p) for p in (ROOT / "rtl").glob("meestep_*.sv"))
    if len(sources) < 4:
        raise MeasureError("model/ or rtl/ is missing its sources")
    vvp = Path(folder) / "model.vvp"
    with slots.held():
        done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "meestep_model_bench",
                               "-o", str(vvp), *sources], capture_output=True, text=True)
    if done.returncode:
        raise MeasureError(f"iverilog failed on the model: {done.stderr.strip()[:300]}")
    return vvp


def run_model(folder, vvp, params, mode, out, **args):
    """One run of the model bench; its output file's path. A $fatal, a non-zero exit or no
    'done' line fails."""
    cmd = ["vvp", "-n", str(vvp), f"+model_params={params}", f"+mode={mode}", f"+out={out}"]
    cmd += [f"+{k}={v}" for k, v in args.items()]
    with slots.held():
        done = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{Path(out).stem}.log").write_text(log)
    if done.returncode or "FATAL" in log.upper() or f"meestep_model_bench: {mode} done" not in log:
        raise MeasureError(f"the model's {mode} run failed: {log.strip()[-300:]}")
    return Path(folder) / out


def model_step(folder, vvp, params):
    """settle time (s) of the model's step, on the transistor run's time axis."""
    path = run_model(folder, vvp, params, "step", "model_step.txt", codea=CODEA, codeb=CODEB,
                     tstep=f"{T_START + step.T_STEP:.9e}", tend=f"{T_START + step.T_END:.9e}", model_sub=SUB)
    t, v = mp.read_columns(path, 2)
    table = {"time": list(t - T_START), "v(vout)": list(v)}
    settle, moved = one_step(table, step.T_STEP, table["time"][-1])     # its last rise before T_END
    if moved <= 0:
        raise MeasureError(f"the model's step moved VOUT by {moved * 1e3:.1f} mV, the wrong way")
    return settle


def tran_step(folder, header, netlist, rc, vref):
    """settle time (s) of the transistors' step up: benches/step.py's run, in its own folder."""
    table = step.simulate(folder, "up", CODEA, CODEB, header, netlist, rc, vref)
    settle, moved = one_step(table, step.T_STEP, step.T_END)
    if moved <= 0:
        raise MeasureError(f"the transistors' step moved VOUT by {moved * 1e3:.1f} mV, the wrong way")
    return settle


def model_figures(folder, vvp, params, vref):
    """The model's runs (two at a time) and their figures."""
    jobs = {
        "step": lambda: model_step(folder, vvp, params),
        "tone": lambda: run_model(folder, vvp, params, "tone", "model_tone.txt", frames=TONE_FRAMES,
                                  cycles=TONE_CYCLES, lead=TONE_LEAD),
        "hold": lambda: run_model(folder, vvp, params, "hold", "model_hold.txt", code=2048,
                                  frames=HOLD_FRAMES, lead=HOLD_LEAD),
        "inl": lambda: run_model(folder, vvp, params, "inl", "model_inl.txt", frames=INL_FRAMES,
                                 lead=INL_LEAD),
    }
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        done = {name: pool.submit(job) for name, job in jobs.items()}
        got = {name: f.result() for name, f in done.items()}
    fig = {"settle_model_us": got["step"] * 1e6}
    (tone,) = mp.read_columns(got["tone"], 1)
    fig["thd_db"], amp = mp.thd(tone, TONE_CYCLES)
    fig["tone_amp_mv"] = amp * 1e3
    n = range(TONE_FRAMES)
    codes = [math.floor(2048 + 1024 * math.sin(2 * math.pi * TONE_CYCLES * f / TONE_FRAMES) + 0.5) for f in n]
    fig["thd_code_db"], _ = mp.thd(codes, TONE_CYCLES)
    (hold,) = mp.read_columns(got["hold"], 1)
    fig["noise_q_uv"] = mp.inband_noise(hold, FS_FRAME) * 1e6
    c, _, diff = mp.read_columns(got["inl"], 3)
    fig["inl_lsb"], fig["inl_code"], _ = mp.inl(c, diff, 2.0 / 3.0 * vref / 4096)
    return fig


def main(args):
    if args:
        raise MeasureError("usage: model.py")
    rc, header, netlist = step.corner_inputs()
    vdd, vref = condition("vdd"), condition("vref")
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        tran = pool.submit(tran_step, folder, header, netlist, rc, vref)
        blocks = model_blocks.characterise(folder / "blocks", header, netlist, vdd, vref)
        noise = model_blocks.noise(folder / "noise", header, netlist, vdd, vref)
        params = folder / "model_params.txt"
        model_blocks.write_params(params, {**blocks, **noise, **BENCH, "vref": vref})
        vvp = compile_model(folder)
        fig = model_figures(folder, vvp, params, vref)
        fig["settle_tran_us"] = tran.result() * 1e6
    fig["settle_agree_pct"] = mp.agreement(fig["settle_model_us"], fig["settle_tran_us"])
    fig["noise_analog_uv"] = noise["noise_uv"]
    fig["noise_uv"] = math.hypot(noise["noise_uv"], fig["noise_q_uv"])
    for name in ("settle_model_us", "settle_tran_us", "settle_agree_pct", "thd_db", "thd_code_db",
                 "tone_amp_mv", "noise_analog_uv", "noise_q_uv", "noise_uv", "inl_lsb", "inl_code"):
        value = fig[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        run(main)
    except settled_start.StartError as error:
        print(f"measure error: {error}")
        sys.exit(1)
