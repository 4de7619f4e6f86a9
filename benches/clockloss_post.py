"""clockloss: the clock-loss clear's figures from clockloss.txt (written by benches/clockloss.sp).
Usage: python3 benches/clockloss_post.py   (in $SIGNOFF_DIR)

XDUT (code 4095, the logic acting) loses its clock in slot 1 of a k = 4 frame. The clock's edges
are its crossings of the middle of its swing; the last one is the stop. The frozen state must be
the hazardous one: 2 ns after the fall before the last, P and N low (slot 0), and 2 ns after the
last, P high and N low (slot 1), as only a k = 4 frame has; else no figure stands.
  clear_ns      from the last CLK edge until P and N are both below VR/10 and stay there
  run_clr_min   the lowest CLR_N (clkloss's output) over VDDA from 0.1 us to the stop: the clear
                must not act while CLK runs
  idrv_ua       the drivers' current from VR (i(v.xdut.vidrv), the 0 V source between the refbuf's
                VR and drv's VR port; out of VR into the drivers positive), mean of the last 1 us
  idrv_run_ua   the same, mean of the last 1 us before the stop (the clock running), for reference
                Both means are charge over time on the simulator's own steps (step_mean): the
                trapezoidal rule makes a capacitive current alternate from step to step (some
                35 uA at tt after the clear), which cancels over whole steps but not at an
                interpolated window edge.
  vout_stop     VOUT at the stop
  vout_max, vout_min   VOUT's extremes from the stop to the end
  vout_rise_mv  vout_max - vout_stop: how far the frozen state moved VOUT up before the clear
XPU powers up with no clock:
  pu_pn_mv      the higher of its P and N, highest over the last 1 us
  pu_clr_n      its CLR_N over VDDA at the end (low: cleared)
  pu_vout_max, pu_vout_end   its VOUT's highest over the run, and at the end
XPU's VR must end within 5% of (4/3) VREF, else it did not power up and no figure stands."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, condition, read_table, run, value_at  # noqa: E402

IDRV = "i(v.xdut.vidrv)"
COLUMNS = ["v(clk)", "v(xdut.p)", "v(xdut.n)", "v(xdut.vr)", "v(xdut.clr_n)", "v(vout)", IDRV,
           "v(xpu.p)", "v(xpu.n)", "v(xpu.vr)", "v(xpu.clr_n)", "v(voutp)"]
SETTLE = 2e-9            # after a CLK fall, the time for P and N to take the captured state
LOW, HIGH = 0.1, 0.9     # of VR: a driver output low, high
EDGES_MIN = 100          # the clock ran: at least this many edges before it stopped
AFTER = 2e-6             # the record must run at least this long past the stop
WINDOW = 1e-6            # the means of the drivers' current; XPU's P and N at the end
RUN_FROM = 0.1e-6        # reset is over and the clock has run


def edges(t, y):
    """[(time, +1 rise / -1 fall)] of y through the middle of its swing, interpolated."""
    low, high = min(y), max(y)
    if not high > low:
        return []
    middle = (low + high) / 2
    found = []
    for i in range(1, len(t)):
        a, b = y[i - 1] - middle, y[i] - middle
        if (a < 0 <= b) or (a >= 0 > b):
            found.append((t[i - 1] + (t[i] - t[i - 1]) * a / (a - b), 1 if b >= 0 else -1))
    return found


def step_mean(t, y, t0, t1):
    """Mean of y over the record's own steps from its first point at or after t0 to its last at
    or before t1: the trapezoids' area (the charge, for a current) over their span."""
    inside = [i for i in range(len(t)) if t0 <= t[i] <= t1]
    if len(inside) < 2 or not t[inside[-1]] > t[inside[0]]:
        raise MeasureError(f"fewer than two points from {t0:g} to {t1:g} s")
    first, last = inside[0], inside[-1]
    area = sum((t[i + 1] - t[i]) * (y[i + 1] + y[i]) / 2 for i in range(first, last))
    return area / (t[last] - t[first])


def stop_and_clear(table):
    """(t_stop, clear time after it) for XDUT, after checking the frozen state."""
    t, p, n, vr = table["time"], table["v(xdut.p)"], table["v(xdut.n)"], table["v(xdut.vr)"]
    found = edges(t, table["v(clk)"])
    falls = [when for when, sense in found if sense < 0]
    if len(found) < EDGES_MIN or len(falls) < 2:
        raise MeasureError(f"CLK made {len(found)} edges: it did not run before it stopped")
    t_stop = found[-1][0]
    if found[-1][1] > 0:
        raise MeasureError("CLK stopped high: the bench stops it low after the fall that captures slot 1")
    if t[-1] < t_stop + AFTER:
        raise MeasureError(f"the record ends {(t[-1] - t_stop) * 1e6:.3g} us after the stop, before {AFTER * 1e6:g} us")
    level = value_at(t, vr, t_stop)
    before = (value_at(t, p, falls[-2] + SETTLE), value_at(t, n, falls[-2] + SETTLE))
    after = (value_at(t, p, t_stop + SETTLE), value_at(t, n, t_stop + SETTLE))
    if not (before[0] < LOW * level and before[1] < LOW * level and after[0] > HIGH * level and after[1] < LOW * level):
        raise MeasureError(f"the clock did not stop in slot 1 of a k = 4 frame: P, N = {before[0]:.3f}, {before[1]:.3f} V "
                           f"in the slot before and {after[0]:.3f}, {after[1]:.3f} V in the last (VR = {level:.3f} V)")
    high = [i for i in range(len(t)) if t[i] >= t_stop and max(p[i], n[i]) >= LOW * level]
    if not high:
        raise MeasureError("P and N were never high after the stop")
    i = high[-1]
    if i == len(t) - 1:
        raise MeasureError(f"P or N is still above VR/10 at the end ({t[-1] * 1e6:.3g} us): the clear never came")
    # the crossing of VR/10 by the higher of the two, between points i and i + 1
    a, b = max(p[i], n[i]) - LOW * level, max(p[i + 1], n[i + 1]) - LOW * level
    return t_stop, t[i] + (t[i + 1] - t[i]) * a / (a - b) - t_stop


def figures(table, vdd, vref):
    t = table["time"]
    t_stop, clear = stop_and_clear(table)
    end = t[-1]
    vout_stop = value_at(t, table["v(vout)"], t_stop)
    vout = [vout_stop, *(v for x, v in zip(t, table["v(vout)"]) if x > t_stop)]
    running = [v for x, v in zip(t, table["v(xdut.clr_n)"]) if RUN_FROM <= x <= t_stop]
    if not running:
        raise MeasureError(f"the clock stopped before {RUN_FROM * 1e6:g} us")
    if t_stop - WINDOW < RUN_FROM:
        raise MeasureError(f"the clock ran {t_stop * 1e6:.3g} us, too short for a {WINDOW * 1e6:g} us mean from {RUN_FROM * 1e6:g} us")
    if end - WINDOW < t_stop + clear:
        raise MeasureError(f"the clear came {clear * 1e9:.4g} ns after the stop, inside the last {WINDOW * 1e6:g} us")
    vr_end = table["v(xpu.vr)"][-1]
    if abs(vr_end - 4 / 3 * vref) > 0.05 * 4 / 3 * vref:
        raise MeasureError(f"XPU's VR ends at {vr_end:.3f} V, not (4/3) VREF = {4 / 3 * vref:.3f} V: it did not power up")
    pu_high = [max(a, b) for x, a, b in zip(t, table["v(xpu.p)"], table["v(xpu.n)"]) if x >= end - WINDOW]
    return {
        "clear_ns": clear * 1e9,
        "run_clr_min": min(running) / vdd,
        "idrv_ua": step_mean(t, table[IDRV], end - WINDOW, end) * 1e6,
        "idrv_run_ua": step_mean(t, table[IDRV], t_stop - WINDOW, t_stop) * 1e6,
        "vout_stop": vout_stop,
        "vout_max": max(vout),
        "vout_min": min(vout),
        "vout_rise_mv": (max(vout) - vout_stop) * 1e3,
        "pu_pn_mv": max(pu_high) * 1e3,
        "pu_clr_n": table["v(xpu.clr_n)"][-1] / vdd,
        "pu_vout_max": max(table["v(voutp)"]),
        "pu_vout_end": table["v(voutp)"][-1],
    }


def main(args):
    if args:
        raise MeasureError("clockloss_post.py takes no arguments")
    table = read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / "clockloss.txt", COLUMNS)
    for name, value in figures(table, condition("vdd"), condition("vref")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run(main)
