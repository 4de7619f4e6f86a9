"""midcode: error_mv from midcode_a.txt and midcode_b.txt (written by benches/midcode.sp).
Usage: python3 benches/midcode_post.py   (in $SIGNOFF_DIR)

State A holds P high and N low, state B the reverse, each with the clock running to the end (so
that the clock-loss clear never acts) and the filter settled statically. CLK must have risen at
least 43 times (48 MHz: 48) in each state's last 1 us. Each state's value is the mean of its last
1 us, which must agree with the 1 us before within 0.05 mV. The two states must differ by
2 G VR = 1.0286 V +- 30 mV (else the drivers did not hold the states asked for and no figure
stands). error_mv = (A + B)/2 - VREF."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, condition, read_table, run, window_mean  # noqa: E402

WINDOW = 1e-6
AGREE = 0.05e-3
SPLIT = 2 * 3 / 7 * 4 / 3       # 2 G VR / VREF: the states' difference over VREF
CLOCK = 48e6
RISES_MIN = int(0.9 * WINDOW * CLOCK)   # 43 of the 48 rises in 1 us


def rises(t, y, t0, t1):
    """Rising crossings, within [t0, t1], of the middle of y's swing over the whole record."""
    low, high = min(y), max(y)
    if not high > low:
        return 0
    middle = (low + high) / 2
    return sum(1 for i in range(1, len(t)) if t0 <= t[i] <= t1 and y[i - 1] < middle <= y[i])


def state(table, name):
    t, vout = table["time"], table["v(vout)"]
    end = t[-1]
    first = window_mean(t, vout, end - 2 * WINDOW, end - WINDOW)
    last = window_mean(t, vout, end - WINDOW, end)
    if abs(last - first) > AGREE:
        raise MeasureError(f"state {name}: the last two 1 us means differ by {abs(last - first) * 1e3:.3f} mV: not settled")
    seen = rises(t, table["v(clk)"], end - WINDOW, end)
    if seen < RISES_MIN:
        raise MeasureError(f"state {name}: CLK rose {seen} times in the last 1 us, not about 48: "
                           "with the clock stopped the clock-loss clear empties the state")
    return last


def error_mv(a, b, vref):
    if abs((a - b) - SPLIT * vref) > 0.03:
        raise MeasureError(f"the states differ by {(a - b) * 1e3:.1f} mV, not {SPLIT * vref * 1e3:.1f} mV "
                           "(A must be P high, N low; B the reverse)")
    return ((a + b) / 2 - vref) * 1e3


def main(args):
    if args:
        raise MeasureError("midcode_post.py takes no arguments")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    a = state(read_table(folder / "midcode_a.txt", ["v(vout)", "v(clk)"]), "A")
    b = state(read_table(folder / "midcode_b.txt", ["v(vout)", "v(clk)"]), "B")
    print(f"vout_a = {a:.7g}")
    print(f"vout_b = {b:.7g}")
    print(f"error_mv = {error_mv(a, b, condition('vref')):.5g}")


if __name__ == "__main__":
    run(main)
