"""Known answers for ctdsm.measure: each tight enough to catch a factor of 2, a swapped sign or edge."""
import math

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


def test_sndr_known_answer():
    n, k = 512, 3
    i = np.arange(n)
    tone = 0.283 * np.sin(2 * np.pi * k * i / n)
    noise = 0.283 / math.sqrt(2) * 10 ** (-60 / 20) * math.sqrt(2) * np.sin(2 * np.pi * 7 * i / n)  # a -60 dBc spur in band
    assert m.sndr_db(tone + noise + 0.1, k, 16) == pytest.approx(60.0, abs=0.01)
    spur6 = 0.283 * 10 ** (-54 / 20) * np.sin(2 * np.pi * 9 * i / n)
    assert m.sndr_db(tone + spur6, k, 16) == pytest.approx(54.0, abs=0.01)
    # out of band the spur does not count
    far = 0.283 * 10 ** (-20 / 20) * np.sin(2 * np.pi * 40 * i / n)
    assert m.sndr_db(tone + far + noise, k, 16) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("x,k,b", [(np.zeros(8), 1, 2), (np.full(64, np.nan), 1, 4), (np.ones(64), 5, 4), (np.ones(64), 0, 4)])
def test_sndr_refuses(x, k, b):
    with pytest.raises(m.MeasureError):
        m.sndr_db(x, k, b)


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
