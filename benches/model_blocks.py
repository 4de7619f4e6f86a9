"""model_blocks: the block simulations that give meestep's real-number model its parameters, and its
in-band noise estimate, at the corner that signoff gives ($SIGNOFF_HEADER: models, temperature,
options; $SIGNOFF_NETLIST: the cells, drv and rcpole extracted from layout, the others from
cells/*.sp). mfb and the analog top are not leaf cells: they come from cells/mfb.sp and
cells/meestep.sp, as in every deck of the whole circuit (unless the netlist holds them).

  characterise(folder, header, netlist, vdd, vref) -> dict      (SI units: ohm, F, s, Hz, V, V/V)
    core     drv and rcpole, level 3 (P and N high in slots 0-2 of the six-slot frame), VR from an
             ideal bench source at 4/3 vref, CLK, PD and ND through 50 ohm with 100 ps edges, XP and
             XN held at the mid-code level (C0 is an AC short at the edges): ron_{up,dn}_{p,n} from
             the current into rcpole late in a slot, dly_{r,f}_{p,n} from the CLK fall at half swing
             to P or N at VR/2.
    network  rcpole and the mfb with its op-amp line taken out, four copies of each, one a fast stage
             (FAST[1:0] = s; x1, x1.5, x2, x2.5), every node held by a source at its mid-code level:
             an AC step of one node, and the holding sources' currents y = i/v, give each pair's
             conductance Re(y) at 1 Hz and capacitance Im(y)/(2 pi f) at 100 kHz (checked at 10 kHz
             and 1 MHz); a node's capacitance to ground is that to the supplies and FAST pins.
             r0 (P-XP, N-XN), c0 (XP, XN to ground); r1 (XP-B, XN-A), r2 (B-INP, A-INN),
             r3 (B-VREF, A-VOUT), c1 (B, A to ground, wire loads included), c2 (INP-VREF, INN-VOUT).
    opamp    the op-amp fed from the bias block, closed on itself at DC only (1 GH, 1 F), 10 pF and the
             network's DC path (R3 + R1 + R0 = 20 res_high_po units to VR/2) on its output:
             oa_a0 = |A| at 10 Hz, oa_gbw = |A| f at 100 kHz (its slope checked -20 dB/decade),
             oa_phase_gbw_deg = the phase of A at oa_gbw, oa_rout = |Zout| at 1 MHz, inputs at AC
             ground, the load outside the measured current.
    refbuf   the buffer with its decoupling, fed from the bias block: rb_vr0 at zero load, rb_rout
             from VR at 0 and 120 uA, and (rb_lout, rb_c) fitted to Zout from .ac (1 kHz - 100 MHz)
             as (rb_rout + s rb_lout) || 1/(s rb_c); rb_fit_err_pct, the fit's worst error of |Zout|
             over 10 kHz - 50 MHz. Information: rb_rac, |Zout| at 1 kHz and zero load (small-signal,
             against rb_rout's chord), and the same fit with it: rb_lout_ac, rb_c_ac, rb_fit_err_ac_pct.
  noise(folder, header, netlist, vdd, vref) -> dict
    .noise at VOUT of the analog top (bias, refbuf, drv, rcpole, mfb with the op-amp, 10 pF, VREF
    through 50 ohm, FAST = 0) with clkloss taken out and drv's clear input tied high, CLK held high
    (the master latch passes PD and ND; the slave latch holds). Two passes a state: the operating
    point with drv's P and N tied to their static levels (no latch; the bias block needs gmin
    stepping), then the top with drv, a .nodeset at every node of that point and at drv's latches
    and pre-drivers in the state: Newton converges from there, a run that falls back to gmin or
    source stepping (which drops the nodesets) fails, and V(P), V(N) are checked.
    noise_a_uv (P at VR, N low), noise_b_uv (P low, N at VR), noise_uv = sqrt of their mean power,
    each integrated over 1 Hz - 125 kHz; vout_a, vout_b the static outputs (V); res_check = one
    res_high_po unit's .noise over 4kTR (0.8 .. 1.25, else it fails).
    By group (information, ngspice's per-device totals over its sweep, 0.885 Hz - 125 kHz):
    noise_{a,b}_{opamp,network,drv,refbuf,bias,other}_uv (network: rcpole and mfb without the
    op-amp, resistors and fast-settle switches; other: the bench's 50 ohm resistors).
    The noise decks select the sparse solver after the header (SOLVER: the last solver option
    wins; ngspice-45 refuses .noise under KLU) and fail unless the log says it was used.
    ngspice has no periodic noise analysis: this is the static circuit's noise, an estimate; in
    a static state VR reaches one side alone, so its noise passes at the filter's gain, where at
    mid-code P and N share VR in the same slots and much of it is common mode.
  write_params(path, params, made_by), read_params(path)

Each deck runs in its own subfolder of folder, at most WORKERS ngspice runs at once, one thread
each. Every failed run, missing or unparsed figure, or value outside a sane range raises
MeasureError. The pure functions are tested in tests/test_model_blocks.py.

Hand run: SIGNOFF_HEADER, SIGNOFF_NETLIST (paths), SIGNOFF_VDD, SIGNOFF_VREF set;
    python3 benches/model_blocks.py FOLDER
prints every figure as "name = value" and writes FOLDER/params.txt.
"""

import cmath
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, ngspice, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WORKERS = 2                         # ngspice runs at once (one thread each)
K_BOLTZMANN = 1.380649e-23
T_CLK = 1 / 48e6
STAGES = (0, 1, 2, 3)               # FAST[1:0]
STAGE_SCALE = (1.0, 1.5, 2.0, 2.5)  # each stage's conductance over stage 0's, as the cells say
UNITS = {"r0": 7, "r1": 7, "r2": 3, "r3": 6}    # res_high_po units of each resistor (cells)
F_G = 1.0                           # Hz: the conductances
F_C = 1e5                           # Hz: the capacitances (checked at F_C_CHECK too)
F_C_CHECK = (1e4, 1e6)
BAND = (1.0, 125e3)                 # Hz: the in-band noise
NOISE_PPD = 20                      # .noise points a decade
# the .noise sweep ends on 125 kHz exactly: it starts 103 twentieths of a decade lower (0.885 Hz)
NOISE_START = BAND[1] / 10 ** (103 / NOISE_PPD)
UNIT_RES = "sky130_fd_pr__res_high_po w=5.73 l=19.9"    # the filter's unit resistor (cells)
NFET_DIODE_RB = ("sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58")
NFET_DIODE_OA = ("sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74")

# the noise decks' solver, after the header's options (the last solver option wins): ngspice-45
# refuses .noise under KLU, which the models configuration's options select
SOLVER = ".option sparse"

CORE_KEYS = ("ron_up_p", "ron_dn_p", "ron_up_n", "ron_dn_n", "dly_r_p", "dly_f_p", "dly_r_n", "dly_f_n")


# ---------------------------------------------------------------- pure functions (tested)

def admittance(i_held, v_step):
    """y = i/v: the current into a holding source (ngspice's i(V), positive from the held node
    into the source) per volt of the stepped node. Between two nodes joined by G and C, the held
    node's y is G + j w C."""
    if v_step == 0:
        raise MeasureError("the stepped node did not move")
    return complex(i_held) / complex(v_step)


def resistance(y):
    """The resistance of a path whose holding-source admittance is y (1/Re y); no path or a
    reversed sign raises."""
    g = complex(y).real
    if not g > 0:
        raise MeasureError(f"conductance {g:.4g} S: no resistive path, or the sign is reversed")
    return 1 / g


def capacitance(y, freq):
    """Im(y)/(2 pi f); zero or negative raises."""
    if not freq > 0:
        raise MeasureError(f"frequency {freq!r} is not positive")
    c = complex(y).imag / (2 * math.pi * freq)
    if not c > 0:
        raise MeasureError(f"capacitance {c:.4g} F at {freq:g} Hz: none, or the sign is reversed")
    return c


def check_kcl(i_stepped, i_held, tol=1e-6):
    """The stepped node's source delivers what the holding sources take: -i_stepped = sum(i_held)
    within tol of the largest; a node left unheld (or a current not read) breaks it."""
    total = sum(complex(i) for i in i_held)
    scale = max([abs(complex(i_stepped))] + [abs(complex(i)) for i in i_held])
    if scale == 0 or abs(complex(i_stepped) + total) > tol * scale:
        raise MeasureError(f"currents do not balance: stepped {complex(i_stepped):.4g}, held {total:.4g}")


def in_range(name, value, low, high, unit=""):
    """value, if low <= value <= high; else MeasureError naming the figure."""
    if not (isinstance(value, (int, float)) and math.isfinite(value) and low <= value <= high):
        raise MeasureError(f"{name} = {value!r} {unit} lies outside the sane range {low:g} .. {high:g} {unit}")
    return value


def interp_log(freq, values, f):
    """values at frequency f, linear in log f between the two grid points around it; f outside
    the grid raises."""
    if len(freq) != len(values) or len(freq) < 2:
        raise MeasureError("the table is short or ragged")
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f:g} Hz lies outside {freq[0]:g} .. {freq[-1]:g} Hz")
    for i in range(1, len(freq)):
        if freq[i] >= f:
            if freq[i] == freq[i - 1]:
                return values[i]
            x = math.log(f / freq[i - 1]) / math.log(freq[i] / freq[i - 1])
            return values[i - 1] + x * (values[i] - values[i - 1])
    return values[-1]


def magnitude_at(freq, re, im, f):
    """|H| at f, interpolated in log |H| against log f."""
    logs = [math.log(abs(complex(a, b))) if abs(complex(a, b)) > 0 else -1e300 for a, b in zip(re, im)]
    return math.exp(interp_log(freq, logs, f))


def phase_deg(re, im):
    """The phase of H in degrees, unwrapped from the first point."""
    out, last = [], None
    for a, b in zip(re, im):
        p = math.degrees(cmath.phase(complex(a, b)))
        if last is not None:
            p += 360 * round((last - p) / 360)
        out.append(p)
        last = p
    return out


def opamp_figures(freq, a_re, a_im, z_re, z_im, f_a0=10.0, f_gbw=1e5, f_rout=1e6):
    """(a0, gbw, phase at gbw in degrees, rout) from the open-loop gain A and the output
    impedance Z tables: a0 = |A(f_a0)|, gbw = |A(f_gbw)| f_gbw where the slope of |A| over the
    half-decade each side must be -20 dB/decade within 3 dB, rout = |Z(f_rout)|."""
    for table in (a_re, a_im, z_re, z_im):
        if len(table) != len(freq):
            raise MeasureError("the op-amp table is ragged")
    a0 = magnitude_at(freq, a_re, a_im, f_a0)
    lo, hi = f_gbw / math.sqrt(10), f_gbw * math.sqrt(10)
    slope = 20 * math.log10(magnitude_at(freq, a_re, a_im, hi) / magnitude_at(freq, a_re, a_im, lo))
    if not -23 <= slope <= -17:
        raise MeasureError(f"|A| falls {slope:.3g} dB/decade about {f_gbw:g} Hz, not -20: no one-pole region there")
    gbw = magnitude_at(freq, a_re, a_im, f_gbw) * f_gbw
    phase = interp_log(freq, phase_deg(a_re, a_im), gbw)
    rout = magnitude_at(freq, z_re, z_im, f_rout)
    return a0, gbw, phase, rout


def zout_model(r, l, c, f):
    """(r + s l) || 1/(s c) at frequency f."""
    s = 2j * math.pi * f
    return 1 / (1 / (r + s * l) + s * c)


def zout_fit(freq, z_re, z_im, r, f_err=(1e4, 50e6), rounds=12, grid=21):
    """(l, c, worst error of |Z| in % over f_err) of the fit of Zout = (r + s l) || 1/(s c) to the
    table (r fixed: the DC output resistance). Least squares of log |Z| over the whole table, by a
    grid in (log l, log c) about a start from the table, narrowed `rounds` times (counted, no
    tolerance loop)."""
    if len(freq) != len(z_re) or len(freq) != len(z_im) or len(freq) < 5:
        raise MeasureError("the output impedance table is short or ragged")
    if not r > 0:
        raise MeasureError(f"rb_rout {r!r}: the fit needs a positive DC resistance")
    data = [(f, abs(complex(a, b))) for f, a, b in zip(freq, z_re, z_im)]
    if any(not m > 0 for _, m in data):
        raise MeasureError("|Zout| is zero somewhere in the table")
    w = [2 * math.pi * f for f, _ in data]
    # start: c from the top of the table (|Z| ~ 1/(w c)), l from its peak (|Z| ~ sqrt(l/c) r-free)
    c0 = 1 / (w[-1] * data[-1][1])
    peak = max(m for _, m in data)
    l0 = max(peak * peak * c0, 1e-15)

    def cost(ll, lc):
        l, c = math.exp(ll), math.exp(lc)
        return sum((math.log(abs(zout_model(r, l, c, f))) - math.log(m)) ** 2 for f, m in data)

    best = (math.log(l0), math.log(c0))
    span = math.log(1e3)                 # +- three decades about the start
    for _ in range(rounds):
        points = [(best[0] + span * (i / (grid - 1) * 2 - 1), best[1] + span * (j / (grid - 1) * 2 - 1))
                  for i in range(grid) for j in range(grid)]
        best = min(points, key=lambda p: cost(*p))
        span *= 0.3
    l, c = math.exp(best[0]), math.exp(best[1])
    errs = [abs(abs(zout_model(r, l, c, f)) / m - 1) * 100 for f, m in data if f_err[0] <= f <= f_err[1]]
    if not errs:
        raise MeasureError(f"the table has no point in {f_err[0]:g} .. {f_err[1]:g} Hz")
    return l, c, max(errs)


def psd_integral(freq, psd, f1, f2):
    """The integral of a power spectral density (units^2/Hz) over [f1, f2], each segment taken as
    the power law through its two points (exact for white and 1/f noise); f1, f2 inside the table."""
    if len(freq) != len(psd) or len(freq) < 2:
        raise MeasureError("the noise table is short or ragged")
    if not (freq[0] * (1 - 1e-9) <= f1 < f2 <= freq[-1] * (1 + 1e-9)):
        raise MeasureError(f"band {f1:g} .. {f2:g} Hz is not inside the sweep {freq[0]:g} .. {freq[-1]:g} Hz")
    if any(not (p > 0 and math.isfinite(p)) for p in psd):
        raise MeasureError("the noise spectrum has a zero, negative or non-finite point")
    total = 0.0
    for i in range(1, len(freq)):
        a, b = max(freq[i - 1], f1), min(freq[i], f2)
        if b <= a:
            continue
        fa, fb, pa, pb = freq[i - 1], freq[i], psd[i - 1], psd[i]
        k = math.log(pb / pa) / math.log(fb / fa)          # psd = pa (f/fa)^k
        if abs(k + 1) < 1e-9:
            total += pa * fa * math.log(b / a)
        else:
            total += pa * fa / (k + 1) * ((b / fa) ** (k + 1) - (a / fa) ** (k + 1))
    return total


def rms_uv(freq, density, f1=BAND[0], f2=BAND[1]):
    """uV rms over [f1, f2] of a noise density in V/rtHz (ngspice's onoise_spectrum)."""
    return math.sqrt(psd_integral(freq, [d * d for d in density], f1, f2)) * 1e6


def mean_power_uv(a_uv, b_uv):
    """sqrt of the mean of two rms figures' powers (mid-code spends about half its time in each)."""
    return math.sqrt((a_uv * a_uv + b_uv * b_uv) / 2)


def res_check(psd, r, temp_c, low=0.8, high=1.25):
    """One resistor's .noise density psd (V^2/Hz) over 4kTR at temp_c; outside [low, high] raises
    (the kit's poly resistors must make their thermal noise in .noise)."""
    if not (r > 0 and temp_c > -273.15):
        raise MeasureError(f"res_check: R = {r!r} ohm at {temp_c!r} C")
    ratio = psd / (4 * K_BOLTZMANN * (temp_c + 273.15) * r)
    if not (math.isfinite(ratio) and low <= ratio <= high):
        raise MeasureError(f"res_check: the unit resistor's noise is {ratio:.4g} x 4kTR, outside {low:g} .. {high:g}")
    return ratio


# per-device noise totals of ngspice (noise2 plot, onoise_total_<device>) in groups
GROUPS = (("opamp", r"\.xmfb\.xoa\."), ("network", r"\.x(mfb|rc)\."), ("drv", r"\.xdrv\."),
          ("refbuf", r"\.xrb\."), ("bias", r"\.xbias\."))


def noise_groups(totals):
    """{group: V rms} from ngspice's per-device integrated totals {device: V rms} (without the
    sum onoise_total): a name that extends another's by '.' or '_' is that device's part (its
    thermal, flicker, drain noise ...) and is left out; each device goes to the first group whose
    pattern it matches, or to 'other'."""
    names = set(totals)
    devices = [n for n in sorted(names)
               if not any(n[:i] in names for i in range(1, len(n)) if n[i] in "._")]
    power = {g: 0.0 for g, _ in GROUPS}
    power["other"] = 0.0
    for name in devices:
        value = totals[name]
        if not (math.isfinite(value) and value >= 0):
            raise MeasureError(f"noise of {name} is {value!r}")
        group = next((g for g, pattern in GROUPS if re.search(pattern, name, re.I)), "other")
        power[group] += value * value
    return {g: math.sqrt(p) for g, p in power.items()}


def op_voltages(log):
    """{node: V} from an operating point's 'print all' in log (branch currents, '#', left out)."""
    out = {}
    for name, value in re.findall(r"(?m)^(\S+) = (\S+)$", log):
        if "#" in name:
            continue
        out[name.lower()] = finite(value, f"operating point: {name}")
    if not out:
        raise MeasureError("the log holds no operating point")
    return out


def printed(log, names):
    """{name: value} from ngspice's 'print' lines 'name = value' in log; each name must stand
    exactly once with a finite number."""
    out = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise MeasureError(f"{name}: printed {len(found)} times in the log, not once")
        out[name] = finite(found[0], name)
    return out


def finite(text, what):
    """float(text), which must be a finite number; `what` names it in the error."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is {value}")
    return value


def header_temp(header):
    """The temperature (C) of the header's single .temp line."""
    found = re.findall(r"(?im)^\s*\.temp\s+(\S+)\s*$", header)
    if len(found) != 1:
        raise MeasureError(f"the header has {len(found)} .temp lines, not one")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f".temp {found[0]!r} is not a number") from None


def write_params(path, params, made_by="benches/model_blocks.py"):
    """One 'name value' line a parameter (%.9g), after a first comment line naming what made it."""
    if not params:
        raise MeasureError("no parameters to write")
    lines = [f"# {' '.join(str(made_by).split())}"]
    for name in sorted(params):
        value = params[name]
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise MeasureError(f"parameter name {name!r} is not a plain identifier")
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasureError(f"parameter {name} = {value!r} is not a finite number")
        lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The inverse of write_params; a missing file, a missing first comment, a garbled or repeated
    line raises."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such parameter file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise MeasureError(f"{path}: the first line must be a comment naming what made the file")
    out = {}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", words[0]):
            raise MeasureError(f"{path}:{number}: {line!r} is not 'name value'")
        value = finite(words[1], f"{path}:{number}: {words[0]}")
        if words[0] in out:
            raise MeasureError(f"{path}:{number}: {words[0]} given twice")
        out[words[0]] = value
    if not out:
        raise MeasureError(f"{path}: no parameters")
    return out


# ---------------------------------------------------------------- netlist edits

def _text(item):
    """A header or netlist given as its text, or as a Path or file name (no newline) to read."""
    if isinstance(item, Path) or (isinstance(item, str) and "\n" not in item and item.strip()):
        path = Path(item)
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        return path.read_text()
    if not isinstance(item, str) or not item.strip():
        raise MeasureError("an empty header or netlist")
    return item


def _subckt(text, name):
    """The .subckt name ... .ends block of text, exactly one."""
    found = re.findall(rf"(?ims)^\.subckt {name}\b.*?^\.ends {name}\b[^\n]*", text)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} subcircuits {name} where one is needed")
    return found[0]


def _cell(netlist, name):
    """The cell from the netlist if it holds it, else from cells/NAME.sp (a level above the leaves)."""
    if re.search(rf"(?im)^\.subckt {name}\b", netlist):
        return _subckt(netlist, name)
    return _subckt((ROOT / "cells" / f"{name}.sp").read_text(), name)


def _once(pattern, repl, text, what):
    out, n = re.subn(pattern, repl, text)
    if n != 1:
        raise MeasureError(f"{what}: the edit applied {n} times, not once")
    return out


def mfb_network(mfb):
    """mfb -> mfb_net: the op-amp line Xoa taken out, IB (which fed only Xoa) dropped from the
    ports and the inner nodes A, B, INN, INP made ports."""
    text = _once(r"(?im)^Xoa VDDA VSSA INP INN VOUT IB opamp[ \t]*\n", "", mfb, "mfb: the op-amp line Xoa")
    text = _once(r"(?im)^\.subckt mfb XP XN VREF VOUT FAST1 FAST0 VDDA VSSA IB[ \t]*$",
                 ".subckt mfb_net XP XN VREF VOUT FAST1 FAST0 VDDA VSSA A B INN INP", text, "mfb: its port line")
    text = _once(r"(?im)^\.ends mfb\b.*$", ".ends mfb_net", text, "mfb: its .ends")
    body = [line for line in text.splitlines()[1:] if line.strip() and not line.lstrip().startswith("*")]
    if any(re.search(r"(?i)(^|\s)IB(\s|$)", line.split("$")[0]) for line in body):
        raise MeasureError("mfb: IB is used by more than the op-amp line")
    return text


def top_without_clkloss(top):
    """meestep -> meestep_nc: the clock-loss clear taken out and drv's clear input CLR_N tied to
    VDDA (clkloss's timer would clear the drivers with CLK static)."""
    text = _once(r"(?im)^Xcl VDDA VSSA CLK RST_N CLR_N clkloss[ \t]*$",
                 "Vclr CLR_N VDDA 0 $ the clear input tied high (bench edit: no clkloss)", top, "meestep: the clkloss line")
    text = _once(r"(?im)^\.subckt meestep\b", ".subckt meestep_nc", text, "meestep: its port line")
    return _once(r"(?im)^\.ends meestep\b.*$", ".ends meestep_nc", text, "meestep: its .ends")


def top_static(top, pd, nd):
    """meestep_nc -> meestep_st: drv taken out and its outputs tied by 0 V sources to VR (high) or
    VSSA (low), for the operating point of the analog chain in one driver state (no latch)."""
    p_to, n_to = ("VR" if pd else "VSSA"), ("VR" if nd else "VSSA")
    text = _once(r"(?im)^Xdrv VDDA VSSA VR CLK CLR_N PD ND P N drv[ \t]*$",
                 f"Vsp P {p_to} 0 $ bench edit: drv's P held at its static level\n"
                 f"Vsn N {n_to} 0 $ bench edit: drv's N held at its static level", top, "meestep: the drv line")
    text = _once(r"(?im)^\.subckt meestep_nc\b", ".subckt meestep_st", text, "meestep_nc: its port line")
    return _once(r"(?im)^\.ends meestep_nc\b.*$", ".ends meestep_st", text, "meestep_nc: its .ends")


# drv's inner nodes for a held state d (1: PD high, P at VR): the master (map, mbp), the slave
# (sap, qp) and the pre-driver (qap, qbp, qcp), for the P side; n for the N side
DRV_NODES = (("ma", 0), ("mb", 1), ("sa", 0), ("q", 1), ("qa", 0), ("qb", 1), ("qc", 0))


def drv_state(netlist, path, pd, nd, vdd, vr):
    """{node: V} of drv's latches, pre-drivers and outputs in the state PD = pd, ND = nd; every
    inner node must stand in the netlist's drv (extracted names included)."""
    body = _subckt(netlist, "drv")
    out = {}
    for side, d in (("p", pd), ("n", nd)):
        for stem, same in DRV_NODES:
            node = stem + side
            if not re.search(rf"(?im)(^|\s){node}(\s|$)", body):
                raise MeasureError(f"drv has no inner node {node} to hold its state")
            out[f"{path}.{node}"] = vdd if (d if same else 1 - d) else 0.0
    top = path.rsplit(".", 1)[0]
    out[f"{top}.p"], out[f"{top}.n"] = pd * vr, nd * vr
    return out


def nodesets(values):
    """.nodeset lines, four nodes a line, for {node: V}."""
    sets = [f"v({node})={v:.9g}" for node, v in sorted(values.items())]
    return "\n".join(f".nodeset {' '.join(sets[i:i + 4])}" for i in range(0, len(sets), 4))


# ---------------------------------------------------------------- decks

CONTROL_HEAD = """set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames"""


def core_deck(header, netlist, vdd, vref):
    vr = 4 / 3 * vref
    t = T_CLK
    vx = vr / 2
    return f"""* model_blocks core: drv and rcpole as signoff gives them, level 3 (P and N high in slots 0-2)
* VR an ideal bench source at 4/3 vref; CLK, PD, ND through 50 ohm, 100 ps edges, PD and ND launched
* on CLK rise and captured on CLK fall; XP and XN held at VR/2 (C0 is an AC short at the edges).
* Steps of 20 ps at most: at reltol 1e-3 (the models configuration's), 100 ps steps read the delays
* 17 ps long at tt.
{header}
{netlist}
.param T={t:.9g}
VDDA vdda 0 {vdd}
VR vr 0 {vr:.9g}
VCLK clk_s 0 pulse(0 {vdd} 0 100p 100p {{T/2-100p}} {{T}})
RCLK clk_s clk 50
VRST rst_s 0 pwl(0 0 30n 0 30.1n {vdd})
RRST rst_s rst_n 50
VPD pd_s 0 pulse(0 {vdd} 0 100p 100p {{3*T-100p}} {{6*T}})
RPD pd_s pd 50
VND nd_s 0 pulse(0 {vdd} 0 100p 100p {{3*T-100p}} {{6*T}})
RND nd_s nd 50
XD vdda 0 vr clk rst_n pd nd p n drv
VIP p pr 0
VIN n nr 0
XR pr nr xp xn 0 0 vdda 0 rcpole
VXP xp 0 {vx:.9g}
VXN xn 0 {vx:.9g}
.control
{CONTROL_HEAD}
save v(clk) v(p) v(n) i(vip) i(vin)
tran 20p {12 * t:.9g}
* frame 1 (6 T to 12 T): high late in slot 2 (8 T - 8.4 T), low late in slot 5 (11 T - 11.4 T)
meas tran vph avg v(p) from={8 * t:.9g} to={8.4 * t:.9g}
meas tran iph avg i(vip) from={8 * t:.9g} to={8.4 * t:.9g}
meas tran vpl avg v(p) from={11 * t:.9g} to={11.4 * t:.9g}
meas tran ipl avg i(vip) from={11 * t:.9g} to={11.4 * t:.9g}
meas tran vnh avg v(n) from={8 * t:.9g} to={8.4 * t:.9g}
meas tran inh avg i(vin) from={8 * t:.9g} to={8.4 * t:.9g}
meas tran vnl avg v(n) from={11 * t:.9g} to={11.4 * t:.9g}
meas tran inl avg i(vin) from={11 * t:.9g} to={11.4 * t:.9g}
let ron_up_p = ({vr:.9g} - vph)/iph
let ron_dn_p = vpl/(-ipl)
let ron_up_n = ({vr:.9g} - vnh)/inh
let ron_dn_n = vnl/(-inl)
print ron_up_p
print ron_dn_p
print ron_up_n
print ron_dn_n
* CLK fall at half swing (the first after 6 T captures slot 0: rise; the fourth, slot 3: fall)
meas tran dly_r_p trig v(clk) val={vdd / 2:.9g} fall=1 td={6 * t:.9g} targ v(p) val={vr / 2:.9g} rise=1 td={6 * t:.9g}
meas tran dly_f_p trig v(clk) val={vdd / 2:.9g} fall=4 td={6 * t:.9g} targ v(p) val={vr / 2:.9g} fall=1 td={6 * t:.9g}
meas tran dly_r_n trig v(clk) val={vdd / 2:.9g} fall=1 td={6 * t:.9g} targ v(n) val={vr / 2:.9g} rise=1 td={6 * t:.9g}
meas tran dly_f_n trig v(clk) val={vdd / 2:.9g} fall=4 td={6 * t:.9g} targ v(n) val={vr / 2:.9g} fall=1 td={6 * t:.9g}
print dly_r_p
print dly_f_p
print dly_r_n
print dly_f_n
.endc
.end
"""


# the network's held nodes, in the port order of rcpole and mfb_net, and which are supplies (AC ground)
RC_NODES = ("p", "n", "xp", "xn", "f1", "f0", "vdda", "vssa")
MF_NODES = ("xp", "xn", "vref", "vout", "f1", "f0", "vdda", "vssa", "a", "b", "inn", "inp")
SUPPLIES = ("f1", "f0", "vdda", "vssa")
RC_STEPS = ("xp", "xn")
MF_STEPS = ("a", "b", "inn", "inp")


def _held(kind, s, node):
    return f"v{kind}{s}_{node}"


def network_deck(header, netlist, mfb_net, vdd, vref):
    vr = 4 / 3 * vref
    vx = vr / 2 + (vref - vr / 2) * 7 / 20        # XP and XN at mid-code
    vcm = (3 / 7 * vr / 2 + vref) / (10 / 7)      # the op-amp's inputs, A and B at mid-code
    rc_level = {"p": vr / 2, "n": vr / 2, "xp": vx, "xn": vx, "vdda": vdd, "vssa": 0.0}
    mf_level = {"xp": vx, "xn": vx, "vref": vref, "vout": vref, "vdda": vdd, "vssa": 0.0,
                "a": vcm, "b": vcm, "inn": vcm, "inp": vcm}
    lines = []
    for s in STAGES:
        f1, f0 = (s >> 1) & 1, s & 1
        rc_level["f1"] = mf_level["f1"] = f1 * vdd
        rc_level["f0"] = mf_level["f0"] = f0 * vdd
        lines.append(f"* stage {s}: FAST[1:0] = {f1}{f0}")
        lines.append(f"XRC{s} " + " ".join(f"rc{s}_{n}" for n in RC_NODES) + " rcpole")       # in port order
        lines.append(f"XMF{s} " + " ".join(f"mf{s}_{n}" for n in MF_NODES) + " mfb_net")
        lines += [f"{_held('rc', s, n)} rc{s}_{n} 0 dc {rc_level[n]:.9g} ac 0" for n in RC_NODES]
        lines += [f"{_held('mf', s, n)} mf{s}_{n} 0 dc {mf_level[n]:.9g} ac 0" for n in MF_NODES]
    control = []
    for kind, nodes, steps in (("rc", RC_NODES, RC_STEPS), ("mf", MF_NODES, MF_STEPS)):
        for step in steps:
            control += [f"alter {_held(kind, s, step)} acmag=1" for s in STAGES]
            control.append(f"ac dec 1 {F_G:g} {F_C_CHECK[1]:g}")
            for s in STAGES:
                names = []
                for n in nodes:
                    v = _held(kind, s, n)
                    control.append(f"let {v}_re = real(i({v}))")
                    control.append(f"let {v}_im = imag(i({v}))")
                    names += [f"{v}_re", f"{v}_im"]
                control.append(f"wrdata {kind}_{step}_s{s}.txt " + " ".join(names))
            control += [f"alter {_held(kind, s, step)} acmag=0" for s in STAGES]
    saves = [f"save " + " ".join(f"i({_held(kind, s, n)})" for n in nodes)
             for kind, nodes in (("rc", RC_NODES), ("mf", MF_NODES)) for s in STAGES]
    body = "\n".join(lines)
    ctl = "\n".join(saves + control)
    return f"""* model_blocks network: rcpole and mfb (op-amp line out) in each fast stage, every node held at
* its mid-code level; an AC step of one node at a time, the holding sources' currents read
{header}
{netlist}
{mfb_net}
{body}
.control
{CONTROL_HEAD}
op
{ctl}
.endc
.end
"""


# The fast-settle switches' charge: each FAST bit's edge, rise and fall, with every node of rcpole
# and mfb held at one level (so that no resistor carries a current): the charge into each node's
# holding source over the edge's window. Nodes as the model's states (P and N, the drivers' side,
# are left out: their charge goes into the drivers).
Q_NODES = ("xn", "a", "inn", "vout", "xp", "b", "inp", "vref")
Q_EDGES = (("f0r", 20e-9), ("f0f", 70e-9), ("f1r", 120e-9), ("f1f", 170e-9))
Q_WINDOW = (-1e-9, 40e-9)


def charge_deck(header, netlist, mfb_net, vdd, vref):
    vq = (3 / 7 * (4 / 3 * vref) / 2 + vref) / (10 / 7)     # the op-amp's inputs at mid-code
    (t0r, t0f, t1r, t1f) = (t for _, t in Q_EDGES)
    edge = 100e-12
    lines = [
        f"XRQ p n xp xn f1 f0 vdda 0 rcpole",
        f"XMQ xp xn vref vout f1 f0 vdda 0 a b inn inp mfb_net",
        f"VQDDA vdda 0 {vdd}",
        f"VQF0 f0 0 pwl(0 0 {t0r:g} 0 {t0r + edge:g} {vdd} {t0f:g} {vdd} {t0f + edge:g} 0)",
        f"VQF1 f1 0 pwl(0 0 {t1r:g} 0 {t1r + edge:g} {vdd} {t1f:g} {vdd} {t1f + edge:g} 0)",
        f"VQP p 0 {vq:.9g}",
        f"VQN n 0 {vq:.9g}",
    ]
    lines += [f"VQ_{n} {n} 0 {vq:.9g}" for n in Q_NODES]
    meas = [f"meas tran q_{e}_{n} integ i(vq_{n}) from={t + Q_WINDOW[0]:g} to={t + Q_WINDOW[1]:g}"
            for e, t in Q_EDGES for n in Q_NODES]
    prints = [f"print " + " ".join(f"q_{e}_{n}" for n in Q_NODES) for e, _ in Q_EDGES]
    body = "\n".join(lines)
    return f"""* model_blocks charge: the fast-settle switches' charge at each FAST bit's edge (rcpole and mfb,
* op-amp line out, every node held at the op-amp's mid-code input level)
{header}
{netlist}
{mfb_net}
{body}
.control
{CONTROL_HEAD}
save {" ".join(f"i(vq_{n})" for n in Q_NODES)}
tran 5p {Q_EDGES[-1][1] + Q_WINDOW[1] + 5e-9:g} 0 20p
{chr(10).join(meas)}
{chr(10).join(prints)}
.endc
.end
"""


def charge_figures(log):
    """{q_<edge>_<node>: C} from charge_deck's log, each within 10 pC (a switch's whole gate charge
    is some tens of fC)."""
    names = [f"q_{e}_{n}" for e, _ in Q_EDGES for n in Q_NODES]
    got = printed(log, names)
    return {k: in_range(k, v, -10e-12, 10e-12, "C") for k, v in got.items()}


def _row(table, names, f):
    """{name: complex} at grid frequency f from a table with NAME_re, NAME_im columns."""
    freq = table["time"]
    hits = [i for i, x in enumerate(freq) if abs(x - f) <= 1e-6 * f]
    if len(hits) != 1:
        raise MeasureError(f"{f:g} Hz is not a point of the sweep")
    i = hits[0]
    return {n: complex(table[f"{n}_re"][i], table[f"{n}_im"][i]) for n in names}


def network_figures(folder):
    """The network's figures from the tables of network_deck, with the checks of the cells'
    ratios (stage s's resistances 1/STAGE_SCALE[s] of stage 0's, the unit counts of UNITS)."""
    out = {}
    caps = {}
    for kind, nodes, steps in (("rc", RC_NODES, RC_STEPS), ("mf", MF_NODES, MF_STEPS)):
        for step in steps:
            for s in STAGES:
                names = [_held(kind, s, n) for n in nodes]
                cols = [f"{n}_{part}" for n in names for part in ("re", "im")]
                table = read_table(Path(folder) / f"{kind}_{step}_s{s}.txt", cols, scale="frequency")
                rows = {f: _row(table, names, f) for f in (F_G, F_C, *F_C_CHECK)}
                for f, row in rows.items():
                    stepped = row[_held(kind, s, step)]
                    check_kcl(stepped, [row[_held(kind, s, n)] for n in nodes if n != step])
                y = {n: rows[F_G][_held(kind, s, n)] for n in nodes}
                ground = {f: sum(rows[f][_held(kind, s, n)] for n in SUPPLIES) for f in rows}
                pair = {f: rows[f] for f in rows}
                if kind == "rc":
                    side = step[1]                                  # xp -> p, xn -> n
                    out[f"r0_{side}_s{s}"] = resistance(y[side])
                    caps[(f"c0_{side}", s)] = {f: capacitance(ground[f], f) for f in rows}
                elif step in ("a", "b"):
                    side = "n" if step == "a" else "p"
                    x, inner, far = ("xn", "inn", "vout") if side == "n" else ("xp", "inp", "vref")
                    out[f"r1_{side}_s{s}"] = resistance(y[x])
                    out[f"r2_{side}_s{s}"] = resistance(y[inner])
                    out[f"r3_{side}_s{s}"] = resistance(y[far])
                    caps[(f"c1_{side}", s)] = {f: capacitance(ground[f], f) for f in rows}
                else:
                    side, far = ("n", "vout") if step == "inn" else ("p", "vref")
                    caps[(f"c2_{side}", s)] = {f: capacitance(pair[f][_held(kind, s, far)], f) for f in rows}
    # capacitances: stage 0 at F_C; the other frequencies and stages within 5 % of it
    for (name, s), by_f in sorted(caps.items()):
        ref = caps[(name, 0)][F_C]
        for f, c in by_f.items():
            if abs(c / ref - 1) > 0.05:
                raise MeasureError(f"{name}: {c:.4g} F at {f:g} Hz in stage {s} against {ref:.4g} F "
                                   f"at {F_C:g} Hz in stage 0: not a lumped capacitance")
        out[name] = ref
    check_network(out)
    return out


def check_network(net):
    """The network is what the cells say: each stage's resistance 1/STAGE_SCALE of stage 0's, and
    each resistor the units of UNITS against R0, within 5 %; every figure in a sane range."""
    for side in ("p", "n"):
        r0 = net[f"r0_{side}_s0"]
        for r, units in UNITS.items():
            base = in_range(f"{r}_{side}_s0", net[f"{r}_{side}_s0"], 1e3, 1e6, "ohm")
            if abs(base / r0 / (units / UNITS["r0"]) - 1) > 0.05:
                raise MeasureError(f"{r}_{side}_s0 / r0_{side}_s0 = {base / r0:.4g}, the cells say {units / UNITS['r0']:.4g}")
            for s in STAGES[1:]:
                ratio = base / net[f"{r}_{side}_s{s}"]
                if abs(ratio / STAGE_SCALE[s] - 1) > 0.05:
                    raise MeasureError(f"{r}_{side}: stage 0 over stage {s} is {ratio:.4g}, the cells say {STAGE_SCALE[s]:g}")
        in_range(f"c0_{side}", net[f"c0_{side}"], 10e-12, 10e-9, "F")
        in_range(f"c1_{side}", net[f"c1_{side}"], 10e-12, 10e-9, "F")
        in_range(f"c2_{side}", net[f"c2_{side}"], 1e-12, 1e-9, "F")


def opamp_deck(header, netlist, vdd, vref):
    vr = 4 / 3 * vref
    vcm = (3 / 7 * vr / 2 + vref) / (10 / 7)
    load = "\n".join(f"XRL{k} rl{k} rl{k + 1} 0 {UNIT_RES}" for k in range(20))
    return f"""* model_blocks opamp: open-loop gain and output impedance, fed from the bias block
* The op-amp closes on itself at DC only (1 GH OUT-INN, 1 F INN-0); INP carries the AC drive.
* Load: 10 pF and the network's DC path at x1, R3 + R1 + R0 = 20 units of res_high_po to VR/2.
* VO sits between the op-amp's pin and the rest: -i(VO) is the current into the pin.
{header}
{netlist}
VDDA vdda 0 {vdd}
Xbias vdda 0 ib_oa ib_rb bias
XLRB ib_rb ib_rb 0 0 {NFET_DIODE_RB}
VIN inp 0 dc {vcm:.9g} ac 1
Xoa vdda 0 inp inn oa ib_oa opamp
VO oa out 0
LF out inn 1g
CF inn 0 1
CL out 0 10p
IZ 0 out dc 0 ac 0
Vrl0 out rl0 0
{load}
VDRV rl20 0 {vr / 2:.9g}
.control
{CONTROL_HEAD}
op
let oa_out = v(out)
let oa_in = v(inp)
let oa_ib = v(ib_oa)
print oa_out
print oa_in
print oa_ib
ac dec 20 1 100meg
let a = v(out)/(v(inp)-v(inn))
let a_re = real(a)
let a_im = imag(a)
wrdata gain.txt a_re a_im
alter vin acmag=0
alter iz acmag=1
ac dec 20 1 100meg
let z = v(out)/(-i(vo))
let z_re = real(z)
let z_im = imag(z)
wrdata zout.txt z_re z_im
.endc
.end
"""


def refbuf_deck(header, netlist, vdd, vref):
    return f"""* model_blocks refbuf: VR at 0 and 120 uA load, and Zout from .ac, fed from the bias block
{header}
{netlist}
VDDA vdda 0 {vdd}
VREFS vref_s 0 {vref}
RREF vref_s vref 50
Xbias vdda 0 ib_oa ib_rb bias
XLOA ib_oa ib_oa 0 0 {NFET_DIODE_OA}
Xr vdda 0 vref vr ib_rb refbuf
IL vr 0 dc 0
IAC 0 vr dc 0 ac 1
.control
{CONTROL_HEAD}
dc il 0 120u 120u
let rb_vr0 = v(vr)[0]
let rb_vr120 = v(vr)[1]
print rb_vr0
print rb_vr120
op
ac dec 20 1k 100meg
let z_re = real(v(vr))
let z_im = imag(v(vr))
wrdata zout.txt z_re z_im
.endc
.end
"""


def noise_deck(header, netlist, mfb, top, vdd, vref, state, sets, op_only=False, solver=SOLVER):
    """The analog top (top: the text of meestep_nc, or of meestep_st for op_only) in state 'a' (PD
    high: P at VR, N low) or 'b' (the other), its nodes set by .nodeset to sets {node: V};
    op_only: the operating point's 'print all' alone, else .noise at VOUT. solver None leaves the
    header's solver."""
    pd, nd = (1, 0) if state == "a" else (0, 1)
    solver_line = solver or "* the header's solver"
    name = re.match(r"(?i)\.subckt (\S+)", top)
    if not name:
        raise MeasureError("the top's text does not open with its .subckt line")
    if op_only:
        control = "op\nprint all"
    else:
        control = f"""op
let vp = v(xt.p)
let vn = v(xt.n)
let vr = v(xt.vr)
let vo = v(vout)
print vp
print vn
print vr
print vo
noise v(vout) vrefs dec {NOISE_PPD} {NOISE_START:.12g} {BAND[1] * (1 + 1e-9):.12g} 1
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
print all"""
    return f"""* model_blocks noise: the analog top (clkloss out, clear tied high), state {state.upper()} (PD = {pd}, ND = {nd}),
* CLK held high (the master latch passes PD and ND; the slave and pre-drivers held by .nodeset)
{header}
{solver_line}
{netlist}
{mfb}
{top}
VDDA vdda 0 {vdd}
VREFS vref_s 0 dc {vref} ac 1
RREF vref_s vref 50
VCLK clk_s 0 {vdd}
RCLK clk_s clk 50
VRST rst_s 0 {vdd}
RRST rst_s rst_n 50
VPD pd_s 0 {pd * vdd}
RPD pd_s pd 50
VND nd_s 0 {nd * vdd}
RND nd_s nd 50
Xt vdda 0 vref clk rst_n pd nd 0 0 vout {name[1]}
CL vout 0 10p
{nodesets(sets)}
.control
{CONTROL_HEAD}
{control}
.endc
.end
"""


def res_deck(header):
    return f"""* model_blocks res_check: one res_high_po unit, its .noise against 4kTR
{header}
{SOLVER}
XRU a 0 0 {UNIT_RES}
IB 0 a dc 0 ac 1
.control
{CONTROL_HEAD}
op
ac lin 1 10k 10k
let res_r = real(v(a))
print res_r
noise v(a) ib lin 1 10k 10k
setplot noise1
let res_psd = onoise_spectrum^2
print res_psd
.endc
.end
"""


# ---------------------------------------------------------------- runs

def run_decks(folder, decks):
    """Run {name: deck} each in folder/name, at most WORKERS at once; the first failure raises."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(ngspice, deck, folder / name, name) for name, deck in decks.items()]
        for future in futures:
            future.result()
    return {name: (folder / name / f"{name}.log").read_text() for name in decks}


def _inputs(header, netlist, vdd, vref):
    header, netlist = _text(header), _text(netlist)
    in_range("vdd", vdd, 1.5, 2.0, "V")
    in_range("vref", vref, 0.7, 1.1, "V")
    return header, netlist


def characterise(folder, header, netlist, vdd, vref):
    """The model's parameters at this corner (see the module's doc); MeasureError on any failure."""
    header, netlist = _inputs(header, netlist, vdd, vref)
    folder = Path(folder)
    mfb_net = mfb_network(_cell(netlist, "mfb"))
    decks = {"core": core_deck(header, netlist, vdd, vref),
             "network": network_deck(header, netlist, mfb_net, vdd, vref),
             "opamp": opamp_deck(header, netlist, vdd, vref),
             "refbuf": refbuf_deck(header, netlist, vdd, vref),
             "charge": charge_deck(header, netlist, mfb_net, vdd, vref)}
    logs = run_decks(folder, decks)
    out = {}
    # core
    core = printed(logs["core"], CORE_KEYS)
    for key in CORE_KEYS:
        if key.startswith("ron"):
            out[key] = in_range(key, core[key], 1.0, 2e3, "ohm")
        else:
            out[key] = in_range(key, core[key], 10e-12, 5e-9, "s")
    # network, and the fast-settle switches' charge
    out.update(network_figures(folder / "network"))
    out.update(charge_figures(logs["charge"]))
    # op-amp
    op = printed(logs["opamp"], ("oa_out", "oa_in", "oa_ib"))
    if abs(op["oa_out"] - op["oa_in"]) > 0.05:
        raise MeasureError(f"op-amp: OUT {op['oa_out']:.4g} V against INP {op['oa_in']:.4g} V at DC: no operating point")
    in_range("op-amp IB node", op["oa_ib"], 0.2, vdd - 0.2, "V")
    gain = read_table(folder / "opamp" / "gain.txt", ["a_re", "a_im"], scale="frequency")
    zout = read_table(folder / "opamp" / "zout.txt", ["z_re", "z_im"], scale="frequency")
    if gain["time"] != zout["time"]:
        raise MeasureError("op-amp: the gain and impedance sweeps differ")
    a0, gbw, phase, rout = opamp_figures(gain["time"], gain["a_re"], gain["a_im"], zout["z_re"], zout["z_im"])
    out["oa_a0"] = in_range("oa_a0", a0, 100.0, 1e6, "V/V")
    out["oa_gbw"] = in_range("oa_gbw", gbw, 1e6, 100e6, "Hz")
    out["oa_phase_gbw_deg"] = in_range("oa_phase_gbw_deg", phase, -270.0, 0.0, "deg")
    out["oa_rout"] = in_range("oa_rout", rout, 1.0, 1e5, "ohm")
    # refbuf
    rb = printed(logs["refbuf"], ("rb_vr0", "rb_vr120"))
    out["rb_vr0"] = in_range("rb_vr0", rb["rb_vr0"], 0.9 * 4 / 3 * vref, 1.1 * 4 / 3 * vref, "V")
    out["rb_rout"] = in_range("rb_rout", (rb["rb_vr0"] - rb["rb_vr120"]) / 120e-6, 1e-3, 1e3, "ohm")
    z = read_table(folder / "refbuf" / "zout.txt", ["z_re", "z_im"], scale="frequency")
    lout, c, err = zout_fit(z["time"], z["z_re"], z["z_im"], out["rb_rout"])
    out["rb_lout"] = in_range("rb_lout", lout, 1e-12, 1e-3, "H")
    out["rb_c"] = in_range("rb_c", c, 100e-12, 100e-9, "F")
    out["rb_fit_err_pct"] = in_range("rb_fit_err_pct", err, 0.0, 100.0, "%")
    # information: the small-signal resistance at zero load (|Zout| at the sweep's first point,
    # 1 kHz) differs from the chord over 0..120 uA; the same fit with it in place of rb_rout
    out["rb_rac"] = in_range("rb_rac", abs(complex(z["z_re"][0], z["z_im"][0])), 1e-3, 1e3, "ohm")
    lout, c, err = zout_fit(z["time"], z["z_re"], z["z_im"], out["rb_rac"])
    out["rb_lout_ac"], out["rb_c_ac"], out["rb_fit_err_ac_pct"] = lout, c, err
    return out


def _solver_used(log, name):
    if "Using SPARSE 1.3 as Direct Linear Solver" not in log or "Using KLU" in log:
        raise MeasureError(f"{name}: the log does not show the sparse solver alone (KLU breaks .noise)")


def noise(folder, header, netlist, vdd, vref):
    """The in-band noise at VOUT in the two static driver states (see the module's doc).
    Two passes a state: the operating point of the top with drv's P and N tied to their static
    levels (no latch: gmin stepping, which the bias block needs, may run), then .noise of the top
    with drv, a .nodeset at every node of that point and at drv's nodes in the state: Newton then
    converges from the nodesets, and a run that needs gmin or source stepping (which loses them)
    fails."""
    header, netlist = _inputs(header, netlist, vdd, vref)
    folder = Path(folder)
    mfb = _cell(netlist, "mfb")
    top = top_without_clkloss(_cell(netlist, "meestep"))
    vr = 4 / 3 * vref
    states = (("a", (1, 0)), ("b", (0, 1)))
    passes = {f"noise_op_{state}": noise_deck(header, netlist, mfb, top_static(top, pd, nd), vdd, vref, state, {},
                                              op_only=True) for state, (pd, nd) in states}
    passes["res_check"] = res_deck(header)
    logs = run_decks(folder, passes)
    decks = {}
    for state, (pd, nd) in states:
        sets = op_voltages(logs[f"noise_op_{state}"])
        if "xt.vr" not in sets:
            raise MeasureError(f"noise {state}: the operating point has no node xt.vr")
        sets.update(drv_state(netlist, "xt.xdrv", pd, nd, vdd, sets["xt.vr"]))
        sets.update({"xt.xdrv.ck": vdd, "xt.xdrv.ckb": 0.0, "xt.xdrv.clr": 0.0})    # CLK high, no clear
        decks[f"noise_{state}"] = noise_deck(header, netlist, mfb, top, vdd, vref, state, sets)
    logs.update(run_decks(folder, decks))
    for name, log in logs.items():
        _solver_used(log, name)
    out = {}
    res = printed(logs["res_check"], ("res_r", "res_psd"))
    out["res_check"] = res_check(res["res_psd"], in_range("res_r", res["res_r"], 100.0, 1e5, "ohm"), header_temp(header))
    for state in ("a", "b"):
        log = logs[f"noise_{state}"]
        if re.search(r"(?i)gmin stepping|source stepping", log):
            raise MeasureError(f"noise {state}: the operating point needed gmin or source stepping, which loses the nodesets")
        dc = printed(log, ("vp", "vn", "vr", "vo"))
        high, low = ("vp", "vn") if state == "a" else ("vn", "vp")
        if not (abs(dc[high] - dc["vr"]) < 0.05 * vr and abs(dc[low]) < 0.05 * vr):
            raise MeasureError(f"noise {state}: P = {dc['vp']:.4g} V, N = {dc['vn']:.4g} V (VR {dc['vr']:.4g} V): "
                               f"not state {state.upper()}")
        table = read_table(folder / f"noise_{state}" / "noise.txt", ["onoise_spectrum"], scale="frequency")
        freq, dens = table["time"], table["onoise_spectrum"]
        out[f"noise_{state}_uv"] = in_range(f"noise_{state}_uv", rms_uv(freq, dens), 0.1, 1e3, "uV")
        # ngspice's own totals over its sweep: their sum checks this integration, the parts group
        totals = {m[0].lower(): float(m[1]) for m in
                  re.findall(r"(?im)^\s*onoise_total[._](\S+)\s*=\s*(\S+)\s*$", log)}
        if not totals:
            raise MeasureError(f"noise {state}: no per-device totals in the log")
        whole = printed(log, ("onoise_total",))["onoise_total"] * 1e6
        mine = rms_uv(freq, dens, freq[0], freq[-1])
        if abs(mine / whole - 1) > 0.02:
            raise MeasureError(f"noise {state}: {mine:.4g} uV integrated here against ngspice's {whole:.4g} uV")
        groups = noise_groups(totals)
        if abs(math.sqrt(sum(v * v for v in groups.values())) * 1e6 / whole - 1) > 0.02:
            raise MeasureError(f"noise {state}: the groups do not add up to ngspice's total")
        for g, v in groups.items():
            out[f"noise_{state}_{g}_uv"] = v * 1e6
        out[f"vout_{state}"] = dc["vo"]
    out["noise_uv"] = mean_power_uv(out["noise_a_uv"], out["noise_b_uv"])
    return out


def main(args):
    if len(args) != 1:
        raise MeasureError("usage: python3 benches/model_blocks.py FOLDER "
                           "(SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_VREF set)")
    from measure import condition
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            raise MeasureError(f"{name} is not set")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    vdd, vref = condition("vdd"), condition("vref")
    folder = Path(args[0])
    params = {}
    for job in (characterise, noise):
        start = time.monotonic()
        params.update(job(folder, header, netlist, vdd, vref))
        print(f"# {job.__name__}: {time.monotonic() - start:.1f} s wall")
    for name in sorted(params):
        print(f"{name} = {params[name]:.6g}")
    write_params(folder / "params.txt", params,
                 f"benches/model_blocks.py, header {header}, netlist {netlist}, vdd {vdd:g}, vref {vref:g}")


if __name__ == "__main__":
    from measure import run
    run(main)
