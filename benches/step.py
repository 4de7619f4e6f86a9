"""step: the 150 mV quarter-span step, up and down, on the whole circuit with the logic acting.

A command bench, since ngspice's d_cosim (Icarus) runs one transient a process: the step up
(1536 -> 2560) and the step down (2560 -> 1536) are two runs of benches/step.sp, each in its own
folder and each from its first code's settled state: in the folder the logic runs from reset with
that code for 13 us and the ideal network (tools/network.py, the corner's RC scale) follows it; the
logic's registers at that moment go to state.txt (loaded by rtl/cosim) and the network's node
voltages to the deck's .ic (tools/settled_start.py; nothing kept between runs). So neither step
lands in the window opened at reset nor on another step's tail.
Each run holds the first code 1 us, steps, and runs 12 us more: the filter's pair rings on for
several us after the window, and the final value (the mean of the last 1 us) needs that long.
settle_us is the worse of the two (benches/step_post.py one_step: from the code's change until
VOUT last leaves its final value +- 5 mV; the move must be 150 mV +- 15 mV).
Usage: python3 benches/step.py   (in $SIGNOFF_DIR, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST)
"""

import concurrent.futures
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import settled_start  # noqa: E402
import slots  # noqa: E402
from measure import MeasureError, condition, ngspice, read_table, run, signoff_inputs  # noqa: E402
from step_post import one_step  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build" / "rtl" / "meestep_cosim.vvp"
STEPS = (("up", 1536, 2560), ("down", 2560, 1536))
T_STEP = 1e-6
T_END = 13e-6


def deck(codea, codeb, header, netlist, params):
    """benches/step.sp for one step, with signoff's header and cells and the settled start."""
    try:
        body = settled_start.deck_body("step", r"\.param vdd=\S+ vddd=\S+ vref=\S+ codea=\S+ codeb=\S+ tstep=\S+",
                                       "tran 1n 13u", T_END)
    except settled_start.StartError as error:
        raise MeasureError(str(error)) from None
    return (f"* step, {codea} -> {codeb}\n{header}\n.param codea={codea} codeb={codeb} tstep={T_STEP:.6g}\n"
            f"{settled_start.param_lines(params)}.include \"{netlist}\"\n{body}\n.end\n")


def simulate(folder, name, codea, codeb, header, netlist, rc, vref):
    place = Path(folder) / f"step_{name}"
    place.mkdir(parents=True, exist_ok=True)
    settled_start.link_logic(place, VVP)
    try:
        with slots.held():          # the step's whole run (settled start, ngspice) on one token
            params = settled_start.start(place, codea, rc, vref, settled_start.QUIET_SLOT)
            ngspice(deck(codea, codeb, header, netlist, params), place, "step")
    except (MeasureError, settled_start.StartError) as error:
        raise MeasureError(f"step {name}: {error}") from None
    return read_table(place / "step.txt", ["v(vout)"])


def corner_inputs():
    """(the corner's RC scale, signoff's header text, its netlist path) of a command bench that
    runs the whole circuit from a settled start (this one and benches/model.py)."""
    if "SIGNOFF_CORNER" not in os.environ:
        raise MeasureError("SIGNOFF_CORNER is not set")
    try:
        rc = settled_start.corner_rc(os.environ["SIGNOFF_CORNER"])
    except settled_start.StartError as error:
        raise MeasureError(str(error)) from None
    return (rc, *signoff_inputs(VVP))


def main(args):
    if args:
        raise MeasureError("usage: step.py")
    rc, header, netlist = corner_inputs()
    vref = condition("vref")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(STEPS)) as pool:
        tables = list(pool.map(lambda s: simulate(folder, *s, header, netlist, rc, vref), STEPS))
    found = {}
    for (name, codea, codeb), table in zip(STEPS, tables):
        settle, moved = one_step(table, T_STEP, T_END)
        if (moved > 0) != (codeb > codea):
            raise MeasureError(f"step {name}: VOUT moved {moved * 1e3:.1f} mV, the wrong way")
        found[name] = settle
        print(f"settle_{name}_us = {settle * 1e6:.4g}")
    print(f"settle_us = {max(found.values()) * 1e6:.4g}")


if __name__ == "__main__":
    try:
        run(main)
    except settled_start.StartError as error:
        print(f"measure error: {error}")
        sys.exit(1)
