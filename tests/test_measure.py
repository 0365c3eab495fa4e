"""Known answers for ctdsm.measure: each tight enough to catch a factor of 2, a swapped sign or edge."""
import math
from pathlib import Path

import numpy as np
import pytest

from ctdsm import measure as m


def test_code_to_volts_ends_and_lsb():
    v = m.code_to_volts([0, 7, 8, 15])
    assert v[0] == pytest.approx(-0.4)
    assert v[3] == pytest.approx(0.4)
    assert v[2] - v[1] == pytest.approx(0.8 / 15)      # one LSB, 53.3 mV
    assert v[1] == pytest.approx(-0.4 / 15)             # sign: code 7 below zero


@pytest.mark.parametrize("bad", [[], [16], [-1], [3.5]])
def test_code_to_volts_refuses(bad):
    with pytest.raises(m.MeasureError):
        m.code_to_volts(bad)


def test_pct_fs():
    assert m.pct_fs(0.008) == pytest.approx(1.0)


def test_crossings_edges_and_direction():
    t = np.arange(0, 10.0, 0.5)
    v = np.where((t % 4) < 2, 0.0, 1.0)                 # rises at 2, 6; falls at 4, 8
    rise = m.crossings(t, v, 0.5, rising=True)
    fall = m.crossings(t, v, 0.5, rising=False)
    assert rise == pytest.approx([1.75, 5.75])
    assert fall == pytest.approx([3.75, 7.75])


@pytest.mark.parametrize("t,v", [([0.0], [1.0]), ([0.0, 1.0], [1.0]), ([1.0, 0.0], [0.0, 1.0])])
def test_crossings_refuses(t, v):
    with pytest.raises(m.MeasureError):
        m.crossings(t, v, 0.5)


def test_codes_at_msb_first():
    t = np.array([0.0, 1.0])
    hi, lo = np.array([1.2, 1.2]), np.array([0.0, 0.0])
    assert list(m.codes_at(t, [hi, lo, lo, lo], [0.5], 1.2)) == [8]
    assert list(m.codes_at(t, [lo, lo, lo, hi], [0.5], 1.2)) == [1]
    with pytest.raises(m.MeasureError):
        m.codes_at(t, [hi, lo, lo], [0.5], 1.2)
    with pytest.raises(m.MeasureError):
        m.codes_at(t, [hi, lo, lo, lo], [2.0], 1.2)     # outside the record


def test_cycle_codes_reads_before_the_rising_edge():
    # CLK period 25 ns, rising edges at 10, 35, 60, 85 ns; the code steps 3 -> 12 at 47.5 ns
    # (a falling edge), so the code read before the edge at 60 ns is 12 and before 35 ns is 3.
    t = np.linspace(0, 100e-9, 100001)
    clk = np.where(((t - 10e-9) % 25e-9) < 12.5e-9, 1.2, 0.0) * (t >= 10e-9)
    code = np.where(t < 47.5e-9, 3, 12)
    bits = [((code >> k) & 1) * 1.2 for k in (3, 2, 1, 0)]
    codes, edges = m.cycle_codes(t, clk, bits, 1.2)
    assert edges[0] == pytest.approx(10e-9, abs=2e-12)
    assert list(codes) == [3, 12, 12]


def test_first_valid_cycle():
    assert m.first_valid_cycle([0] * 36 + [1] * 10) == 37
    assert m.first_valid_cycle([1, 1]) == 1
    assert m.first_valid_cycle([1, 0, 1, 1]) == 3          # a late drop restarts the record
    for bad in ([], [1, 0]):
        with pytest.raises(m.MeasureError):
            m.first_valid_cycle(bad)


def test_window_is_one_based_and_inclusive():
    assert list(m.window(np.arange(1, 11), 3, 5)) == [3, 4, 5]
    for first, last in ((0, 3), (5, 4), (8, 11)):
        with pytest.raises(m.MeasureError):
            m.window(np.arange(10), first, last)


def test_mean_volts():
    assert m.mean_volts([8, 8, 7, 7]) == pytest.approx(0.0)
    assert m.mean_volts([15, 15]) == pytest.approx(0.4)


def test_longest_run_counts_both_full_scale_codes():
    assert m.longest_run([1, 0, 0, 15, 3, 15, 15]) == 3
    assert m.longest_run([15, 15, 1, 0, 0, 0, 0]) == 4    # the longer run last
    assert m.longest_run([0, 0, 0, 0, 1, 15, 15]) == 4    # the longer run first
    assert m.longest_run([3, 4]) == 0
    with pytest.raises(m.MeasureError):
        m.longest_run([])


# ---- SNDR

N, BAND = 512, 16
A = 0.4 * 10 ** (-3 / 20)           # -3 dBFS peak
CASE = Path(__file__).parent / "cases" / "loop_sine_tt_65afd58"
CASE_VALID = 37                     # VALID cycle of the case's run
CASE_TONE = 3


def tone(bin_, amplitude=A, n=N, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(n) / n + phase)


def unwindowed_sndr_db(x, k, band_bins):
    """The rectangular-window estimator that the windowed one replaced: bins 1..band_bins but the tone."""
    power = np.abs(np.fft.rfft(x - np.mean(x))) ** 2
    return 10 * math.log10(power[k] / (power[1:band_bins + 1].sum() - power[k]))


def shaped_noise(n, seed, scale):
    """White noise through (1 - z^-1)^2, made circular so that the whole record is periodic."""
    white = np.random.default_rng(seed).standard_normal(n)
    return scale * (white - 2 * np.roll(white, 1) + np.roll(white, 2))


def in_band_part(x, fraction):
    """The part of a periodic record below fraction x fs, from its own FFT (exact: no leakage)."""
    spectrum = np.fft.rfft(x)
    return np.fft.irfft(np.where(np.fft.rfftfreq(x.size) <= fraction, spectrum, 0), x.size)


def test_power_spectrum_scale_and_tone_bins():
    p = m.power_spectrum(tone(5) + 0.3)
    assert p[5] == pytest.approx(A ** 2 / 2 / 1.5)
    assert p[4] == pytest.approx(p[5] / 4)
    assert p[6] == pytest.approx(p[5] / 4)
    assert p[0] == pytest.approx(0, abs=1e-20)         # the offset is taken out
    assert p[7:].max() < 1e-20
    white = np.random.default_rng(3).standard_normal(1 << 16)
    assert m.power_spectrum(white)[1:-1].mean() == pytest.approx(2 / white.size, rel=0.02)


def test_sndr_known_answer():
    spur = 10 ** (-60 / 20) * A
    assert m.sndr_db(tone(3) + tone(11, spur), 3, BAND) == pytest.approx(60.0, abs=0.01)
    # twice the tone, twice the spur
    assert m.sndr_db(tone(3, 2 * A) + tone(11, spur), 3, BAND) == pytest.approx(66.02, abs=0.01)
    assert m.sndr_db(tone(3) + tone(11, 2 * spur), 3, BAND) == pytest.approx(53.98, abs=0.01)
    # an offset and an out-of-band spur are not counted
    assert m.sndr_db(tone(3) + tone(11, spur) + tone(40, 0.1 * A) + 0.1, 3, BAND) == pytest.approx(60.0, abs=0.01)
    # tone and noise each in its place
    signal, noise = m.tone_and_noise(tone(3) + tone(11, spur), 3, BAND)
    assert signal == pytest.approx(A ** 2 / 2)
    assert noise == pytest.approx(spur ** 2 / 2)


@pytest.mark.parametrize("k,spur_bin", [(1, 10), (3, 10), (7, 13), (11, 5), (15, 7)])
def test_sndr_tone_where_its_bins_touch_dc_or_the_band_edge(k, spur_bin):
    # the spur keeps clear of the runs that are filled and of their sides
    spur = 10 ** (-60 / 20) * A
    for phase in (0.0, 0.9, 1.7):
        x = tone(k, phase=phase) + tone(spur_bin, spur) + 0.05
        signal, noise = m.tone_and_noise(x, k, BAND)
        assert signal == pytest.approx(A ** 2 / 2, rel=1e-9)
        assert noise == pytest.approx(spur ** 2 / 2, rel=1e-6)


def test_sndr_reads_shaped_noise_that_is_not_periodic_in_the_record():
    # 8192 points at OSR 16, so that the in-band noise of one record has enough bins to be known
    n, band, k = 8192, 256, 48
    noise = shaped_noise(1 << 17, seed=1, scale=0.0113)
    inside = in_band_part(noise, band / n)
    window = m.hann(n)
    top = m.power_spectrum(noise[:N])[N // 2 - 16:N // 2]
    full_scale_bin = 0.4 ** 2 / 2 / 1.5
    assert 10 * math.log10(top.mean() / full_scale_bin) == pytest.approx(-40, abs=1)    # a bin of 512 near fs/2
    misses = []
    print()
    for offset in range(8):
        start = 60000 - offset
        x = tone(k, n=n) + noise[start:start + n]
        # the record's own in-band noise, weighted in time as the window weights it
        part = inside[start:start + n]
        known = 10 * math.log10(A ** 2 / 2 / (np.sum((window * part) ** 2) / np.sum(window ** 2)))
        windowed, rectangular = m.sndr_db(x, k, band), unwindowed_sndr_db(x, k, band)
        print(f"offset {offset}: known {known:.2f} dB, windowed {windowed:.2f} dB, rectangular {rectangular:.2f} dB")
        assert windowed == pytest.approx(known, abs=0.5)
        misses.append(known - rectangular)
    assert max(misses) > 3.0


def test_sndr_fill_has_no_optimistic_bias_at_dc_or_the_band_edge():
    # mean over 127 records of 512 against the in-band power of the whole periodic noise record
    noise = shaped_noise(1 << 16, seed=1, scale=0.0113)
    known = np.mean(in_band_part(noise, BAND / N) ** 2)
    records = [noise[start:start + N] for start in range(0, noise.size - N, N)]
    for k in (1, 3, 7, 11, 15):
        estimate = np.mean([m.tone_and_noise(tone(k) + r, k, BAND)[1] for r in records])
        print(f"tone bin {k}: noise {10 * math.log10(estimate / known):+.2f} dB from the known")
        assert 0.0 < 10 * math.log10(estimate / known) < 1.5

    # a fill at the band's mean density reads low where the shaped noise rises to the band edge
    def mean_fill(x, k):
        p = m.power_spectrum(x)
        counted = [b for b in range(2, BAND + 1) if abs(b - k) > 1]
        return p[counted].mean() * BAND
    mean_filled = np.mean([mean_fill(tone(15) + r, 15) for r in records])
    assert 10 * math.log10(mean_filled / known) < -1.0


@pytest.mark.parametrize("x,k,b,reason", [
    (np.zeros(8), 1, 2, "too short"),
    (tone(3, n=32), 3, 16, "too short"),
    (np.full(64, np.nan), 1, 4, "finite"),
    (np.where(np.arange(N) == 9, np.inf, tone(3)), 3, BAND, "finite"),
    (np.ones((2, N)), 3, BAND, "one row"),
    (tone(3), 0, BAND, "outside the band"),
    (tone(3), 17, BAND, "outside the band"),
    (tone(3), 3.5, BAND, "whole numbers"),
    (tone(3.1), 3, BAND, "not on its bin"),
    (tone(3.5), 3, BAND, "not on its bin"),
    (tone(7), 3, BAND, "not on its bin"),
    (np.zeros(N), 3, BAND, "no tone"),
])
def test_sndr_refuses(x, k, b, reason):
    with pytest.raises(m.MeasureError, match=reason):
        m.sndr_db(x, k, b)


def test_sndr_loop_sine_case_holds_still_when_the_record_moves():
    codes = np.loadtxt(CASE / "codes.txt", dtype=int)
    assert codes.size == 560
    start = max(CASE_VALID, 49)
    windowed, rectangular = [], []
    print()
    for offset in range(8):
        x = m.code_to_volts(m.window(codes, start - offset, start - offset + N - 1))
        windowed.append(m.sndr_db(x, CASE_TONE, BAND))
        rectangular.append(unwindowed_sndr_db(x, CASE_TONE, BAND))
        print(f"record from cycle {start - offset}: windowed {windowed[-1]:.2f} dB, unwindowed {rectangular[-1]:.2f} dB")
    assert max(windowed) - min(windowed) < 0.3
    assert max(rectangular) - min(rectangular) > 3.0


def test_worst_in_both_orders():
    assert m.worst([0.2, 0.9]) == 0.9
    assert m.worst([0.9, 0.2]) == 0.9
    assert m.worst([55.0, 61.0], larger_is_worse=False) == 55.0
    assert m.worst([61.0, 55.0], larger_is_worse=False) == 55.0
    with pytest.raises(m.MeasureError):
        m.worst([])
    with pytest.raises(m.MeasureError):
        m.worst([1.0, float("nan")])


def test_read_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.5 1e-9 2.5\n")
    t, cols = m.read_columns(good, ["a", "b"])
    assert list(t) == [0.0, 1e-9]
    assert list(cols["b"]) == [2.0, 2.5]
    bad = tmp_path / "bad.txt"
    bad.write_text(" 0.0 1.0 0.0\n 1e-9 1.5 1e-9 2.5\n")
    with pytest.raises(m.MeasureError):
        m.read_columns(bad, ["a", "b"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 1.0 0.0 x\n 1e-9 1.5 1e-9 2.5\n")
    with pytest.raises(m.MeasureError):
        m.read_columns(garbled, ["a", "b"])
    with pytest.raises(m.MeasureError):
        m.read_columns(tmp_path / "missing.txt", ["a"])


def test_figure_lines_formats_floats_and_integers():
    assert m.figure_lines({"a": 1.23456789, "b": 7, "c": -0.5e-7}) == ["a = 1.23457", "b = 7", "c = -5e-08"]
    assert m.figure_lines({}) == []
