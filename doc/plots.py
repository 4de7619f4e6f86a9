"""Draws the datasheet's curves (doc/*.png) from the tables of a signoff run.
Usage: python3 doc/plots.py BUILD LABEL [step] [levels] [loop]   (BUILD: a run's folder, e.g.
build/signoff/meestep; LABEL names the run; the curves to draw, all by default; needs matplotlib)

  step_tt.png      VOUT for the 150 mV step up and down (step bench, tt), with the +-5 mV bands
  levels_tt.png    VOUT at code 2048 and 1208 over the last 4 us of their holds (levels bench, tt)
  loop_tt.png      the op-amp's loop gain in its MFB at code 2048, each fast-settle stage (loop bench, tt)

The PNGs are generated files: each names the run it came from in its title; every figure is the
schematic's (transistors, estimated wire loads)."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
matplotlib.rcParams["axes.titlesize"] = 8
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import ideal_vout, read_table  # noqa: E402


CURVES = ("step", "levels", "loop")


def main(build, label, which=CURVES):
    build, out = Path(build), Path(__file__).resolve().parent
    spec = build / "spec"
    if "step" in which:
        step(spec, out, label)
    if "levels" in which:
        held(spec, out, label)
    if "loop" in which:
        loop(spec, out, label)


def step(spec, out, label):
    t = read_table(spec / "step" / "tt" / "step.txt", ["v(vout)"])
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot([x * 1e6 for x in t["time"]], t["v(vout)"], lw=0.7)
    for level in (0.825, 0.975):
        ax.axhspan(level - 5e-3, level + 5e-3, color="0.85", zorder=0)
    ax.axvline(1, ls=":", c="k"), ax.axvline(9, ls=":", c="k")
    ax.set(xlabel="time (us)", ylabel="VOUT (V)", title=f"150 mV step, code 1536 <-> 2560, tt ({label})")
    fig.tight_layout(), fig.savefig(out / "step_tt.png"), plt.close(fig)


def held(spec, out, label):
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for code in (2048, 1208):
        t = read_table(spec / "levels" / "tt" / f"code_{code}" / "levels.txt", ["v(vout)"])
        end = t["time"][-1]
        pts = [(x, v) for x, v in zip(t["time"], t["v(vout)"]) if x >= end - 4e-6]
        ideal = ideal_vout(code, 0.9)
        ax.plot([(x - end) * 1e6 for x, _ in pts], [(v - ideal) * 1e3 for _, v in pts], lw=0.7, label=f"code {code}")
    ax.set(xlabel="time before the end of the hold (us)", ylabel="VOUT - ideal (mV)",
           title=f"held codes, tt ({label})")
    ax.legend(), fig.tight_layout(), fig.savefig(out / "levels_tt.png"), plt.close(fig)


def loop(spec, out, label):
    import cmath
    import math
    fig, (ag, ap) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    for stage, name in (("00", "x1"), ("01", "x1.5"), ("10", "x2"), ("11", "x2.5")):
        t = read_table(spec / "loop" / "tt" / f"opamp_c2048_f{stage}.txt", ["t_re", "t_im"], scale="frequency")
        z = [complex(a, b) for a, b in zip(t["t_re"], t["t_im"])]
        ag.semilogx(t["time"], [20 * math.log10(abs(x)) for x in z], lw=0.8, label=name)
        ap.semilogx(t["time"], [math.degrees(cmath.phase(x)) for x in z], lw=0.8)
    ag.axhline(0, c="k", lw=0.5), ap.axhline(-180, c="k", lw=0.5)
    ag.set(ylabel="|T| (dB)", title=f"op-amp loop gain in the MFB, code 2048, tt ({label})"), ag.legend(fontsize=7)
    ap.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    fig.tight_layout(), fig.savefig(out / "loop_tt.png"), plt.close(fig)


if __name__ == "__main__":
    if len(sys.argv) < 3 or not set(sys.argv[3:]) <= set(CURVES):
        sys.exit("usage: python3 doc/plots.py BUILD LABEL [step] [levels] [loop]")
    main(sys.argv[1], sys.argv[2], sys.argv[3:] or CURVES)
