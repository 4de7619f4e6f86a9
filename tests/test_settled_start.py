"""Tests of the settled start of the levels and step benches (tools/settled_start.py,
benches/levels.py, benches/step.py, benches/step_post.py one_step)."""

import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import clockloss                    # noqa: E402
import levels                       # noqa: E402
import network as nw                # noqa: E402
import settled_start as st          # noqa: E402
import step                         # noqa: E402
import step_post                    # noqa: E402
from measure import MeasureError    # noqa: E402

TABLE = """meestep ripple sweep (GENERATED FILE)

RC x1.0: median 0.7 mV, worst 1.1 mV; codes over 3 mV: 0
  code   mV     start slot (us)
  2048   1.500    100.0 (  2.10)
  1214   1.052   11156.0 ( 232.43)
     0   1.040    200.0 (  4.18)
  1211   1.051    9823.5 ( 204.67)
  1202   0.954    6306.5 ( 131.40)

RC x1.257: median 0.4 mV, worst 0.5 mV; codes over 3 mV: 0
  code   mV     start slot (us)
  1211   0.533    9824.5 ( 204.69)
"""


class TestTable(unittest.TestCase):
    def test_worst_codes(self):
        with tempfile.TemporaryDirectory() as d:
            path = Path(d) / "t.txt"
            path.write_text(TABLE)
            self.assertEqual(st.worst_codes(path, 1.0, 3), [1214, 1211, 1202])   # 2048 and 0 left out
            self.assertEqual(st.worst_codes(path, 1.257, 1), [1211])
            with self.assertRaises(st.StartError):
                st.worst_codes(path, 1.257, 3)                                   # too few listed
            with self.assertRaises(st.StartError):
                st.worst_codes(path, 0.789, 1)                                   # no block
            path.write_text(TABLE.replace("1214   1.052", "12x4   1.052"))
            with self.assertRaises(st.StartError):
                st.worst_codes(path, 1.0, 3)
            with self.assertRaises(st.StartError):
                st.worst_codes(Path(d) / "none.txt", 1.0, 3)

    def test_committed_table_has_every_corner(self):
        for corner, rc in st.CORNER_RC.items():
            self.assertEqual(len(st.worst_codes(ROOT / "doc" / "ripple_sweep.txt", rc, 3)), 3, corner)

    def test_corner_rc(self):
        self.assertEqual(st.corner_rc("slow", {}), 1.257)
        self.assertEqual(st.corner_rc("fast", {}), 0.789)
        with self.assertRaises(st.StartError):
            st.corner_rc("nokit_corner", {})
        # a corner's own rc parameter (the crossings) comes first
        self.assertEqual(st.corner_rc("rc_x1p33", {"SIGNOFF_RC": "1.33"}), 1.33)
        self.assertEqual(st.corner_rc("fast", {"SIGNOFF_RC": "0.747"}), 0.747)
        for bad in ("x1.33", "", "0", "13.3"):
            with self.assertRaises(st.StartError):
                st.corner_rc("rc_x1p33", {"SIGNOFF_RC": bad})


class TestStart(unittest.TestCase):
    def test_state_and_ic_match_the_network(self):
        with tempfile.TemporaryDirectory() as d:
            p = st.start(d, 1536, 1.0, 0.9, 300)
            self.assertTrue((Path(d) / "state.txt").is_file())
            # the .ic's VOUT is the network's own sample at that fall
            net = nw.Network(rc=1.0, vref=0.9)
            _, tr = nw.read_trace(Path(d) / "trace.txt")
            v, _, _ = nw.simulate([net], tr, net.start(nw.settled_state(net, 1536))[None, None, :], samples=2)
            self.assertAlmostEqual(p["ic_vout"], v[0, 0, 2 * 300 + 1], delta=1e-12)
            self.assertAlmostEqual(p["ic_vout"], 0.825, delta=5e-3)
            self.assertEqual((p["ic_pd"], p["ic_nd"]), ((tr[300, 0] >> 3) & 1, (tr[300, 0] >> 2) & 1))
            text = st.param_lines(p)
            self.assertIn(".param ic_xp=", text)
            self.assertEqual(text.count(".param"), 9)
        with tempfile.TemporaryDirectory() as d:           # with a longer trace: the same state
            p2, trace = st.start(d, 1536, 1.0, 0.9, 300, after=50)
            self.assertEqual(p2, p)
            self.assertEqual(len(trace), 300 + 1 + 50)
            self.assertTrue((trace[:301] == tr[:, 0]).all())

    def test_burst_start_ends_on_the_window(self):
        with tempfile.TemporaryDirectory() as d:
            k, pp, where = st.burst_start(d, 1214, 1.0, 0.9, 10e-6)
            end_net = (k + 1) * nw.T_SLOT + 10e-6                 # the bench's end in network time
            win_end = nw.T_SLOT / 2 + where * nw.T_SLOT + 2e-6
            self.assertLess(abs(end_net - win_end), nw.T_SLOT)
            self.assertGreater(pp, 0.2e-3)
            self.assertGreater(where, st.SETTLE / nw.T_SLOT)


class TestDecks(unittest.TestCase):
    PARAMS = {"ic_xn": 0.5, "ic_a": 0.8, "ic_inn": 0.8, "ic_xp": 0.7, "ic_b": 0.8, "ic_inp": 0.8,
              "ic_vout": 0.9, "ic_pd": 1, "ic_nd": 0}

    def test_levels_deck(self):
        text = levels.deck(1208, "* header\n.param vdd=1.71", "/x/cells.spice", self.PARAMS)
        self.assertIn(".param code=1208", text)
        self.assertNotRegex(text, r"(?m)^\.param vdd=1.8")
        self.assertIn('sim_args=["./meestep_cosim.vvp" "+state=./state.txt"]', text)
        self.assertIn(".param ic_vout=0.9", text)
        self.assertIn("tran 1n 1.2e-05", text)
        self.assertIn("XDUT vdda 0 vref clk rst_hold", text)

    def test_step_deck(self):
        text = step.deck(2560, 1536, "* header", "/x/cells.spice", self.PARAMS)
        self.assertIn(".param codea=2560 codeb=1536 tstep=1e-06", text)
        self.assertIn('+state=./state.txt', text)
        self.assertIn("tran 1n 1.3e-05", text)


    def test_clockloss_deck(self):
        text = clockloss.deck(82, 9.7e-6, "* header", "/x/cells.spice", self.PARAMS)
        self.assertIn(".param code=4095 nclk=82", text)
        self.assertNotRegex(text, r"(?m)^\.param vdd=1.8 vddd=1.8 vref=0.9 code=4095 nclk=72")
        self.assertIn('+state=./state.txt', text)
        self.assertIn("tran 1n 9.7e-06 0 2n", text)            # the maximum step kept
        self.assertIn("XDUT vdda 0 vref clk rst_hold", text)
        self.assertIn("pulse(0 {vddd} 10.4167n 100p 100p 10.3167n 20.8333n {nclk})", text)


class TestStopSlot(unittest.TestCase):
    """benches/clockloss.py stop_slot: the first slot with PD high, ND low after a slot with both
    low (pd bit 3, nd bit 2 of the trace; the fast bits do not matter)."""
    LOW, P, N, BOTH = 0b0000, 0b1000, 0b0100, 0b1100

    def test_known_answer(self):
        trace = [self.P, self.LOW, self.N, self.P, self.LOW, self.P | 0b11, self.LOW, self.P]
        self.assertEqual(clockloss.stop_slot(trace, 1, len(trace)), 5)      # slot 3 follows N, not LOW
        self.assertEqual(clockloss.stop_slot(trace, 6, len(trace)), 7)      # the first at or after `first`

    def test_swapped_sides_or_none_fail(self):
        # N high after a low slot is the mirror state, not the hazardous one; P high with N high too
        for trace in ([self.LOW, self.N, self.LOW, self.N], [self.LOW, self.BOTH, self.LOW, self.BOTH], []):
            with self.assertRaises(MeasureError):
                clockloss.stop_slot(trace, 1, len(trace))
        with self.assertRaises(MeasureError):                               # outside the searched range
            clockloss.stop_slot([self.LOW, self.P, self.LOW, self.N], 2, 4)


class TestOneStep(unittest.TestCase):
    def table(self, a, b, tau=0.8e-6, t_step=1e-6, t_end=9e-6):
        t = [i * 5e-9 for i in range(int(t_end / 5e-9) + 1)]
        y = [a if x < t_step else b + (a - b) * np.exp(-(x - t_step) / tau) for x in t]
        return {"time": t, "v(vout)": y}

    def test_known_answer_both_ways(self):
        up, moved = step_post.one_step(self.table(0.825, 0.975), 1e-6, 9e-6)
        self.assertAlmostEqual(up, 0.8e-6 * np.log(0.15 / 5e-3), delta=1e-8)
        self.assertAlmostEqual(moved, 0.150, delta=1e-4)
        down, moved = step_post.one_step(self.table(0.975, 0.825, tau=0.4e-6), 1e-6, 9e-6)
        self.assertAlmostEqual(down, 0.4e-6 * np.log(0.15 / 5e-3), delta=1e-8)
        self.assertLess(moved, 0)

    def test_wrong_size_or_short_record_fails(self):
        with self.assertRaises(MeasureError):
            step_post.one_step(self.table(0.825, 0.9), 1e-6, 9e-6)
        with self.assertRaises(MeasureError):
            step_post.one_step(self.table(0.825, 0.975), 0.5e-6, 9e-6)
        with self.assertRaises(MeasureError):
            step_post.one_step(self.table(0.825, 0.975, tau=6e-6), 1e-6, 9e-6)   # still far off at the end


if __name__ == "__main__":
    unittest.main()
