"""Tests of benches/model_blocks.py, the block simulations behind the real-number model: the pure
functions on typed-in known answers tight enough to catch a factor of 2 or a swapped sign, a
synthetic network whose every resistor and capacitor is known, and missing or garbled ngspice
output, which must fail."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_blocks as mb  # noqa: E402
from measure import MeasureError  # noqa: E402

K = 1.380649e-23


class Admittance(unittest.TestCase):
    def test_resistance_from_a_held_current(self):
        # 10 kohm between the stepped node (1 V AC) and a held node: 100 uA into the holder
        self.assertAlmostEqual(mb.resistance(mb.admittance(1e-4, 1.0)), 1e4, delta=1e-6)
        self.assertAlmostEqual(mb.resistance(mb.admittance(2e-5 + 3e-6j, 0.2)), 1e4, delta=1e-6)

    def test_reversed_sign_or_no_path_fails(self):
        with self.assertRaises(MeasureError):
            mb.resistance(mb.admittance(-1e-4, 1.0))
        with self.assertRaises(MeasureError):
            mb.resistance(1e-9j)
        with self.assertRaises(MeasureError):
            mb.admittance(1e-4, 0)

    def test_capacitance_at_a_frequency(self):
        y = 2j * math.pi * 1e5 * 100e-12 + 1e-4          # 100 pF beside 10 kohm
        self.assertAlmostEqual(mb.capacitance(y, 1e5) / 100e-12, 1.0, places=9)
        with self.assertRaises(MeasureError):
            mb.capacitance(y.conjugate(), 1e5)               # the sign reversed
        with self.assertRaises(MeasureError):
            mb.capacitance(y, 0)

    def test_kcl(self):
        mb.check_kcl(-(3e-4 + 1e-5j), [1e-4, 2e-4 + 1e-5j])
        with self.assertRaises(MeasureError):
            mb.check_kcl(-(3e-4 + 1e-5j), [1e-4])            # a holder not read


# ---- a synthetic network with known parts, written as the deck's tables
R0, R1, R2, R3 = 8400.0, 8390.0, 3600.0, 7200.0
C0, C1, C2 = 430e-12, 506e-12, 69e-12
C_XP_P = 1e-15                 # a small coupling P-XP, which is not to ground
FREQS = (1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6)


def branches(kind, step, s, side_scale=1.0):
    """{held node: (G, C)} of the synthetic network for a step at `step`, stage s."""
    k = mb.STAGE_SCALE[s]
    if kind == "rc":
        other = "p" if step == "xp" else "n"
        return {other: (k / R0 * side_scale, C_XP_P), "vssa": (0.0, C0 * 0.9), "vdda": (0.0, C0 * 0.1)}
    if step in ("a", "b"):
        x, inner, far = ("xn", "inn", "vout") if step == "a" else ("xp", "inp", "vref")
        return {x: (k / R1, 0.0), inner: (k / R2, 0.0), far: (k / R3, 0.0),
                "vssa": (0.0, C1 - 30e-15), "f1": (0.0, 10e-15), "f0": (0.0, 10e-15), "vdda": (0.0, 10e-15)}
    inner_far = {"inn": "vout", "inp": "vref"}[step]
    return {inner_far: (0.0, C2), "vssa": (0.0, 10e-15), "a" if step == "inn" else "b": (k / R2, 0.0)}


def write_network(folder, tweak=None):
    folder = Path(folder)
    for kind, nodes, steps in (("rc", mb.RC_NODES, mb.RC_STEPS), ("mf", mb.MF_NODES, mb.MF_STEPS)):
        for step in steps:
            for s in mb.STAGES:
                parts = branches(kind, step, s)
                if tweak:
                    parts = tweak(kind, step, s, parts)
                cols, rows = [], []
                for n in nodes:
                    cols += [f"{mb._held(kind, s, n)}_re", f"{mb._held(kind, s, n)}_im"]
                for f in FREQS:
                    w = 2 * math.pi * f
                    i = {n: complex(g, w * c) for n, (g, c) in parts.items()}
                    i[step] = -sum(i.values())
                    row = [f]
                    for n in nodes:
                        row += [i.get(n, 0j).real, i.get(n, 0j).imag]
                    rows.append(row)
                text = "frequency " + " ".join(cols) + "\n"
                text += "\n".join(" ".join(f"{v:.15e}" for v in row) for row in rows) + "\n"
                (folder / f"{kind}_{step}_s{s}.txt").write_text(text)


class Network(unittest.TestCase):
    def test_known_network(self):
        with tempfile.TemporaryDirectory() as d:
            write_network(d)
            net = mb.network_figures(d)
        for side in ("p", "n"):
            for s in mb.STAGES:
                k = mb.STAGE_SCALE[s]
                self.assertAlmostEqual(net[f"r0_{side}_s{s}"], R0 / k, delta=1e-6 * R0)
                self.assertAlmostEqual(net[f"r1_{side}_s{s}"], R1 / k, delta=1e-6 * R1)
                self.assertAlmostEqual(net[f"r2_{side}_s{s}"], R2 / k, delta=1e-6 * R2)
                self.assertAlmostEqual(net[f"r3_{side}_s{s}"], R3 / k, delta=1e-6 * R3)
            self.assertAlmostEqual(net[f"c0_{side}"] / C0, 1, places=6)     # the P-XP coupling left out
            self.assertAlmostEqual(net[f"c1_{side}"] / C1, 1, places=6)
            self.assertAlmostEqual(net[f"c2_{side}"] / C2, 1, places=6)

    def test_a_stage_off_its_ratio_fails(self):
        def tweak(kind, step, s, parts):
            if kind == "mf" and step == "a" and s == 3:
                g, c = parts["vout"]
                parts = dict(parts, vout=(g * 2 / 2.5, c))          # stage 3 at x2, not x2.5
            return parts
        with tempfile.TemporaryDirectory() as d:
            write_network(d, tweak)
            with self.assertRaisesRegex(MeasureError, "r3_n"):
                mb.network_figures(d)

    def test_a_resistor_off_its_units_fails(self):
        def tweak(kind, step, s, parts):
            if kind == "mf" and step == "b":
                g, c = parts["inp"]
                parts = dict(parts, inp=(g / 2, c))                 # r2 of 6 units, not 3
            return parts
        with tempfile.TemporaryDirectory() as d:
            write_network(d, tweak)
            with self.assertRaisesRegex(MeasureError, "r2_p"):
                mb.network_figures(d)

    def test_not_a_lumped_capacitor_fails(self):
        def tweak(kind, step, s, parts):
            if kind == "rc" and step == "xn":
                return dict(parts, vssa=(1e-9, parts["vssa"][1]))   # a leak: fine; then at 1 MHz less C
            return parts
        with tempfile.TemporaryDirectory() as d:
            write_network(d, tweak)
            mb.network_figures(d)                                   # a tiny leak to ground is no fault
            p = Path(d) / "rc_xn_s0.txt"
            lines = p.read_text().splitlines()
            words = lines[-1].split()                               # 1 MHz: halve every current
            lines[-1] = " ".join([words[0]] + [f"{float(w) / 2:.15e}" for w in words[1:]])
            p.write_text("\n".join(lines) + "\n")
            with self.assertRaisesRegex(MeasureError, "c0_n"):
                mb.network_figures(d)

    def test_missing_or_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_network(d)
            (Path(d) / "mf_inp_s2.txt").unlink()
            with self.assertRaises(MeasureError):
                mb.network_figures(d)
        with tempfile.TemporaryDirectory() as d:
            write_network(d)
            p = Path(d) / "rc_xp_s1.txt"
            p.write_text(p.read_text().replace("e-", "x-", 1))
            with self.assertRaises(MeasureError):
                mb.network_figures(d)
        with tempfile.TemporaryDirectory() as d:
            write_network(d)
            p = Path(d) / "mf_a_s0.txt"
            lines = p.read_text().splitlines()
            p.write_text("\n".join(lines[:-1]) + "\n")             # no 1 MHz point
            with self.assertRaises(MeasureError):
                mb.network_figures(d)


class Opamp(unittest.TestCase):
    A0, FP, FP2, ROUT = 2600.0, 4800.0, 30e6, 750.0

    def tables(self, flat=False):
        freq = [10 ** (k / 20) for k in range(0, 161)]          # 1 Hz .. 100 MHz
        a = [(self.A0 if not flat else 10.0) / ((1 + 1j * f / self.FP) * (1 + 1j * f / self.FP2)) for f in freq]
        z = [self.ROUT / (1 + 1j * f / 1e9) for f in freq]
        return freq, [x.real for x in a], [x.imag for x in a], [x.real for x in z], [x.imag for x in z]

    def test_one_pole_known_answer(self):
        a0, gbw, phase, rout = mb.opamp_figures(*self.tables())
        exact = abs(self.A0 / ((1 + 1j * 1e5 / self.FP) * (1 + 1j * 1e5 / self.FP2))) * 1e5
        self.assertAlmostEqual(a0 / self.A0, 1, delta=1e-3)
        self.assertAlmostEqual(gbw / exact, 1, delta=1e-9)
        self.assertAlmostEqual(gbw / (self.A0 * self.FP), 1, delta=0.01)
        want = -math.degrees(math.atan(gbw / self.FP) + math.atan(gbw / self.FP2))
        self.assertAlmostEqual(phase, want, delta=0.2)              # about -112 degrees, not +112
        self.assertAlmostEqual(rout / self.ROUT, 1, delta=1e-3)

    def test_no_one_pole_region_fails(self):
        freq, a_re, a_im, z_re, z_im = self.tables()
        flat = [complex(x, y) * (1 + 1j * f / self.FP) for f, x, y in zip(freq, a_re, a_im)]
        with self.assertRaisesRegex(MeasureError, "dB/decade"):
            mb.opamp_figures(freq, [x.real for x in flat], [x.imag for x in flat], z_re, z_im)

    def test_ragged_fails(self):
        freq, a_re, a_im, z_re, z_im = self.tables()
        with self.assertRaises(MeasureError):
            mb.opamp_figures(freq, a_re[:-1], a_im, z_re, z_im)

    def test_phase_unwraps(self):
        ph = mb.phase_deg([1, 0, -1, 0, 1], [0, -1, 0, 1, 0])     # one turn clockwise
        self.assertEqual([round(p) for p in ph], [0, -90, -180, -270, -360])


class ZoutFit(unittest.TestCase):
    R, L, C = 14.0, 1.6e-7, 1.1e-9

    def data(self):
        freq = [1e3 * 10 ** (k / 20) for k in range(0, 101)]     # 1 kHz .. 100 MHz
        z = [mb.zout_model(self.R, self.L, self.C, f) for f in freq]
        return freq, [x.real for x in z], [x.imag for x in z]

    def test_recovers_a_known_network(self):
        l, c, err = mb.zout_fit(*self.data(), self.R)
        self.assertAlmostEqual(l / self.L, 1, delta=0.01)
        self.assertAlmostEqual(c / self.C, 1, delta=0.01)
        self.assertLess(err, 0.5)

    def test_reports_a_poor_fit(self):
        l, c, err = mb.zout_fit(*self.data(), self.R * 1.25)      # r fixed 25 % high
        self.assertGreater(err, 15)

    def test_bad_inputs_fail(self):
        freq, re, im = self.data()
        with self.assertRaises(MeasureError):
            mb.zout_fit(freq, re, im, 0.0)
        with self.assertRaises(MeasureError):
            mb.zout_fit(freq[:3], re[:3], im[:3], self.R)
        with self.assertRaises(MeasureError):
            mb.zout_fit(freq, re[:-1], im, self.R)


class NoiseIntegral(unittest.TestCase):
    grid = [mb.NOISE_START * 10 ** (k / 20) for k in range(0, 104)]      # the deck's sweep

    def test_white(self):
        psd = [1e-16] * len(self.grid)
        self.assertAlmostEqual(mb.psd_integral(self.grid, psd, 1.0, 125e3) / (1e-16 * (125e3 - 1)), 1, places=9)
        # 50 nV/rtHz over 1 Hz .. 125 kHz: 17.68 uV
        self.assertAlmostEqual(mb.rms_uv(self.grid, [50e-9] * len(self.grid)), 50e-9 * math.sqrt(125e3 - 1) * 1e6, places=6)

    def test_flicker_and_white(self):
        kf, white = 4e-13, 1e-16                                  # corner 4 kHz
        psd = [kf / f + white for f in self.grid]
        # a power law a segment is exact for each term alone; their sum to well within 1 %
        want = kf * math.log(125e3) + white * (125e3 - 1)
        self.assertAlmostEqual(mb.psd_integral(self.grid, psd, 1.0, 125e3) / want, 1, delta=0.005)
        pure = [kf / f for f in self.grid]
        self.assertAlmostEqual(mb.psd_integral(self.grid, pure, 1.0, 125e3) / (kf * math.log(125e3)), 1, places=9)

    def test_band_edges_and_bad_input(self):
        psd = [1e-16] * len(self.grid)
        with self.assertRaises(MeasureError):
            mb.psd_integral(self.grid, psd, 0.5, 125e3)            # below the sweep
        with self.assertRaises(MeasureError):
            mb.psd_integral(self.grid, psd, 1.0, 200e3)            # above it
        bad = list(psd)
        bad[10] = -1e-16
        with self.assertRaises(MeasureError):
            mb.psd_integral(self.grid, bad, 1.0, 125e3)
        with self.assertRaises(MeasureError):
            mb.psd_integral(self.grid, psd[:-1], 1.0, 125e3)

    def test_mean_power_both_orders(self):
        self.assertAlmostEqual(mb.mean_power_uv(3.0, 4.0), math.sqrt(12.5), places=12)
        self.assertAlmostEqual(mb.mean_power_uv(4.0, 3.0), math.sqrt(12.5), places=12)


class ResCheck(unittest.TestCase):
    def test_bounds(self):
        r, t = 1200.0, 27.0
        kt4r = 4 * K * (t + 273.15) * r
        self.assertAlmostEqual(mb.res_check(kt4r, r, t), 1.0, places=9)
        self.assertAlmostEqual(mb.res_check(0.9 * kt4r, r, t), 0.9, places=9)
        for factor in (2.0, 0.5, 0.0, float("nan")):
            with self.assertRaises(MeasureError):
                mb.res_check(factor * kt4r, r, t)
        with self.assertRaises(MeasureError):
            mb.res_check(kt4r, r, t + 273.15 * 2)                  # the temperature counts: 1/3 of 4kTR
        with self.assertRaises(MeasureError):
            mb.res_check(kt4r, -r, t)

    def test_header_temp(self):
        self.assertEqual(mb.header_temp("* x\n.option klu\n.temp 100\n"), 100.0)
        self.assertEqual(mb.header_temp(".temp -40\n"), -40.0)
        for text in ("* no temp\n", ".temp 27\n.temp 0\n", ".temp hot\n"):
            with self.assertRaises(MeasureError):
                mb.header_temp(text)


class Groups(unittest.TestCase):
    def test_groups_sum_devices_not_parts(self):
        totals = {
            "m.xt.xmfb.xoa.xm1.msky130_fd_pr__nfet_01v8_lvt": 3e-6,
            "m.xt.xmfb.xoa.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf": 2e-6,
            "m.xt.xmfb.xoa.xm1.msky130_fd_pr__nfet_01v8_lvt.id": 2.2e-6,
            "m.xt.xmfb.xoa.xm2.msky130_fd_pr__nfet_01v8_lvt": 4e-6,
            "r.xt.xmfb.xr1n0.rbody": 6e-6,
            "r.xt.xmfb.xr1n0.rbody_thermal": 6e-6,
            "r.xt.xrc.xr0p0.rbody": 8e-6,
            "m.xt.xdrv.x10.msky130_fd_pr__pfet_01v8": 1e-7,
            "m.xt.xrb.xmn1.msky130_fd_pr__nfet_01v8_lvt": 5e-6,
            "m.xt.xbias.xmn1.msky130_fd_pr__nfet_01v8": 1e-6,
            "rref": 4e-7,
            "rref_thermal": 4e-7,
        }
        g = mb.noise_groups(totals)
        self.assertAlmostEqual(g["opamp"], 5e-6, delta=1e-12)        # 3 and 4: 5, the parts left out
        self.assertAlmostEqual(g["network"], 10e-6, delta=1e-12)     # 6 and 8: 10
        self.assertAlmostEqual(g["drv"], 1e-7, delta=1e-15)
        self.assertAlmostEqual(g["refbuf"], 5e-6, delta=1e-12)
        self.assertAlmostEqual(g["bias"], 1e-6, delta=1e-12)
        self.assertAlmostEqual(g["other"], 4e-7, delta=1e-15)

    def test_nan_fails(self):
        with self.assertRaises(MeasureError):
            mb.noise_groups({"rref": float("nan")})


class Logs(unittest.TestCase):
    LOG = """Circuit: * x
dly_r_p             =  6.696218e-10 targ=  5.111362e-07 trig=  5.104666e-07
dly_r_p = 6.6962180000e-10
ron_up_p = 4.3772017659e+01
xt.xdrv.map = 4.0870900623e-07
vdda#branch = -1.0e-03
"""

    def test_printed(self):
        got = mb.printed(self.LOG, ("dly_r_p", "ron_up_p"))
        self.assertEqual(got, {"dly_r_p": 6.696218e-10, "ron_up_p": 43.772017659})

    def test_printed_missing_twice_or_garbled_fails(self):
        with self.assertRaises(MeasureError):
            mb.printed(self.LOG, ("ron_dn_p",))
        with self.assertRaises(MeasureError):
            mb.printed(self.LOG + "ron_up_p = 4.4e+01\n", ("ron_up_p",))
        with self.assertRaises(MeasureError):
            mb.printed("ron_up_p = nan\n", ("ron_up_p",))
        with self.assertRaises(MeasureError):
            mb.printed("ron_up_p = 4.3x\n", ("ron_up_p",))

    def test_op_voltages(self):
        v = mb.op_voltages(self.LOG)
        self.assertEqual(v["xt.xdrv.map"], 4.0870900623e-07)
        self.assertNotIn("vdda#branch", v)
        with self.assertRaises(MeasureError):
            mb.op_voltages("no point here\n")

    def test_ranges(self):
        self.assertEqual(mb.in_range("x", 5.0, 1, 10), 5.0)
        for bad in (0.5, 11.0, float("nan"), None):
            with self.assertRaises(MeasureError):
                mb.in_range("x", bad, 1, 10)


class Charge(unittest.TestCase):
    def log(self, scale=1.0, skip=None):
        lines = []
        for e, _ in mb.Q_EDGES:
            for k, n in enumerate(mb.Q_NODES):
                name = f"q_{e}_{n}"
                if name != skip:
                    # the measure's own line (with its window) and the print's
                    lines.append(f"{name:<20}=  {scale * (k + 1) * 1e-15:.6e} from= 1.9e-08 to= 6e-08")
                    lines.append(f"{name} = {scale * (k + 1) * 1e-15:.6e}")
        return "\n".join(lines) + "\n"

    def test_known_answer(self):
        got = mb.charge_figures(self.log())
        self.assertEqual(len(got), 32)
        self.assertAlmostEqual(got["q_f0r_xn"], 1e-15)
        self.assertAlmostEqual(got["q_f1f_vref"], 8e-15)              # the 8th node, not the 1st
        got = mb.charge_figures(self.log(-1.0))
        self.assertAlmostEqual(got["q_f0f_a"], -2e-15)                # the sign stays

    def test_missing_or_absurd_fails(self):
        with self.assertRaises(MeasureError):
            mb.charge_figures(self.log(skip="q_f1r_inp"))
        with self.assertRaises(MeasureError):
            mb.charge_figures(self.log(1e4))                         # tens of pC: not a switch's charge

    def test_deck_names_every_edge_and_node(self):
        deck = mb.charge_deck("* header", "* cells", "* mfb_net", 1.8, 0.9)
        for e, _ in mb.Q_EDGES:
            for n in mb.Q_NODES:
                self.assertIn(f"meas tran q_{e}_{n} integ i(vq_{n})", deck)


class Params(unittest.TestCase):
    def test_round_trip(self):
        params = {"r0_p_s0": 8399.54123456, "dly_r_p": 6.70876e-10, "oa_phase_gbw_deg": -101.0}
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "params.txt"
            mb.write_params(p, params, "benches/model_blocks.py at tt")
            text = p.read_text().splitlines()
            self.assertEqual(text[0], "# benches/model_blocks.py at tt")
            self.assertIn("r0_p_s0 8399.54123", text)
            back = mb.read_params(p)
        self.assertEqual(set(back), set(params))
        for k in params:
            self.assertAlmostEqual(back[k] / params[k], 1, places=8)

    def test_garbled_fails(self):
        cases = ["r0 1\n",                                          # no first comment
                 "# x\nr0 1 2\n", "# x\nr0 one\n", "# x\nr0 nan\n", "# x\nr0 1\nr0 2\n", "# x\n", "# x\n0r 1\n"]
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "params.txt"
            for text in cases:
                p.write_text(text)
                with self.assertRaises(MeasureError, msg=text):
                    mb.read_params(p)
            with self.assertRaises(MeasureError):
                mb.read_params(Path(d) / "missing.txt")
            with self.assertRaises(MeasureError):
                mb.write_params(p, {"x": float("inf")})
            with self.assertRaises(MeasureError):
                mb.write_params(p, {"bad name": 1.0})


class Edits(unittest.TestCase):
    def test_mfb_network(self):
        text = mb.mfb_network(mb._subckt((ROOT / "cells" / "mfb.sp").read_text(), "mfb"))
        self.assertIn(".subckt mfb_net XP XN VREF VOUT FAST1 FAST0 VDDA VSSA A B INN INP", text)
        self.assertNotRegex(text, r"(?im)^Xoa ")
        self.assertIn(".ends mfb_net", text)
        with self.assertRaises(MeasureError):
            mb.mfb_network(text)                                   # no Xoa left to take out

    def test_top_edits(self):
        top = mb.top_without_clkloss(mb._subckt((ROOT / "cells" / "meestep.sp").read_text(), "meestep"))
        self.assertRegex(top, r"(?im)^Vclr CLR_N VDDA 0")
        self.assertNotRegex(top, r"(?im)clkloss\s*$")
        st = mb.top_static(top, 1, 0)
        self.assertRegex(st, r"(?im)^Vsp P VR 0")
        self.assertRegex(st, r"(?im)^Vsn N VSSA 0")
        self.assertRegex(mb.top_static(top, 0, 1), r"(?im)^Vsp P VSSA 0")
        with self.assertRaises(MeasureError):
            mb.top_without_clkloss(top)

    def test_drv_state(self):
        drv = (ROOT / "cells" / "drv.sp").read_text()
        s = mb.drv_state(drv, "xt.xdrv", 1, 0, 1.8, 1.2)
        self.assertEqual((s["xt.xdrv.qp"], s["xt.xdrv.qcp"], s["xt.p"]), (1.8, 0.0, 1.2))
        self.assertEqual((s["xt.xdrv.qn"], s["xt.xdrv.qcn"], s["xt.n"]), (0.0, 1.8, 0.0))
        s = mb.drv_state(drv, "xt.xdrv", 0, 1, 1.8, 1.2)
        self.assertEqual((s["xt.p"], s["xt.n"], s["xt.xdrv.sap"], s["xt.xdrv.san"]), (0.0, 1.2, 1.8, 0.0))
        with self.assertRaisesRegex(MeasureError, "qbn"):
            mb.drv_state(drv.replace("qbn", "qbx"), "xt.xdrv", 1, 0, 1.8, 1.2)

    def test_empty_inputs_fail(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(MeasureError):
                mb.characterise(d, "", "* cells\n", 1.8, 0.9)
            with self.assertRaises(MeasureError):
                mb.noise(d, "* header\n.temp 27\n", Path(d) / "missing.spice", 1.8, 0.9)
            with self.assertRaises(MeasureError):
                mb.characterise(d, "* header\n", "* cells\n", 3.3, 0.9)   # not this IP's supply


class Runs(unittest.TestCase):
    def test_a_failing_deck_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(MeasureError):
                mb.run_decks(d, {"good": "* divider\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n",
                                 "bad": "* bad\nX1 a b nosuch\n.control\nop\n.endc\n.end\n"})

    def test_sparse_after_klu_makes_noise(self):
        # the same deck under a header that selects KLU: refused without the noise decks' solver
        # line, and with it the thermal noise of 1 k || 1 k (4kT 500 ohm at 27 C, 2.878 nV/rtHz)
        deck = ("* divider noise\n.temp 27\n.option reltol=1e-3 klu\n{solver}\nR1 a 0 1k\nR2 a b 1k\n"
                "V1 b 0 dc 0 ac 1\n.control\nset numdgt=10\nnoise v(a) v1 lin 1 1k 1k\nsetplot noise1\n"
                "let den = onoise_spectrum\nprint den\n.endc\n.end\n")
        with tempfile.TemporaryDirectory() as d:
            mb.ngspice(deck.format(solver=mb.SOLVER), Path(d) / "sparse", "sparse")
            log = (Path(d) / "sparse" / "sparse.log").read_text()
            mb._solver_used(log, "sparse")
            den = mb.printed(log, ("den",))["den"]
            self.assertAlmostEqual(den / math.sqrt(4 * K * 300.15 * 500), 1, delta=1e-3)
            with self.assertRaises(MeasureError):
                mb.ngspice(deck.format(solver="* none"), Path(d) / "klu", "klu")

    def test_solver_check(self):
        mb._solver_used("Using SPARSE 1.3 as Direct Linear Solver\n", "x")
        for log in ("Using KLU as Direct Linear Solver\n", "",
                    "Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n"):
            with self.assertRaises(MeasureError):
                mb._solver_used(log, "x")


if __name__ == "__main__":
    unittest.main()
