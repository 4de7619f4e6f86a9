"""clockloss: the clock-loss clear (review DR9), CLK stopped in a k = 4 frame at code 4095, and a
power-up with no clock, on the whole circuit.

A command bench, since the stop must fall where the logic's own sequence has slot 1 of a k = 4
frame: in its folder the logic holds code 4095 from reset, its registers at the CLK fall in slot
QUIET_SLOT of tools/settled_start.py (13 us after reset: the window opened at reset is long shut)
go to state.txt (loaded by rtl/cosim) and the ideal network's node voltages there to the deck's
.ic (the corner's RC scale, as the step bench; nothing kept between runs). From that fall the bench's
CLK runs nclk periods and stops low after the first fall, at least RUN_SLOTS slots on, that
captures a slot with PD high and ND low after a slot with both low (slot 1 of a k = 4 frame in the
logic's trace); benches/clockloss_post.py checks that state again on the waveforms. The run ends
AFTER past the stop. The figures are clockloss_post.py's.
XDUT is meestep_probe, a copy of cells/meestep.sp written into the run's folder in which a 0 V
source Vidrv joins the refbuf's VR (and its wire load) to drv's VR port, so that the drivers'
current from VR is read at a port whatever the extracted drv names its devices.
Usage: python3 benches/clockloss.py   (in $SIGNOFF_DIR, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST)
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import clockloss_post  # noqa: E402
import settled_start  # noqa: E402
import slots  # noqa: E402
from measure import MeasureError, condition, ngspice, read_table, run, signoff_inputs  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build" / "rtl" / "meestep_cosim.vvp"
CODE = 4095
START_SLOT = settled_start.QUIET_SLOT
RUN_SLOTS = 72                  # CLK runs at least 1.5 us (144 edges) before it stops
SEARCH = 600                    # slots of the logic's trace searched for the stop
T_CLK = 1 / 48e6
AFTER = 8e-6                    # from the stop to the end: the clear and VOUT's undershoot


def stop_slot(trace, first, last):
    """The first slot j in [first, last) with PD = ND = 0 in slot j - 1 and PD = 1, ND = 0 in slot j
    (trace[j] = {pd, nd, fast} packed as the logic's trace: pd bit 3, nd bit 2)."""
    for j in range(max(first, 1), min(last, len(trace))):
        before, now = int(trace[j - 1]), int(trace[j])
        if (before >> 3) & 1 == 0 and (before >> 2) & 1 == 0 and (now >> 3) & 1 == 1 and (now >> 2) & 1 == 0:
            return j
    raise MeasureError(f"no slot 1 of a k = 4 frame between slots {first} and {last} of the logic's trace")


def probe_meestep(text):
    """meestep -> meestep_probe: drv's VR port moves to vr_drv, and Vidrv joins VR to it (its
    current, from VR into the drivers, is positive); each edit must apply exactly once."""
    text, n = re.subn(r"(?im)^(X\S+ \S+ \S+ )VR((?: \S+)* drv)[ \t]*$", r"\1vr_drv\2\nVidrv VR vr_drv 0", text)
    if n != 1:
        raise MeasureError(f"cells/meestep.sp: {n} drv instances with VR third, not one")
    text, n = re.subn(r"(?im)^\.subckt meestep ", ".subckt meestep_probe ", text)
    text, m = re.subn(r"(?im)^\.ends meestep\b.*$", ".ends meestep_probe", text)
    if n != 1 or m != 1:
        raise MeasureError("cells/meestep.sp: not one .subckt meestep ... .ends meestep")
    return "* written by benches/clockloss.py: cells/meestep.sp with Vidrv between VR and drv's VR port\n" + text


def deck(nclk, t_end, header, netlist, params):
    """benches/clockloss.sp with signoff's header and cells, the settled start and nclk."""
    try:
        body = settled_start.deck_body("clockloss", r"\.param vdd=\S+ vddd=\S+ vref=\S+ code=\S+ nclk=\S+",
                                       "tran 1n 18.1u 0 2n", t_end, " 0 2n")
    except settled_start.StartError as error:
        raise MeasureError(str(error)) from None
    return (f"* clockloss, code {CODE}, {nclk} periods\n{header}\n.param code={CODE} nclk={nclk}\n"
            f"{settled_start.param_lines(params)}.include \"{netlist}\"\n{body}\n.end\n")


def main(args):
    if args:
        raise MeasureError("usage: clockloss.py")
    if "SIGNOFF_CORNER" not in os.environ:
        raise MeasureError("SIGNOFF_CORNER is not set")
    header, netlist = signoff_inputs(VVP)
    vref, vdd = condition("vref"), condition("vdd")
    place = Path(os.environ.get("SIGNOFF_DIR", ".")) / "clockloss"
    place.mkdir(parents=True, exist_ok=True)
    (place / "meestep_probe.sp").write_text(probe_meestep((ROOT / "cells" / "meestep.sp").read_text()))
    settled_start.link_logic(place, VVP)
    with slots.held():              # the settled start's logic run and ngspice, one after the other
        try:
            rc = settled_start.corner_rc(os.environ["SIGNOFF_CORNER"])
            params, trace = settled_start.start(place, CODE, rc, vref, START_SLOT, after=SEARCH)
        except settled_start.StartError as error:
            raise MeasureError(str(error)) from None
        nclk = stop_slot(trace, START_SLOT + RUN_SLOTS, START_SLOT + SEARCH) - START_SLOT
        t_end = nclk * T_CLK + AFTER
        ngspice(deck(nclk, t_end, header, netlist, params), place, "clockloss")
    table = read_table(place / "clockloss.txt", clockloss_post.COLUMNS)
    print(f"nclk = {nclk}")
    for name, value in clockloss_post.figures(table, vdd, vref).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run(main)
