"""Tests of tools/bench_times.py: a run's wall time from its log and command line, the longest of a
bench's runs picked in either order and a fault's copy counted, the time-out's ratio and its mark,
and missing or garbled inputs, which must fail."""

import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import bench_times as bt  # noqa: E402

CONFIG = """
include = "signoff/x.limits.toml"
[[bench]]
name = "levels"
command = "python3 benches/levels.py"
minutes = 10
[[bench]]
name = "startup"
deck = "benches/startup.sp"
"""


def make_run(folder, bench, point, seconds, kind="run.log", under="spec"):
    place = Path(folder) / under / bench / point
    place.mkdir(parents=True, exist_ok=True)
    (place / f"{kind}.cmd").write_text("cd . && ngspice\n")
    (place / kind).write_text("log\n")
    os.utime(place / f"{kind}.cmd", (1000.0, 1000.0))
    os.utime(place / kind, (1000.0 + seconds, 1000.0 + seconds))
    return place


class BenchTimes(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.d = Path(self.dir.name)
        self.config = self.d / "x.toml"
        self.config.write_text(CONFIG)

    def tearDown(self):
        self.dir.cleanup()

    def test_known_times_and_the_longest_in_either_order(self):
        for order in ((100, 250), (250, 100)):
            run = self.d / f"run{order[0]}"
            make_run(run, "levels", "tt", order[0], "command.log")
            make_run(run, "levels", "slow", order[1], "command.log")
            make_run(run, "startup", "tt", 2)
            found = bt.times(run)
            self.assertEqual(sorted(found["levels"]), [100, 250])
            lines = bt.report(self.config, run)
            levels = next(line for line in lines if line.split()[0] == "levels")
            self.assertEqual(levels.split()[1:5], ["2", "250", "10", "2.4"])   # 600 s / 250 s
            self.assertIn("under 3 times", levels)
            startup = next(line for line in lines if line.split()[0] == "startup")
            self.assertEqual(startup.split()[1:5], ["1", "2", "30", "900.0"])  # signoff's 30 minutes
            self.assertNotIn("under", startup)

    def test_a_fault_copy_counts(self):
        run = self.d / "run"
        make_run(run, "startup", "tt", 5)
        make_run(run, "startup", "tt", 700, under="faults/bias/run/spec")
        self.assertEqual(sorted(bt.times(run)["startup"]), [5, 700])

    def test_missing_or_garbled_inputs_fail(self):
        with self.assertRaises(bt.TimesError):
            bt.times(self.d / "nothing")
        empty = self.d / "empty"
        (empty / "spec" / "levels" / "tt").mkdir(parents=True)
        with self.assertRaises(bt.TimesError):
            bt.times(empty)                                    # no run at all
        half = self.d / "half"
        place = make_run(half, "levels", "tt", 10)
        (place / "run.log.cmd").unlink()
        with self.assertRaises(bt.TimesError):
            bt.times(half)                                     # a log without its command line
        back = self.d / "back"
        make_run(back, "levels", "tt", -5)
        with self.assertRaises(bt.TimesError):
            bt.times(back)                                     # a log older than its start
        other = self.d / "other"
        make_run(other, "flow", "tt", 10)
        with self.assertRaises(bt.TimesError):
            bt.report(self.config, other)                      # a bench the configuration lacks
        bad = self.d / "bad.toml"
        bad.write_text("[[bench]\nname = ")
        with self.assertRaises(bt.TimesError):
            bt.minutes_of(bad)
        with self.assertRaises(bt.TimesError):
            bt.minutes_of(self.d / "missing.toml")
        with self.assertRaises(bt.TimesError):
            bt.main([])


if __name__ == "__main__":
    unittest.main()
