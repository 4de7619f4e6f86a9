"""The settled start of the whole-circuit benches (benches/levels.py, benches/step.py).

For a held code, in the run's folder and nothing kept between runs: the logic (rtl/*.sv in
tools/logic_trace.sv, compiled there) runs from reset; tools/network.py (ideal parts, the
corner's RC scale, the circuit's op-amp: 12.8 MHz, 68 dB) follows it from the code's settled
state; at a chosen slot K the logic's registers are dumped (state.txt, which rtl/cosim loads
with +state=) and the network's node voltages at the CLK fall inside slot K give the deck's
.ic (benches/inc/settled.sp). The bench's time 0 is that fall: its CLK (low at 0, rising at
10.417 ns) continues the logic's clock, its first rise acting as rise K + 1.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

import network as nw
import rtl_params
from ripple_sweep import WorstWindow

ROOT = Path(__file__).resolve().parents[1]
CORNER_RC = {"tt": 1.0, "slow": 1.257, "fast": 0.789}     # the RC product at each sign-off corner
SETTLE = 24e-6             # the ripple sweep's unmeasured start (tools/ripple_sweep.py)
QUIET_SLOT = 623           # the CLK fall 13 us after reset, where the step and clockloss benches
                           # start: the fast-settle window that reset opens is long shut
MEASURE = 300e-6
WINDOW = 2e-6


class StartError(Exception):
    pass


def compile_trace(folder):
    """tools/logic_trace.sv with rtl/*.sv, compiled into the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "logic_trace.vvp"
    rtl = sorted(str(p) for p in (ROOT / "rtl").glob("meestep_*.sv"))
    if not rtl:
        raise StartError("no rtl/meestep_*.sv")
    try:
        flags = rtl_params.iverilog_flags()
    except ValueError as error:
        raise StartError(str(error)) from None
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "logic_trace", *flags, "-o", str(vvp),
                           str(ROOT / "tools" / "logic_trace.sv"), *rtl], capture_output=True, text=True)
    if done.returncode:
        raise StartError(f"iverilog failed: {done.stderr.strip()[:300]}")
    return vvp


def run_trace(vvp, folder, code, nslots, dump_slot=None):
    """The logic holding code from reset: [slots] of {pd, nd, fast}; with dump_slot, its
    registers during that slot go to folder/state.txt."""
    folder = Path(folder)
    args = ["vvp", "-n", str(vvp), f"+slots={nslots}", "+out=trace.txt", f"+code={code}"]
    if dump_slot is not None:
        args += ["+dump=state.txt", f"+dump_slot={dump_slot}"]
    done = subprocess.run(args, cwd=folder, capture_output=True, text=True)
    if done.returncode or "FATAL" in done.stdout.upper():
        raise StartError(f"the logic's trace of code {code} failed: {(done.stdout + done.stderr).strip()[:300]}")
    try:
        _, val = nw.read_trace(folder / "trace.txt")
    except nw.NetworkError as error:
        raise StartError(str(error)) from None
    if dump_slot is not None and not (folder / "state.txt").is_file():
        raise StartError(f"code {code}: no state dumped at slot {dump_slot}")
    return val[:, 0]


def network(rc, vref):
    return nw.Network(rc=rc, vref=vref)


def worst_window(net, trace, code):
    """(p-p in V, start slot) of the worst 2 us window of VOUT after SETTLE (as ripple_sweep)."""
    samples = 2
    w = int(round(WINDOW / nw.T_SLOT)) * samples + 1
    begin = int(round(SETTLE / nw.T_SLOT)) * samples
    ww = WorstWindow((1, 1), w, begin)
    x0 = net.start(nw.settled_state(net, code))
    nw.simulate([net], trace[:, None], x0[None, None, :], samples=samples, keep=False,
                on_chunk=lambda k0, v: ww.feed(v), chunk=2048)
    return float(ww.best[0, 0]), float(ww.where[0, 0]) / samples


def start(folder, code, rc, vref, slot, after=0):
    """Dump the logic's state during `slot` (code held from reset) into folder/state.txt and
    return the deck's .ic parameters at the CLK fall inside that slot; with after > 0, also the
    logic's trace (from reset) up to `after` slots past `slot`: (parameters, trace)."""
    vvp = compile_trace(folder)
    trace = run_trace(vvp, folder, code, slot + 1 + after, dump_slot=slot)
    net = network(rc, vref)
    x = nw.state_at_fall(net, trace, net.start(nw.settled_state(net, code)), slot)
    pd, nd = int(trace[slot] >> 3) & 1, int(trace[slot] >> 2) & 1
    return (ic_params(x, pd, nd), trace) if after else ic_params(x, pd, nd)


def ic_params(x, pd, nd):
    """The parameters that benches/inc/settled.sp reads."""
    names = {"ic_xn": nw.XN, "ic_a": nw.A, "ic_inn": nw.INN, "ic_xp": nw.XP, "ic_b": nw.B,
             "ic_inp": nw.INP, "ic_vout": nw.VO}
    p = {k: float(x[i]) for k, i in names.items()}
    p["ic_pd"], p["ic_nd"] = pd, nd
    return p


def deck_body(bench, defaults, tran, t_end, tail=""):
    """The body of benches/BENCH.sp for a settled run: the logic's model inlined with its saved
    state (+state=./state.txt) and reached through the run folder's link (ngspice lowers the case
    of a d_cosim path), the project's root written in, the deck's own default .param line
    (regex `defaults`) taken out, and its `tran` line set to end at t_end (with `tail`, such as a
    maximum step, after it)."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    logic = (ROOT / "benches" / "inc" / "logic.sp").read_text()
    logic, n = re.subn(r'sim_args=\["\$ROOT/build/rtl/meestep_cosim\.vvp"\]',
                       'sim_args=["./meestep_cosim.vvp" "+state=./state.txt"]', logic)
    text, m = re.subn(r"(?m)^\.include \$ROOT/benches/inc/logic\.sp\s*$", lambda _: logic, text)
    if n != 1 or m != 1:
        raise StartError(f"benches/{bench}.sp or benches/inc/logic.sp: the logic's model line is not where expected")
    body = "\n".join(text.split("\n")[1:]).replace("$ROOT", str(ROOT))
    body, n = re.subn(rf"(?m)^{defaults}\s*$", "", body)
    body, m = re.subn(rf"(?m)^{re.escape(tran)}$", f"tran 1n {t_end:.6g}{tail}", body)
    if n != 1 or m != 1:
        raise StartError(f"benches/{bench}.sp: its default parameters or tran line are not where expected")
    return body


def link_logic(place, vvp):
    """The compiled logic linked into a run's folder, where the deck's sim_args find it."""
    link = Path(place) / "meestep_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)


def param_lines(params):
    return "".join(f".param {k}={v:.9g}\n" for k, v in params.items())


def burst_start(folder, code, rc, vref, hold):
    """The start of a levels run of `hold` seconds whose last 2 us is the code's worst window:
    (slot K to start from, the worst window's p-p and start slot in the ideal network)."""
    vvp = compile_trace(folder)
    nslots = int(round((SETTLE + MEASURE) / nw.T_SLOT))
    trace = run_trace(vvp, folder, code, nslots)
    pp, where = worst_window(network(rc, vref), trace, code)
    # bench time tau is network time (K + 1) T + tau; its end (hold) = the window's end
    k = int(round(where + 0.5 + (WINDOW - hold) / nw.T_SLOT - 1))
    if k < 1:
        raise StartError(f"code {code}: the worst window at slot {where} is too early for a {hold * 1e6:g} us hold")
    return k, pp, where


def hold_means(folder, code, rc, vref, k, hold):
    """The ideal network's means of VOUT over the last two 2 us windows of a levels run that starts
    at the CLK fall in slot k and lasts `hold` (bench time tau is network time (k + 1) T + tau):
    near full scale the modulator's pattern moves these means by more than the settling check's
    0.1 mV, and the check compares the transistors' difference with this one."""
    vvp = compile_trace(folder)
    nslots = k + 3 + int(np.ceil(hold / nw.T_SLOT))
    trace = run_trace(vvp, folder, code, nslots)
    net = network(rc, vref)
    v, _, _ = nw.simulate([net], trace[:, None], net.start(nw.settled_state(net, code))[None, None, :])
    t = nw.sample_times(nslots)
    end = (k + 1) * nw.T_SLOT + hold
    first = v[0, 0][(t >= end - 2 * WINDOW) & (t < end - WINDOW)]
    last = v[0, 0][(t >= end - WINDOW) & (t < end)]
    if len(first) < 10 or len(last) < 10:
        raise StartError(f"code {code}: the network's run does not cover the last two windows")
    return float(first.mean()), float(last.mean())


def corner_rc(corner, environ=None):
    """The RC product's scale at a corner: the corner's parameter rc where it gives one
    (SIGNOFF_RC: the crossings of tools/crossings.toml), else the sign-off corner's own."""
    text = (os.environ if environ is None else environ).get("SIGNOFF_RC")
    if text is not None:
        try:
            rc = float(text)
        except ValueError:
            raise StartError(f"corner {corner!r}: its rc {text!r} is not a number") from None
        if not 0.5 <= rc <= 2.0:
            raise StartError(f"corner {corner!r}: its rc {rc:g} is not an RC scale")
        return rc
    if corner not in CORNER_RC:
        raise StartError(f"corner {corner!r}: no RC scale (known: {', '.join(CORNER_RC)}; or give the corner an rc)")
    return CORNER_RC[corner]


def worst_codes(table, rc, count, exclude=(0, 2048, 4095)):
    """The `count` worst codes at RC scale rc from the ripple sweep's summary (doc/ripple_sweep.txt)."""
    path = Path(table)
    if not path.is_file():
        raise StartError(f"{path}: no ripple table")
    lines = path.read_text().splitlines()
    head = f"RC x{rc}:"
    try:
        i = next(n for n, line in enumerate(lines) if line.startswith(head))
    except StopIteration:
        raise StartError(f"{path}: no block {head}") from None
    codes = []
    for line in lines[i + 2:]:
        words = line.split()
        if not words:
            break
        try:
            code, mv = int(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise StartError(f"{path}: unreadable row {line!r}") from None
        if not 0 <= code <= 4095 or not mv > 0:
            raise StartError(f"{path}: bad row {line!r}")
        if code not in exclude:
            codes.append(code)
    if len(codes) < count:
        raise StartError(f"{path}: {head} lists {len(codes)} codes, {count} wanted")
    return codes[:count]
