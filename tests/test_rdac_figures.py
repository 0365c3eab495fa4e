"""Tests of ctdsm/rdac_figures.py: switching instants, cycle charges and the linear fit."""
import numpy as np
import pytest

from ctdsm import measure as m
from ctdsm import rdac_figures as rf


def ramp_wave(t, edges):
    """0/1 V waveform with 10 ps ramps; edges = [(time, rising)]."""
    v = np.zeros_like(t)
    for time, rising in sorted(edges):
        step = np.clip((t - time) / 10e-12 + 0.5, 0, 1)
        v = v + step if rising else v - step
    return v


def test_switching_instants_known_answer_and_direction():
    t = np.linspace(0, 60e-9, 60001)
    starts = np.array([5e-9, 30e-9, 55e-9])
    v = ramp_wave(t, [(5.4e-9, True), (30.3e-9, False)])
    rise, fall = rf.switching_instants(t, v, 0.5, starts)
    assert rise == pytest.approx([0.4e-9], abs=1e-13)
    assert fall == pytest.approx([0.3e-9], abs=1e-13)
    # the opposite edges give the opposite lists: a swapped direction shows
    rise2, fall2 = rf.switching_instants(t, 1 - v, 0.5, starts)
    assert rise2 == pytest.approx([0.3e-9], abs=1e-13)
    assert fall2 == pytest.approx([0.4e-9], abs=1e-13)


def test_cycle_charges_known_answer():
    t = np.linspace(0, 75e-9, 7501)
    i = np.where(t < 25e-9, 1e-6, 2e-6)
    q = rf.cycle_charges(t, i, [0, 25e-9, 50e-9, 75e-9])
    assert q == pytest.approx([25e-15, 50e-15, 50e-15], rel=1e-3)
    with pytest.raises(m.MeasureError):
        rf.cycle_charges(t, i, [0, 80e-9])            # an edge outside the record
    with pytest.raises(m.MeasureError):
        rf.cycle_charges(t, i, [10e-9])               # no whole cycle


def test_linear_fit_recovers_taps_and_finds_a_nonlinear_step():
    rng = np.random.default_rng(3)
    codes = rng.integers(0, 16, 40)
    q = 10.0 * codes + 3.0 * np.roll(codes, 1) + 0.5 * np.roll(codes, 2) + 7.0
    g, c, res = rf.linear_fit(q[2:], codes[2:])
    assert g == pytest.approx([10.0, 3.0, 0.5], abs=1e-9)
    assert c == pytest.approx(7.0, abs=1e-8)
    assert np.max(np.abs(res)) < 1e-9
    bad = q[2:].copy()
    bad[20] += 2.0                                    # one step that is not linear in the codes
    _, _, res = rf.linear_fit(bad, codes[2:])
    assert int(np.argmax(np.abs(res))) == 20 - (rf.TAPS - 1)
    assert np.max(np.abs(res)) > 1.5


def test_linear_fit_rejects_bad_inputs():
    with pytest.raises(m.MeasureError):
        rf.linear_fit(np.ones(5), np.ones(5))        # too few cycles
    with pytest.raises(m.MeasureError):
        rf.linear_fit(np.ones(20), np.ones(19))      # lengths differ


def test_missing_record_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_columns(tmp_path / "rdac.txt", rf.COLUMNS)
