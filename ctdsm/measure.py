"""Measurements of the ctdsm benches: code to volts, edges, record window, averages, run lengths, SNDR.

Conventions (the specification's): full scale (FS) is 0.8 V differential peak to peak; a code D
stands for V(D) = (2 D - 15) / 15 x 0.4 V; the full-scale codes are 0 and 15; cycle 1 is the first
CLK period after power-down release, and its code is read at the rising edge that ends it.
"""
import math
import operator

import numpy as np

FS_PP = 0.8          # full scale, V differential peak to peak
LEVELS = 16

# SNDR bins
HANN_BANDWIDTH = 1.5  # noise bandwidth of the periodic Hann window, bins
TONE_SIDE_BINS = 1   # the tone's bins: k - 1 .. k + 1, the Hann main lobe
DC_BINS = 2          # bins 0 and 1: DC through the Hann main lobe
FILL_BINS = 2        # counted bins on each side of a left-out run that set its fill
OFF_BIN_LIMIT = 1e-4  # bins k +- 2 against the tone (-40 dB): a tone 0.07 bin off reaches it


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


def hann(n):
    """Periodic Hann window of n points."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)


def power_spectrum(x):
    """One-sided power spectrum of a record through a periodic Hann window, in V^2 a bin.

    The record's mean is taken out first. Bins are scaled so that white noise of variance s^2 reads
    2 s^2 / n in each bin; a tone on bin k reads its power divided by the window's noise bandwidth
    (1.5 bins) in bin k and a quarter of that in k - 1 and k + 1.
    """
    x = np.asarray(x, float)
    w = hann(x.size)
    return 2 * np.abs(np.fft.rfft((x - x.mean()) * w)) ** 2 / (x.size * np.sum(w ** 2))


def tone_and_noise(x, tone_bin, band_bins):
    """The tone's power and the in-band noise and distortion power of a record, both in V^2.

    The record x (volts) goes through a periodic Hann window, so that a record whose end does not
    join its start (the codes of a noiseless loop) keeps its out-of-band noise out of the band. The
    tone must sit exactly on bin tone_bin (a whole number of periods in the record).

    Tone: bin tone_bin times the window's noise bandwidth in bins. This equals the sum of the tone's
    bins (tone_bin - 1 .. tone_bin + 1) and still holds on bin 1, where the tone's mirror image
    shares bin 0.

    Noise: the bins 1..band_bins, less the tone's bins and DC's bins (0 and 1, the window's image of
    DC). Each run of left-out bins in the band is filled at the mean density of up to FILL_BINS
    counted bins on each side of it, bins above the band included. The fill thus follows the shaped
    noise as it rises towards the band edge, where a mean over the whole band would under-state it.
    Over a rising spectrum the mean of the two sides over-states the noise between them, which is the
    pessimistic side. A tone harmonic next to a run is counted again in the fill, also pessimistic,
    and a harmonic inside the tone's bins (the second, with the tone on bin 1) is not counted. Bin
    band_bins is counted whole, so the band reaches half a bin past its edge.

    Refused: a record that is not finite or too short for the band, a tone bin outside 1..band_bins,
    and a tone that is not on its bin (bin tone_bin not the band's peak, or bin tone_bin +- 2 above
    OFF_BIN_LIMIT of the tone's power).
    """
    x = np.asarray(x, float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise MeasureError("the record must be one row of finite numbers")
    try:
        k, band_bins = operator.index(tone_bin), operator.index(band_bins)
    except TypeError:
        raise MeasureError("tone and band bins must be whole numbers") from None
    if not 1 <= k <= band_bins:
        raise MeasureError(f"tone bin {k} lies outside the band 1..{band_bins}")
    if x.size // 2 <= band_bins + TONE_SIDE_BINS + FILL_BINS:
        raise MeasureError(f"a record of {x.size} is too short for a band of {band_bins} bins")

    # spectrum and tone
    p = power_spectrum(x)
    tone = HANN_BANDWIDTH * p[k]
    if tone <= 0:
        raise MeasureError("no tone")

    # tone on its bin
    if np.argmax(p[1:band_bins + 1]) + 1 != k:
        raise MeasureError(f"bin {k} is not the band's peak: the tone is not on its bin")
    near = [m for m in (k - TONE_SIDE_BINS - 1, k + TONE_SIDE_BINS + 1) if m >= DC_BINS]
    if max(p[near]) > OFF_BIN_LIMIT * tone:
        raise MeasureError(f"bins {near} hold {10 * math.log10(max(p[near]) / tone):.1f} dB of the tone: "
                           "the tone is not on its bin")

    # counted bins
    left_out = np.zeros(p.size, bool)
    left_out[:DC_BINS] = True
    left_out[max(k - TONE_SIDE_BINS, 0):k + TONE_SIDE_BINS + 1] = True
    band = np.arange(1, band_bins + 1)
    counted = band[~left_out[band]]
    if counted.size == 0:
        raise MeasureError(f"a band of {band_bins} bins holds no bin outside the tone's and DC's")
    noise = p[counted].sum()

    # fill each run of left-out bins from its sides
    gaps = band[left_out[band]]
    for run in np.split(gaps, np.nonzero(np.diff(gaps) > 1)[0] + 1):
        first, last = run[0], run[-1]
        sides = [m for m in range(first - FILL_BINS, first) if m >= DC_BINS and not left_out[m]]
        sides += [m for m in range(last + 1, last + 1 + FILL_BINS) if not left_out[m]]
        noise += run.size * p[sides].mean()
    if noise <= 0:
        raise MeasureError("no noise in band")
    return float(tone), float(noise)


def sndr_db(x, tone_bin, band_bins):
    """SNDR of a record in dB: the tone's power over the in-band noise and distortion (tone_and_noise)."""
    tone, noise = tone_and_noise(x, tone_bin, band_bins)
    return 10 * math.log10(tone / noise)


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
