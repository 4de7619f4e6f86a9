"""Tests of tools/model_sweep.py's measurements: the worst window (known answers, a window that
must hold the whole excursion, too short or garbled records fail) and the network table's reading."""

import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import model_sweep as ms  # noqa: E402


class WorstWindow(unittest.TestCase):
    def test_known_answer_and_place(self):
        v = np.full(1000, 0.9)
        v[500] = 0.9 + 2e-3            # a 2 mV spike
        v[520] = 0.9 - 1e-3            # and a 1 mV dip 20 samples later: 3 mV inside one window
        pp, where = ms.worst_window(v, w=40)
        self.assertAlmostEqual(pp, 3e-3, places=12)
        self.assertLessEqual(where, 500)
        self.assertGreaterEqual(where + 40, 520)

    def test_window_too_short_for_both(self):
        v = np.full(1000, 0.9)
        v[500] = 0.9 + 2e-3
        v[520] = 0.9 - 1e-3
        pp, _ = ms.worst_window(v, w=10)           # 11 samples: the spike and the dip never together
        self.assertAlmostEqual(pp, 2e-3, places=12)

    def test_either_order(self):
        a = np.full(300, 1.0)
        a[100], a[110] = 1.002, 0.999
        b = a[::-1].copy()
        self.assertAlmostEqual(ms.worst_window(a, w=20)[0], ms.worst_window(b, w=20)[0], places=12)

    def test_bad_records(self):
        with self.assertRaises(ms.SweepError):
            ms.worst_window(np.ones(10), w=40)
        v = np.ones(100)
        v[3] = np.nan
        with self.assertRaises(ms.SweepError):
            ms.worst_window(v, w=10)


class NetworkTable(unittest.TestCase):
    TABLE = """header
RC x1.0: median 0.597 mV, worst 1.052 mV; codes over 3 mV: 0
  code   mV     start slot (us)
  2882   1.052   11154.5 ( 232.40)
  1214   1.050   11154.5 ( 232.40)

RC x1.257: median 0.3 mV
  code   mV     start slot (us)
  1713   0.536    5328.0 ( 111.01)
"""

    def test_reads_its_block(self):
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "t.txt"
            p.write_text(self.TABLE)
            self.assertEqual(ms.network_worst(p, 1.0, count=2), {2882: 1.052, 1214: 1.050})
            self.assertEqual(ms.network_worst(p, 1.257, count=1), {1713: 0.536})

    def test_missing_short_or_garbled_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "t.txt"
            p.write_text(self.TABLE)
            with self.assertRaises(ms.SweepError):
                ms.network_worst(p, 0.789, count=2)               # no such block
            with self.assertRaises(ms.SweepError):
                ms.network_worst(p, 1.257, count=2)               # one row where two are wanted
            p.write_text(self.TABLE.replace("1.050", "x"))
            with self.assertRaises(ms.SweepError):
                ms.network_worst(p, 1.0, count=2)


if __name__ == "__main__":
    unittest.main()
