"""Tests of flow/run.py's reading of the stock flow's reports: a known answer that catches a
swapped setup and hold or corner and a sign error, the worst of unequal rows in both orders, and
missing or garbled reports, which must fail."""

import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# loaded by path: the name 'run' is also tests/run.py
_spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)
FlowError = flow.FlowError

HEADER = """
                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
"""


def section(check, corner, rows):
    """A 6_corner_slacks.rpt section: rows are (group, endpoint, required, actual, slack)."""
    kind = "max_delay/setup" if check == "setup" else "min_delay/hold"
    text = f"== {check} {corner}\n"
    for group, endpoint, req, act, slack in rows:
        state = "VIOLATED" if slack < 0 else "MET"
        text += (f"{kind} group {group}\n{HEADER}"
                 f"{endpoint}   {req:.4f}   {act:.4f}   {slack:.4f} ({state})\n\n")
    return text


def report(setup_slow, hold_fast, setup_fast, hold_slow):
    return ("# worst endpoint of each path group, ns (flow/corner_slacks.tcl)\n"
            + section("setup", "slow", setup_slow) + section("hold", "fast", hold_fast)
            + section("setup", "fast", setup_fast) + section("hold", "slow", hold_slow))


REG = "u_mash.c1_1[0]$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_1)"
RST = "rst_i$_DFF_PN0_/RESET_B (sky130_fd_sc_hd__dfrtp_4)"
OUT = "fast[0] (output)"


class CornerSlacks(unittest.TestCase):
    def test_known_answer_takes_setup_slow_and_hold_fast(self):
        # four different values: a swapped check or corner picks a wrong one
        text = report([("clk", REG, 21.0617, 14.2618, 6.7999)],
                      [("clk", REG, 0.3435, 0.4655, 0.1220)],
                      [("clk", OUT, 10.2165, 0.9156, 9.3009)],
                      [("clk", REG, 0.7389, 1.3181, 0.5792)])
        setup, hold = flow.setup_and_hold(flow.parse_corner_slacks(text))
        self.assertAlmostEqual(setup, 6.7999, places=4)
        self.assertAlmostEqual(hold, 0.1220, places=4)

    def test_negative_slack_keeps_its_sign(self):
        text = report([("clk", REG, 21.0617, 21.3117, -0.25)],
                      [("clk", REG, 0.3435, 0.3335, -0.01)],
                      [("clk", OUT, 10.2165, 0.9156, 9.3009)],
                      [("clk", REG, 0.7389, 1.3181, 0.5792)])
        setup, hold = flow.setup_and_hold(flow.parse_corner_slacks(text))
        self.assertAlmostEqual(setup, -0.25, places=4)
        self.assertAlmostEqual(hold, -0.01, places=4)

    def test_worst_group_in_both_orders(self):
        clk = ("clk", REG, 21.0617, 14.2618, 6.7999)
        rst = ("asynchronous", RST, 21.7364, 6.7517, 14.9848)
        hclk = ("clk", REG, 0.3435, 0.4655, 0.1220)
        hrst = ("asynchronous", RST, 0.6344, 0.7634, 0.1290)
        other = [("clk", OUT, 10.2165, 0.9156, 9.3009)]
        for setup_rows, hold_rows in (([clk, rst], [hclk, hrst]), ([rst, clk], [hrst, hclk])):
            setup, hold = flow.setup_and_hold(flow.parse_corner_slacks(
                report(setup_rows, hold_rows, other, other)))
            self.assertAlmostEqual(setup, 6.7999, places=4)
            self.assertAlmostEqual(hold, 0.1220, places=4)

    def test_missing_section_fails(self):
        text = section("setup", "slow", [("clk", REG, 21.0, 14.0, 7.0)])
        with self.assertRaises(FlowError):
            flow.setup_and_hold(flow.parse_corner_slacks(text))

    def test_empty_section_fails(self):
        text = ("== setup slow\nNo paths found.\n"
                + section("hold", "fast", [("clk", REG, 0.3, 0.5, 0.2)]))
        with self.assertRaises(FlowError):
            flow.parse_corner_slacks(text)
        text = "== setup slow\n" + section("hold", "fast", [("clk", REG, 0.3, 0.5, 0.2)])
        with self.assertRaises(FlowError):
            flow.parse_corner_slacks(text)

    def test_garbled_rows_fail(self):
        good = section("hold", "fast", [("clk", REG, 0.3, 0.5, 0.2)])
        for row in (f"{REG}   21.0617   14.2618   6.7x99 (MET)",      # not a number
                    f"{REG}   21.0617   14.2618   nan (MET)",          # not finite
                    f"{REG}   21.0617   21.3117   -0.2500 (MET)",      # sign against the verdict
                    f"{REG}   21.0617   14.2618   6.7999 (VIOLATED)",
                    f"{REG}   21.0617   14.2618"):                     # cut short
            text = "== setup slow\nmax_delay/setup group clk\n" + HEADER + row + "\n" + good
            with self.assertRaises(FlowError, msg=row):
                flow.parse_corner_slacks(text)

    def test_text_before_a_section_or_twice_fails(self):
        body = section("setup", "slow", [("clk", REG, 21.0, 14.0, 7.0)])
        with self.assertRaises(FlowError):
            flow.parse_corner_slacks("Error: something\n" + body)
        with self.assertRaises(FlowError):
            flow.parse_corner_slacks(body + body)


ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 462.
[INFO DRT-0199]   Number of violations = 19.
[INFO DRT-0199]   Number of violations = {drc}.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 5 net violations.
[INFO ANT-0001] Found 9 pin violations.
[INFO ANT-0002] Found {ant} net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

DRC_ENTRY = """violation type: Short
	srcs: net12 net40
	bbox = ( 20.1, 30.2 ) - ( 20.4, 30.5 ) on Layer met1
"""


class Violations(unittest.TestCase):
    def test_last_iteration_and_last_antenna_check(self):
        # the last DRC count (3) and the last antenna count (2), not the earlier ones
        self.assertEqual(flow.violations(ROUTE_LOG.format(drc=3, ant=2), DRC_ENTRY * 3), 5)
        self.assertEqual(flow.violations(ROUTE_LOG.format(drc=0, ant=0), ""), 0)

    def test_larger_drc_count_in_both_orders(self):
        self.assertEqual(flow.violations(ROUTE_LOG.format(drc=1, ant=0), DRC_ENTRY * 4), 4)
        self.assertEqual(flow.violations(ROUTE_LOG.format(drc=4, ant=0), DRC_ENTRY * 1), 4)

    def test_missing_or_garbled_log_fails(self):
        for text in ("", ROUTE_LOG.format(drc="x", ant=0), ROUTE_LOG.format(drc=0, ant="-1"),
                     ROUTE_LOG.format(drc=0, ant=0).replace("[INFO DRT-0198] Complete detail routing.\n", ""),
                     "\n".join(l for l in ROUTE_LOG.format(drc=0, ant=0).splitlines() if "ANT-0002" not in l)):
            with self.assertRaises(FlowError, msg=text):
                flow.violations(text, "")

    def test_garbled_drc_report_fails(self):
        with self.assertRaises(FlowError):
            flow.violations(ROUTE_LOG.format(drc=0, ant=0), "violation tpye: Short\n")


class Bench(unittest.TestCase):
    def test_missing_reports_fail(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(FlowError):
                flow.figures(Path(d))

    def test_no_kit_fails_without_a_figure(self):
        # a PDK_ROOT with no kit in it: the bench exits non-zero and prints no figure
        with tempfile.TemporaryDirectory() as d:
            env = dict(os.environ, PDK_ROOT=str(Path(d) / "nokit"), SIGNOFF_DIR=d)
            Path(env["PDK_ROOT"]).mkdir()
            p = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], env=env,
                               capture_output=True, text=True)
            self.assertNotEqual(p.returncode, 0)
            self.assertNotIn("=", p.stdout)


if __name__ == "__main__":
    unittest.main()
