"""Measurements of the ctdsm benches: code to volts, edges, record window, averages, run lengths, SNDR.

Conventions (the specification's): full scale (FS) is 0.8 V differential peak to peak; a code D
stands for V(D) = (2 D - 15) / 15 x 0.4 V; the full-scale codes are 0 and 15; cycle 1 is the first
CLK period after power-down release, and its code is read at the rising edge that ends it.
"""
import math

import numpy as np

FS_PP = 0.8          # full scale, V differential peak to peak
LEVELS = 16


class MeasureError(ValueError):
    """An input that a measurement can't use: missing, garbled or too short."""


def code_to_volts(codes):
    """V(D) = (2 D - 15) / 15 x 0.4 V, differential."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise MeasureError("no codes")
    if not np.issubdtype(codes.dtype, np.integer) and not np.all(codes == np.round(codes)):
        raise MeasureError("codes must be whole numbers")
    if codes.min() < 0 or codes.max() > LEVELS - 1:
        raise MeasureError(f"codes must lie in 0..{LEVELS - 1}")
    return (2.0 * codes - (LEVELS - 1)) / (LEVELS - 1) * FS_PP / 2


def pct_fs(volts):
    """An error in volts as % of full scale (100 x error / 0.8 V)."""
    return 100.0 * np.asarray(volts) / FS_PP


def crossings(t, v, level, rising=True):
    """Times at which v crosses level upward (rising) or downward, by linear interpolation."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("crossings needs two equal 1-D arrays of two points or more")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must increase")
    above = v > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])


def sample(t, v, at):
    """v at the times `at`, by linear interpolation; every time must lie inside the record."""
    t, v, at = np.asarray(t, float), np.asarray(v, float), np.asarray(at, float)
    if at.size and (at.min() < t[0] or at.max() > t[-1]):
        raise MeasureError("a sample time lies outside the record")
    return np.interp(at, t, v)


def codes_at(t, bits, at, vdd):
    """Codes from bit waveforms (MSB first) read at the times `at`, each bit high above vdd/2."""
    if len(bits) != 4:
        raise MeasureError("a code has four bits")
    code = np.zeros(len(at), dtype=int)
    for bit in bits:
        code = 2 * code + (sample(t, bit, at) > vdd / 2)
    return code


def cycle_codes(t, clk, bits, vdd, before=1e-9):
    """The code of each cycle: the bits read `before` ahead of each CLK rising edge after the first.

    Entry k of the result is the code of cycle k + 1 (the code converted at the rising edge that
    starts cycle k + 1 appears at its falling edge and is read at the next rising edge).
    """
    edges = crossings(t, clk, vdd / 2, rising=True)
    if edges.size < 2:
        raise MeasureError("fewer than two CLK rising edges")
    return codes_at(t, bits, edges[1:] - before, vdd), edges


def first_valid_cycle(valid):
    """The first cycle (1-based) whose VALID is high and stays high to the end of the record."""
    valid = np.asarray(valid, dtype=bool)
    if valid.size == 0:
        raise MeasureError("no VALID samples")
    if not valid[-1]:
        raise MeasureError("VALID is low at the end of the record")
    low = np.nonzero(~valid)[0]
    return int(low[-1]) + 2 if low.size else 1


def window(values, first, last):
    """Cycles first..last (1-based, both included) of a per-cycle record."""
    values = np.asarray(values)
    if first < 1 or last < first:
        raise MeasureError(f"bad window {first}..{last}")
    if last > values.size:
        raise MeasureError(f"window {first}..{last} runs past the record's {values.size} cycles")
    return values[first - 1:last]


def mean_volts(codes):
    """Mean of the codes' voltages."""
    return float(np.mean(code_to_volts(codes)))


def longest_run(codes, members=(0, LEVELS - 1)):
    """Longest run of consecutive codes that are members (default: the full-scale codes 0 and 15)."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise MeasureError("no codes")
    best = run = 0
    for code in codes:
        run = run + 1 if code in members else 0
        best = max(best, run)
    return best


def sndr_db(x, tone_bin, band_bins):
    """SNDR of a coherently sampled record: tone power over the power of bins 1..band_bins but the tone.

    x is the record (volts); the tone must fall on bin tone_bin exactly (a whole number of periods in
    the record), so no window is used and bin 0 (DC) is left out.
    """
    x = np.asarray(x, float)
    n = x.size
    if n < 16 or not np.all(np.isfinite(x)):
        raise MeasureError("a record of 16 finite samples or more is needed")
    if not (0 < tone_bin <= band_bins < n // 2):
        raise MeasureError("need 0 < tone_bin <= band_bins < n/2")
    spectrum = np.abs(np.fft.rfft(x - np.mean(x))) ** 2
    signal = spectrum[tone_bin]
    noise = spectrum[1:band_bins + 1].sum() - signal
    if signal <= 0 or noise <= 0:
        raise MeasureError("no signal or no noise in band")
    return 10 * math.log10(signal / noise)


def worst(values, larger_is_worse=True):
    """The worst of several figures: the largest where larger is worse, else the smallest."""
    values = [float(v) for v in values]
    if not values or any(math.isnan(v) for v in values):
        raise MeasureError("no figures, or a figure is not a number")
    return max(values) if larger_is_worse else min(values)


def read_columns(path, names):
    """Read an ngspice wrdata file of len(names) vectors: (time, value) pairs on each line.

    Returns the time and a dict of the vectors. Every line must have 2 x len(names) numbers and all
    time columns must agree.
    """
    try:
        text = open(path).read()
    except OSError as err:
        raise MeasureError(f"can't read {path}: {err}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    t = data[:, 0]
    if not np.allclose(data[:, 0::2], t[:, None], rtol=0, atol=1e-15):
        raise MeasureError(f"{path}: time columns disagree")
    return t, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def figure_lines(figures):
    """The lines `name = value` that signoff reads, one a figure: floats to 6 significant digits."""
    return [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
            for name, value in figures.items()]


def print_figures(figures):
    """Print figure_lines(figures), one a line."""
    for line in figure_lines(figures):
        print(line)
