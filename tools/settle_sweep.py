"""The 150 mV step (1536 <-> 2560) on the ideal-part network (tools/network.py), driven by the
logic's own PD, ND and FAST (rtl/meestep_logic.sv in Icarus, tools/logic_trace.sv).

Settle time as benches/step_post.py measures it: from the code's change until VOUT last leaves
its final value +- 5 mV, the final value being the mean of the last 1 us before the next event.

Cases:
  bench    the step bench as it stands (benches/step.sp): from settled.sp's .ic of 1536 and the
           logic's reset, 2560 at 1 us, 1536 at 9 us, end at 17 us
  settled  each code held from its settled state for 13 us (the logic from reset with that code,
           so its state is the logic's own), then the step, then 12 us: up and down apart
Op-amp: one pole, A0 68 dB, GBW as given ("ideal": near-ideal), GBW multiplied by gbw_fast
while FAST is up.

Usage:
  python3 tools/settle_sweep.py reproduce [--out FILE]      the review's cases
  python3 tools/settle_sweep.py sweep|all [--out FILE] [--gbw MHZ,...] [--fast-mult M,...]
                                 [--n3 A:B:STEP] [--n2 ...] [--n1 ...]
Work files go to build/settle (traces, compiled benches). One Icarus process at a time per
worker, at most two workers; numpy on one thread.
"""

import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import argparse                                                      # noqa: E402
import concurrent.futures                                            # noqa: E402
import itertools                                                     # noqa: E402
import subprocess                                                    # noqa: E402
import sys                                                           # noqa: E402
import time                                                          # noqa: E402
from pathlib import Path                                             # noqa: E402

import numpy as np                                                   # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import network as nw                                                 # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "settle"
RC = (0.747, 0.789, 1.0, 1.257, 1.33)
RC_NAME = {0.747: "x0.747", 0.789: "fast x0.789", 1.0: "tt x1", 1.257: "slow x1.257", 1.33: "x1.33"}
BAND = 5e-3
FINAL = 1e-6
STEP_V = 0.150
LO, HI = 1536, 2560
SAMPLES = 2
HOLD_SLOTS = 624            # 13 us before the step: the step at the fall in slot 623 (t = 13 us)
AFTER_SLOTS = 576           # 12 us after it
PHASE_SLOTS = 24            # a later step phase: 4 frames later
WORKERS = 2


class SweepError(Exception):
    pass


def slot_of(t):
    """The slot whose CLK fall is at time t (t = (k + 1) T)."""
    k = round(t / nw.T_SLOT) - 1
    if abs((k + 1) * nw.T_SLOT - t) > 1e-12:
        raise SweepError(f"{t} s is not at a CLK fall")
    return k


# ---------------------------------------------------------------- the logic
def compiled(n3, n2, n1, ni, step=32):
    """build/settle/lt_N3_N2_N1_NI.vvp: tools/logic_trace.sv with rtl/*.sv, compiled once a run."""
    WORK.mkdir(parents=True, exist_ok=True)
    vvp = WORK / f"lt_{n3}_{n2}_{n1}_{ni}_{step}.vvp"
    if not vvp.is_file():
        rtl = sorted(str(p) for p in (ROOT / "rtl").glob("meestep_*.sv"))
        cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "logic_trace",
               f"-Plogic_trace.NI={ni}", f"-Plogic_trace.N3={n3}", f"-Plogic_trace.N2={n2}",
               f"-Plogic_trace.N1={n1}", f"-Plogic_trace.STEP={step}", "-o", str(vvp) + ".tmp",
               str(ROOT / "tools" / "logic_trace.sv"), *rtl]
        done = subprocess.run(cmd, capture_output=True, text=True)
        if done.returncode:
            raise SweepError(f"iverilog failed: {done.stderr.strip()[:300]}")
        os.replace(str(vvp) + ".tmp", vvp)
    return vvp


def trace(n3, n2, n1, schedule, nslots, tag):
    """Run the logic on a schedule (one line an instance, logic_trace's +sched format);
    returns [slots, instances] of {pd, nd, fast}."""
    vvp = compiled(n3, n2, n1, len(schedule))
    sched = WORK / f"{tag}.sched"
    out = WORK / f"{tag}.trace"
    sched.write_text("".join(line + "\n" for line in schedule))
    done = subprocess.run(["vvp", "-n", str(vvp), f"+slots={nslots}", f"+out={out}", f"+sched={sched}"],
                          capture_output=True, text=True, cwd=WORK)
    if done.returncode or "FATAL" in done.stdout.upper() or "ERROR" in done.stdout.upper():
        raise SweepError(f"vvp failed ({tag}): {(done.stdout + done.stderr).strip()[:300]}")
    _, val = nw.read_trace(out)
    return val


# ---------------------------------------------------------------- the measure
def window_mean(t, v, t0, t1):
    inside = (t >= t0) & (t < t1)
    if inside.sum() < 10:
        raise SweepError(f"window {t0}..{t1}: too few samples")
    return v[..., inside].mean(-1)


def settle_time(t, v, t_event, t_end, final, band=BAND):
    """As benches/measure.py settle_time, over the last axis of v (any leading shape): from
    t_event until v last leaves final +- band in [t_event, t_end], the crossing interpolated.
    NaN where v is still outside at t_end."""
    inside = (t >= t_event) & (t <= t_end)
    tw, vw = t[inside], v[..., inside]
    final = np.asarray(final)[..., None]
    out = np.abs(vw - final) > band
    n = out.shape[-1]
    last = np.where(out.any(-1), n - 1 - np.argmax(out[..., ::-1], axis=-1), -1)
    res = np.zeros(last.shape)
    still = out[..., -1]
    idx = np.clip(last, 0, n - 2)
    vi = np.take_along_axis(vw, idx[..., None], -1)[..., 0]
    vj = np.take_along_axis(vw, idx[..., None] + 1, -1)[..., 0]
    edge = final[..., 0] + np.copysign(band, vi - final[..., 0])
    frac = np.where(vi != vj, (vi - edge) / np.where(vi != vj, vi - vj, 1), 0)
    res = np.where(last >= 0, tw[idx] + frac * (tw[idx + 1] - tw[idx]) - t_event, 0.0)
    return np.where(still, np.nan, res)


# ---------------------------------------------------------------- the cases
def op_amps(spec):
    """'ideal' or GBW in MHz -> Network keyword arguments."""
    return {"ideal": True} if spec == "ideal" else {"gbw": float(spec) * 1e6}


def bench_case(n3, n2, n1, opamps, rcs=(0.789, 1.257)):
    """The step bench as it stands: (up, down) settle [opamp, rc] in seconds."""
    t_up, t_down, t_end = 1e-6, 9e-6, 17e-6
    s_up, s_down = slot_of(t_up), slot_of(t_down)
    nslots = round(t_end / nw.T_SLOT)
    tr = trace(n3, n2, n1, [f"{LO} {s_up} {HI} {s_down} {LO}"], nslots, f"bench_{n3}_{n2}_{n1}")
    res = np.zeros((2, len(opamps), len(rcs)))
    for i, op in enumerate(opamps):
        nets = [nw.Network(rc=rc, **op) for rc in rcs]
        x0 = np.stack([n.start(nw.ic_settled_sp(LO, n.vref)) for n in nets])[:, None, :]
        v, _, _ = nw.simulate(nets, tr, x0, samples=SAMPLES)
        t = nw.sample_times(nslots, SAMPLES)
        before = window_mean(t, v, t_up - FINAL, t_up)
        high = window_mean(t, v, t_down - FINAL, t_down)
        low = window_mean(t, v, t_end - FINAL, t_end)
        for name, moved in (("up", high - before), ("down", high - low)):
            if (abs(moved - STEP_V) > 0.1 * STEP_V).any():
                raise SweepError(f"bench case: the step {name} moved VOUT by {moved} V")
        res[0, i] = settle_time(t, v, t_up, t_down, high)[:, 0]
        res[1, i] = settle_time(t, v, t_down, t_end, low)[:, 0]
    return res


def settled_traces(schedules, phases=1):
    """Traces of the settled up and down steps for each (n3, n2, n1): {sched: [slots, 2 phases]},
    columns (up, down) for phase 0, then phase 1, ...: phase p steps PHASE_SLOTS p slots later
    (4 frames a phase; the held codes' MASH patterns repeat every 32 frames)."""
    nslots = HOLD_SLOTS + PHASE_SLOTS * (phases - 1) + AFTER_SLOTS
    lines = []
    for p in range(phases):
        ev = HOLD_SLOTS + PHASE_SLOTS * p - 1
        lines += [f"{LO} {ev} {HI}", f"{HI} {ev} {LO}"]
    tag = "settled%s_%%d_%%d_%%d" % ("" if phases == 1 else f"_p{phases}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        got = pool.map(lambda s: trace(*s, lines, nslots, tag % s), schedules)
        return dict(zip(schedules, got))


def settled_case(traces, keys, nets):
    """Settle (seconds) of the settled up/down steps: [len(keys), nets, 2 phases] (up, down for
    each phase) for the traces of keys (each [slots, 2 phases], settled_traces), every net."""
    tr = np.concatenate([traces[k] for k in keys], axis=1)             # [slots, 2 P K]
    nslots, ncol = tr.shape[0], traces[keys[0]].shape[1]
    phases = ncol // 2
    codes = np.array([LO, HI] * phases * len(keys))
    x0 = np.stack([np.stack([n.start(nw.settled_state(n, c)) for c in codes]) for n in nets])
    v, _, _ = nw.simulate(nets, tr, x0, samples=SAMPLES)
    t = nw.sample_times(nslots, SAMPLES)
    t_end = t[-1]
    v = v.reshape(len(nets), len(keys), phases, 2, -1)
    final = window_mean(t, v, t_end - FINAL, t_end + 1e-12)
    st = np.zeros(v.shape[:-1])
    for p in range(phases):
        t_ev = (HOLD_SLOTS + PHASE_SLOTS * p) * nw.T_SLOT
        before = window_mean(t, v[:, :, p], t_ev - FINAL, t_ev)
        moved = np.abs(final[:, :, p] - before)
        if (np.abs(moved - STEP_V) > 0.1 * STEP_V).any():
            raise SweepError(f"settled case: a step moved VOUT by {moved.min()} .. {moved.max()} V")
        st[:, :, p] = settle_time(t, v[:, :, p], t_ev, t_end, final[:, :, p])
    return st.reshape(len(nets), len(keys), ncol).transpose(1, 0, 2)


def mean_drive_case(tr, net, code_a, code_b):
    """The settled step with the logic's FAST sequence but the drivers at the code's exact mean
    (VP, VN constant), stepped at the first frame that plays the new code (where FAST rises),
    half a slot after its rise as P/N are: the response without the MASH's transient and
    ripple. tr: one instance's trace [slots]. Returns (t, vout), two samples a slot."""
    nslots = tr.shape[0]
    first = HOLD_SLOTS + int(np.argmax((tr[HOLD_SLOTS:] & 3) == 3))
    if (tr[first] & 3) != 3:
        raise SweepError("mean drive: FAST never rose after the step")
    vd = [(2 / 3 * net.vref * (1 + c / 4096) - net.vref) * 7 / 3 for c in (code_a, code_b)]
    us = [np.array([net.vr / 2 + d / 2, net.vr / 2 - d / 2, net.vref]) for d in vd]
    x = net.start(nw.settled_state(net, code_a))
    maps = {(f, h): net.discrete(f, h) for f in range(4) for h in (net.delay, nw.T_SLOT - net.delay)}
    out = []
    for k in range(nslots):
        f = int(tr[k] & 3)
        for piece, h in enumerate((net.delay, nw.T_SLOT - net.delay)):
            u = us[1] if (k > first or (k == first and piece == 1)) else us[0]
            p, g = maps[(f, h)]
            out.append(x[nw.VO])
            x = p @ x + g @ u
    t = np.repeat(nw.T_SLOT / 2 + np.arange(nslots) * nw.T_SLOT, 2)
    t[1::2] += net.delay
    return t, np.array(out)


# ---------------------------------------------------------------- printing
def fmt(x):
    return " n/s " if not np.isfinite(x) else f"{x * 1e6:5.2f}"


def reproduce(write):
    t0 = time.time()
    write("# meestep settle: ideal-part network (tools/network.py) driven by rtl/meestep_logic.sv")
    write("# (tools/logic_trace.sv); one-pole op-amp A0 68 dB; settle to +-5 mV as step_post.py")
    write("")
    ops = ["ideal", "8", "12.8"]
    write("1. the step bench as it stands (settled.sp .ic of 1536, reset, up at 1 us, down at 9 us),")
    write("   schedule (16, 6, 6); settle us up / down; transistors: fast 4.61, slow 4.99 (worse of two)")
    r = bench_case(16, 6, 6, [op_amps(o) for o in ops], rcs=(0.789, 1.0, 1.257))
    write("   op-amp      fast x0.789    tt x1       slow x1.257")
    for i, o in enumerate(ops):
        write(f"   {o:>6} MHz " + "  ".join(f"{fmt(r[0, i, j])}/{fmt(r[1, i, j])}" for j in range(3)))
    write("")
    write("2. settled start (each code held 13 us from its settled state, the logic from reset),")
    write("   settle us up / down; review: fast 2.63 / 1.87, slow 5.51 / 4.69 (16, 6, 6)")
    scheds = [(16, 6, 6), (12, 4, 18), (8, 4, 18), (16, 4, 18)]
    trs = settled_traces(scheds)
    for op in ["ideal", "8", "12.8", "16", "40"]:
        nets = [nw.Network(rc=rc, **op_amps(op)) for rc in RC]
        res = settled_case(trs, scheds, nets)
        write(f"   op-amp {op} MHz" if op != "ideal" else "   op-amp ideal")
        write("     schedule    " + "  ".join(f"{RC_NAME[rc]:>11}" for rc in RC))
        for i, s in enumerate(scheds):
            write(f"     {str(s):11} " + "  ".join(f"{fmt(res[i, j, 0])}/{fmt(res[i, j, 1])}" for j in range(len(RC))))
    write("")
    write("3. MASH transient: the settled up step, ideal op-amp, (16, 6, 6), RC x1: real sequence vs")
    write("   the drivers at the code's exact mean (VP, VN constant, stepped at the P/N retiming)")
    net = nw.Network(rc=1.0, ideal=True)
    real = settled_case(trs, [(16, 6, 6)], [net])[0, 0]
    t, v = mean_drive_case(trs[(16, 6, 6)][:, 0], net, LO, HI)
    t_ev = HOLD_SLOTS * nw.T_SLOT
    final = v[(t >= t[-1] - FINAL)].mean()
    mean_st = settle_time(t, v[None, :], t_ev, t[-1], np.array([final]))[0]
    write(f"   real sequence up {fmt(real[0])} us, mean drive up {fmt(mean_st)} us; review 2.95 vs 2.92")
    write(f"   (mean-drive peak overshoot {(v[t > t_ev].max() - final) * 1e3:.2f} mV)")
    write(f"# reproduce: {time.time() - t0:.0f} s")


def parse_range(text):
    a, b, s = (int(x) for x in text.split(":"))
    return list(range(a, b + 1, s))


def sweep(write, gbws, mults, n3s, n2s, n1s, keep=12, phases=1, speeds=None):
    t0 = time.time()
    base = [(n3, n2, n1) for n3 in n3s for n2 in n2s for n1 in n1s]
    needed = sorted({(n3 + d, n2, n1) for n3, n2, n1 in base for d in (-4, 0, 4) if n3 + d >= 1})
    base = [s for s in base if s[0] - 4 >= 1]
    trs = settled_traces(needed, phases)
    write(f"# sweep: {len(base)} schedules (N3 +- 4 each: {len(needed)} logic runs), GBW {gbws} MHz,")
    write(f"# the step at {phases} phase(s) of the MASH pattern (13 us after reset, then every 4 frames)")
    if speeds:
        write(f"# FAST stage resistor divisors (3, 2, 1): {speeds[3]}, {speeds[2]}, {speeds[1]} (the cells: 2.5, 2, 1.5)")
    write(f"# FAST multipliers {mults}, RC {RC}; figure: the worst of up/down over N3-4, N3, N3+4 and RC")
    results = []
    for g, m in itertools.product(gbws, mults):
        nets = [nw.Network(rc=rc, gbw=g * 1e6, gbw_fast=m, speeds=speeds) for rc in RC]
        res = {}
        per = max(1, 300 // (2 * phases))
        for i in range(0, len(needed), per):
            keys = needed[i:i + per]
            st = settled_case(trs, keys, nets)                     # [K, rc, 2]
            for k, s in zip(keys, st):
                res[k] = s
        for s in base:
            arr = np.stack([res[(s[0] + d, s[1], s[2])] for d in (-4, 0, 4)])   # [3, rc, 2]
            worst = np.nanmax(np.where(np.isnan(arr), np.inf, arr))
            results.append((worst, g, m, s, arr))
        write(f"#   GBW {g} MHz x{m} in FAST: best {min(r[0] for r in results if r[1] == g and r[2] == m) * 1e6:.2f} us"
              f"  ({time.time() - t0:.0f} s)")
    results.sort(key=lambda r: r[0])
    write("")
    write("best candidates: worst settle (us) over RC x0.747..x1.33, N3-4..N3+4, up and down, step phases;")
    write("then per RC the worst over N3 +- 4 and up/down, and the N3-4 / N3 / N3+4 worst")
    write("  worst  GBW MHz  xFAST  (N3,N2,N1)   " + "  ".join(f"{RC_NAME[rc]:>11}" for rc in RC) + "   N3-4  N3  N3+4")
    for worst, g, m, s, arr in results[:keep]:
        per_rc = np.where(np.isnan(arr), np.inf, arr).max(axis=(0, 2))
        per_d = np.where(np.isnan(arr), np.inf, arr).max(axis=(1, 2))
        write(f"  {fmt(worst)}  {g:7.1f}  {m:5.2f}  {str(s):12} " + "  ".join(f"{fmt(x):>11}" for x in per_rc)
              + "  " + " ".join(fmt(x) for x in per_d))
    for g, m in itertools.product(gbws, mults):
        best = [r for r in results if r[1] == g and r[2] == m][:3]
        write(f"  GBW {g} MHz x{m}: " + ", ".join(f"{r[3]} {fmt(r[0])}" for r in best))
    write(f"# sweep: {time.time() - t0:.0f} s")
    return results


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=["reproduce", "sweep", "all"])
    ap.add_argument("--out", help="also write the table to this file (rewritten as it grows)")
    ap.add_argument("--gbw", default="12.8", help="op-amp GBW at x1, MHz, comma-separated")
    ap.add_argument("--fast-mult", default="1", help="GBW multiplier while FAST is up, comma-separated")
    ap.add_argument("--n3", default="8:24:2")
    ap.add_argument("--n2", default="0:8:2")
    ap.add_argument("--n1", default="0:24:3")
    ap.add_argument("--keep", type=int, default=15)
    ap.add_argument("--phases", type=int, default=1, help="step phases (every 4 frames) to take the worst of")
    ap.add_argument("--speeds", help="resistor divisors of FAST = 3, 2, 1 (default 2.5,2,1.5: the cells)")
    a = ap.parse_args()
    lines = []

    def write(line):
        print(line, flush=True)
        lines.append(line)
        if a.out:
            Path(a.out).write_text("\n".join(lines) + "\n")

    try:
        if a.what in ("reproduce", "all"):
            reproduce(write)
            write("")
        if a.what in ("sweep", "all"):
            sweep(write, [float(x) for x in a.gbw.split(",")], [float(x) for x in a.fast_mult.split(",")],
                  parse_range(a.n3), parse_range(a.n2), parse_range(a.n1), a.keep, a.phases,
                  dict(zip((3, 2, 1), (float(x) for x in a.speeds.split(",")))) if a.speeds else None)
    except (SweepError, nw.NetworkError) as error:
        print(f"settle_sweep error: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
