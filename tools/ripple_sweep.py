"""Worst-window ripple of every code on the ideal-part network (tools/network.py), driven by the
logic's own sequence (rtl/meestep_logic.sv in Icarus through tools/logic_trace.sv).

Each code is held from the logic's reset and the network's settled state (the mean drive); the
first SETTLE us are not measured (the window opened at reset, the network's start), the next
MEASURE us are. For each code and RC scale: the largest peak-to-peak of VOUT over any 2 us window
(start at every sample, two samples a 48 MHz slot) and where that window starts, in slots from
rise 0 (the logic's reset; time = T/2 + slot T).

Outputs (--out-dir, default build/ripple):
  ripple_all.txt   every code: per RC scale the worst window (mV) and its start slot
  the summary (--summary, e.g. doc/ripple_sweep.txt): per RC scale the 20 worst codes, the
  median over codes, codes that failed; generated, its first lines name the command and commit.

Usage: python3 tools/ripple_sweep.py [--codes A:B] [--workers 2] [--summary FILE]
Icarus runs NI = 64 codes a process, at most --workers processes at once; numpy on one thread.
"""

import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import argparse                                                      # noqa: E402
import concurrent.futures                                            # noqa: E402
import subprocess                                                    # noqa: E402
import sys                                                           # noqa: E402
import time                                                          # noqa: E402
from pathlib import Path                                             # noqa: E402

import numpy as np                                                   # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import network as nw                                                 # noqa: E402
import rtl_params                                                    # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RC = (0.747, 0.789, 1.0, 1.257, 1.33)
NI = 64                      # codes an Icarus process
BATCH = 8                    # Icarus outputs a network batch (512 codes)
SAMPLES = 2                  # VOUT samples a slot
SETTLE = 24e-6               # not measured: the window opened at reset and the network's start
MEASURE = 300e-6
WINDOW = 2e-6


class RippleError(Exception):
    pass


def compile_bench(work):
    vvp = work / f"logic_trace_{NI}.vvp"
    rtl = sorted(str(p) for p in (ROOT / "rtl").glob("meestep_*.sv"))
    cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "logic_trace", f"-Plogic_trace.NI={NI}",
           *rtl_params.iverilog_flags(),
           "-o", str(vvp), str(ROOT / "tools" / "logic_trace.sv"), *rtl]
    done = subprocess.run(cmd, capture_output=True, text=True)
    if done.returncode:
        raise RippleError(f"iverilog failed: {done.stderr.strip()[:300]}")
    return vvp


def run_logic(vvp, work, first, nslots):
    """The trace of codes first .. first + NI - 1 (codes above 4095 are not run: the schedule
    then holds 4095 and its columns are dropped)."""
    out = work / f"trace_{first}.txt"
    sched = work / f"sched_{first}.txt"
    sched.write_text("".join(f"{min(first + i, 4095)}\n" for i in range(NI)))
    done = subprocess.run(["vvp", "-n", str(vvp), f"+slots={nslots}", f"+out={out}", f"+sched={sched}"],
                          capture_output=True, text=True, cwd=work)
    if done.returncode or "FATAL" in done.stdout.upper():
        raise RippleError(f"vvp failed for codes from {first}: {(done.stdout + done.stderr).strip()[:300]}")
    _, val = nw.read_trace(out)
    out.unlink()
    if val.shape != (nslots, NI):
        raise RippleError(f"codes from {first}: trace of shape {val.shape}")
    return val


class WorstWindow:
    """Running worst peak-to-peak over windows of w samples, window starts at every sample from
    sample `begin` on, fed in chunks [nets, cases, n]."""

    def __init__(self, shape, w, begin):
        self.w, self.begin = w, begin
        self.best = np.full(shape, -1.0)
        self.where = np.full(shape, -1, dtype=np.int64)
        self.tail = None             # the last w - 1 samples seen
        self.tail_at = 0             # the sample index of tail[..., 0]
        self.seen = 0

    def feed(self, v):
        n0 = self.seen
        self.seen += v.shape[-1]
        if self.tail is not None:
            v = np.concatenate([self.tail, v], axis=-1)
            n0 = self.tail_at
        w = self.w
        if v.shape[-1] >= w:
            pp = sliding_max(v, w) - (-sliding_max(-v, w))           # window starts n0 .. n0 + n - w
            starts = n0 + np.arange(pp.shape[-1])
            pp = np.where(starts >= self.begin, pp, -1.0)
            i = pp.argmax(-1)
            val = np.take_along_axis(pp, i[..., None], -1)[..., 0]
            better = val > self.best
            self.best = np.where(better, val, self.best)
            self.where = np.where(better, starts[i], self.where)
        keep = min(w - 1, v.shape[-1])
        self.tail = v[..., v.shape[-1] - keep:].copy()
        self.tail_at = n0 + v.shape[-1] - keep


def sliding_max(v, w):
    """max of v[..., i:i + w] for i = 0 .. n - w (van Herk / Gil-Werman, O(n))."""
    n = v.shape[-1]
    nb = -(-n // w)
    pad = nb * w - n
    vp = np.concatenate([v, np.full(v.shape[:-1] + (pad,), -np.inf)], axis=-1) if pad else v
    blocks = vp.reshape(v.shape[:-1] + (nb, w))
    pre = np.maximum.accumulate(blocks, axis=-1).reshape(vp.shape)
    suf = np.maximum.accumulate(blocks[..., ::-1], axis=-1)[..., ::-1].reshape(vp.shape)
    i = np.arange(n - w + 1)
    return np.maximum(suf[..., i], pre[..., i + w - 1])


def sweep(codes, workers, gbw, a0_db, work, log):
    nslots = int(round((SETTLE + MEASURE) / nw.T_SLOT))
    w = int(round(WINDOW / nw.T_SLOT)) * SAMPLES + 1              # both ends of the 2 us window
    begin = int(round(SETTLE / nw.T_SLOT)) * SAMPLES
    nets = [nw.Network(rc=rc, gbw=gbw, a0_db=a0_db) for rc in RC]
    work.mkdir(parents=True, exist_ok=True)
    vvp = compile_bench(work)
    firsts = list(range(codes[0], codes[-1] + 1, NI))
    best = {}
    failed = {}
    t0 = time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for b in range(0, len(firsts), BATCH):
            group = firsts[b:b + BATCH]
            try:
                traces = list(pool.map(lambda f: run_logic(vvp, work, f, nslots), group))
            except RippleError as error:
                for f in group:
                    for c in range(f, min(f + NI, 4096)):
                        failed[c] = str(error)
                log(f"# codes {group[0]}..{group[-1] + NI - 1}: {error}")
                continue
            tr = np.concatenate(traces, axis=1)
            cs = np.array([f + i for f in group for i in range(NI)])
            use = (cs <= codes[-1]) & (cs >= codes[0])
            tr, cs = tr[:, use], cs[use]
            x0 = np.stack([np.stack([n.start(nw.settled_state(n, int(c))) for c in cs]) for n in nets])
            ww = WorstWindow((len(nets), len(cs)), w, begin)
            nw.simulate(nets, tr, x0, samples=SAMPLES, keep=False, on_chunk=lambda k0, v: ww.feed(v), chunk=2048)
            if (ww.best < 0).any():
                raise RippleError("a code got no window")
            for i, c in enumerate(cs):
                best[int(c)] = [(ww.best[r, i], ww.where[r, i] // SAMPLES + (ww.where[r, i] % SAMPLES) / SAMPLES)
                                for r in range(len(nets))]
            log(f"# codes {cs[0]}..{cs[-1]} done ({time.time() - t0:.0f} s)")
    return best, failed


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--codes", default="0:4095")
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--gbw", type=float, default=12.8, help="op-amp GBW, MHz (the circuit: 12.8)")
    ap.add_argument("--a0-db", type=float, default=68.0, help="op-amp A0, dB (68 with its load)")
    ap.add_argument("--out-dir", default=str(ROOT / "build" / "ripple"))
    ap.add_argument("--summary", help="the short table to write (e.g. doc/ripple_sweep.txt)")
    ap.add_argument("--worst", type=int, default=20)
    a = ap.parse_args()
    lo, hi = (int(x) for x in a.codes.split(":"))
    if not 0 <= lo <= hi <= 4095:
        print(f"ripple_sweep error: codes {a.codes}")
        sys.exit(1)
    out = Path(a.out_dir)
    t0 = time.time()
    # the commit that makes the figures: taken before the run
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "tools", "rtl"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    try:
        best, failed = sweep(list(range(lo, hi + 1)), a.workers, a.gbw * 1e6, a.a0_db, out,
                             lambda line: print(line, flush=True))
    except (RippleError, nw.NetworkError) as error:
        print(f"ripple_sweep error: {error}")
        sys.exit(1)
    missing = [c for c in range(lo, hi + 1) if c not in best and c not in failed]
    for c in missing:
        failed[c] = "no result"
    cmd = "python3 tools/ripple_sweep.py " + " ".join(sys.argv[1:])
    made = f"commit {commit}" + (" with uncommitted changes in tools/ or rtl/" if dirty else "")
    rows = [f"# {c} " + " ".join(f"{best[c][r][0] * 1e3:.4f} {best[c][r][1]:.1f}" for r in range(len(RC)))
            for c in sorted(best)]
    (out / "ripple_all.txt").write_text(
        f"# generated by {cmd} ({made}); ideal-part network, op-amp {a.gbw} MHz {a.a0_db} dB\n"
        f"# code, then for RC {' '.join(map(str, RC))}: worst 2 us p-p (mV) and its start (slots from rise 0)\n"
        + "\n".join(r[2:] for r in rows) + "\n")
    lines = [
        "meestep ripple sweep: worst 2 us peak-to-peak of VOUT, every code (GENERATED FILE, do not edit)",
        f"generated by: {cmd}",
        f"from: {made}; {time.time() - t0:.0f} s",
        f"ideal-part network (tools/network.py): one-pole op-amp GBW {a.gbw} MHz, A0 {a.a0_db} dB, Ron {nw.RON} ohm;",
        "driven by rtl/meestep_logic.sv's own PD/ND/FAST (Icarus, tools/logic_trace.sv), each code held from",
        f"reset and the network's settled state; the first {SETTLE * 1e6:.0f} us not measured, then {MEASURE * 1e6:.0f} us;",
        "every 2 us window (start at every half slot); start = the window's first slot counted from the",
        "logic's reset (CLK rise 0), time = (slot + 0.5) x 20.833 ns. Spec limit: 3 mV at every corner.",
        f"codes {lo}..{hi}; failed to run: {', '.join(map(str, sorted(failed))) or 'none'}",
        "",
    ]
    for r, rc in enumerate(RC):
        vals = np.array([best[c][r][0] for c in sorted(best)]) * 1e3
        order = sorted(best, key=lambda c: -best[c][r][0])[:a.worst]
        lines.append(f"RC x{rc}: median {np.median(vals):.3f} mV, worst {vals.max():.3f} mV; "
                     f"codes over 3 mV: {int((vals > 3).sum())}")
        lines.append("  code   mV     start slot (us)")
        for c in order:
            s = best[c][r][1]
            lines.append(f"  {c:4d}  {best[c][r][0] * 1e3:6.3f}  {s:8.1f} ({(s + 0.5) * nw.T_SLOT * 1e6:7.2f})")
        lines.append("")
    text = "\n".join(lines)
    print(text)
    if a.summary:
        Path(a.summary).write_text(text)
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
