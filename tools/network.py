"""meestep's analog network as equations, driven slot by slot by the logic's own PD, ND, FAST.

The parts are ideal: each driver is a switch to 0 or VR behind Ron; R0-C0 a side (rcpole.sp);
the balanced MFB (mfb.sp) with the values of tools/filter_design.py; the op-amp is one pole,
finite gain A0 and gain-bandwidth GBW, its output an ideal source (so the 10 pF load and the
wire loads drop out). In a fast-settle stage (FAST = 3, 2, 1) every resistor of the filter is
divided by 2.5, 2, 1.5, and the op-amp's GBW may be multiplied (gbw_fast: the knob of more bias
while FAST is up).

State x = [XN, A, INN, XP, B, INP, VOUT], node voltages to VSSA; inputs u = [VP, VN, VREF],
VP and VN each 0 or VR (the driver switches, before Ron). With k = R scale / speed:

  inverting side  C0 dXN/dt  = (VN - XN)/(Ron + R0 k) + (A - XN)/(R1 k)
                  C1 dA/dt   = (XN - A)/(R1 k) + (INN - A)/(R2 k) + (VOUT - A)/(R3 k)
                  C2 d(INN - VOUT)/dt = (A - INN)/(R2 k)
  mirror side     C0 dXP/dt  = (VP - XP)/(Ron + R0 k) + (B - XP)/(R1 k)
                  C1 dB/dt   = (XP - B)/(R1 k) + (INP - B)/(R2 k) + (VREF - B)/(R3 k)
                  C2 dINP/dt = (B - INP)/(R2 k)                      (VREF is constant)
  op-amp          dVOUT/dt   = wu (INP - INN) - (wu / A0)(VOUT - VREF),  wu = 2 pi GBW

written M dx/dt = -K x + E u, so dx/dt = A x + B u with A = -M^-1 K, B = M^-1 E. Over an
interval of length h with u constant the exact step is x(h) = Phi(h) x(0) + Gam(h) u, Phi =
exp(A h), Gam = int_0^h exp(A s) ds B (one matrix exponential of the augmented matrix).

Timing, as in the benches (benches/inc/sources.sp; tools/logic_trace.sv): CLK rises at
T/2 + k T (T = 1/48 MHz), slot k runs from rise k to rise k + 1. FAST of slot k holds over the
slot; P and N take slot k's PD and ND at the fall inside it, `delay` after the rise (T/2 by
default: the drv cell's retiming), so a slot has two pieces: [rise, rise + delay) with the
previous slot's P/N and [rise + delay, next rise) with this slot's. Before rise 0 (t < T/2) the
drivers are low. One matrix product a slot advances every code, RC scale and case at once.

It is a design model of the ideal network, not a sign-off figure.
"""

import numpy as np

try:                                    # as a module of tools/ or run from tools/
    from filter_design import C0, C1, C2, R0, R1, R2, R3
except ImportError:                     # pragma: no cover
    from tools.filter_design import C0, C1, C2, R0, R1, R2, R3

T_SLOT = 1 / 48e6
SPEED = {0: 1.0, 1: 1.5, 2: 2.0, 3: 2.5}      # FAST -> every filter resistor divided by this
XN, A, INN, XP, B, INP, VO = range(7)
NAMES = ("xn", "a", "inn", "xp", "b", "inp", "vout")
RON = 45.0


class NetworkError(Exception):
    """An input the network cannot take (a garbled trace, an impossible parameter)."""


def expm(a):
    """exp(a) of a square matrix: scaling and squaring with the degree-13 Pade approximant
    (Higham 2005, as in the common libraries)."""
    a = np.asarray(a, dtype=float)
    b = (64764752532480000., 32382376266240000., 7771770303897600., 1187353796428800.,
         129060195264000., 10559470521600., 670442572800., 33522128640., 1323241920.,
         40840800., 960960., 16380., 182., 1.)
    norm = np.linalg.norm(a, 1)
    s = max(0, int(np.ceil(np.log2(norm / 5.371920351148152)))) if norm > 0 else 0
    a = a / 2.0 ** s
    ident = np.eye(len(a))
    a2 = a @ a
    a4 = a2 @ a2
    a6 = a4 @ a2
    u = a @ (a6 @ (b[13] * a6 + b[11] * a4 + b[9] * a2) + b[7] * a6 + b[5] * a4 + b[3] * a2 + b[1] * ident)
    v = a6 @ (b[12] * a6 + b[10] * a4 + b[8] * a2) + b[6] * a6 + b[4] * a4 + b[2] * a2 + b[0] * ident
    r = np.linalg.solve(v - u, v + u)
    for _ in range(s):
        r = r @ r
    return r


class Network:
    """The network at one RC scale and one set of op-amp and driver parameters.

    rc        the RC product's scale (R and C each scaled by its square root), or give
              r_scale and c_scale apart
    gbw, a0_db  the op-amp (12.8 MHz and 68 dB: the circuit at typical); ideal=True gives a
              near-ideal op-amp (GBW 1e12 Hz, A0 240 dB)
    gbw_fast  GBW multiplier in the FAST stages: one number for all three, or {3: m3, 2: m2, 1: m1}
    ron       the drivers' on-resistance (45 ohm, drv.sp at tt; not scaled with the RC)
    vref, vr  VREF and the drivers' supply (VR = 4/3 VREF unless given)
    delay     from the slot's CLK rise to P/N taking its PD/ND (T/2: the retiming on CLK fall)
    speeds    the resistor divisors of FAST = 3, 2, 1 ({3: 2.5, 2: 2.0, 1: 1.5}: the cells)
    """

    def __init__(self, rc=1.0, r_scale=None, c_scale=None, gbw=12.8e6, a0_db=68.0, gbw_fast=1.0,
                 ron=RON, vref=0.9, vr=None, delay=T_SLOT / 2, ideal=False, speeds=None):
        if r_scale is None and c_scale is None:
            r_scale = c_scale = float(np.sqrt(rc))
        elif r_scale is None or c_scale is None:
            raise NetworkError("give both r_scale and c_scale, or rc")
        if not (r_scale > 0 and c_scale > 0 and ron >= 0 and 0 < delay < T_SLOT):
            raise NetworkError(f"bad parameters: r_scale {r_scale}, c_scale {c_scale}, ron {ron}, delay {delay}")
        if ideal:
            gbw, a0_db = 1e12, 240.0
        if not isinstance(gbw_fast, dict):
            gbw_fast = {1: gbw_fast, 2: gbw_fast, 3: gbw_fast}
        self.r_scale, self.c_scale, self.ron = r_scale, c_scale, ron
        self.gbw, self.a0 = gbw, 10 ** (a0_db / 20)
        self.gbw_fast = {0: 1.0, **gbw_fast}
        self.vref = vref
        self.vr = 4 / 3 * vref if vr is None else vr
        self.delay = delay
        self.speeds = dict(SPEED) if speeds is None else {0: 1.0, **speeds}
        if sorted(self.speeds) != [0, 1, 2, 3] or min(self.speeds.values()) <= 0:
            raise NetworkError(f"speeds {speeds}: give FAST 1, 2 and 3")
        self._cont = {f: self.continuous(f) for f in range(4)}

    # ---- the equations
    def continuous(self, fast=0):
        """(A, B) of dx/dt = A x + B u in FAST stage `fast`."""
        k = self.r_scale / self.speeds[fast]
        g0, g1, g2, g3 = 1 / (self.ron + R0 * k), 1 / (R1 * k), 1 / (R2 * k), 1 / (R3 * k)
        c0, c1, c2 = C0 * self.c_scale, C1 * self.c_scale, C2 * self.c_scale
        wu = 2 * np.pi * self.gbw * self.gbw_fast[fast]
        m, kk, e = np.zeros((7, 7)), np.zeros((7, 7)), np.zeros((7, 3))

        def conductance(a, b, g):        # g between nodes a and b (b may be a source: -1)
            kk[a, a] += g
            if b >= 0:
                kk[a, b] -= g
                if b != VO:              # VOUT's row is the op-amp's, not a node equation
                    kk[b, b] += g
                    kk[b, a] -= g

        for x, a_, i, out, src in ((XN, A, INN, VO, 1), (XP, B, INP, None, 0)):
            m[x, x] += c0
            kk[x, x] += g0
            e[x, src] += g0                                  # from the driver through Ron + R0
            conductance(x, a_, g1)
            m[a_, a_] += c1
            conductance(a_, i, g2)
            m[i, i] += c2
            if out is not None:                              # C2 and R3 to VOUT
                m[i, VO] -= c2
                conductance(a_, VO, g3)
            else:                                            # C2 and R3 to VREF
                kk[a_, a_] += g3
                e[a_, 2] += g3
        m[VO, VO] = 1.0
        kk[VO, INP], kk[VO, INN], kk[VO, VO] = -wu, wu, wu / self.a0
        e[VO, 2] = wu / self.a0
        minv = np.linalg.inv(m)
        return -minv @ kk, minv @ e

    def discrete(self, fast, h):
        """(Phi, Gam) of one interval of length h with u constant, in stage `fast`."""
        a, b = self._cont[fast]
        aug = np.zeros((10, 10))
        aug[:7, :7], aug[:7, 7:] = a * h, b * h
        ex = expm(aug)
        return ex[:7, :7], ex[:7, 7:]

    def u(self, pd, nd):
        return np.array([pd * self.vr, nd * self.vr, self.vref])

    def dc(self, vp, vn, fast=0):
        """The steady state with VP, VN held (or at their averages)."""
        a, b = self._cont[fast]
        return np.linalg.solve(a, -b @ np.array([vp, vn, self.vref]))

    def gain(self):
        """VOUT - VREF per volt of VP - VN at DC (R3 / (R0 + R1) with Ron and finite A0)."""
        return self.dc(1.0, 0.0)[VO] - self.dc(0.0, 0.0)[VO]

    def poles(self, fast=0):
        """Eigenvalues of A (1/s) in stage `fast`."""
        return np.linalg.eigvals(self._cont[fast][0])

    # ---- one slot
    def slot_maps(self, samples=2):
        """Per FAST stage f: Phi[f] (7x7) over a slot, Off[f] (16 x 7) its input term for
        j = 4 (previous {pd, nd}) + this slot's {pd, nd} ({pd, nd} = 2 pd + nd), and the VOUT
        samples inside the slot at times tau_m = m T / samples (m = 0 .. samples - 1):
        Row[f] (samples x 7) and Rof[f] (samples x 16) with VOUT(tau_m) = Row x + Rof[j]."""
        taus = [m * T_SLOT / samples for m in range(samples)]
        phi, off = np.zeros((4, 7, 7)), np.zeros((4, 16, 7))
        row, rof = np.zeros((4, samples, 7)), np.zeros((4, samples, 16))
        us = [self.u(pn >> 1, pn & 1) for pn in range(4)]
        d = self.delay
        for f in range(4):
            p1, g1 = self.discrete(f, d)
            p2, g2 = self.discrete(f, T_SLOT - d)
            phi[f] = p2 @ p1
            for j in range(16):
                off[f, j] = p2 @ (g1 @ us[j >> 2]) + g2 @ us[j & 3]
            for m, tau in enumerate(taus):
                if tau == 0:
                    row[f, m, VO] = 1.0
                elif tau <= d:
                    p, g = self.discrete(f, tau)
                    row[f, m] = p[VO]
                    for j in range(16):
                        rof[f, m, j] = g[VO] @ us[j >> 2]
                else:
                    p, g = self.discrete(f, tau - d)
                    row[f, m] = (p @ p1)[VO]
                    for j in range(16):
                        rof[f, m, j] = (p @ g1 @ us[j >> 2])[VO] + (g @ us[j & 3])[VO]
        return phi, off, row, rof

    def start(self, x):
        """The state at rise 0 from the state x at time 0: T/2 with the drivers low (reset)."""
        p, g = self.discrete(0, T_SLOT / 2)
        return np.asarray(x) @ p.T + g @ self.u(0, 0)


def ic_settled_sp(code, vref=0.9):
    """The state that the first circuit's .ic formulas set for a code (ideal parts): the step bench
    as it stood, reproduced by settle_sweep; benches/clockloss.sp keeps the same .ic lines."""
    vr0 = 4 / 3 * vref
    vd0 = (2 / 3 * vref * (1 + code / 4096) - vref) * 7 / 3
    vp0, vn0 = vr0 / 2 + vd0 / 2, vr0 / 2 - vd0 / 2
    vb0 = vref + 0.3 * (vp0 - vref)
    x = np.zeros(7)
    x[XP] = vp0 - 0.35 * (vp0 - vref)
    x[XN] = (vn0 + vb0) / 2
    x[B] = x[INP] = x[A] = x[INN] = vb0
    x[VO] = 2 / 3 * vref * (1 + code / 4096)
    return x


def settled_state(net, code):
    """The steady state of the network under the average drive of a held code (ideal MASH mean)."""
    vd = (2 / 3 * net.vref * (1 + code / 4096) - net.vref) * 7 / 3    # (VP - VN)avg at G = 3/7
    return net.dc(net.vr / 2 + vd / 2, net.vr / 2 - vd / 2)


def read_trace(path):
    """The trace of tools/logic_trace.sv: (header lines, array [slots, instances] of uint8
    {pd, nd, fast[1:0]}). Fails on X/Z, ragged lines or a count that disagrees with the header."""
    try:
        with open(path, "rb") as f:
            raw = f.read()
    except OSError as error:
        raise NetworkError(f"{path}: {error.strerror}") from None
    lines = raw.split(b"\n")
    header = []
    while lines and lines[0].startswith(b"#"):
        header.append(lines.pop(0).decode())
    if lines and lines[-1] == b"":
        lines.pop()
    if not header or not lines:
        raise NetworkError(f"{path}: no header or no slots")
    width = len(lines[0])
    if width == 0 or any(len(line) != width for line in lines):
        raise NetworkError(f"{path}: lines of unequal length")
    buf = np.frombuffer(b"".join(lines), dtype=np.uint8).reshape(len(lines), width)
    val = np.full(buf.shape, 255, dtype=np.uint8)
    digit = (buf >= ord("0")) & (buf <= ord("9"))
    letter = (buf >= ord("a")) & (buf <= ord("f"))
    val[digit] = buf[digit] - ord("0")
    val[letter] = buf[letter] - ord("a") + 10
    if (val == 255).any():
        bad = np.argwhere(val == 255)[0]
        raise NetworkError(f"{path}: slot {bad[0]}, instance {bad[1]}: {chr(buf[tuple(bad)])} is not a value")
    for line in header:
        words = line.split()
        if "slots" in words and words.index("slots") + 1 < len(words):
            n = int(words[words.index("slots") + 1].rstrip(","))
            if n != len(lines):
                raise NetworkError(f"{path}: the header says {n} slots, the file holds {len(lines)}")
        if "NI" in words:
            n = int(words[words.index("NI") + 1])
            if n != width:
                raise NetworkError(f"{path}: the header says {n} instances, a line holds {width}")
    return header, val


def simulate(nets, trace, x0, samples=2, pn_prev=0, keep=None, on_chunk=None, chunk=4096):
    """Run the nets (a list: one per RC scale or parameter set) on a trace.

    trace   [slots, cases] of {pd, nd, fast} (read_trace), or [slots, nets, cases] to give each
            net its own cases
    x0      the state at rise 0: [cases, 7], or [nets, cases, 7]
    pn_prev the {pd, nd} (2 pd + nd) the drivers hold at rise 0 (0 after reset)
    keep    None: return VOUT [nets, cases, slots * samples] (sample m of slot k at
            T/2 + (k + m / samples) T); False: return none (use on_chunk)
    on_chunk(k0, v) is called with VOUT of slots k0 .. k0 + chunk - 1 as [nets, cases, n * samples]
    Returns (vout or None, final state [nets, cases, 7], the last {pd, nd})."""
    maps = [n.slot_maps(samples) for n in nets]
    phi = np.stack([m[0] for m in maps])              # [nets, 4, 7, 7]
    off = np.stack([m[1] for m in maps])              # [nets, 4, 16, 7]
    row = np.stack([m[2] for m in maps])              # [nets, 4, samples, 7]
    rof = np.stack([m[3] for m in maps])              # [nets, 4, samples, 16]
    phit, rowt = phi.swapaxes(-1, -2).copy(), row.swapaxes(-1, -2).copy()
    nn = len(nets)
    trace = np.asarray(trace)
    if trace.ndim == 2:
        trace = np.broadcast_to(trace[:, None, :], (trace.shape[0], nn, trace.shape[1]))
    nslots, _, nc = trace.shape
    x = np.array(np.broadcast_to(x0, (nn, nc, 7)), dtype=float)
    prev = np.broadcast_to(np.asarray(pn_prev), (nn, nc)).astype(np.int64)
    net_i = np.arange(nn)[:, None]
    out = np.empty((nn, nc, nslots * samples)) if keep is None else None
    buf = np.empty((nn, nc, min(chunk, nslots) * samples))
    k0 = 0
    for k in range(nslots):
        v = trace[k].astype(np.int64)
        f = v & 3
        pn = v >> 2
        j = prev * 4 + pn
        uniform = (f == f.flat[0]).all()
        if uniform:                                    # one stage for all: one matrix a net
            f0 = int(f.flat[0])
            vs = np.matmul(x, rowt[:, f0]) + rof[net_i, f0, :, j]
            x = np.matmul(x, phit[:, f0]) + off[:, f0][net_i, j]
        else:
            vs = np.matmul(x[:, :, None, :], rowt[net_i, f])[:, :, 0, :] + rof[net_i, f, :, j]
            x = np.matmul(x[:, :, None, :], phit[net_i, f])[:, :, 0, :] + off[net_i, f, j]
        prev = pn
        i = (k - k0) * samples
        buf[:, :, i:i + samples] = vs
        if k - k0 + 1 == buf.shape[2] // samples or k == nslots - 1:
            n = (k - k0 + 1) * samples
            if out is not None:
                out[:, :, k0 * samples:k0 * samples + n] = buf[:, :, :n]
            if on_chunk is not None:
                on_chunk(k0, buf[:, :, :n])
            k0 = k + 1
    return out, x, prev


def sample_times(nslots, samples=2, first_slot=0):
    """The times of simulate's VOUT samples, in seconds from time 0 of the bench."""
    k = np.arange(first_slot * samples, (first_slot + nslots) * samples) / samples
    return T_SLOT / 2 + k * T_SLOT


def state_at_fall(net, trace, x0, k):
    """The state at the CLK fall inside slot k (where P/N take slot k's PD/ND), for one case:
    trace [slots] of {pd, nd, fast} from rise 0, x0 the state at rise 0 (network.start)."""
    trace = np.asarray(trace)
    if not 0 <= k < len(trace):
        raise NetworkError(f"slot {k} is outside the trace of {len(trace)} slots")
    _, x, prev = simulate([net], trace[:k, None], np.asarray(x0)[None, None, :], keep=False) if k else \
        (None, np.asarray(x0)[None, None, :], np.zeros((1, 1), dtype=np.int64))
    p, g = net.discrete(int(trace[k] & 3), net.delay)
    pn = int(prev[0, 0])
    return p @ x[0, 0] + g @ net.u(pn >> 1, pn & 1)
