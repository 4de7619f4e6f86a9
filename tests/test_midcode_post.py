"""Tests of benches/midcode_post.py with the clock running to the end of each state (review case
R2-2): a settled state with clock feed-through, and a clock that stopped, which gives no figure."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import midcode_post  # noqa: E402
from measure import MeasureError  # noqa: E402


class MidcodeClock(unittest.TestCase):
    @staticmethod
    def clock(t, stop=None):
        """48 MHz, 0 to 1.8 V, stopped low from the time stop on."""
        return [0.0 if stop is not None and x >= stop else (1.8 if (x % 20.8333e-9) < 10.4167e-9 else 0.0) for x in t]

    def test_settled_state_with_the_clock_running(self):
        t = [i * 0.5e-9 for i in range(16001)]
        vout = [1.4143 + 0.2e-3 * (x % 20.8333e-9 < 10.4167e-9) for x in t]     # 0.2 mV of clock feed-through
        self.assertAlmostEqual(midcode_post.state({"time": t, "v(vout)": vout, "v(clk)": self.clock(t)}, "A"),
                               1.4143 + 0.1e-3, places=5)

    def test_stopped_clock_gives_no_figure(self):
        t = [i * 0.5e-9 for i in range(16001)]
        vout = [1.4143] * len(t)
        for stop in (0.0, 7.5e-6):          # never ran; stopped in the last 1 us
            with self.assertRaises(MeasureError):
                midcode_post.state({"time": t, "v(vout)": vout, "v(clk)": self.clock(t, stop)}, "A")
        self.assertEqual(midcode_post.rises(t, self.clock(t), 7e-6, 8e-6), 48)


if __name__ == "__main__":
    unittest.main()
