"""levels: DVFS levels held on the whole circuit, transistors with the logic acting.

A command bench, since ngspice's d_cosim (Icarus) runs one transient a process: each held code is
one ngspice run of benches/levels.sp (the deck: the analog top, the logic, the sources, an .ic
near the code's settled state, 20 us) in its own folder, all codes at once. The cells are the very
netlist that signoff gives ($SIGNOFF_NETLIST), with its models and corner ($SIGNOFF_HEADER).

For each code the last two 2 us windows' means must agree within 0.1 mV (else the hold was too
short and no figure stands); then error_mv = |mean of the last 2 us - ideal|, ripple_mv =
peak-to-peak over the last 2 us, power_mw = VDD x the mean VDDA current over the last 2 us, and
vr_pp_mv = VR's peak-to-peak there. Each is printed once a code; signoff judges every value.
The logic must have acted: PD must have toggled in the last 2 us unless the code holds it.
Usage: python3 benches/levels.py [CODE ...]   (default: both ends, mid-code, the burst codes)
"""

import concurrent.futures
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, condition, ideal_vout, ngspice, read_table, run, window_mean, window_pp  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CODES = (0, 1208, 2048, 2888, 4095)
WORKERS = 5                     # ngspice runs at once, one thread each: every code of a corner together
WINDOW = 2e-6
AGREE = 0.1e-3
VVP = ROOT / "build" / "rtl" / "meestep_cosim.vvp"


def figures(table, code, vref, vdd):
    t, vout = table["time"], table["v(vout)"]
    end = t[-1]
    if end < 4 * WINDOW:
        raise MeasureError(f"code {code}: the run ends at {end:g} s, before two 2 us windows and a settling time")
    first = window_mean(t, vout, end - 2 * WINDOW, end - WINDOW)
    last = window_mean(t, vout, end - WINDOW, end)
    if abs(last - first) > AGREE:
        raise MeasureError(f"code {code}: the last two 2 us means differ by {abs(last - first) * 1e3:.3f} mV "
                           f"(more than {AGREE * 1e3:g} mV): not settled")
    if 0 < code < 4095 and window_pp(t, table["v(pd)"], end - WINDOW, end) < 0.5 * vdd:
        raise MeasureError(f"code {code}: PD never toggled in the last 2 us: the logic did not act")
    return {
        "error_mv": abs(last - ideal_vout(code, vref)) * 1e3,
        "ripple_mv": window_pp(t, vout, end - WINDOW, end) * 1e3,
        "power_mw": vdd * -window_mean(t, table["i(vdda)"], end - WINDOW, end) * 1e3,
        "vr_pp_mv": window_pp(t, table["v(xdut.vr)"], end - WINDOW, end) * 1e3,
        "vout_v": last,
    }


def deck(code, header, netlist):
    """benches/levels.sp for one code, with signoff's header and cells; the logic's model is
    linked into the run's folder, since ngspice lowers the case of a d_cosim path."""
    text = (ROOT / "benches" / "levels.sp").read_text()
    logic = (ROOT / "benches" / "inc" / "logic.sp").read_text()
    logic, n = re.subn(r'sim_args=\["\$ROOT/build/rtl/meestep_cosim\.vvp"\]', 'sim_args=["./meestep_cosim.vvp"]', logic)
    text, m = re.subn(r"(?m)^\.include \$ROOT/benches/inc/logic\.sp\s*$", lambda _: logic, text)
    if n != 1 or m != 1:
        raise MeasureError("benches/levels.sp or benches/inc/logic.sp: the logic's model line is not where expected")
    body = "\n".join(text.split("\n")[1:]).replace("$ROOT", str(ROOT))
    # the deck's own defaults for a hand run give way to the corner's (in the header) and the code
    body, n = re.subn(r"(?m)^\.param vdd=\S+ vddd=\S+ vref=\S+ code=\S+\s*$", "", body)
    if n != 1:
        raise MeasureError("benches/levels.sp: its line of default parameters is not where expected")
    return f"* levels, code {code}\n{header}\n.param code={code}\n.include \"{netlist}\"\n{body}\n.end\n"


def simulate(folder, code, header, netlist):
    place = Path(folder) / f"code_{code}"
    place.mkdir(parents=True, exist_ok=True)
    link = place / "meestep_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(VVP)
    try:
        ngspice(deck(code, header, netlist), place, "levels")
    except MeasureError as error:
        raise MeasureError(f"code {code}: {error}") from None
    return read_table(place / "levels.txt", ["v(vout)", "v(xdut.vr)", "i(vdda)", "v(pd)"])


def main(args):
    codes = [int(word) for word in args] or list(CODES)
    if not VVP.is_file():
        raise MeasureError(f"{VVP} is missing: build the logic first (make rtl)")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            raise MeasureError(f"{name} is not set")
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    Path(netlist).read_text()                    # the cells as signoff gives them
    vref, vdd = condition("vref"), condition("vdd")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        tables = dict(zip(codes, pool.map(lambda c: simulate(folder, c, header, netlist), codes)))
    for code in codes:
        found = figures(tables[code], code, vref, vdd)
        for name in ("error_mv", "ripple_mv", "power_mw", "vr_pp_mv"):
            print(f"{name} = {found[name]:.6g}")
        print(f"vout_c{code} = {found['vout_v']:.7g}")


if __name__ == "__main__":
    run(main)
