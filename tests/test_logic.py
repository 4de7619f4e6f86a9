"""Tests of benches/logic.py: its parsing of the two benches' outputs, typed in here (a known
answer, a failing bench's count, garbled, missing or disagreeing lines, which must raise), and
its build on a missing source, which must fail."""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
from measure import MeasureError  # noqa: E402

MODEL_PASS = """\
PASS reset_power_up             3 frames; errors Y 0 masks 0 moment 0 FAST 0 taken 0 state 0 X 0 reset 0
PASS every_code                 12288 frames; errors Y 0 masks 0 moment 0 FAST 0 taken 0 state 0 X 0 reset 0
PASS vout_2048                  mean VOUT 0.9000 V over 4 us after 20 us, ideal 0.9000 V, 384 samples, 0 NaN
checks = 3
failures = 0
"""

MODEL_FAIL = """\
PASS reset_power_up             3 frames; errors Y 0 masks 0 moment 0 FAST 0 taken 0 state 0 X 0 reset 0
  1590710688000 frame 12724 slot 0: FAST = 3, reference 0
FAIL small_steps_no_fast        276 errors  194 frames; errors Y 0 masks 0 moment 0 FAST 276
FAIL small_steps_33             12 errors  48 frames; errors Y 0 masks 0 moment 0 FAST 12
PASS vout_2048                  mean VOUT 0.9000 V over 4 us after 20 us, ideal 0.9000 V, 384 samples, 0 NaN
checks = 4
failures = 2
"""

RESET_PASS = """\
  early: before the release at 250084000, pd=0 nd=0 fast=00
  late: unreset at 250084000, pd=x nd=x fast=xx
late:  15 samples while RST_N low, 0 not 0; 3599 samples after the release, 0 unknown
early: 24 samples while RST_N low, 0 not 0; 3615 samples after the release, 0 unknown
reset_unknown = 0
"""

RESET_FAIL = """\
late:  15 samples while RST_N low, 2 not 0; 3599 samples after the release, 40 unknown
early: 24 samples while RST_N low, 0 not 0; 3615 samples after the release, 5 unknown
reset_unknown = 47
"""


class ModelBench(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(logic.parse_model(MODEL_PASS), 0)

    def test_failing_bench_count(self):
        self.assertEqual(logic.parse_model(MODEL_FAIL), 2)

    def test_missing_figure(self):
        with self.assertRaises(MeasureError):
            logic.parse_model(MODEL_PASS.replace("failures = 0\n", ""))

    def test_empty(self):
        with self.assertRaises(MeasureError):
            logic.parse_model("")

    def test_garbled_figure(self):
        for bad in ("failures = x", "failures = -1", "failures =", "failures = 0.0", "failure = 0"):
            with self.subTest(bad=bad), self.assertRaises(MeasureError):
                logic.parse_model(MODEL_PASS.replace("failures = 0", bad))

    def test_figure_not_last(self):
        with self.assertRaises(MeasureError):
            logic.parse_model(MODEL_PASS + "PASS late_check  after the figure\n")

    def test_two_figures(self):
        with self.assertRaises(MeasureError):
            logic.parse_model(MODEL_PASS + "failures = 0\n")

    def test_count_disagrees_with_fail_lines(self):
        with self.assertRaises(MeasureError):
            logic.parse_model(MODEL_FAIL.replace("failures = 2", "failures = 0"))
        with self.assertRaises(MeasureError):
            logic.parse_model(MODEL_FAIL.replace("failures = 2", "failures = 3"))

    def test_checks_line(self):
        with self.assertRaises(MeasureError):                       # missing
            logic.parse_model(MODEL_PASS.replace("checks = 3\n", ""))
        with self.assertRaises(MeasureError):                       # a check line lost
            logic.parse_model(MODEL_PASS.replace("checks = 3", "checks = 4"))
        with self.assertRaises(MeasureError):                       # no check at all
            logic.parse_model("checks = 0\nfailures = 0\n")

    def test_fatal(self):
        with self.assertRaises(MeasureError):
            logic.parse_model("FATAL: tests/logic/tb_meestep_model.sv:1: boom\n" + MODEL_PASS)
        with self.assertRaises(MeasureError):
            logic.parse_model("ERROR: tests/logic/tb_meestep_model.sv:9: no such scope\n" + MODEL_PASS)


class ResetTest(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(logic.parse_reset(RESET_PASS), 0)

    def test_failing_count(self):
        self.assertEqual(logic.parse_reset(RESET_FAIL), 47)

    def test_sum_disagrees(self):
        for bad in ("reset_unknown = 45", "reset_unknown = 94", "reset_unknown = 0"):
            with self.subTest(bad=bad), self.assertRaises(MeasureError):
                logic.parse_reset(RESET_FAIL.replace("reset_unknown = 47", bad))

    def test_missing_or_garbled_figure(self):
        for bad in ("", "reset_unknown = ", "reset_unknown = nan", "reset_unknown: 0"):
            with self.subTest(bad=bad), self.assertRaises(MeasureError):
                logic.parse_reset(RESET_PASS.replace("reset_unknown = 0", bad))

    def test_missing_summary(self):
        with self.assertRaises(MeasureError):
            logic.parse_reset("\n".join(line for line in RESET_PASS.splitlines()
                                        if not line.startswith("early:")))

    def test_garbled_summary(self):
        with self.assertRaises(MeasureError):
            logic.parse_reset(RESET_PASS.replace("3615 samples after", "many samples after"))

    def test_no_samples(self):
        with self.assertRaises(MeasureError):
            logic.parse_reset(RESET_PASS.replace("24 samples while", "0 samples while"))
        with self.assertRaises(MeasureError):
            logic.parse_reset(RESET_PASS.replace("3599 samples after", "0 samples after"))

    def test_fatal(self):
        with self.assertRaises(MeasureError):
            logic.parse_reset(RESET_PASS.replace("reset_unknown = 0",
                                                 "FATAL: tests/logic/tb_meestep_reset.sv:111: too few\nreset_unknown = 0"))


class Build(unittest.TestCase):
    def test_no_model(self):
        with tempfile.TemporaryDirectory() as root:
            (Path(root) / "rtl").mkdir()
            (Path(root) / "rtl" / "meestep_logic.sv").write_text("module meestep_logic; endmodule\n")
            with self.assertRaises(MeasureError):
                logic.sources(root)

    def test_compile_error(self):
        with tempfile.TemporaryDirectory() as root:
            for folder in ("rtl", "model", "tests/logic"):
                (Path(root) / folder).mkdir(parents=True)
            (Path(root) / "rtl" / "meestep_logic.sv").write_text("module meestep_logic; endmodule\n")
            (Path(root) / "model" / "meestep_model.sv").write_text("module meestep_model; garbled\n")
            (Path(root) / "tests/logic/tb.sv").write_text("module tb; meestep_model m(); endmodule\n")
            with self.assertRaises(MeasureError):
                logic.build_and_run("tb", "tests/logic/tb.sv", Path(root) / "out", root)

    def test_crash(self):
        with tempfile.TemporaryDirectory() as root:
            for folder in ("rtl", "model", "tests/logic"):
                (Path(root) / folder).mkdir(parents=True)
            (Path(root) / "rtl" / "meestep_logic.sv").write_text("module meestep_logic; endmodule\n")
            (Path(root) / "model" / "meestep_model.sv").write_text("module meestep_model; endmodule\n")
            (Path(root) / "tests/logic/tb.sv").write_text(
                'module tb; meestep_model m(); initial begin $display("failures = 0"); '
                '$fatal(1, "stopped"); end endmodule\n')
            with self.assertRaises(MeasureError):
                logic.build_and_run("tb", "tests/logic/tb.sv", Path(root) / "out", root)


if __name__ == "__main__":
    unittest.main()
