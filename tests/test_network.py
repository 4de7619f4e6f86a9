"""Tests of tools/network.py (the ideal-part network), tools/logic_trace.sv (the logic's trace,
its state dump and load) and the settle measure of tools/settle_sweep.py."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import filter_design as fd          # noqa: E402
import measure                      # noqa: E402
import rtl_params                   # noqa: E402
import network as nw                # noqa: E402
import network_spice as nsp         # noqa: E402
import settle_sweep as ss           # noqa: E402

VREF = 0.9
VR = 1.2


def static(pattern, nslots, fast=0):
    """A trace [slots, 1] that repeats a frame of six (pd, nd) pairs, FAST constant."""
    frame = [(p << 3) | (n << 2) | fast for p, n in pattern]
    return np.array([frame[k % 6] for k in range(nslots)], dtype=np.uint8)[:, None]


def build_trace_bench(folder, ni=1, **params):
    vvp = Path(folder) / "lt.vvp"
    extra = rtl_params.iverilog_flags(params)
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "logic_trace", f"-Plogic_trace.NI={ni}",
                    *extra, "-o", str(vvp), str(ROOT / "tools" / "logic_trace.sv"),
                    *sorted(str(p) for p in (ROOT / "rtl").glob("meestep_*.sv"))], check=True)
    return vvp


def vvp_run(vvp, folder, *args):
    return subprocess.run(["vvp", "-n", str(vvp), *args], cwd=folder, capture_output=True, text=True)


class TestNetwork(unittest.TestCase):
    def test_dc_static_pattern(self):
        # P high in 4 of 6 slots, N in 1: (VP - VN)avg = (4 - 1)/6 VR = 0.6 V; near-ideal op-amp, Ron 0
        net = nw.Network(ideal=True, ron=0.0)
        tr = static([(1, 0), (1, 1), (1, 0), (1, 0), (0, 0), (0, 0)], 6 * 400)
        v, _, _ = nw.simulate([net], tr, net.start(nw.settled_state(net, 2048))[None, None, :], samples=6)
        mean = v[0, 0, -6 * 6 * 8:].mean()                       # the last 8 frames
        want = VREF + 3 / 7 * (3 / 6) * VR
        self.assertAlmostEqual(mean / want, 1.0, delta=1e-4)
        # the swapped drive gives the mirror value: a swapped P/N would fail one of the two
        tr2 = static([(0, 1), (1, 1), (0, 1), (0, 1), (0, 0), (0, 0)], 6 * 400)
        v2, _, _ = nw.simulate([net], tr2, net.start(nw.settled_state(net, 2048))[None, None, :], samples=6)
        self.assertAlmostEqual(v2[0, 0, -6 * 6 * 8:].mean() / (VREF - 3 / 7 * 0.5 * VR), 1.0, delta=1e-4)

    def test_p_high_raises_vout(self):
        net = nw.Network()
        x = net.dc(VR, 0.0)
        self.assertGreater(x[nw.VO], VREF + 0.5)                 # 1.414 V: P high, N low
        self.assertAlmostEqual(net.dc(0.0, VR)[nw.VO], 2 * VREF - x[nw.VO], delta=1e-3)

    def test_gain_with_ron_and_a0(self):
        net = nw.Network(ron=45.0, a0_db=68.0)
        g = (R3 := fd.R3) / (fd.R0 + fd.R1 + 45.0)
        beta = 1 / (1 + g)                                       # feedback factor of the MFB at DC
        a0 = 10 ** (68 / 20)
        self.assertAlmostEqual(net.gain(), g * a0 / (a0 + 1 / beta), delta=2e-5)
        self.assertNotAlmostEqual(net.gain(), 3 / 7, delta=5e-4)  # Ron and A0 show
        self.assertAlmostEqual(nw.Network(ron=0, ideal=True).gain(), R3 / (fd.R0 + fd.R1), delta=1e-8)

    def test_poles_of_filter_design(self):
        net = nw.Network(ideal=True, ron=0.0)
        mine = net.poles()
        for p in fd.poles():
            self.assertLess(np.min(np.abs(mine - p)) / abs(p), 1e-4)
        # FAST = 3 divides every resistor by 2.5: the poles move up 2.5 times; RC x1.33 down
        fast = nw.Network(ideal=True, ron=0.0).poles(3)
        for p in fd.poles():
            self.assertLess(np.min(np.abs(fast - 2.5 * p)) / abs(p), 1e-3)
        slow = nw.Network(rc=1.33, ideal=True, ron=0.0).poles()
        for p in fd.poles():
            self.assertLess(np.min(np.abs(slow - p / 1.33)) / abs(p), 1e-4)

    def test_opamp_pole(self):
        # one pole at GBW / A0 with a unity crossing near GBW: the loop's far pole near GBW beta
        net = nw.Network(gbw=10e6, a0_db=68.0)
        far = max(abs(net.poles())) / 2 / np.pi
        self.assertGreater(far, 5e6)
        self.assertLess(far, 15e6)
        fast = nw.Network(gbw=10e6, gbw_fast=2.0)
        self.assertGreater(max(abs(fast.poles(3))), 1.5 * max(abs(net.poles(3))))

    def test_settled_state_is_the_code(self):
        for code in (0, 1536, 2560, 4095):
            net = nw.Network(ideal=True, ron=0.0)
            self.assertAlmostEqual(nw.settled_state(net, code)[nw.VO], measure.ideal_vout(code, VREF), delta=1e-7)

    def test_expm(self):
        a = np.array([[-3.0, 1.0], [0.5, -200.0]]) * 1e-2
        series, term = np.eye(2), np.eye(2)
        for n in range(1, 30):
            term = term @ a / n
            series = series + term
        self.assertLess(np.abs(nw.expm(a) - series).max(), 1e-13)
        d = np.diag([-1e5, -1.0])
        self.assertLess(np.abs(nw.expm(d) - np.diag(np.exp([-1e5, -1.0]))).max(), 1e-11)

    def test_step_final_value(self):
        # the drive steps from code 1536's mean to 2560's: VOUT moves 150 mV and settles there
        net = nw.Network(ideal=True, ron=0.0)
        x = nw.settled_state(net, 1536)
        vd = (measure.ideal_vout(2560, VREF) - VREF) * 7 / 3
        p, g = net.discrete(0, 60e-6)
        x = p @ x + g @ np.array([VR / 2 + vd / 2, VR / 2 - vd / 2, VREF])
        self.assertAlmostEqual(x[nw.VO], measure.ideal_vout(2560, VREF), delta=1e-6)

    def test_against_ngspice(self):
        # the same trace through an ngspice deck of ideal parts: agree within 5 uV over 300 slots,
        # with a FAST window (3, 2, 1) in the record
        pat = [(1, 0), (1, 1), (1, 0), (0, 0), (0, 0), (0, 1)]
        tr = static(pat, 300)[:, 0].copy()
        tr[60:120] |= 3
        tr[120:150] |= 2
        tr[150:200] |= 1
        for kw in (dict(rc=1.257, gbw=8e6), dict(rc=0.747, ron=45.0)):
            net = nw.Network(**kw)
            x0 = nw.settled_state(net, 1000)
            t_end = nw.T_SLOT / 2 + 300 * nw.T_SLOT
            ts, vs = nsp.run(net, tr, x0, t_end)
            v, _, _ = nw.simulate([net], tr[:, None], net.start(x0)[None, None, :], samples=4)
            t = nw.sample_times(300, 4)
            self.assertGreater(np.ptp(v), 0.02)                   # the record moves
            self.assertLess(np.abs(np.interp(t, ts, vs) - v[0, 0]).max(), 5e-6)

    def test_batched_equals_single(self):
        rng = np.random.RandomState(3)
        tr = rng.randint(0, 16, (200, 3)).astype(np.uint8)
        nets = [nw.Network(rc=0.789), nw.Network(rc=1.33, gbw_fast=2.0)]
        x0 = np.zeros((3, 7)) + 0.6
        v, x, _ = nw.simulate(nets, tr, x0)
        for i, n in enumerate(nets):
            for c in range(3):
                vi, xi, _ = nw.simulate([n], tr[:, c:c + 1], x0[c:c + 1])
                self.assertLess(np.abs(vi[0, 0] - v[i, c]).max(), 1e-12)

    def test_read_trace_rejects_garbage(self):
        with tempfile.TemporaryDirectory() as d:
            good = "# logic_trace: NI 2 STEP 32\n# slots 2, start from reset\n0c\nf3\n"
            path = Path(d) / "t.txt"
            path.write_text(good)
            _, val = nw.read_trace(path)
            self.assertEqual(val.tolist(), [[0, 12], [15, 3]])
            for bad in (good.replace("f3", "x3"), good.replace("f3", "f"), good.replace("slots 2", "slots 3"),
                        good.replace("NI 2", "NI 3"), "0c\nf3\n", "# logic_trace: NI 2\n"):
                path.write_text(bad)
                with self.assertRaises(nw.NetworkError):
                    nw.read_trace(path)


class TestSettleMeasure(unittest.TestCase):
    def test_agrees_with_measure(self):
        t = np.linspace(0, 10e-6, 2001)
        rng = np.random.RandomState(5)
        for sign in (1, -1):
            v = 1.0 + sign * 0.05 * np.exp(-t / 1e-6) * np.cos(2 * np.pi * t / 2e-6) + 1e-4 * rng.randn(len(t))
            mine = ss.settle_time(t, v[None, :], 0.5e-6, 10e-6, np.array([1.0]))[0]
            ref = measure.settle_time(list(t), list(v), 0.5e-6, 10e-6, 1.0, 5e-3)
            self.assertAlmostEqual(mine, ref, delta=1e-12)
            self.assertGreater(mine, 1e-6)

    def test_worst_both_orders_and_unsettled(self):
        t = np.linspace(0, 10e-6, 1001)
        early = 1.0 + 0.01 * (t < 2e-6)
        late = 1.0 + 0.01 * (t < 6e-6)
        both = ss.settle_time(t, np.stack([early, late]), 0, 10e-6, np.array([1.0, 1.0]))
        self.assertAlmostEqual(both[0], 2e-6, delta=2e-8)
        self.assertAlmostEqual(both[1], 6e-6, delta=2e-8)
        both = ss.settle_time(t, np.stack([late, early]), 0, 10e-6, np.array([1.0, 1.0]))
        self.assertAlmostEqual(both[0], 6e-6, delta=2e-8)
        still = ss.settle_time(t, (1.0 + 0.01 * (t > 9e-6))[None, :], 0, 10e-6, np.array([1.0]))
        self.assertTrue(np.isnan(still[0]))


class TestRtlParams(unittest.TestCase):
    def test_reads_the_declared_defaults(self):
        with tempfile.TemporaryDirectory() as d:
            rtl = Path(d) / "logic.sv"
            rtl.write_text("module m #(\n    parameter int STEP = 32,   // a\n    parameter int N3   = 16,\n"
                           "    parameter int N2   = 1,\n    parameter int N1   = 20\n) ();\nendmodule\n")
            self.assertEqual(rtl_params.rtl_params(rtl), {"STEP": 32, "N3": 16, "N2": 1, "N1": 20})
            rtl.write_text(rtl.read_text().replace("    parameter int N2   = 1,\n", ""))
            with self.assertRaises(ValueError):
                rtl_params.rtl_params(rtl)                                  # N2 missing

    def test_flags_follow_the_product_unless_given(self):
        product = rtl_params.rtl_params()
        flags = rtl_params.iverilog_flags({"N3": product["N3"] + 4})
        self.assertIn(f"-Plogic_trace.N3={product['N3'] + 4}", flags)
        self.assertIn(f"-Plogic_trace.N1={product['N1']}", flags)

    def test_a_trace_without_parameters_stops(self):
        with tempfile.TemporaryDirectory() as d:
            vvp = Path(d) / "bare.vvp"
            subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "logic_trace", "-o", str(vvp),
                            str(ROOT / "tools" / "logic_trace.sv"),
                            *sorted(str(p) for p in (ROOT / "rtl").glob("meestep_*.sv"))], check=True)
            done = vvp_run(vvp, d, "+slots=10", "+out=a.txt", "+code=1536")
            self.assertTrue(done.returncode != 0 or "FATAL" in done.stdout.upper())


class TestLogicTrace(unittest.TestCase):
    def test_reset_frames_and_roundtrip(self):
        with tempfile.TemporaryDirectory() as d:
            vvp = build_trace_bench(d)
            done = vvp_run(vvp, d, "+slots=300", "+out=a.txt", "+code=1536", "+dump=s.txt", "+dump_slot=150")
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            _, a = nw.read_trace(Path(d) / "a.txt")
            self.assertEqual(a[:3, 0].tolist(), [0, 0, 0])                     # reset: PD = ND = 0
            self.assertEqual(a[3:6, 0].tolist(), [12, 12, 12])                 # Y = 0: P, N slots 0..2
            self.assertEqual((a[9:9 + 6 * 16, 0] & 3).tolist(), [3] * 96)      # the window after reset
            done = vvp_run(vvp, d, "+slots=149", "+out=b.txt", "+code=1536", "+load=s.txt")
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            _, b = nw.read_trace(Path(d) / "b.txt")
            self.assertEqual(b[:, 0].tolist(), a[151:, 0].tolist())           # continues slot 151 on
            # a garbled or missing state stops the run
            text = (Path(d) / "s.txt").read_text()
            (Path(d) / "bad.txt").write_text(text.replace("u_mash.w 17", "u_mash.w 16"))
            for state in ("bad.txt", "none.txt"):
                done = vvp_run(vvp, d, "+slots=10", "+out=c.txt", "+code=1536", f"+load={state}")
                self.assertTrue(done.returncode != 0 or "FATAL" in done.stdout.upper(), state)

    def test_schedule_and_parameters(self):
        with tempfile.TemporaryDirectory() as d:
            vvp = build_trace_bench(d, ni=2, N3=5, N2=3, N1=2)
            (Path(d) / "s.sched").write_text("1536 100 2560\n2048\n")
            done = vvp_run(vvp, d, "+slots=250", "+out=a.txt", "+sched=s.sched")
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            _, a = nw.read_trace(Path(d) / "a.txt")
            f = (a[100:, 0] & 3).tolist()
            start = f.index(3)
            self.assertEqual(f[start:start + 61], [3] * 30 + [2] * 18 + [1] * 12 + [0])
            self.assertEqual(set((a[60:, 1] & 3).tolist()), {0})               # 2048: no window
            (Path(d) / "s.sched").write_text("1536 100 2560\n")                # a line short
            done = vvp_run(vvp, d, "+slots=20", "+out=a.txt", "+sched=s.sched")
            self.assertTrue(done.returncode != 0 or "FATAL" in done.stdout.upper())


if __name__ == "__main__":
    unittest.main()
