"""levels: DVFS levels held on the whole circuit, transistors with the logic acting.

A command bench, since ngspice's d_cosim (Icarus) runs one transient a process: each held code is
one ngspice run of benches/levels.sp (the deck: the analog top, the logic, the sources, HOLD us)
in its own folder, all codes at once. The cells are the very netlist that signoff gives
($SIGNOFF_NETLIST), with its models and corner ($SIGNOFF_HEADER).

Codes: both ends, mid-code, and the WORST worst codes of the corner's RC scale (tt x1, slow x1.257,
fast x0.789) in the committed ripple table doc/ripple_sweep.txt. Each run starts settled, from the
moment HOLD before the end of the code's worst 2 us window: in the run's folder the logic runs
from reset and the ideal network (tools/network.py) follows it for the ripple sweep's 324 us to
find that window; the logic's registers at that moment go to state.txt (loaded by rtl/cosim) and
the network's node voltages to the deck's .ic (tools/settled_start.py; nothing kept between runs).
So the last 2 us hold the code's worst burst.

For each code the difference of the last two 2 us windows' means must agree within 0.1 mV with
the ideal network's over the same two windows (tools/settled_start.py hold_means: near full scale
the modulator's own pattern moves those means by more than 0.1 mV); else the hold was too short
and no figure stands; then error_mv = |mean of the last 2 us - ideal|, ripple_mv =
peak-to-peak over the last 2 us, power_mw = VDD x the mean VDDA current over the last 2 us, and
vr_pp_mv = VR's peak-to-peak there. Each is printed once a code; signoff judges every value.
The logic must have acted: PD must have toggled in the last 2 us unless the code holds it.
Usage: python3 benches/levels.py [CODE ...]   (default: both ends, mid-code, the worst codes)
"""

import concurrent.futures
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import settled_start  # noqa: E402
import slots  # noqa: E402
from measure import (MeasureError, condition, ideal_vout, ngspice, read_table, run, signoff_inputs,  # noqa: E402
                     window_mean, window_pp)

ROOT = Path(__file__).resolve().parents[1]
FIXED = (0, 2048, 4095)
WORST = 3                       # the corner's worst codes of doc/ripple_sweep.txt
TABLE = ROOT / "doc" / "ripple_sweep.txt"
WORKERS = 6                     # codes at once, one ngspice thread each: every code of a corner together
                                # (in CI as many as CI's tokens allow: benches/slots.py)
WINDOW = 2e-6
HOLD = 12e-6                    # the last two 2 us windows and 8 us before: the start's kick (the network
                                # .ic against the transistors) moved the means' difference 0.083 mV at 10 us,
                                # 0.032 mV at 12 us (CI run of fddbe16's waveforms; doc/failures.rst F15, F16)
AGREE = 0.1e-3
VVP = ROOT / "build" / "rtl" / "meestep_cosim.vvp"


def figures(table, code, vref, vdd, net_delta=0.0):
    t, vout = table["time"], table["v(vout)"]
    end = t[-1]
    if end < 4 * WINDOW:
        raise MeasureError(f"code {code}: the run ends at {end:g} s, before two 2 us windows and a settling time")
    first = window_mean(t, vout, end - 2 * WINDOW, end - WINDOW)
    last = window_mean(t, vout, end - WINDOW, end)
    if abs((last - first) - net_delta) > AGREE:
        raise MeasureError(f"code {code}: the last two 2 us means differ by {(last - first) * 1e3:.3f} mV, the ideal "
                           f"network's by {net_delta * 1e3:.3f} mV (more than {AGREE * 1e3:g} mV apart): not settled")
    if 0 < code < 4095 and window_pp(t, table["v(pd)"], end - WINDOW, end) < 0.5 * vdd:
        raise MeasureError(f"code {code}: PD never toggled in the last 2 us: the logic did not act")
    return {
        "error_mv": abs(last - ideal_vout(code, vref)) * 1e3,
        "ripple_mv": window_pp(t, vout, end - WINDOW, end) * 1e3,
        "power_mw": vdd * -window_mean(t, table["i(vdda)"], end - WINDOW, end) * 1e3,
        "vr_pp_mv": window_pp(t, table["v(xdut.vr)"], end - WINDOW, end) * 1e3,
        "vout_v": last,
    }


def deck(code, header, netlist, params):
    """benches/levels.sp for one code, with signoff's header and cells and the settled start's
    parameters; the logic's model is linked into the run's folder (ngspice lowers the case of a
    d_cosim path) and loads the saved state."""
    try:
        body = settled_start.deck_body("levels", r"\.param vdd=\S+ vddd=\S+ vref=\S+ code=\S+", "tran 1n 10u", HOLD)
    except settled_start.StartError as error:
        raise MeasureError(str(error)) from None
    return (f"* levels, code {code}\n{header}\n.param code={code}\n{settled_start.param_lines(params)}"
            f".include \"{netlist}\"\n{body}\n.end\n")


def simulate(folder, code, header, netlist, rc, vref):
    place = Path(folder) / f"code_{code}"
    place.mkdir(parents=True, exist_ok=True)
    settled_start.link_logic(place, VVP)
    try:
        with slots.held():          # the code's whole run (settled start, ngspice) on one token
            k, pp, where = settled_start.burst_start(place, code, rc, vref, HOLD)
            params = settled_start.start(place, code, rc, vref, k)
            (place / "start.txt").write_text(
                f"code {code}, RC x{rc}: worst 2 us window of the ideal network {pp * 1e3:.3f} mV from slot {where:.1f};"
                f" the run starts at the CLK fall in slot {k}\n")
            first, last = settled_start.hold_means(place, code, rc, vref, k, HOLD)
            ngspice(deck(code, header, netlist, params), place, "levels")
    except (MeasureError, settled_start.StartError) as error:
        raise MeasureError(f"code {code}: {error}") from None
    return read_table(place / "levels.txt", ["v(vout)", "v(xdut.vr)", "i(vdda)", "v(pd)"]), last - first


def main(args):
    if "SIGNOFF_CORNER" not in os.environ:
        raise MeasureError("SIGNOFF_CORNER is not set")
    try:
        rc = settled_start.corner_rc(os.environ["SIGNOFF_CORNER"])
        codes = [int(word) for word in args] or [*FIXED, *settled_start.worst_codes(TABLE, rc, WORST, FIXED)]
    except settled_start.StartError as error:
        raise MeasureError(str(error)) from None
    header, netlist = signoff_inputs(VVP)
    vref, vdd = condition("vref"), condition("vdd")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = dict(zip(codes, pool.map(lambda c: simulate(folder, c, header, netlist, rc, vref), codes)))
    for code in codes:
        table, net_delta = runs[code]
        found = figures(table, code, vref, vdd, net_delta)
        for name in ("error_mv", "ripple_mv", "power_mw", "vr_pp_mv"):
            print(f"{name} = {found[name]:.6g}")
        print(f"vout_c{code} = {found['vout_v']:.7g}")


if __name__ == "__main__":
    run(main)
