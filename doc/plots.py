"""Draws the datasheet's curves (doc/*.png) from the tables of a signoff run of signoff/meestep.toml.
Usage: python3 doc/plots.py BUILD LABEL [curve ...]   (BUILD: the run's folder, e.g.
build/signoff/meestep; LABEL names the run; all curves by default; needs matplotlib)

  step.png     the 150 mV step up at tt, slow and fast: the transistors (step bench, drv and rcpole
               extracted) and the real-number model (model bench) at each corner, +-5 mV band
  ripple.png   the worst 2 us ripple window of the network sweep's 20 worst codes at each corner's
               RC scale (doc/ripple_sweep.txt, ideal-part network) beside the model's
               (doc/model_ripple.txt)
  noise.png    the output noise density at tt: .noise of the static circuit in each driver state
               (model bench, blocks) and the model's spectrum at mid-code (shaped quantisation)
  thd.png      the model's spectrum of the 10 kHz tone at -6 dBFS, tt
  inl.png      the model's INL of every code at tt, slow and fast

The PNGs are generated files: each title names the run it came from and its view."""

import sys
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
matplotlib.rcParams["axes.titlesize"] = 8
matplotlib.rcParams["font.size"] = 8
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import model_post as mp  # noqa: E402
from measure import read_table  # noqa: E402

CURVES = ("step", "ripple", "noise", "thd", "inl")
CORNERS = ("tt", "slow", "fast")


def main(build, label, which=CURVES):
    spec, out = Path(build) / "spec", Path(__file__).resolve().parent
    for name in which:
        globals()[f"draw_{name}"](spec, out, label)


def draw_step(spec, out, label):
    fig, axes = plt.subplots(1, 3, figsize=(9, 3), dpi=100, sharey=True)
    for ax, corner in zip(axes, CORNERS):
        t = read_table(spec / "step" / corner / "step_up" / "step.txt", ["v(vout)"])
        ax.plot([x * 1e6 for x in t["time"]], t["v(vout)"], lw=0.7, label="transistors")
        tm, vm = mp.read_columns(spec / "model" / corner / "model_step.txt", 2)
        ax.plot((tm - model.T_START) * 1e6, vm, lw=0.7, ls="--", label="model")
        final = np.mean(np.array(t["v(vout)"])[np.array(t["time"]) >= 12e-6])
        ax.axhspan(final - 5e-3, final + 5e-3, color="0.88", zorder=0)
        ax.set(xlim=(0.5, 8), ylim=(0.81, 0.99), xlabel="time (us)", title=corner)
    axes[0].set_ylabel("VOUT (V)")
    axes[0].legend(fontsize=7)
    fig.suptitle(f"150 mV step, code 1536 -> 2560 at 1 us ({label})", fontsize=8)
    fig.tight_layout(), fig.savefig(out / "step.png"), plt.close(fig)


def ripple_table(path, head):
    lines = Path(path).read_text().splitlines()
    i = next(n for n, line in enumerate(lines) if line.startswith(head))
    rows = []
    for line in lines[i + 2:]:
        words = line.split()
        if len(words) < 2:
            break
        rows.append([float(w) for w in words[:3]])
    return np.array(rows)


def draw_ripple(spec, out, label):
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for k, (corner, rc) in enumerate((("tt", "1.0"), ("slow", "1.257"), ("fast", "0.789"))):
        rows = ripple_table(ROOT / "doc" / "model_ripple.txt", corner)
        x = np.arange(len(rows)) + 22 * k
        ax.bar(x - 0.2, rows[:, 1], width=0.4, color=f"C{k}", alpha=0.45)
        ax.bar(x + 0.2, rows[:, 2], width=0.4, color=f"C{k}", label=f"{corner} (RC x{rc})")
    ax.axhline(3.0, c="k", lw=0.6, ls=":")
    ax.set(xticks=[], ylabel="worst 2 us window (mV)",
           title=f"ripple of the 20 worst codes: network (light) and model (dark), limit 3 mV ({label})")
    ax.legend(fontsize=7), fig.tight_layout(), fig.savefig(out / "ripple.png"), plt.close(fig)


def draw_noise(spec, out, label):
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for state in ("a", "b"):
        t = read_table(spec / "model" / "tt" / "noise" / f"noise_{state}" / "noise.txt", ["onoise_spectrum"],
                       scale="frequency")
        ax.loglog(t["time"], [v * 1e9 for v in t["onoise_spectrum"]], lw=0.8,
                  label=f".noise, state {state.upper()} (P {'high' if state == 'a' else 'low'})")
    (hold,) = mp.read_columns(spec / "model" / "tt" / "model_hold.txt", 1)
    f, psd = mp.spectrum(hold, model.FS_FRAME)
    keep = (f > 0) & (f <= 1e6)
    ax.loglog(f[keep], np.sqrt(np.maximum(psd[keep], 1e-40)) * 1e9, lw=0.5, c="0.5", label="model, code 2048")
    ax.axvline(125e3, c="k", lw=0.5, ls=":")
    ax.set(xlim=(1, 1e6), ylim=(1e-3, 1e3), xlabel="frequency (Hz)", ylabel="nV/rtHz",
           title=f"output noise density, tt (.noise of the static circuit: an estimate; {label})")
    ax.legend(fontsize=7), fig.tight_layout(), fig.savefig(out / "noise.png"), plt.close(fig)


def draw_thd(spec, out, label):
    (tone,) = mp.read_columns(spec / "model" / "tt" / "model_tone.txt", 1)
    n = len(tone)
    spec_db = 20 * np.log10(np.abs(np.fft.rfft(tone - tone.mean())) / n * 2 + 1e-15)
    f = np.arange(len(spec_db)) * model.FS_FRAME / n
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot(f / 1e3, spec_db, lw=0.5)
    for h in range(1, 11):
        ax.plot(f[h * model.TONE_CYCLES] / 1e3, spec_db[h * model.TONE_CYCLES], "o", ms=3, c="C3")
    ax.set(xlim=(0, 125), ylim=(-160, 0), xlabel="frequency (kHz)", ylabel="dBV (amplitude)",
           title=f"model, 10 kHz tone at -6 dBFS, tt, rectangular window: harmonics marked ({label})")
    fig.tight_layout(), fig.savefig(out / "thd.png"), plt.close(fig)


def draw_inl(spec, out, label):
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        c, _, diff = mp.read_columns(spec / "model" / corner / "model_inl.txt", 3)
        worst, _, err = mp.inl(c, diff, 0.6 / 4096)
        ax.plot(c, err, lw=0.5, label=f"{corner}: {worst:.2f} LSB")
    ax.set(xlabel="code", ylabel="INL (LSB)", title=f"model, INL of every code ({label})")
    ax.legend(fontsize=7), fig.tight_layout(), fig.savefig(out / "inl.png"), plt.close(fig)


if __name__ == "__main__":
    if len(sys.argv) < 3 or not set(sys.argv[3:]) <= set(CURVES):
        sys.exit(f"usage: python3 doc/plots.py BUILD LABEL [{'] ['.join(CURVES)}]")
    main(sys.argv[1], sys.argv[2], sys.argv[3:] or CURVES)
