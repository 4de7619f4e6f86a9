"""Worst-window ripple on the real-number model at each sign-off corner, beside the ideal-part
network's sweep (doc/ripple_sweep.txt, tools/ripple_sweep.py).

The model (model/meestep_model_bench.sv, mode ripple) runs with the parameters that the model
bench wrote at each corner (RUNS/<corner>/model_params.txt, from `signoff run` or `signoff sim ...
model --corner <corner>`). Codes: the network sweep's 20 worst at the corner's RC scale, and every
64th code with 4095 for the median. Each code is held from its settled state; the first 24 us are
not measured, then 300 us: the largest peak-to-peak of VOUT over any 2 us window (two samples a
slot, 193 a window), as the network sweep does.
Writes --out (default doc/model_ripple.txt, a generated file whose first lines name the command,
the commit and the runs). Workers: -j (default 4), one Icarus process each.
Usage: python3 tools/model_sweep.py [--runs DIR] [--out FILE] [-j N]
"""

import argparse
import concurrent.futures
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import model  # noqa: E402
import settled_start  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ("tt", "slow", "fast")
LEAD, FRAMES = 192, 2400          # 24 us unmeasured, then 300 us (8 MHz frames)
SUB = 2                           # samples a slot, as the network sweep
WINDOW = 96 * SUB                 # samples in 2 us


class SweepError(Exception):
    pass


def worst_window(v, w=WINDOW):
    """(largest peak-to-peak over any w + 1 consecutive samples, index of that window's first sample)."""
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or len(v) < w + 1 or not np.all(np.isfinite(v)):
        raise SweepError(f"a record of {v.size} samples cannot hold a window of {w + 1}")
    win = np.lib.stride_tricks.sliding_window_view(v, w + 1)
    pp = win.max(axis=1) - win.min(axis=1)
    i = int(np.argmax(pp))
    return float(pp[i]), i


def network_worst(table, rc, count=20):
    """{code: mV} of the network sweep's worst codes at RC scale rc (doc/ripple_sweep.txt)."""
    lines = Path(table).read_text().splitlines()
    head = f"RC x{rc}:"
    try:
        i = next(n for n, line in enumerate(lines) if line.startswith(head))
    except StopIteration:
        raise SweepError(f"{table}: no block {head}") from None
    found = {}
    for line in lines[i + 2:i + 2 + count]:
        words = line.split()
        try:
            found[int(words[0])] = float(words[1])
        except (ValueError, IndexError):
            raise SweepError(f"{table}: unreadable row {line!r}") from None
    if len(found) != count:
        raise SweepError(f"{table}: {head} lists {len(found)} codes, {count} wanted")
    return found


def one_code(folder, vvp, params, code):
    out = f"ripple_{code}.txt"
    try:
        path = model.run_model(folder, vvp, params, "ripple", out, code=code, frames=FRAMES, lead=LEAD,
                               model_sub=SUB)
    except MeasureError as error:
        raise SweepError(f"code {code}: {error}") from None
    v = np.loadtxt(path)
    if len(v) != 6 * SUB * FRAMES:
        raise SweepError(f"code {code}: {len(v)} samples, {6 * SUB * FRAMES} expected")
    pp, _ = worst_window(v)
    path.unlink()
    return code, pp


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff" / "meestep" / "spec" / "model"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "model_ripple.txt"))
    parser.add_argument("-j", type=int, default=4)
    args = parser.parse_args()
    if not 1 <= args.j <= 8:
        raise SweepError("-j takes 1 to 8")
    work = ROOT / "build" / "model_sweep"
    work.mkdir(parents=True, exist_ok=True)
    vvp = model.compile_model(work)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    start = time.time()
    lines = []
    for corner in CORNERS:
        params = Path(args.runs) / corner / "model_params.txt"
        if not params.is_file():
            raise SweepError(f"{params} is missing: run the model bench at {corner} first")
        rc = settled_start.CORNER_RC[corner]
        net = network_worst(ROOT / "doc" / "ripple_sweep.txt", rc)
        codes = sorted(set(net) | set(range(0, 4096, 64)) | {4095})
        folder = work / corner
        folder.mkdir(exist_ok=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.j) as pool:
            got = dict(pool.map(lambda c: one_code(folder, vvp, params.resolve(), c), codes))
        grid = [got[c] * 1e3 for c in range(0, 4096, 64)] + [got[4095] * 1e3]
        worst = max(got, key=got.get)
        lines.append(f"{corner} (RC x{rc}): model worst {got[worst] * 1e3:.3f} mV at code {worst}; "
                     f"median of every 64th code {np.median(grid):.3f} mV")
        lines.append("  code   network mV   model mV")
        for c in sorted(net, key=net.get, reverse=True):
            lines.append(f"  {c:4d}   {net[c]:8.3f}   {got[c] * 1e3:8.3f}")
        lines.append("")
    head = [
        "meestep ripple on the real-number model beside the ideal-part network (GENERATED FILE, do not edit)",
        f"generated by: python3 tools/model_sweep.py --runs {args.runs} -j {args.j}",
        f"from: commit {commit}; the model's parameters of the runs in {args.runs}; {time.time() - start:.0f} s",
        "each code held from its settled state, 24 us not measured, then the worst 2 us window of 300 us;",
        "network: doc/ripple_sweep.txt; both with two samples a slot. Limit 3 mV.",
        "",
    ]
    Path(args.out).write_text("\n".join(head + lines))
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (SweepError, MeasureError) as error:
        print(f"model_sweep: {error}")
        sys.exit(1)
