"""Tests of the benches' measurements (benches/measure.py and the post scripts): known answers
tight enough to catch a factor of 2 or a swapped sign or edge, a worst picked in both orders, and
missing or garbled inputs, which must fail."""

import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import levels  # noqa: E402
import loop  # noqa: E402
import midcode_post  # noqa: E402
import step_post  # noqa: E402
from measure import (MeasureError, ideal_vout, ngspice, ngspice_failures, read_table,  # noqa: E402
                     settle_time, window_mean, window_pp)


def write(folder, name, header, rows):
    path = Path(folder) / name
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")
    return path


def uneven(t_end, n=4001):
    """Uneven time points, as ngspice's adaptive steps give."""
    return [t_end * (i / (n - 1)) ** 1.3 for i in range(n)]


class Table(unittest.TestCase):
    def test_reads_columns_by_name(self):
        with tempfile.TemporaryDirectory() as d:
            p = write(d, "a.txt", ["time", "v(a)", "v(b)"], [[0, 1, 2], [1e-9, 3, 4], [2e-9, 5, 6]])
            t = read_table(p, ["v(b)"])
            self.assertEqual(t["v(b)"], [2, 4, 6])
            self.assertEqual(t["time"], [0, 1e-9, 2e-9])

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            read_table("/nonexistent/levels_0.txt", ["v(vout)"])

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = write(d, "a.txt", ["time", "v(a)"], [[0, 1], [1, 2], [2, 3]])
            with self.assertRaises(MeasureError):
                read_table(p, ["v(vout)"])

    def test_garbled_row_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "a.txt"
            p.write_text("time v(a)\n0 1\n1e-9 x1\n2e-9 3\n")
            with self.assertRaises(MeasureError):
                read_table(p, ["v(a)"])
            p.write_text("time v(a)\n0 1\n1e-9\n2e-9 3\n")
            with self.assertRaises(MeasureError):
                read_table(p, ["v(a)"])
            p.write_text("time v(a)\n0 1\n1e-9 nan\n2e-9 3\n")
            with self.assertRaises(MeasureError):
                read_table(p, ["v(a)"])

    def test_time_backwards_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = write(d, "a.txt", ["time", "v(a)"], [[0, 1], [2e-9, 2], [1e-9, 3]])
            with self.assertRaises(MeasureError):
                read_table(p, ["v(a)"])


class Ngspice(unittest.TestCase):
    def test_failing_lines_are_found(self):
        log = ("Circuit: levels\nNote: Starting dynamic gmin stepping\n"
               "Error: no such vector v(vout)\n"
               "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-21: trouble with node vout\n"
               "tran simulation(s) aborted\n"
               "Message: d_cosim: mismatched XSPICE/co-simulator connector sizes\n"
               "Total elapsed time (seconds) = 1.2\n")
        found = ngspice_failures(log)
        self.assertEqual(len(found), 4)
        self.assertTrue(found[0].startswith("Error: no such vector"))
        self.assertTrue(found[3].startswith("Message: d_cosim"))

    def test_a_clean_log_has_none(self):
        self.assertEqual(ngspice_failures("Circuit: x\nNote: no errors here\nWarning: the error budget\n"), [])

    def test_a_deck_that_fails_raises_and_keeps_its_log(self):
        with tempfile.TemporaryDirectory() as folder:
            for name, deck in (("unknown_cell", "* broken\nV1 a 0 1\nX1 a b nosuch\n.tran 1n 10n\n.end\n"),
                               ("no_vector", "* broken\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n"
                                             "print v(nothere)\n.endc\n.end\n")):
                with self.assertRaises(MeasureError):
                    ngspice(deck, folder, name)
                self.assertTrue((Path(folder) / f"{name}.log").is_file())

    def test_a_non_zero_exit_fails_even_with_a_clean_log(self):
        # a stand-in ngspice on PATH that writes a clean log and exits 1: only the exit status
        # can tell the runner that the run failed
        with tempfile.TemporaryDirectory() as folder:
            fake = Path(folder) / "bin" / "ngspice"
            fake.parent.mkdir()
            fake.write_text("#!/bin/sh\necho 'Circuit: clean'\nexit 1\n")
            fake.chmod(0o755)
            path = os.environ["PATH"]
            os.environ["PATH"] = f"{fake.parent}:{path}"
            try:
                with self.assertRaisesRegex(MeasureError, "exit code 1"):
                    ngspice("* any\n.end\n", folder, "clean_but_failed")
            finally:
                os.environ["PATH"] = path

    def test_a_good_deck_writes_its_output(self):
        with tempfile.TemporaryDirectory() as folder:
            ngspice("* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\n"
                    "wrdata out.txt v(b)\n.endc\n.end\n", folder, "good")
            words = (Path(folder) / "out.txt").read_text().split()
            self.assertAlmostEqual(float(words[-1]), 0.75, places=6)


class Windows(unittest.TestCase):
    def test_value_at_interpolates_and_refuses_outside(self):
        from measure import value_at
        t, y = [0.0, 1e-6, 3e-6], [0.0, 1.0, -1.0]
        self.assertAlmostEqual(value_at(t, y, 0.5e-6), 0.5)
        self.assertAlmostEqual(value_at(t, y, 2e-6), 0.0)
        for when in (-1e-9, 3.001e-6):
            with self.assertRaises(MeasureError):
                value_at(t, y, when)

    def test_mean_of_a_ramp_on_uneven_steps(self):
        t = uneven(10e-6)
        y = [1e5 * x for x in t]                       # 0.1 V/us
        self.assertAlmostEqual(window_mean(t, y, 2e-6, 6e-6), 0.4, places=9)

    def test_mean_weights_time_not_points(self):
        t = [0, 1e-9, 2e-9, 3e-9, 1e-6]                # many points early, one long flat late
        y = [5, 5, 5, 0, 0]
        self.assertAlmostEqual(window_mean(t, y, 0, 1e-6), (2e-9 * 5 + 0.5e-9 * 5) / 1e-6, places=9)

    def test_pp_of_a_sine(self):
        t = [i * 1e-9 for i in range(20001)]
        y = [0.9 + 1.5e-3 * math.sin(2 * math.pi * 1e6 * x) for x in t]
        self.assertAlmostEqual(window_pp(t, y, 5e-6, 7e-6), 3e-3, places=6)

    def test_window_outside_the_record_fails(self):
        t = [0, 1e-6, 2e-6]
        with self.assertRaises(MeasureError):
            window_mean(t, [0, 0, 0], 1e-6, 3e-6)
        with self.assertRaises(MeasureError):
            window_pp(t, [0, 0, 0], 1.5e-6, 1.5e-6)


class Settle(unittest.TestCase):
    def exp(self, tau, sign=+1, t_event=1e-6, t_end=10e-6):
        t = [i * 2e-9 for i in range(int(t_end / 2e-9) + 1)]
        y = [0.9 if x < t_event else 0.9 + sign * 0.15 * (1 - math.exp(-(x - t_event) / tau)) for x in t]
        return t, y

    def test_known_answer_up_and_down(self):
        # 150 mV to within 5 mV: t = tau ln(30)
        for sign in (+1, -1):
            t, y = self.exp(1e-6, sign)
            got = settle_time(t, y, 1e-6, 10e-6, 0.9 + sign * 0.15, 5e-3)
            self.assertAlmostEqual(got, 1e-6 * math.log(30), delta=5e-9)

    def test_swapped_final_gives_no_figure(self):
        t, y = self.exp(1e-6, +1)
        with self.assertRaises(MeasureError):       # measured against the start: never settles
            settle_time(t, y, 1e-6, 10e-6, 0.9 - 0.15, 5e-3)

    def test_never_outside_is_zero(self):
        t = [0, 1e-6, 2e-6]
        self.assertEqual(settle_time(t, [1.0, 1.001, 1.0], 0, 2e-6, 1.0, 5e-3), 0.0)

    def test_step_post_picks_the_worse_in_both_orders(self):
        for slow_first in (True, False):
            taus = (1.2e-6, 0.6e-6) if slow_first else (0.6e-6, 1.2e-6)
            t = [i * 2e-9 for i in range(int(20e-6 / 2e-9) + 1)]
            y = []
            for x in t:
                if x < 1e-6:
                    y.append(0.825)
                elif x < 10e-6:
                    y.append(0.825 + 0.15 * (1 - math.exp(-(x - 1e-6) / taus[0])))
                else:
                    y.append(0.975 - 0.15 * (1 - math.exp(-(x - 10e-6) / taus[1])))
            up, down = step_post.settle({"time": t, "v(vout)": y}, 1e-6, 10e-6, 20e-6)
            # the final value is a mean of the last 1 us, 0.1 mV short of the asymptote: 0.05 us
            self.assertAlmostEqual(max(up, down), 1.2e-6 * math.log(30), delta=5e-8)
            self.assertAlmostEqual(up, taus[0] * math.log(30), delta=5e-8)
            self.assertAlmostEqual(down, taus[1] * math.log(30), delta=5e-8)

    def test_step_post_refuses_a_step_of_the_wrong_size(self):
        t = [i * 1e-8 for i in range(2001)]
        y = [0.825 + (0.075 if 1e-6 <= x < 10e-6 else 0) for x in t]     # half the step
        with self.assertRaises(MeasureError):
            step_post.settle({"time": t, "v(vout)": y}, 1e-6, 10e-6, 20e-6)


class Levels(unittest.TestCase):
    def table(self, vout, t_end=8e-6, drift=0.0, ripple=0.0, idd=-0.5e-3, vr=1.2):
        t = [i * 1e-9 for i in range(round(t_end / 1e-9) + 1)]
        return {"time": t,
                "v(vout)": [vout + drift * x / t_end + ripple / 2 * math.sin(2 * math.pi * 8e6 * x) for x in t],
                "i(vdda)": [idd] * len(t), "v(xdut.vr)": [vr] * len(t),
                "v(pd)": [1.8 * (round(x / 20.8333e-9) % 2) for x in t]}

    def test_ideal_transfer(self):
        self.assertAlmostEqual(ideal_vout(0, 0.9), 0.6)
        self.assertAlmostEqual(ideal_vout(2048, 0.9), 0.9)
        self.assertAlmostEqual(ideal_vout(4095, 0.9), 1.19985, places=5)
        with self.assertRaises(MeasureError):
            ideal_vout(4096, 0.9)

    def test_known_error_ripple_and_power(self):
        f = levels.figures(self.table(0.9 + 1.5e-3, ripple=2e-3), 2048, 0.9, 1.8)
        self.assertAlmostEqual(f["error_mv"], 1.5, delta=0.01)
        self.assertAlmostEqual(f["ripple_mv"], 2.0, delta=0.01)
        self.assertAlmostEqual(f["power_mw"], 0.9, delta=1e-6)     # 0.5 mA drawn from 1.8 V
        self.assertAlmostEqual(f["vr_pp_mv"], 0.0, delta=1e-9)

    def test_error_is_a_magnitude_both_ways(self):
        low = levels.figures(self.table(0.6 - 2e-3), 0, 0.9, 1.8)["error_mv"]
        high = levels.figures(self.table(0.6 + 2e-3), 0, 0.9, 1.8)["error_mv"]
        self.assertAlmostEqual(low, 2.0, delta=0.01)
        self.assertAlmostEqual(high, 2.0, delta=0.01)

    def test_drifting_hold_gives_no_figure(self):
        with self.assertRaises(MeasureError):
            levels.figures(self.table(0.9, drift=0.5e-3), 2048, 0.9, 1.8)

    def test_the_drift_is_judged_against_the_networks(self):
        # a 0.5 mV ramp over 8 us moves the last two 2 us means by 0.125 mV
        moved = self.table(0.9, drift=0.5e-3)
        self.assertIn("error_mv", levels.figures(moved, 2048, 0.9, 1.8, net_delta=0.125e-3))
        with self.assertRaises(MeasureError):
            levels.figures(moved, 2048, 0.9, 1.8, net_delta=-0.125e-3)      # the other way: 0.25 mV apart
        with self.assertRaises(MeasureError):
            levels.figures(self.table(0.9), 2048, 0.9, 1.8, net_delta=0.15e-3)

    def test_short_run_gives_no_figure(self):
        with self.assertRaises(MeasureError):
            levels.figures(self.table(0.9, t_end=6e-6), 2048, 0.9, 1.8)

    def test_a_logic_that_never_acted_gives_no_figure(self):
        table = self.table(0.9)
        table["v(pd)"] = [0.0] * len(table["time"])
        with self.assertRaises(MeasureError):
            levels.figures(table, 2048, 0.9, 1.8)
        self.assertAlmostEqual(levels.figures(dict(table, **{"v(vout)": [0.6] * len(table["time"])}), 0, 0.9, 1.8)["error_mv"], 0.0)

    def test_missing_header_or_condition_fails(self):
        # the compiled logic stands in as an empty file, so that each case reaches the missing
        # variable that it names rather than failing first on a missing build
        saved = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VREF", "SIGNOFF_CORNER")}
        vvp = levels.VVP
        with tempfile.TemporaryDirectory() as folder:
            header, netlist = Path(folder) / "header.spice", Path(folder) / "cells.spice"
            header.write_text("* header\n")
            netlist.write_text("* cells\n")
            levels.VVP = Path(folder) / "meestep_cosim.vvp"
            levels.VVP.write_text("")
            try:
                for missing in saved:
                    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_VREF="0.9",
                                      SIGNOFF_CORNER="tt")
                    del os.environ[missing]
                    with self.assertRaisesRegex(MeasureError, missing):
                        levels.main(["2048"])
            finally:
                levels.VVP = vvp
                for name, value in saved.items():
                    os.environ.pop(name, None)
                    if value is not None:
                        os.environ[name] = value



class Midcode(unittest.TestCase):
    def test_known_answer(self):
        a, b = 0.9 + 0.5143 + 1e-3, 0.9 - 0.5143 + 2e-3
        self.assertAlmostEqual(midcode_post.error_mv(a, b, 0.9), 1.5, places=6)

    def test_swapped_or_cleared_states_give_no_figure(self):
        with self.assertRaises(MeasureError):        # B given as A: the sign of the split is wrong
            midcode_post.error_mv(0.9 - 0.5143, 0.9 + 0.5143, 0.9)
        with self.assertRaises(MeasureError):        # both states cleared to P = N: no split at all
            midcode_post.error_mv(0.9, 0.9, 0.9)

    def test_unsettled_state_gives_no_figure(self):
        t = [i * 1e-9 for i in range(8001)]
        with self.assertRaises(MeasureError):
            midcode_post.state({"time": t, "v(vout)": [1.414 + 1e-3 * x / 8e-6 for x in t]}, "A")


class Loop(unittest.TestCase):
    def two_poles(self, a0=1000.0, p1=1e3, p2=1e6):
        freq = [10 ** (2 + k / 40) for k in range(281)]                 # 100 Hz .. 1 GHz, 40 a decade
        t = [a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) for f in freq]
        return freq, [x.real for x in t], [x.imag for x in t]

    def exact_margin(self, a0=1000.0, p1=1e3, p2=1e6):
        lo, hi = 1.0, 1e9
        for _ in range(200):
            mid = math.sqrt(lo * hi)
            g = a0 / abs((1 + 1j * mid / p1) * (1 + 1j * mid / p2))
            lo, hi = (mid, hi) if g > 1 else (lo, mid)
        return 180 - math.degrees(math.atan(lo / p1) + math.atan(lo / p2))

    def test_known_margin_of_a_two_pole_loop(self):
        for p2 in (1e6, 0.3e6):                       # 52 and 29 degrees
            got = loop.phase_margin(*self.two_poles(p2=p2))
            self.assertAlmostEqual(got, self.exact_margin(p2=p2), delta=0.3)

    def test_sign_of_the_loop_matters(self):
        freq, re_t, im_t = self.two_poles()
        flipped = loop.phase_margin(freq, [-x for x in re_t], [-x for x in im_t])
        self.assertAlmostEqual(abs(flipped - loop.phase_margin(freq, re_t, im_t)), 180, delta=0.5)

    def test_lowest_of_two_crossings_in_both_orders(self):
        freq = [1e3, 1e4, 1.1e4, 1e5, 1e6, 1.1e6, 1e7]
        def table(first, second):
            gains = [10, 1.0001, 0.9999, 2, 1.0001, 0.9999, 0.1]
            phases = [0, first - 180, first - 180, -90, second - 180, second - 180, -200]
            return freq, [g * math.cos(math.radians(p)) for g, p in zip(gains, phases)], \
                [g * math.sin(math.radians(p)) for g, p in zip(gains, phases)]
        for first, second in ((60, 40), (40, 60)):
            self.assertAlmostEqual(loop.phase_margin(*table(first, second)), 40, delta=0.01)

    def test_no_crossing_or_no_loop_fails(self):
        freq, re_t, im_t = self.two_poles()
        with self.assertRaises(MeasureError):
            loop.phase_margin(freq[:40], re_t[:40], im_t[:40])    # still above 1 at the end
        with self.assertRaises(MeasureError):
            loop.phase_margin(freq, [x / 1e4 for x in re_t], [x / 1e4 for x in im_t])
        with self.assertRaises(MeasureError):
            loop.phase_margin(freq, re_t[:-1], im_t)

    def test_unity_frequency_of_a_one_pole_loop(self):
        # T = a0 / (1 + j f / p1) falls through 1 at p1 sqrt(a0^2 - 1): 1 MHz for a0 = 1000, p1 = 1 kHz
        freq, re_t, im_t = self.two_poles(p2=1e12)
        self.assertAlmostEqual(loop.unity_frequency(freq, re_t, im_t) / 1e6, 1.0, delta=0.02)
        freq, re_t, im_t = self.two_poles(a0=500.0, p2=1e12)
        self.assertAlmostEqual(loop.unity_frequency(freq, re_t, im_t) / 1e6, 0.5, delta=0.01)

    def test_unity_frequency_needs_a_crossing(self):
        freq, re_t, im_t = self.two_poles()
        with self.assertRaises(MeasureError):
            loop.unity_frequency(freq[:40], re_t[:40], im_t[:40])
        with self.assertRaises(MeasureError):
            loop.unity_frequency(freq, [x / 1e4 for x in re_t], [x / 1e4 for x in im_t])

    def test_probe_copies_of_the_cells(self):
        mfb = loop.probe_mfb((ROOT / "cells" / "mfb.sp").read_text())
        self.assertIn(".subckt mfb_probe ", mfb)
        self.assertRegex(mfb, r"(?m)^Xoa VDDA VSSA INP INN oa IB opamp$")
        self.assertRegex(mfb, r"(?m)^Vprb oa VOUT dc 0 ac 0$")
        refbuf = loop.probe_refbuf((ROOT / "cells" / "refbuf.sp").read_text())
        self.assertRegex(refbuf, r"(?m)^XMN1 \S+ fbg ")
        self.assertRegex(refbuf, r"(?m)^Vprb fbg FB dc 0 ac 1$")
        with self.assertRaises(MeasureError):
            loop.probe_mfb("* no op-amp here\n.subckt mfb A B\n.ends mfb\n")
        with self.assertRaises(MeasureError):
            loop.probe_refbuf("* nothing\n")


if __name__ == "__main__":
    unittest.main()
