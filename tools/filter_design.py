"""meestep's filter, sized on paper: the RC pole (rcpole.sp) and the balanced MFB (mfb.sp) with an
ideal op-amp. It prints what the cells' comments and doc/design_review.rst quote:

  1. the poles of the network as built (unit counts of 1.2 kOhm, MIM pair counts);
  2. the in-band output noise, DC to 125 kHz, of the resistors and of a 5 nV/rtHz op-amp with a
     2 kHz flicker corner (both halves of the balanced network);
  3. the time for a 150 mV step to come within 5 mV, with the staged fast-settle window
     (every resistor divided by 2.5, 2, 1.5), for N3 - 4, N3 and N3 + 4 frames at RC x0.747,
     x1, x1.257 and x1.33 (the corners and crossings of doc/design_review.rst, DR1-DR3).

It is a design calculation (ideal op-amp, no ripple, no logic latency), not a sign-off figure.
Usage: python3 tools/filter_design.py
"""

import numpy as np

RU = 1200.0                                   # the unit resistor, res_high_po 5.73 x 19.9 um
R0, R1, R2, R3 = 7 * RU, 7 * RU, 3 * RU, 6 * RU
PAIR = 2 * 1.818e-12                          # a stacked MIM pair of 30 x 30 um
C0, C1, C2 = 113 * PAIR, 139 * PAIR, 19 * PAIR
G = R3 / (R0 + R1)
FRAME = 125e-9
STAGES = (16, 1, 20)                           # frames at FAST = 3, 2, 1 (rtl/meestep_logic.sv)
SPEED = (2.5, 2.0, 1.5)
K_B, TEMP = 1.380649e-23, 300.0

XN, A, INN, VO, XP, B, INP = range(7)


def matrices(scale=1.0, speed=1.0):
    """Nodal G and C of the balanced network; the op-amp row forces V(INN) = V(INP)."""
    g, c = np.zeros((7, 7)), np.zeros((7, 7))

    def branch(m, a, b, y):
        for i, j in ((a, b), (b, a)):
            if i >= 0:
                m[i, i] += y
                if j >= 0:
                    m[i, j] -= y

    k = scale / speed
    for x, a, i, o in ((XN, A, INN, VO), (XP, B, INP, -1)):
        branch(g, x, -1, 1 / (R0 * k)), branch(c, x, -1, C0), branch(g, x, a, 1 / (R1 * k))
        branch(c, a, -1, C1), branch(g, a, i, 1 / (R2 * k)), branch(c, i, o, C2), branch(g, a, o, 1 / (R3 * k))
    g[VO, :], c[VO, :] = 0, 0
    g[VO, INN], g[VO, INP] = 1, -1
    return g, c


def poles():
    d = [(R0 + R1) / R3,
         (C0 * R0 * R1 + C2 * (R0 * R2 + R0 * R3 + R1 * R2 + R1 * R3 + R2 * R3)) / R3,
         C2 * (C0 * R0 * R1 * R2 + C0 * R0 * R1 * R3 + C0 * R0 * R2 * R3 + C1 * R0 * R2 * R3 + C1 * R1 * R2 * R3) / R3,
         C0 * C1 * C2 * R0 * R1 * R2]
    return np.roots(d[::-1])


def noise(fmax=125e3, en=5e-9, corner=2e3):
    """rms output noise of the resistors and of the op-amp, DC (1 Hz) to fmax."""
    f = np.logspace(0, np.log10(fmax), 600)
    res, amp = [], []
    resistors = [(XN, -1, R0), (XN, A, R1), (A, INN, R2), (A, VO, R3), (XP, -1, R0), (XP, B, R1), (B, INP, R2), (B, -1, R3)]
    for freq in f:
        g, c = matrices()
        z = np.linalg.inv(g + 2j * np.pi * freq * c)
        total = 0.0
        for a, b, r in resistors:
            gain = (z[VO, a] if a >= 0 and a != VO else 0) - (z[VO, b] if b >= 0 and b != VO else 0)
            total += abs(gain) ** 2 * 4 * K_B * TEMP / r
        res.append(total)
        amp.append(abs(z[VO, VO]) ** 2 * en ** 2 * (1 + corner / freq))
    return np.sqrt(np.trapezoid(res, f)), np.sqrt(np.trapezoid(amp, f))


def settle(scale, n3, h=5e-9, t_end=8e-6, band=5e-3, swing=0.35):
    """Step of the driver difference by 0.35 V (150 mV out); time to within band."""
    edges = np.cumsum([n3, STAGES[1], STAGES[2]]) * FRAME
    v, out, cache = np.zeros(7), [], {}
    for step in range(int(t_end / h)):
        t = step * h
        speed = next((s for edge, s in zip(edges, SPEED) if t < edge), 1.0)
        if speed not in cache:
            g, c = matrices(scale, speed)
            src = np.zeros(7)
            src[XN], src[XP] = -swing / 2 / (R0 * scale / speed), swing / 2 / (R0 * scale / speed)
            cache[speed] = (np.linalg.inv(g + c / h), c / h, src)
        inverse, ch, src = cache[speed]
        v = inverse @ (src + ch @ v)
        out.append(v[VO])
    outside = np.nonzero(np.abs(np.array(out) - G * swing) > band)[0]
    return (outside[-1] + 1) * h if len(outside) else 0.0


def main():
    print(f"R0 {R0:.0f}  R1 {R1:.0f}  R2 {R2:.0f}  R3 {R3:.0f} ohm;  C0 {C0*1e12:.1f}  C1 {C1*1e12:.1f}  C2 {C2*1e12:.2f} pF;  G {G:.4f}")
    for p in sorted(poles(), key=lambda p: abs(p.imag)):
        q = abs(p) / (-2 * p.real)
        print(f"pole {abs(p)/2/np.pi/1e3:.1f} kHz" + (f", Q {q:.2f}" if abs(p.imag) > 0 else ", real"))
    r, a = noise()
    print(f"in-band noise 0-125 kHz: resistors {r*1e6:.1f} uV, op-amp {a*1e6:.1f} uV, total {np.hypot(r, a)*1e6:.1f} uV")
    print("settle to 5 mV (us), FAST 3/2/1 for N3/6/6 frames:")
    for scale in (0.747, 1.0, 1.257, 1.33):
        row = [settle(scale, STAGES[0] + d) * 1e6 for d in (-4, 0, 4)]
        print(f"  RC x{scale:<5}  N3-4 {row[0]:.2f}  N3 {row[1]:.2f}  N3+4 {row[2]:.2f}")


if __name__ == "__main__":
    main()
