"""Tests of benches/startup_post.py: a known ratio read between uneven time points, the lowest of
unequal ratios in both orders, and missing or garbled inputs, which must give no figure."""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import startup_post  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402

NAMES = [f"i(vm{out}{copy})" for copy in "abcd" for out in ("oa", "rb")]


def write_table(folder, currents, t_end=1.3e-3, n=2001):
    """startup.txt with each current a function of time; uneven points, none at T1 or T2."""
    t = [t_end * (i / (n - 1)) ** 1.1 for i in range(n)]
    rows = [[x, *(currents.get(name, lambda _: 20e-6)(x) for name in NAMES)] for x in t]
    path = Path(folder) / "startup.txt"
    path.write_text(" ".join(["time", *NAMES]) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")
    return path


def kicked(before, after, t_kick=1.2e-3):
    """A current that is `before` until the kick and `after` from it on, with a slope in each part
    so that a reading at the wrong time or a wrong interpolation moves the answer."""
    return lambda t: before * (1 + 0.1 * t / 1e-3) if t < t_kick else after * (1 + 0.1 * (t - t_kick) / 1e-4)


class StartupPost(unittest.TestCase):
    def ratios(self, currents, **kw):
        with tempfile.TemporaryDirectory() as d:
            table = read_table(write_table(d, currents, **kw), NAMES)
            return startup_post.ratios(table)

    def test_known_ratio(self):
        # oa_b: 10 uA x 1.115 at T1 against 20 uA x 1.08 at T2
        found = self.ratios({"i(vmoab)": kicked(10e-6, 20e-6)})
        self.assertAlmostEqual(found["oa_b"], 10 * 1.115 / (20 * 1.08), places=6)
        self.assertAlmostEqual(found["rb_d"], 1.0, places=9)
        self.assertEqual(len(found), 8)

    def test_a_bias_left_off_reads_near_zero(self):
        found = self.ratios({"i(vmrbd)": kicked(1e-9, 10e-6)})
        self.assertLess(found["rb_d"], 1e-3)
        self.assertGreater(found["rb_d"], 0)

    def test_lowest_in_both_orders(self):
        for first, second in ((0.95, 0.6), (0.6, 0.95)):
            found = self.ratios({"i(vmoaa)": kicked(first * 20e-6, 20e-6), "i(vmrbc)": kicked(second * 20e-6, 20e-6)})
            low = min(found.values())
            self.assertAlmostEqual(low, 0.6 * 1.115 / 1.08, places=6)

    def test_main_prints_the_lowest(self):
        with tempfile.TemporaryDirectory() as d:
            write_table(d, {"i(vmrbb)": kicked(12e-6, 20e-6)})
            done = subprocess.run([sys.executable, str(ROOT / "benches" / "startup_post.py")], capture_output=True,
                                  text=True, env={**os.environ, "SIGNOFF_DIR": d})
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            lines = dict(line.split(" = ") for line in done.stdout.splitlines())
            self.assertAlmostEqual(float(lines["ratio_min"]), 12 * 1.115 / (20 * 1.08), places=5)

    def test_no_wanted_state_gives_no_figure(self):
        with self.assertRaises(MeasureError):
            self.ratios({"i(vmoac)": kicked(1e-9, 1e-9)})

    def test_short_record_fails(self):
        with self.assertRaises(MeasureError):
            self.ratios({}, t_end=1.25e-3)

    def test_missing_or_garbled_table_fails(self):
        for text in (None, "time i(vmoaa)\n0 1\n1 2\n2 3\n", "time " + " ".join(NAMES) + "\n0" + " 1e-5" * 8 + "\n1e-3 x" + " 1e-5" * 7 + "\n1.3e-3" + " 1e-5" * 8 + "\n"):
            with tempfile.TemporaryDirectory() as d:
                if text is not None:
                    (Path(d) / "startup.txt").write_text(text)
                done = subprocess.run([sys.executable, str(ROOT / "benches" / "startup_post.py")], capture_output=True,
                                      text=True, env={**os.environ, "SIGNOFF_DIR": d})
                self.assertNotEqual(done.returncode, 0)
                self.assertNotIn("ratio_min", done.stdout)


if __name__ == "__main__":
    unittest.main()
