"""Draws the datasheet's curves (doc/*.png) from the tables of a signoff run of signoff/meestep.toml.
Usage: python3 doc/plots.py BUILD LABEL [curve ...]   (BUILD: the run's folder, e.g.
build/signoff/meestep; LABEL names the run; all curves by default; needs matplotlib; the PNGs go to
$PLOTS_DIR when it is set, else doc/)

  step.png     the 150 mV step up at tt, slow and fast: the transistors (step bench, drv and rcpole
               extracted) and the real-number model (model bench) at each corner, +-5 mV band
  ripple.png   the worst 2 us ripple window of each corner's 20 worst codes as doc/model_ripple.txt
               lists them (not from BUILD): the ideal-part network at the corner's RC scale beside
               the model, the codes on the x axis
  noise.png    the output noise density at tt up to the frame rate's Nyquist (4 MHz): .noise of the
               static circuit in each driver state (model bench, blocks; to 125 kHz) with the ratio
               B/A in a lower panel, and the model's spectrum of code 2048 held (the shaped
               quantisation: its in-band rms in the legend, its idle tone)
  thd.png      the model's spectrum of the 10 kHz tone at -6 dBFS, tt
  inl.png      the model's INL of every code at tt, slow and fast

The PNGs are generated files: each title names the run it came from and its view (ripple.png also
names doc/model_ripple.txt's own run)."""

import os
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
    spec, out = Path(build) / "spec", Path(os.environ.get("PLOTS_DIR") or Path(__file__).resolve().parent)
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
    fig.suptitle(f"150 mV step, code 1536 -> 2560 at 1 us\n({label})", fontsize=8)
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
    text = (ROOT / "doc" / "model_ripple.txt").read_text()
    made = next(line for line in text.splitlines() if line.startswith("from:"))[5:].split(";")[0].strip()
    fig, ax = plt.subplots(figsize=(8, 3.6), dpi=100)
    ticks, codes = [], []
    for k, (corner, rc) in enumerate((("tt", "1.0"), ("slow", "1.257"), ("fast", "0.789"))):
        rows = ripple_table(ROOT / "doc" / "model_ripple.txt", corner)
        x = np.arange(len(rows)) + 22 * k
        ax.bar(x - 0.2, rows[:, 1], width=0.4, color=f"C{k}", alpha=0.45)
        ax.bar(x + 0.2, rows[:, 2], width=0.4, color=f"C{k}", label=f"{corner} (RC x{rc})")
        ticks += list(x)
        codes += [f"{c:.0f}" for c in rows[:, 0]]
    ax.axhline(3.0, c="k", lw=0.6, ls=":")
    ax.set_xticks(ticks, codes, rotation=90, fontsize=5.5)
    ax.set(xlim=(-1, ticks[-1] + 1), ylabel="worst 2 us window (mV)",
           xlabel="code: each corner's 20 worst, in doc/model_ripple.txt's order (the network's worst first)",
           title=f"ripple of the 20 worst codes: network (light) and model (dark), limit 3 mV\n"
                 f"({label}; the bars from doc/model_ripple.txt, make model-sweep at {made})")
    ax.legend(fontsize=7), fig.tight_layout(), fig.savefig(out / "ripple.png"), plt.close(fig)


def draw_noise(spec, out, label):
    fig, (ax, ratio) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True,
                                    gridspec_kw={"height_ratios": (3, 1)})
    dens = {}
    for state, style in (("a", {"lw": 2.5, "c": "#9ecae1"}), ("b", {"lw": 0.8, "ls": "--", "c": "#08306b"})):
        t = read_table(spec / "model" / "tt" / "noise" / f"noise_{state}" / "noise.txt", ["onoise_spectrum"],
                       scale="frequency")
        f_n, dens[state] = np.array(t["time"]), np.array(t["onoise_spectrum"])
        ax.loglog(f_n, dens[state] * 1e9, **style,
                  label=f".noise, state {state.upper()} (P {'high' if state == 'a' else 'low'})")
    ratio.semilogx(f_n, 20 * np.log10(dens["b"] / dens["a"]), lw=0.8, c="#08306b")
    (hold,) = mp.read_columns(spec / "model" / "tt" / "model_hold.txt", 1)
    f, psd = mp.spectrum(hold, model.FS_FRAME)
    q_uv = mp.inband_noise(hold, model.FS_FRAME) * 1e6       # noise_q_uv of benches/model.py
    f, psd = f[3:], psd[3:]                                   # DC and its two leakage bins, as there
    tone_mhz = f[np.argmax(psd)] / 1e6
    ax.loglog(f, np.sqrt(psd) * 1e9, lw=0.5, c="0.5", zorder=1,
              label=f"model, code 2048 held: in-band rms {q_uv:.2g} uV, idle tone at {tone_mhz:g} MHz")
    for a in (ax, ratio):
        a.axvline(125e3, c="k", lw=0.5, ls=":")
    ax.text(125e3 * 1.15, 3e2, "125 kHz", fontsize=7)
    ax.set(xlim=(1, model.FS_FRAME / 2), ylim=(1e-9, 1e4), ylabel="nV/rtHz",
           title="output noise density at mid-code, tt (.noise of the static circuit: an estimate)\n"
                 f"({label})")
    ratio.set(xlabel="frequency (Hz)", ylabel=".noise B/A (dB)")
    ax.legend(fontsize=7, loc="center left")
    fig.tight_layout(), fig.savefig(out / "noise.png"), plt.close(fig)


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
           title=f"model, 10 kHz tone at -6 dBFS, tt, rectangular window: harmonics marked\n({label})")
    fig.tight_layout(), fig.savefig(out / "thd.png"), plt.close(fig)


def draw_inl(spec, out, label):
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        c, _, diff = mp.read_columns(spec / "model" / corner / "model_inl.txt", 3)
        worst, _, err = mp.inl(c, diff, 0.6 / 4096)
        ax.plot(c, err, lw=0.5, label=f"{corner}: {worst:.2f} LSB")
    ax.set(xlabel="code", ylabel="INL (LSB)", title=f"model, INL of every code\n({label})")
    ax.legend(fontsize=7), fig.tight_layout(), fig.savefig(out / "inl.png"), plt.close(fig)


if __name__ == "__main__":
    if len(sys.argv) < 3 or not set(sys.argv[3:]) <= set(CURVES):
        sys.exit(f"usage: python3 doc/plots.py BUILD LABEL [{'] ['.join(CURVES)}]")
    main(sys.argv[1], sys.argv[2], sys.argv[3:] or CURVES)
