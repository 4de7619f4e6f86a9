"""loop: phase margins of meestep's two feedback amplifiers, measured inside their closed loops.

  pm_opamp_deg   the op-amp in its MFB (rcpole and mfb as built, 10 pF on VOUT), Tian's probe at
                 the op-amp's output, in each fast-settle stage (FAST = 0..3) and with the drivers
                 at the DC levels of codes 0, 2048 and 4095; one figure a case.
  pm_refbuf_deg  the reference buffer with its decoupling, voltage injection between the divider
                 tap FB and the pair's gate (a MOS gate: its impedance is far above the divider's),
                 at 0 and 120 uA DC load on VR; one figure a case.
  ugf_opamp_mhz, ugf_refbuf_mhz  the frequency where each loop gain first falls through 1, in
                 the same cases (no row; the datasheet's loop bandwidths and the refbuf's budget).

Each loop's amplifier takes its current from the bias block as built. The probe copies of the
cells are made here from the very netlists that signoff gives ($SIGNOFF_NETLIST) and cells/mfb.sp,
by the two edits named below, so that they cannot drift from the cells.
A command bench: run by signoff at each corner (SIGNOFF_* set); it writes and runs its own decks
in $SIGNOFF_DIR and exits non-zero when a simulation or a measurement fails.
Measurements: phase_margin() and unity_frequency() (tests in tests/test_measure.py).
"""

import cmath
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, condition, ngspice, read_table, run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CODES = (0, 2048, 4095)
STAGES = ((0, 0), (0, 1), (1, 0), (1, 1))       # FAST1, FAST0: x1, x1.5, x2, x2.5
LOADS = (0.0, 120e-6)


def phase_margin(freq, re_t, im_t):
    """180 + the phase of the loop gain T where |T| falls through 1 (the lowest margin if it
    crosses more than once). T is the loop gain with the loop's own sign taken out (T > 0 at DC
    for a negative-feedback loop), so the phase starts near 0 and falls."""
    if not (len(freq) == len(re_t) == len(im_t)) or len(freq) < 3:
        raise MeasureError("the loop gain table is short or ragged")
    gain = [abs(complex(a, b)) for a, b in zip(re_t, im_t)]
    if gain[0] <= 1:
        raise MeasureError(f"the loop gain at {freq[0]:g} Hz is {gain[0]:.3g}: no loop to judge")
    phase, last = [], 0.0
    for a, b in zip(re_t, im_t):               # unwrapped from the lowest frequency
        p = math.degrees(cmath.phase(complex(a, b)))
        p += 360 * round((last - p) / 360)
        phase.append(p)
        last = p
    margins = []
    for i in range(1, len(freq)):
        if gain[i - 1] >= 1 > gain[i]:
            x = math.log(gain[i - 1]) / (math.log(gain[i - 1]) - math.log(gain[i]))
            margins.append(180 + phase[i - 1] + x * (phase[i] - phase[i - 1]))
    if not margins:
        raise MeasureError(f"the loop gain never falls through 1 up to {freq[-1]:g} Hz")
    return min(margins)


def unity_frequency(freq, re_t, im_t):
    """The frequency where |T| first falls through 1, interpolated on log scales."""
    if not (len(freq) == len(re_t) == len(im_t)) or len(freq) < 3:
        raise MeasureError("the loop gain table is short or ragged")
    gain = [abs(complex(a, b)) for a, b in zip(re_t, im_t)]
    if gain[0] <= 1:
        raise MeasureError(f"the loop gain at {freq[0]:g} Hz is {gain[0]:.3g}: no loop to judge")
    for i in range(1, len(freq)):
        if gain[i - 1] >= 1 > gain[i]:
            x = math.log(gain[i - 1]) / (math.log(gain[i - 1]) - math.log(gain[i]))
            return math.exp(math.log(freq[i - 1]) + x * (math.log(freq[i]) - math.log(freq[i - 1])))
    raise MeasureError(f"the loop gain never falls through 1 up to {freq[-1]:g} Hz")


def probe_refbuf(netlist):
    """refbuf -> refbuf_probe: the pair's FB gate moves to fbg, and Vprb joins fbg to FB."""
    body = re.search(r"(?ims)^\.subckt refbuf .*?^\.ends refbuf\b", netlist)
    if not body:
        raise MeasureError("the netlist has no subcircuit refbuf")
    text, n = re.subn(r"(?im)^(XMN1 \S+ )FB( )", r"\1fbg\2", body[0])
    if n != 1:
        raise MeasureError("refbuf: no single pair device XMN1 on FB to break the loop at")
    text = re.sub(r"(?im)^\.subckt refbuf ", ".subckt refbuf_probe ", text)
    return re.sub(r"(?im)^\.ends refbuf\b.*$", "Vprb fbg FB dc 0 ac 1\n.ends refbuf_probe", text)


def probe_mfb(text):
    """mfb -> mfb_probe: the op-amp drives oa; Vprb joins oa to VOUT, Iprb injects into oa."""
    text, n = re.subn(r"(?im)^(Xoa VDDA VSSA INP INN )VOUT( IB opamp)\s*$",
                      r"\1oa\2\nVprb oa VOUT dc 0 ac 0\nIprb 0 oa dc 0 ac 0", text)
    if n != 1:
        raise MeasureError("mfb: no op-amp instance Xoa driving VOUT to break the loop at")
    text = re.sub(r"(?im)^\.subckt mfb ", ".subckt mfb_probe ", text)
    return re.sub(r"(?im)^\.ends mfb\b.*$", ".ends mfb_probe", text)


def opamp_deck(header, netlist, mfb, vref, vdd, code, f1, f0):
    vr = 4 / 3 * vref
    diff = (2 / 3 * vref * (1 + code / 4096) - vref) * 7 / 3
    return f"""* loop: op-amp in its MFB, code {code}, FAST = {f1}{f0}
{header}
{netlist}
{mfb}
VDDA vdda 0 {vdd}
VREFS vref_s 0 {vref}
RREF vref_s vref 50
* the drivers at their mean levels for the code (AC ground: low impedance)
VP p 0 {vr / 2 + diff / 2}
VN n 0 {vr / 2 - diff / 2}
VF1 fast1 0 {f1 * vdd}
VF0 fast0 0 {f0 * vdd}
Xbias vdda 0 ib_oa ib_rb bias
Xrb vdda 0 vref vr ib_rb refbuf
Xrc p n xp xn fast1 fast0 vdda 0 rcpole
Xm xp xn vref vout fast1 fast0 vdda 0 ib_oa mfb_probe
CL vout 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
alter v.xm.vprb acmag=1
alter i.xm.iprb acmag=0
ac dec 40 100 1g
set tv = $curplot
alter v.xm.vprb acmag=0
alter i.xm.iprb acmag=1
ac dec 40 100 1g
set ti = $curplot
let t = -1/(1-1/(2*({{$tv}}.i(v.xm.vprb)*{{$ti}}.v(xm.oa)-{{$tv}}.v(xm.oa)*{{$ti}}.i(v.xm.vprb))+{{$tv}}.v(xm.oa)+{{$ti}}.i(v.xm.vprb)))
let t_re = real(t)
let t_im = imag(t)
wrdata loop.txt t_re t_im
.endc
.end
"""


def refbuf_deck(header, netlist, probe, vref, vdd, load):
    return f"""* loop: refbuf with its decoupling, {load * 1e6:g} uA load
{header}
{netlist}
{probe}
VDDA vdda 0 {vdd}
VREFS vref_s 0 {vref}
RREF vref_s vref 50
Xbias vdda 0 ib_oa ib_rb bias
XLOA ib_oa ib_oa 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
Xr vdda 0 vref vr ib_rb refbuf_probe
IL vr 0 {load}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 40 1k 1g
let t = -v(xr.fb)/v(xr.fbg)
let t_re = real(t)
let t_im = imag(t)
wrdata loop.txt t_re t_im
.endc
.end
"""


def margin(folder, name, deck):
    ngspice(deck, folder, name)
    table = read_table(folder / "loop.txt", ["t_re", "t_im"], scale="frequency")
    (folder / "loop.txt").rename(folder / f"{name}.txt")
    columns = table["time"], table["t_re"], table["t_im"]
    return phase_margin(*columns), unity_frequency(*columns)


def main(args):
    if args:
        raise MeasureError("loop.py takes no arguments")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text() if "SIGNOFF_HEADER" in os.environ else None
    if header is None or "SIGNOFF_NETLIST" not in os.environ:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name signoff's header and netlist")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vref, vdd = condition("vref"), condition("vdd")
    mfb = probe_mfb((ROOT / "cells" / "mfb.sp").read_text())
    for code in CODES:
        for f1, f0 in STAGES:
            pm, ugf = margin(folder, f"opamp_c{code}_f{f1}{f0}", opamp_deck(header, netlist, mfb, vref, vdd, code, f1, f0))
            print(f"pm_opamp_deg = {pm:.4g}")
            print(f"ugf_opamp_mhz = {ugf / 1e6:.4g}")
    probe = probe_refbuf(netlist)
    for load in LOADS:
        pm, ugf = margin(folder, f"refbuf_{load * 1e6:g}ua", refbuf_deck(header, netlist, probe, vref, vdd, load))
        print(f"pm_refbuf_deg = {pm:.4g}")
        print(f"ugf_refbuf_mhz = {ugf / 1e6:.4g}")


if __name__ == "__main__":
    run(main)
