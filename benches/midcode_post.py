"""midcode: error_mv from midcode_a.txt and midcode_b.txt (written by benches/midcode.sp).
Usage: python3 benches/midcode_post.py   (in $SIGNOFF_DIR)

State A holds P high and N low, state B the reverse, each with the clock running and the filter
settled statically. Each state's value is the mean of its last 1 us, which must agree with the
1 us before within 0.05 mV. The two states must differ by 2 G VR = 1.0286 V +- 30 mV (else the
drivers did not hold the states asked for and no figure stands). error_mv = (A + B)/2 - VREF."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, condition, read_table, run, window_mean  # noqa: E402

WINDOW = 1e-6
AGREE = 0.05e-3
SPLIT = 2 * 3 / 7 * 4 / 3       # 2 G VR / VREF: the states' difference over VREF


def state(table, name):
    t, vout = table["time"], table["v(vout)"]
    end = t[-1]
    first = window_mean(t, vout, end - 2 * WINDOW, end - WINDOW)
    last = window_mean(t, vout, end - WINDOW, end)
    if abs(last - first) > AGREE:
        raise MeasureError(f"state {name}: the last two 1 us means differ by {abs(last - first) * 1e3:.3f} mV: not settled")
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
    a = state(read_table(folder / "midcode_a.txt", ["v(vout)"]), "A")
    b = state(read_table(folder / "midcode_b.txt", ["v(vout)"]), "B")
    print(f"vout_a = {a:.7g}")
    print(f"vout_b = {b:.7g}")
    print(f"error_mv = {error_mv(a, b, condition('vref')):.5g}")


if __name__ == "__main__":
    run(main)
