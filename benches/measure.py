"""Measurements of meestep's benches, taken from the tables that the decks write with ngspice's
wrdata (set wr_singlescale, set wr_vecnames: one header line of vector names, then one row a time
point). Product code: its tests are tests/test_measure.py. Every function raises MeasureError on a
missing, short or garbled input rather than returning a number."""

import math
import os
import re
import subprocess
from pathlib import Path

import slots


class MeasureError(Exception):
    """The input cannot give the figure asked for."""


def read_table(path, names, scale="time"):
    """{name: list of floats} for the scale column (time, or frequency from an .ac) and each of
    names, from a wrdata file; the scale comes back under the key 'time'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    header = [word.lower() for word in lines[0]]
    columns = {}
    for key, name in [("time", scale), *((name, name) for name in names)]:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name} (has {' '.join(header)})")
        columns[key] = header.index(name.lower())
    table = {name: [] for name in columns}
    for number, row in enumerate(lines[1:], 2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, the header has {len(header)}")
        for name, index in columns.items():
            try:
                value = float(row[index])
            except ValueError:
                raise MeasureError(f"{path}:{number}: {row[index]!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {value}")
            table[name].append(value)
    time = table["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: the {scale} column goes backwards")
    return table


def _at(t, y, when):
    """y at the time when, by linear interpolation (when inside the record)."""
    for i in range(1, len(t)):
        if t[i] >= when:
            if t[i] == t[i - 1]:
                return y[i]
            return y[i - 1] + (y[i] - y[i - 1]) * (when - t[i - 1]) / (t[i] - t[i - 1])
    return y[-1]


def value_at(t, y, when):
    """y at the time when, by linear interpolation between the two points around it; a time
    outside the record raises."""
    if not t or not t[0] <= when <= t[-1]:
        raise MeasureError(f"{when:g} s lies outside the record")
    return _at(t, y, when)


def _window(t, y, t0, t1):
    """The points of the window [t0, t1], its ends interpolated."""
    if not t1 > t0:
        raise MeasureError(f"empty window {t0:g} .. {t1:g} s")
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise MeasureError(f"window {t0:g} .. {t1:g} s lies outside the record {t[0]:g} .. {t[-1]:g} s")
    inside = [(a, b) for a, b in zip(t, y) if t0 < a < t1]
    return [t0, *(a for a, _ in inside), t1], [_at(t, y, t0), *(b for _, b in inside), _at(t, y, t1)]


def window_mean(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1] (trapezoids, since ngspice's steps are uneven)."""
    wt, wy = _window(t, y, t0, t1)
    area = sum((wt[i + 1] - wt[i]) * (wy[i + 1] + wy[i]) / 2 for i in range(len(wt) - 1))
    return area / (t1 - t0)


def window_pp(t, y, t0, t1):
    """Peak-to-peak of y over [t0, t1]."""
    _, wy = _window(t, y, t0, t1)
    return max(wy) - min(wy)


def settle_time(t, y, t_event, t_end, final, band):
    """Time from t_event until y last leaves final +- band within [t_event, t_end].
    0 if it never leaves; MeasureError if it is still outside at t_end."""
    wt, wy = _window(t, y, t_event, t_end)
    outside = [abs(v - final) > band for v in wy]
    if outside[-1]:
        raise MeasureError(f"not settled: {wy[-1]:.6g} is outside {final:.6g} +- {band:g} at {t_end:g} s")
    if not any(outside):
        return 0.0
    i = max(k for k, out in enumerate(outside) if out)
    # the crossing of the band edge between points i and i + 1
    edge = final + math.copysign(band, wy[i] - final)
    fraction = (wy[i] - edge) / (wy[i] - wy[i + 1])
    return wt[i] + fraction * (wt[i + 1] - wt[i]) - t_event


def ideal_vout(code, vref):
    """VOUT = (2/3) VREF (1 + CODE/4096)."""
    if not (isinstance(code, int) and 0 <= code <= 4095):
        raise MeasureError(f"code {code!r} is not a 12-bit code")
    return 2.0 / 3.0 * vref * (1 + code / 4096)


def condition(name):
    """A corner's value that signoff gives as SIGNOFF_<NAME>; a hand run outside signoff must set it."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_{name.upper()} = {text!r} is not a number") from None


# a line of ngspice's log that means the run gave nothing to measure
NGSPICE_FAILED = re.compile(r"\s*(Error|ERROR|Fatal|FATAL)\b|.*simulation\(s\) aborted|.*Timestep too small|"
                            r".*Message: .*(failed to|cannot open|mismatched)|.*Unable to open|"
                            r".*vector \S+ is not available")


def ngspice_failures(log):
    """The lines of an ngspice log that mean the run failed (an error, an abort, a d_cosim message)."""
    return [line.strip() for line in log.splitlines() if NGSPICE_FAILED.match(line)]


def ngspice(deck, folder, name):
    """Write the deck as folder/name.sp, run ngspice on it in batch mode there (one thread, as the
    deck's options give, holding one of CI's tokens: benches/slots.py), keep its log as
    folder/name.log; fail on a non-zero exit or a failing line."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    with slots.held():
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = ngspice_failures(log)
    if done.returncode or bad:
        raise MeasureError(f"ngspice failed on {folder / name}.sp: {(bad or ['exit code %d' % done.returncode])[0][:160]}")


def signoff_inputs(vvp):
    """(header text, netlist path) that signoff gives a command bench ($SIGNOFF_HEADER,
    $SIGNOFF_NETLIST), once the compiled logic vvp is there; anything missing raises."""
    if not Path(vvp).is_file():
        raise MeasureError(f"{vvp} is missing: build the logic first (make rtl)")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            raise MeasureError(f"{name} is not set")
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    Path(netlist).read_text()                    # the cells as signoff gives them
    return header, netlist


def run(main):
    """Run a post script's main; on a MeasureError print it and exit non-zero, so no figure stands."""
    import sys
    try:
        main(sys.argv[1:])
    except (MeasureError, slots.SlotError) as error:
        print(f"measure error: {error}")
        sys.exit(1)
