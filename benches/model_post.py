"""The model bench's measurements on what the real-number model writes (model/meestep_model_bench.sv).

  thd(frames, cycles)          THD of a coherently sampled tone: M cycles in N frame means,
                               rectangular window (coherent sampling puts the tone and its
                               harmonics each in one bin, so no window is needed), harmonics 2..10
  inband_noise(frames, fs)     rms of a held code's output from the first bins above DC to 125 kHz:
                               Hann window, one-sided power spectrum, DC and its two leakage bins
                               left out
  inl(codes, diffs, lsb)       the worst |INL| in LSB: each code's mean minus the best straight line
                               through all of them (least squares)
  agreement(model, reference)  |model - reference| / reference in percent
Each raises MeasureError on an input that cannot give its figure.
"""

import math

import numpy as np

from measure import MeasureError

F_BAND = 125e3


def _series(values, name, least):
    try:
        v = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a series of numbers") from None
    if v.ndim != 1 or len(v) < least:
        raise MeasureError(f"{name}: {v.size} values, at least {least} needed")
    if not np.all(np.isfinite(v)):
        raise MeasureError(f"{name}: a value is not finite")
    return v


def thd(frames, cycles, harmonics=range(2, 11)):
    """(THD in dB, the fundamental's amplitude) of `frames`, which hold exactly `cycles` periods.
    A harmonic beyond the Nyquist bin is folded back to its alias, as sampling does."""
    v = _series(frames, "tone", 16)
    n = len(v)
    if not (isinstance(cycles, int) and 1 <= cycles < n // 2):
        raise MeasureError(f"tone: {cycles!r} cycles in {n} frames")
    if math.gcd(cycles, n) != 1:
        raise MeasureError(f"tone: {cycles} cycles in {n} frames share a factor: the harmonics of the "
                           "codes' own rounding would fall on the tone's")
    spec = np.fft.rfft(v - v.mean()) / n
    power = 2 * np.abs(spec) ** 2                     # power of a sine in bin k (0 < k < n/2)
    fund = power[cycles]
    if fund <= 0:
        raise MeasureError("tone: no fundamental")
    total = 0.0
    for h in harmonics:
        k = (h * cycles) % n
        k = min(k, n - k)
        if k == 0 or k == cycles:
            raise MeasureError(f"tone: harmonic {h} falls on DC or the fundamental")
        total += power[k]
    return 10 * math.log10(total / fund), math.sqrt(2 * fund)


def inband_noise(frames, fs, f_hi=F_BAND):
    """rms (V) of the output's fluctuation from the 3rd bin above DC up to f_hi."""
    if not fs > 2 * f_hi:
        raise MeasureError(f"hold: a sample rate of {fs:g} Hz does not reach {f_hi:g} Hz")
    freq, psd = spectrum(frames, fs, "hold")
    df = freq[1]
    k_hi = int(math.floor(f_hi / df))
    if k_hi < 3:
        raise MeasureError(f"hold: {len(freq)} bins give none between DC and {f_hi:g} Hz")
    return math.sqrt(float(np.sum(psd[3:k_hi + 1])) * df)


def spectrum(frames, fs, name="record"):
    """(frequencies, one-sided PSD in V^2/Hz) of the record with a Hann window."""
    v = _series(frames, name, 64)
    n = len(v)
    w = np.hanning(n)
    spec = np.fft.rfft((v - v.mean()) * w)
    return np.arange(len(spec)) * fs / n, 2 * np.abs(spec) ** 2 / (fs * np.sum(w ** 2))


def inl(codes, means, lsb):
    """(worst |INL| in LSB, the code where it lies, INL of every code in LSB): each code's mean
    against the least-squares straight line through all of them."""
    c = _series(codes, "codes", 16)
    m = _series(means, "means", 16)
    if len(c) != len(m):
        raise MeasureError(f"inl: {len(c)} codes and {len(m)} means")
    if not lsb > 0:
        raise MeasureError(f"inl: LSB {lsb!r}")
    if np.any(np.diff(c) <= 0):
        raise MeasureError("inl: the codes are not increasing")
    slope, offset = np.polyfit(c, m, 1)
    err = (m - (slope * c + offset)) / lsb
    i = int(np.argmax(np.abs(err)))
    return float(abs(err[i])), int(c[i]), err


def agreement(model, reference):
    """|model - reference| / reference in percent (the reference is the transistors' figure)."""
    for name, value in (("model", model), ("reference", reference)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasureError(f"agreement: the {name}'s figure {value!r} is not a number")
    if not reference > 0:
        raise MeasureError(f"agreement: the reference {reference!r} is not positive")
    return abs(model - reference) / reference * 100


def read_columns(path, columns):
    """The numeric columns of a model output file as arrays; a missing file or a garbled line raises."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) != columns:
            raise MeasureError(f"{path} line {n}: {len(words)} columns, {columns} expected")
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            raise MeasureError(f"{path} line {n}: not numbers: {line!r}") from None
    if not rows:
        raise MeasureError(f"{path}: empty")
    return np.array(rows).T
