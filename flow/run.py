"""flow/run.py: meestep_logic through the kit's stock OpenROAD flow, a signoff command bench.

Copies flow/config.mk, flow/constraint.sdc, flow/corner_slacks.tcl and the five rtl/meestep_*.sv
into its run folder ($SIGNOFF_DIR under signoff, build/flow by hand), runs the stock flow there
(make -f $FLOW_HOME/Makefile ... finish: synthesis, floorplan, placement, clock tree, global and
detailed routing, the final report; never `make lvs`), then reads the flow's own reports and
prints, one a line:

    setup_slack_ns = X   worst max-delay slack (setup; recovery in the asynchronous group) at
                         the slow Liberty corner, on the routed design with its extracted SPEF
    hold_slack_ns = X    worst min-delay slack (hold; removal) at the fast Liberty corner, likewise
    violations = N       the detailed router's DRC violations after its last iteration (the larger
                         of the count in 5_2_route.log and the entries of 5_route_drc.rpt), plus
                         the nets that the router's last check_antennas finds in violation

The slacks come from reports/.../6_corner_slacks.rpt, written inside the flow's final report by
flow/corner_slacks.tcl (one worst endpoint a path group and corner); the figure is the worst row.
A missing report, an unparsed line, a failed flow or an empty section exits non-zero: no figure
is ever a default. Work is limited by count only (the router's iteration limit); signoff holds
the time-out.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import slots  # noqa: E402
DESIGN = "meestep_logic"
PLATFORM = "sky130hd"
RTL = ["meestep_logic.sv", "meestep_codesync.sv", "meestep_mash12.sv", "meestep_slotmap.sv",
       "meestep_fastctl.sv"]
FLOW_FILES = ["config.mk", "constraint.sdc", "corner_slacks.tcl"]
LIBS = ["sky130_fd_sc_hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib"]


class FlowError(Exception):
    """The flow failed or one of its reports is missing or cannot be read."""


# ---- parsing of the flow's reports (tested in tests/test_flow.py) ----

# an OpenSTA `report_checks -format end` row: endpoint (cell), required, actual, slack (MET|VIOLATED)
_END_ROW = re.compile(r"^(\S+ \([^)]*\))\s+(\S+)\s+(\S+)\s+(\S+)\s+\((MET|VIOLATED)\)\s*$")
_SECTION = re.compile(r"^== (setup|hold) (slow|fast)\s*$")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def parse_corner_slacks(text):
    """{(check, corner): worst slack in ns} from 6_corner_slacks.rpt.

    Each section '== CHECK CORNER' holds report_checks -format end tables, one worst endpoint a
    path group; the section's slack is the lowest of its rows. A row whose MET/VIOLATED disagrees
    with its sign, a line that is neither a known header nor a row, and a section with no row
    raise FlowError."""
    sections = {}
    current = None
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if not line.strip() or line.startswith("#"):
            continue
        m = _SECTION.match(line)
        if m:
            current = (m.group(1), m.group(2))
            if current in sections:
                raise FlowError(f"line {n}: section '{line}' appears twice")
            sections[current] = []
            continue
        if current is None:
            raise FlowError(f"line {n}: '{line}' before any section")
        stripped = line.strip()
        if (re.match(r"^(max|min)_delay/(setup|hold) group \S+$", stripped)
                or re.match(r"^Required\s+Actual$", stripped)
                or re.match(r"^Endpoint\s+Delay\s+Delay\s+Slack$", stripped)
                or re.match(r"^-+$", stripped)):
            continue
        m = _END_ROW.match(line)
        if not m:
            raise FlowError(f"line {n}: cannot read '{line}'")
        slack = _number(m.group(4), f"line {n} slack")
        _number(m.group(2), f"line {n} required")
        _number(m.group(3), f"line {n} arrival")
        if (slack < 0) != (m.group(5) == "VIOLATED"):
            raise FlowError(f"line {n}: slack {slack} disagrees with {m.group(5)}")
        sections[current].append(slack)
    result = {}
    for key, slacks in sections.items():
        if not slacks:
            raise FlowError(f"section '{key[0]} {key[1]}' holds no path")
        result[key] = min(slacks)
    return result


def setup_and_hold(slacks):
    """(setup slack at the slow corner, hold slack at the fast corner) from parse_corner_slacks."""
    for key in (("setup", "slow"), ("hold", "fast")):
        if key not in slacks:
            raise FlowError(f"no '{key[0]} {key[1]}' section in the slack report")
    return slacks[("setup", "slow")], slacks[("hold", "fast")]


def parse_route_log(text):
    """(DRC violations after the detailed router's last iteration, nets in antenna violation at
    its last check) from 5_2_route.log."""
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.", text)
    if not drc:
        raise FlowError("5_2_route.log: no 'Number of violations' line (DRT-0199)")
    ant = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations\.", text)
    if not ant:
        raise FlowError("5_2_route.log: no antenna check line (ANT-0002)")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError("5_2_route.log: detailed routing did not complete")
    return _count(drc[-1], "DRC violations"), _count(ant[-1], "antenna net violations")


def parse_drc_report(text):
    """Number of violations listed in 5_route_drc.rpt (empty when the routing is clean)."""
    entries = 0
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            entries += 1
        elif not (line.startswith("srcs:") or line.startswith("bbox") or line.startswith("comment:")):
            raise FlowError(f"5_route_drc.rpt line {n}: cannot read '{line}'")
    return entries


def violations(route_log, drc_report):
    """The routing figure: the larger DRC count of the log and the report, plus antenna nets."""
    drc_log, antenna = parse_route_log(route_log)
    return max(drc_log, parse_drc_report(drc_report)) + antenna


def _count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{what}: '{text}' is not a count")
    return int(text)


# ---- running the flow ----

def _read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def _environment():
    env = dict(os.environ)
    for key in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "DESIGN_CONFIG", "WORK_HOME", "FLOW_VARIANT"):
        env.pop(key, None)
    for key in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(key) or not Path(env[key]).is_dir():
            raise FlowError(f"${key} is not set to a folder")
    libdir = Path(env["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    for lib in LIBS:
        if not (libdir / lib).is_file():
            raise FlowError(f"missing Liberty {libdir / lib}")
    if not (Path(env["FLOW_HOME"]) / "Makefile").is_file():
        raise FlowError(f"no Makefile in $FLOW_HOME ({env['FLOW_HOME']})")
    return env


def prepare(run):
    """Copy what the flow needs into the run folder; remove an earlier run's results."""
    run.mkdir(parents=True, exist_ok=True)
    for sub in ("logs", "objects", "reports", "results", "rtl"):
        shutil.rmtree(run / sub, ignore_errors=True)
    (run / "rtl").mkdir()
    for name in FLOW_FILES:
        shutil.copy(ROOT / "flow" / name, run / name)
    for name in RTL:
        shutil.copy(ROOT / "rtl" / name, run / "rtl" / name)


def run_flow(run, env):
    log = run / "flow.log"
    cmd = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
           f"DESIGN_CONFIG={run / 'config.mk'}", f"WORK_HOME={run}", "finish"]
    # config.mk's NUM_CORES = 2 threads: two of CI's tokens (benches/slots.py)
    with open(log, "w") as out, slots.held(2):
        rc = subprocess.call(cmd, cwd=run, env=env, stdin=subprocess.DEVNULL, stdout=out,
                             stderr=subprocess.STDOUT)
    if rc != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"the flow exited with {rc} (log {log}):\n" + "\n".join(tail))


def figures(run):
    base = Path(PLATFORM) / DESIGN / "base"
    reports, logs = run / "reports" / base, run / "logs" / base
    setup, hold = setup_and_hold(parse_corner_slacks(_read(reports / "6_corner_slacks.rpt")))
    count = violations(_read(logs / "5_2_route.log"), _read(reports / "5_route_drc.rpt"))
    return setup, hold, count


def main():
    run = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    run = run.resolve()
    try:
        env = _environment()
        prepare(run)
        run_flow(run, env)
        setup, hold, count = figures(run)
    except (FlowError, slots.SlotError) as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
