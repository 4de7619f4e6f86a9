"""Tests of tools/ripple_sweep.py's worst-window measure."""

import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import ripple_sweep as rs           # noqa: E402


def brute(v, w, begin):
    best, where = -1.0, -1
    for i in range(begin, v.shape[-1] - w + 1):
        pp = v[i:i + w].max() - v[i:i + w].min()
        if pp > best:
            best, where = pp, i
    return best, where


class TestWorstWindow(unittest.TestCase):
    def test_sliding_max(self):
        rng = np.random.RandomState(1)
        v = rng.randn(2, 3, 101)
        for w in (1, 5, 17, 101):
            want = np.stack([v[..., i:i + w].max(-1) for i in range(101 - w + 1)], -1)
            self.assertTrue(np.array_equal(rs.sliding_max(v, w), want))

    def test_chunks_and_begin(self):
        rng = np.random.RandomState(2)
        v = np.cumsum(rng.randn(2, 700), -1)
        v[0, 50:60] += 40                                  # a burst before begin: not counted
        v[1, 400:405] -= 30                                # a burst after it: found
        w, begin = 33, 100
        for chunk in (700, 64, 33, 7):
            ww = rs.WorstWindow((1, 2), w, begin)
            for k in range(0, 700, chunk):
                ww.feed(v[None, :, k:k + chunk])
            for c in range(2):
                best, where = brute(v[c], w, begin)
                self.assertAlmostEqual(ww.best[0, c], best, delta=1e-12)
                self.assertEqual(ww.where[0, c], where)
        self.assertGreaterEqual(ww.where[0, 1], 400 - w + 1)
        self.assertLessEqual(ww.where[0, 1], 404)

    def test_worst_in_both_orders(self):
        a = np.zeros(300)
        a[120] = 1.0
        b = np.zeros(300)
        b[250] = 2.0
        for first, second in ((a, b), (b, a)):
            ww = rs.WorstWindow((1, 1), 20, 0)
            ww.feed(np.concatenate([first, second])[None, None, :])
            self.assertAlmostEqual(ww.best[0, 0], 2.0)


if __name__ == "__main__":
    unittest.main()
