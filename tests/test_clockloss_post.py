"""Tests of benches/clockloss_post.py: known answers on a made record (a clock that stops after the
fall that captures slot 1 of a k = 4 frame, P cleared a known time later), the higher of two
signals in both orders, the drivers' current with its sign and its windows, and wrong or missing
inputs, which must give no figure; and benches/clockloss.py's probe copy of the analog top."""

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import clockloss  # noqa: E402
import clockloss_post as post  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 20.8333e-9
EDGE = 100e-12
FALLS = 191                       # the clock stops low after its 191st fall
T_STOP = FALLS * PERIOD + EDGE / 2


def ramp(t, t0, t1, v0, v1):
    """v0 before t0, v1 after t1, a straight line between."""
    if t <= t0:
        return v0
    if t >= t1:
        return v1
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def clock(t, falls=FALLS):
    """0 to 1.8 V, rising at PERIOD/2 + k PERIOD, falling at (k + 1) PERIOD, 100 ps edges; stopped
    low after `falls` falls."""
    if t >= falls * PERIOD + EDGE:
        return 0.0
    phase = t % PERIOD
    if t < PERIOD / 2:
        return 0.0
    if phase < PERIOD / 2:
        return ramp(phase, 0, EDGE, 1.8, 0.0) if t > PERIOD else 0.0
    return ramp(phase, PERIOD / 2, PERIOD / 2 + EDGE, 0.0, 1.8)


class Record:
    """A made clockloss.txt: every signal a function of time, on points that hold every kink."""

    def __init__(self, clear=90e-9, t_end=8e-6, falls=FALLS):
        self.t_stop = falls * PERIOD + EDGE / 2
        self.falls = falls
        self.signals = {
            "v(clk)": lambda t: clock(t, falls),
            "v(xdut.p)": lambda t: 1.2 if self.t_stop - 0.2e-9 <= t < self.t_stop + clear else 0.0,
            "v(xdut.n)": lambda t: 0.0,
            "v(xdut.vr)": lambda t: 1.2,
            "v(xdut.clr_n)": lambda t: 0.0 if t < 30e-9 or t >= self.t_stop + clear else 1.8,
            "v(vout)": lambda t: 1.201 if t <= self.t_stop else ramp(t, self.t_stop, t_end, 1.201, 0.85),
            # out of VR into the drivers: 30 uA while the clock runs, 2 uA until 1.5 us after the
            # stop, 0.25 uA after
            "i(v.xdut.vidrv)": lambda t: 30e-6 if t < self.t_stop else (2e-6 if t < self.t_stop + 1.5e-6 else 0.25e-6),
            "v(xpu.p)": lambda t: ramp(t, 0.1e-6, 0.2e-6, 0.6, 0.003),
            "v(xpu.n)": lambda t: ramp(t, 0.1e-6, 0.2e-6, 0.3, 0.002),
            "v(xpu.vr)": lambda t: ramp(t, 0, 0.5e-6, 0.5, 1.2),
            "v(xpu.clr_n)": lambda t: 0.0,
            "v(voutp)": lambda t: ramp(t, 0, 1.4e-6, 0.3, 1.5) if t < 1.4e-6 else ramp(t, 1.4e-6, 6e-6, 1.5, 0.9),
        }
        self.clear = clear
        self.t_end = t_end
        self.kinks = [1.4e-6, self.t_stop + 1.5e-6]

    def times(self):
        points = {i * 10e-9 for i in range(int(self.t_end / 10e-9) + 1)}
        for k in range(self.falls + 1):
            for base in (k * PERIOD, k * PERIOD + PERIOD / 2):
                points |= {base - 1e-12, base, base + EDGE, base + EDGE + 1e-12}
        points |= {self.t_stop + i * 0.05e-9 for i in range(-100, int(400e-9 / 0.05e-9))}
        points |= set(self.kinks)
        return sorted(x for x in points if 0 <= x <= self.t_end)

    def table(self):
        t = self.times()
        table = {"time": t}
        for name, f in self.signals.items():
            table[name] = [f(x) for x in t]
        return table

    def write(self, folder):
        table = self.table()
        names = ["time", *post.COLUMNS]
        rows = zip(*(table[name] for name in names))
        (Path(folder) / "clockloss.txt").write_text(
            " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


def main(folder, vdd="1.8", vref="0.9"):
    env = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": vdd, "SIGNOFF_VREF": vref}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "clockloss_post.py")], capture_output=True, text=True, env=env)


class ClocklossPost(unittest.TestCase):
    def test_known_answers(self):
        found = post.figures(Record(clear=90e-9).table(), 1.8, 0.9)
        # P falls from 1.2 V to 0 between two points 0.05 ns apart at t_stop + 90 ns
        self.assertAlmostEqual(found["clear_ns"], 90.0, delta=0.06)
        self.assertAlmostEqual(found["run_clr_min"], 1.0, places=9)
        self.assertAlmostEqual(found["vout_stop"], 1.201, places=9)
        self.assertAlmostEqual(found["vout_max"], 1.201, places=9)
        self.assertAlmostEqual(found["vout_min"], 0.85, places=6)
        self.assertAlmostEqual(found["vout_rise_mv"], 0.0, places=6)
        self.assertAlmostEqual(found["pu_pn_mv"], 3.0, places=6)
        self.assertAlmostEqual(found["pu_clr_n"], 0.0, places=9)
        self.assertAlmostEqual(found["pu_vout_max"], 1.5, places=6)
        self.assertAlmostEqual(found["pu_vout_end"], 0.9, places=6)
        self.assertAlmostEqual(found["idrv_ua"], 0.25, places=6)
        self.assertAlmostEqual(found["idrv_run_ua"], 30.0, delta=0.002)   # the step at the stop, on a 0.05 ns grid

    def test_drivers_current_windows_and_sign(self):
        # 2 uA until 0.5 us before the end, 0.25 uA after: the last 1 us's mean is 1.125 uA
        record = Record()
        t_end = record.t_end
        record.signals["i(v.xdut.vidrv)"] = lambda t: 2e-6 if t < t_end - 0.5e-6 else 0.25e-6
        record.kinks += [t_end - 0.5e-6 - 1e-12, t_end - 0.5e-6]
        self.assertAlmostEqual(post.figures(record.table(), 1.8, 0.9)["idrv_ua"], 1.125, delta=0.01)
        # the running mean is the last 1 us before the stop: 10 uA in its first half, 30 uA in its second
        record = Record()
        t_stop = record.t_stop
        record.signals["i(v.xdut.vidrv)"] = lambda t: (10e-6 if t < t_stop - 0.5e-6 else 30e-6) if t < t_stop else 0.25e-6
        record.kinks += [t_stop - 0.5e-6 - 1e-12, t_stop - 0.5e-6]
        self.assertAlmostEqual(post.figures(record.table(), 1.8, 0.9)["idrv_run_ua"], 20.0, delta=0.2)
        # unequal values in both orders stay in their own windows, and a current into VR is negative
        for run_a, end_a in ((0.1e-6, 5e-6), (5e-6, 0.1e-6), (30e-6, -0.4e-6)):
            record = Record()
            record.signals["i(v.xdut.vidrv)"] = lambda t, s=record.t_stop, r=run_a, e=end_a: r if t < s else e
            found = post.figures(record.table(), 1.8, 0.9)
            self.assertAlmostEqual(found["idrv_ua"], end_a * 1e6, places=6)
            self.assertAlmostEqual(found["idrv_run_ua"], run_a * 1e6, delta=0.002)

    def test_step_mean_cancels_trapezoidal_alternation(self):
        # 0.25 uA under +-35 uA that flips sign every 2 ns step, the window's edges between steps:
        # the mean over whole steps is 0.25 uA, where interpolated edges would be off by up to 35 nA
        t = [i * 2e-9 for i in range(2001)]
        y = [0.25e-6 + (35e-6 if i % 2 else -35e-6) for i in range(len(t))]
        for t0 in (0.9e-6, 0.9013e-6, 0.9027e-6):
            self.assertAlmostEqual(post.step_mean(t, y, t0, 4e-6 - 0.7e-9) * 1e6, 0.25, places=9)
        # a ramp's mean is its middle; the span is the points' own
        self.assertAlmostEqual(post.step_mean(t, [x * 1e-3 for x in t], 1e-6, 3e-6), 2e-9, places=15)
        with self.assertRaises(MeasureError):
            post.step_mean(t, y, 1.0001e-6, 1.0019e-6)              # no point inside
        with self.assertRaises(MeasureError):
            post.step_mean(t, y, 1.0001e-6, 1.0029e-6)              # one point
        # through figures: the alternation after the stop leaves idrv_ua at the 0.25 uA beneath it
        record = Record()
        table = record.table()
        table[post.IDRV] = [v + (35e-6 if i % 2 else -35e-6) * (x > record.t_stop + 1e-6)
                            for i, (x, v) in enumerate(zip(table["time"], table[post.IDRV]))]
        self.assertAlmostEqual(post.figures(table, 1.8, 0.9)["idrv_ua"], 0.25, places=6)

    def test_clear_time_follows_the_later_of_p_and_n(self):
        record = Record(clear=90e-9)
        t_stop = record.t_stop
        record.signals["v(xdut.n)"] = lambda t: 0.6 if t_stop + 130e-9 <= t < t_stop + 140e-9 else 0.0
        found = post.figures(record.table(), 1.8, 0.9)
        self.assertAlmostEqual(found["clear_ns"], 140.0, delta=0.06)
        found = post.figures(Record(clear=45e-9).table(), 1.8, 0.9)
        self.assertAlmostEqual(found["clear_ns"], 45.0, delta=0.06)

    def test_higher_of_xpu_p_and_n_in_both_orders(self):
        for p, n in ((0.003, 0.002), (0.002, 0.003)):
            record = Record()
            record.signals["v(xpu.p)"] = lambda t, p=p: p
            record.signals["v(xpu.n)"] = lambda t, n=n: n
            self.assertAlmostEqual(post.figures(record.table(), 1.8, 0.9)["pu_pn_mv"], 3.0, places=6)

    def test_rise_and_a_clear_while_running(self):
        record = Record()
        t_stop = record.t_stop
        record.signals["v(vout)"] = lambda t: 1.2 + (2e-3 if t_stop + 40e-9 <= t <= t_stop + 60e-9 else 0.0)
        record.signals["v(xdut.clr_n)"] = lambda t: 0.9 if 0.995e-6 <= t <= 1.015e-6 else (0.0 if t >= t_stop + 90e-9 else 1.8)
        found = post.figures(record.table(), 1.8, 0.9)
        self.assertAlmostEqual(found["vout_rise_mv"], 2.0, places=6)
        self.assertAlmostEqual(found["vout_max"], 1.202, places=9)
        self.assertAlmostEqual(found["run_clr_min"], 0.5, places=9)

    def test_wrong_frozen_state_gives_no_figure(self):
        t_stop = T_STOP
        wrong = {
            "P low at the stop": {"v(xdut.p)": lambda t: 0.0},
            "P high in slot 0 too": {"v(xdut.p)": lambda t: 1.2 if t_stop - PERIOD - 1e-9 <= t < t_stop + 90e-9 else 0.0},
            "N high at the stop": {"v(xdut.n)": lambda t: 1.2 if t_stop - 0.2e-9 <= t < t_stop + 90e-9 else 0.0},
        }
        for case, signals in wrong.items():
            record = Record()
            record.signals.update(signals)
            with self.assertRaises(MeasureError, msg=case):
                post.figures(record.table(), 1.8, 0.9)

    def test_no_clear_no_clock_short_record_or_no_power_up_give_no_figure(self):
        cases = []
        record = Record(clear=1.0)                       # P never falls
        cases.append(record)
        record = Record(falls=3)                         # the clock hardly ran
        record.signals["v(xdut.p)"] = lambda t, s=record.t_stop: 1.2 if s - 0.2e-9 <= t < s + 90e-9 else 0.0
        cases.append(record)
        cases.append(Record(t_end=5e-6))                 # ends 1 us after the stop
        cases.append(Record(clear=1.2e-6, t_end=T_STOP + 2.1e-6))   # the clear inside the last 1 us
        record = Record()
        record.signals["v(xpu.vr)"] = lambda t: 0.3
        cases.append(record)
        for record in cases:
            with self.assertRaises(MeasureError):
                post.figures(record.table(), 1.8, 0.9)

    def test_main_prints_every_figure(self):
        with tempfile.TemporaryDirectory() as d:
            Record().write(d)
            done = main(d)
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            found = dict(line.split(" = ") for line in done.stdout.splitlines())
            self.assertEqual(set(found), {"clear_ns", "run_clr_min", "idrv_ua", "idrv_run_ua", "vout_stop", "vout_max", "vout_min",
                                          "vout_rise_mv", "pu_pn_mv", "pu_clr_n", "pu_vout_max", "pu_vout_end"})
            self.assertTrue(all(math.isfinite(float(v)) for v in found.values()))

    def test_missing_or_garbled_input_fails(self):
        with tempfile.TemporaryDirectory() as d:
            done = main(d)                               # no table
            self.assertNotEqual(done.returncode, 0)
            Record().write(d)
            path = Path(d) / "clockloss.txt"
            lines = path.read_text().splitlines()
            path.write_text("\n".join([lines[0].replace("v(voutp)", "v(vout2)"), *lines[1:]]) + "\n")
            self.assertNotEqual(main(d).returncode, 0)   # a column missing
            path.write_text("\n".join([lines[0].replace("i(v.xdut.vidrv)", "i(v.xdut.vprb)"), *lines[1:]]) + "\n")
            self.assertNotEqual(main(d).returncode, 0)   # the drivers' current missing
            path.write_text("\n".join([lines[0], lines[1], lines[2].replace("e", "x", 1), *lines[3:]]) + "\n")
            self.assertNotEqual(main(d).returncode, 0)   # a garbled number
            path.write_text("\n".join(lines) + "\n")
            self.assertNotEqual(main(d, vdd="").returncode, 0)   # no corner condition
            self.assertEqual(main(d).returncode, 0)


class ProbeCopy(unittest.TestCase):
    """benches/clockloss.py probe_meestep on cells/meestep.sp, and on copies where an edit cannot
    apply exactly once."""
    TEXT = (ROOT / "cells" / "meestep.sp").read_text()

    def test_the_source_sits_between_vr_and_drv(self):
        text = clockloss.probe_meestep(self.TEXT)
        lines = text.splitlines()
        self.assertIn(".subckt meestep_probe VDDA VSSA VREF CLK RST_N PD ND FAST1 FAST0 VOUT", lines)
        self.assertEqual(sum(line.startswith(".ends") for line in lines), 1)
        self.assertIn(".ends meestep_probe", lines)
        drv = [line.split() for line in lines if line.lower().startswith("xdrv ")]
        self.assertEqual(len(drv), 1)
        self.assertEqual(drv[0][1:4], ["VDDA", "VSSA", "vr_drv"])
        self.assertEqual(drv[0][-1], "drv")
        self.assertEqual([line.split() for line in lines if line.lower().startswith("vidrv")], [["Vidrv", "VR", "vr_drv", "0"]])
        # the refbuf and VR's wire load stay on VR; nothing else changes
        self.assertIn("Xrb VDDA VSSA VREF VR ib_rb refbuf", lines)
        self.assertTrue(any(line.startswith("Cw_vr VR VSSA ") for line in lines))
        self.assertEqual(len(lines), len(self.TEXT.splitlines()) + 2)       # a comment and Vidrv

    def test_no_single_edit_fails(self):
        drv = next(line for line in self.TEXT.splitlines() if line.startswith("Xdrv "))
        for text in (self.TEXT.replace(drv + "\n", ""),                          # no drv
                     self.TEXT.replace(drv, drv + "\n" + drv.replace("Xdrv", "Xdrv2", 1)),   # two
                     self.TEXT.replace(drv, drv.replace(" VR ", " VRX ")),        # drv not on VR
                     self.TEXT.replace(".ends meestep", ".ends")):               # no .ends meestep
            with self.assertRaises(MeasureError):
                clockloss.probe_meestep(text)


if __name__ == "__main__":
    unittest.main()
