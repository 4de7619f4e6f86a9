"""step: settle_us from step.txt (written by benches/step.sp), the worse of a 150 mV step up and down.
Usage: python3 benches/step_post.py T_UP T_DOWN T_END   (seconds; in $SIGNOFF_DIR)

CODE goes 1536 -> 2560 at T_UP and back at T_DOWN. Each step's final value is the mean of the
last 1 us before the next event; settle time is from the code's change until VOUT last leaves
final +- 5 mV. Both steps must move VOUT by 150 mV +- 15 mV, or no figure stands."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_table, run, settle_time, window_mean  # noqa: E402

BAND = 5e-3
FINAL = 1e-6
STEP = 0.150


def settle(table, t_up, t_down, t_end):
    t, vout = table["time"], table["v(vout)"]
    before = window_mean(t, vout, t_up - FINAL, t_up)
    high = window_mean(t, vout, t_down - FINAL, t_down)
    low = window_mean(t, vout, t_end - FINAL, t_end)
    for name, moved in (("up", high - before), ("down", high - low)):
        if abs(moved - STEP) > 0.1 * STEP:
            raise MeasureError(f"the step {name} moved VOUT by {moved * 1e3:.2f} mV, not 150 mV")
    up = settle_time(t, vout, t_up, t_down, high, BAND)
    down = settle_time(t, vout, t_down, t_end, low, BAND)
    return up, down


def one_step(table, t_step, t_end):
    """A single step from a settled start (benches/step.py): (settle time, move in V). Before: the
    mean of the 1 us before t_step; final: the mean of the last 1 us before t_end; the move must be
    150 mV +- 15 mV, or no figure stands."""
    t, vout = table["time"], table["v(vout)"]
    if t_step < t[0] + FINAL or t_end > t[-1] + 1e-15 or t_end - t_step < 2 * FINAL:
        raise MeasureError(f"the record {t[0]:g} .. {t[-1]:g} s does not hold 1 us before the step at {t_step:g} s "
                           f"and a settled end at {t_end:g} s")
    before = window_mean(t, vout, t_step - FINAL, t_step)
    final = window_mean(t, vout, t_end - FINAL, t_end)
    moved = final - before
    if abs(abs(moved) - STEP) > 0.1 * STEP:
        raise MeasureError(f"the step moved VOUT by {moved * 1e3:.2f} mV, not 150 mV")
    return settle_time(t, vout, t_step, t_end, final, BAND), moved


def main(args):
    if len(args) != 3:
        raise MeasureError("usage: step_post.py T_UP T_DOWN T_END")
    t_up, t_down, t_end = map(float, args)
    table = read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / "step.txt", ["v(vout)"])
    up, down = settle(table, t_up, t_down, t_end)
    print(f"settle_up_us = {up * 1e6:.4g}")
    print(f"settle_down_us = {down * 1e6:.4g}")
    print(f"settle_us = {max(up, down) * 1e6:.4g}")


if __name__ == "__main__":
    run(main)
