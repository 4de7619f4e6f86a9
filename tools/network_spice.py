"""The network of tools/network.py written as a plain ngspice deck of ideal parts, driven by the
same trace, to check network.py's equations against an independent simulator (tests/test_network.py).

Drivers: PWL sources to 0 / VR (10 ps edges centred on the retiming time) behind Ron. Every
filter resistor R has two switched copies, R (FAST bit 1) and 2 R (bit 0), as the cells do.
Op-amp: a transconductor gm (INP - INN) into Ro || Co to VREF, buffered to VOUT: A0 = gm Ro,
GBW = gm / (2 pi Co). FAST's GBW multiplier is not modelled here (use gbw_fast = 1).
"""

import subprocess
import tempfile
from pathlib import Path

import numpy as np

import network as nw
from filter_design import C0, C1, C2, R0, R1, R2, R3

EDGE = 10e-12


def pwl(times, values):
    """PWL points of a signal that takes values[i] at times[i] (edges of EDGE centred there)."""
    pts = [(0.0, values[0])]
    for t, a, b in zip(times[1:], values[:-1], values[1:]):
        if a != b:
            pts += [(t - EDGE / 2, a), (t + EDGE / 2, b)]
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in pts)


def deck(net, trace, x0, t_end, out):
    """The deck for one case: trace [slots] of {pd, nd, fast}, x0 the state at time 0 (the
    drivers low until rise 0, as network.start)."""
    if any(net.gbw_fast[f] != 1.0 for f in (1, 2, 3)):
        raise ValueError("network_spice models gbw_fast = 1 only")
    rs, cs = net.r_scale, net.c_scale
    k = np.arange(len(trace))
    rise = nw.T_SLOT / 2 + k * nw.T_SLOT
    pd, nd, f = (trace >> 3) & 1, (trace >> 2) & 1, trace & 3
    t_pn = np.concatenate([[0.0], rise + net.delay])
    vp = np.concatenate([[0.0], pd * net.vr])
    vn = np.concatenate([[0.0], nd * net.vr])
    f1 = np.concatenate([[0.0], ((f >> 1) & 1) * 1.0])
    f0 = np.concatenate([[0.0], (f & 1) * 1.0])
    t_f = np.concatenate([[0.0], rise])
    wu = 2 * np.pi * net.gbw
    co = 1e-12
    gm = wu * co
    ro = net.a0 / gm
    lines = [
        "* ideal-part network of tools/network.py",
        f"VP dp 0 pwl({pwl(t_pn, vp)})",
        f"VN dn 0 pwl({pwl(t_pn, vn)})",
        f"VF1 f1 0 pwl({pwl(t_f, f1)})",
        f"VF0 f0 0 pwl({pwl(t_f, f0)})",
        f"VREF vref 0 {net.vref}",
        f"RONP dp p {net.ron}" if net.ron > 0 else "VRONP dp p 0",
        f"RONN dn n {net.ron}" if net.ron > 0 else "VRONN dn n 0",
        ".model swm sw vt=0.5 vh=0 ron=1e-6 roff=1e15",
    ]

    def res(name, a, b, r):
        lines.append(f"R{name} {a} {b} {r * rs}")
        lines.append(f"R{name}c1 {a} {name}_1 {r * rs}")
        lines.append(f"S{name}1 {name}_1 {b} f1 0 swm")
        lines.append(f"R{name}c0 {a} {name}_0 {2 * r * rs}")
        lines.append(f"S{name}0 {name}_0 {b} f0 0 swm")

    res("0n", "n", "xn", R0)
    res("0p", "p", "xp", R0)
    res("1n", "xn", "a", R1)
    res("1p", "xp", "b", R1)
    res("2n", "a", "inn", R2)
    res("2p", "b", "inp", R2)
    res("3n", "a", "vout", R3)
    res("3p", "b", "vref", R3)
    lines += [
        f"C0n xn 0 {C0 * cs}", f"C0p xp 0 {C0 * cs}",
        f"C1n a 0 {C1 * cs}", f"C1p b 0 {C1 * cs}",
        f"C2n inn vout {C2 * cs}", f"C2p inp vref {C2 * cs}",
        f"GOA vref oi inp inn {gm}",
        f"ROA oi vref {ro}",
        f"COA oi vref {co}",
        "EOA vout 0 oi 0 1",
    ]
    ic = " ".join(f"v({n})={x0[i]:.9g}" for i, n in enumerate(nw.NAMES))
    lines += [
        f".ic {ic} v(oi)={x0[nw.VO]:.9g} v(vref)={net.vref}",    # every capacitor's both ends: uic
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.5n {t_end:.6e} uic",
        f"wrdata {out} v(vout)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(net, trace, x0, t_end):
    """(t, vout) from ngspice for one case."""
    with tempfile.TemporaryDirectory() as d:
        out = Path(d) / "vout.txt"
        (Path(d) / "net.sp").write_text(deck(net, trace, x0, t_end, out.name))
        done = subprocess.run(["ngspice", "-b", "net.sp"], cwd=d, capture_output=True, text=True)
        if done.returncode or not out.is_file():
            raise RuntimeError(f"ngspice failed: {(done.stdout + done.stderr)[-400:]}")
        data = np.loadtxt(out, skiprows=1)
    return data[:, 0], data[:, 1]
