"""Tests of the model bench's measurements (benches/model_post.py): known answers tight enough to
catch a factor of 2 or a swapped sign, and missing or garbled inputs, which must fail."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_post as mp  # noqa: E402
from measure import MeasureError  # noqa: E402


def tone(n, m, amp, harm=()):
    """A tone of amplitude amp, m cycles in n samples, with harmonics (h, relative amplitude, phase)."""
    k = np.arange(n)
    v = 0.9 + amp * np.sin(2 * np.pi * m * k / n)
    for h, rel, ph in harm:
        v += amp * rel * np.sin(2 * np.pi * h * m * k / n + ph)
    return v


class Thd(unittest.TestCase):
    def test_known_harmonics(self):
        # -60 dB at h = 2 and -66 dB at h = 3: THD = 10 log10(1e-6 + 10^-6.6) = -59.03 dB
        v = tone(4096, 41, 0.15, [(2, 1e-3, 0.3), (3, 10 ** (-66 / 20), 1.1)])
        db, amp = mp.thd(v, 41)
        self.assertAlmostEqual(db, 10 * math.log10(1e-6 + 10 ** -6.6), places=3)
        self.assertAlmostEqual(amp, 0.15, places=9)            # an amplitude, not a p-p or a power

    def test_tenth_harmonic_counts_and_eleventh_does_not(self):
        v = tone(4096, 41, 0.15, [(10, 1e-3, 0.0)])
        self.assertAlmostEqual(mp.thd(v, 41)[0], -60.0, places=3)
        v = tone(4096, 41, 0.15, [(11, 1e-3, 0.0), (2, 1e-5, 0.0)])
        self.assertAlmostEqual(mp.thd(v, 41)[0], -100.0, places=2)

    def test_harmonic_beyond_nyquist_folds(self):
        # 701 cycles in 4096: the 3rd harmonic (2103) folds to bin 1993
        v = tone(4096, 701, 0.1) + 0.1e-3 * np.sin(2 * np.pi * 1993 * np.arange(4096) / 4096)
        self.assertAlmostEqual(mp.thd(v, 701)[0], -60.0, places=2)

    def test_bad_inputs(self):
        v = tone(4096, 41, 0.15, [(2, 1e-3, 0.0)])
        with self.assertRaises(MeasureError):
            mp.thd(v, 40)                                     # shares a factor with 4096
        with self.assertRaises(MeasureError):
            mp.thd(v[:8], 1)
        with self.assertRaises(MeasureError):
            mp.thd(np.full(4096, 0.9), 41)                    # no tone
        with self.assertRaises(MeasureError):
            mp.thd(list(v[:-1]) + [float("nan")], 41)


class Noise(unittest.TestCase):
    def test_white_noise_in_band(self):
        # white noise of 1 mV rms sampled at 8 MHz: 125 kHz of the 4 MHz band holds sqrt(1/32) mV
        rng = np.random.default_rng(7)
        v = 0.9 + 1e-3 * rng.standard_normal(1 << 16)
        got = mp.inband_noise(v, 8e6)
        self.assertAlmostEqual(got / (1e-3 * math.sqrt(125e3 / 4e6)), 1.0, delta=0.05)

    def test_tone_inside_and_outside(self):
        n, fs = 1 << 14, 8e6
        k = np.arange(n)
        inside = 0.9 + 10e-6 * math.sqrt(2) * np.sin(2 * np.pi * 100.5e3 * k / fs)
        outside = 0.9 + 10e-3 * np.sin(2 * np.pi * 1e6 * k / fs)
        self.assertAlmostEqual(mp.inband_noise(inside, fs) / 10e-6, 1.0, delta=0.03)
        self.assertLess(mp.inband_noise(outside, fs), 1e-9)

    def test_bad_inputs(self):
        with self.assertRaises(MeasureError):
            mp.inband_noise(np.ones(10), 8e6)
        with self.assertRaises(MeasureError):
            mp.inband_noise(np.ones(1000), 200e3)             # cannot reach 125 kHz


class Inl(unittest.TestCase):
    def test_bow(self):
        c = np.arange(4096)
        lsb = 146.5e-6
        bow = 0.5 * lsb * (1 - ((c - 2047.5) / 2047.5) ** 2)    # a parabola: its line leaves a +-bow
        m = 0.6 + 1.01 * lsb * c + bow                            # a gain error is no INL
        worst, where, err = mp.inl(c, m, lsb)
        # the least-squares line of a parabola of height h: residual +h/3 at the centre, -2h/3 at the ends
        self.assertAlmostEqual(worst, 1.0 / 3.0, places=3)
        self.assertIn(where, (0, 4095))
        self.assertAlmostEqual(err[2048], 1.0 / 6.0, places=3)
        self.assertGreater(err[2048], 0)                         # the sign of the bow
        self.assertLess(err[0], 0)

    def test_one_code(self):
        c = np.arange(4096)
        m = 0.6 + 146.5e-6 * c
        m[3000] += 2 * 146.5e-6
        worst, where, _ = mp.inl(c, m, 146.5e-6)
        self.assertEqual(where, 3000)
        self.assertAlmostEqual(worst, 2.0, delta=0.01)

    def test_bad_inputs(self):
        c = np.arange(100)
        with self.assertRaises(MeasureError):
            mp.inl(c, c[:-1] * 1.0, 1e-4)
        with self.assertRaises(MeasureError):
            mp.inl(c[::-1], c * 1.0, 1e-4)
        with self.assertRaises(MeasureError):
            mp.inl(c, c * 1.0, 0.0)


class Agreement(unittest.TestCase):
    def test_both_orders(self):
        self.assertAlmostEqual(mp.agreement(4.4, 4.0), 10.0)
        self.assertAlmostEqual(mp.agreement(3.6, 4.0), 10.0)
        self.assertAlmostEqual(mp.agreement(4.0, 3.6), 100 * 0.4 / 3.6)    # the reference divides

    def test_bad(self):
        for a, b in ((float("nan"), 4.0), (4.0, 0.0), ("4", 4.0), (4.0, -1.0)):
            with self.assertRaises(MeasureError):
                mp.agreement(a, b)


class Columns(unittest.TestCase):
    def test_read_and_garbled(self):
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "a.txt"
            p.write_text("0 0.6 1e-5\n1 0.6001 -2e-5\n")
            c, v, e = mp.read_columns(p, 3)
            self.assertEqual(list(c), [0.0, 1.0])
            self.assertAlmostEqual(e[1], -2e-5)
            p.write_text("0 0.6 1e-5\n1 0.6001\n")
            with self.assertRaises(MeasureError):
                mp.read_columns(p, 3)
            p.write_text("0 0.6 x\n")
            with self.assertRaises(MeasureError):
                mp.read_columns(p, 3)
            p.write_text("")
            with self.assertRaises(MeasureError):
                mp.read_columns(p, 3)
            with self.assertRaises(MeasureError):
                mp.read_columns(Path(d) / "none.txt", 3)


if __name__ == "__main__":
    unittest.main()
