"""Known answers for ctdsm.loop_figures on made-up loop waveforms."""
import numpy as np
import pytest

from ctdsm import loop_figures as lf
from ctdsm import measure as m

VDD = 1.2
PERIOD = 25e-9
T1 = 100e-9          # rising edge of cycle 1


def loop_waves(codes, valid_from, release_from, vl=0.0, step=0.25e-9):
    """PD falls at 90 ns; code k (cycle k, 1-based) shows on D from the falling edge of cycle k."""
    n = len(codes)
    t = np.arange(0, T1 + (n + 0.8) * PERIOD, step)
    phase = t - T1
    clk = np.where((phase >= 0) & ((phase % PERIOD) < PERIOD / 2), VDD, 0.0)
    pd = np.where(t < 90e-9, VDD, 0.0)
    cycle = np.floor((phase - PERIOD / 2) / PERIOD).astype(int) + 1   # cycle whose code is shown
    shown = np.where(cycle >= 1, np.array([8] + list(codes))[np.clip(cycle, 0, n)], 8)
    cur = np.floor(phase / PERIOD).astype(int) + 1                    # cycle under way
    cols = {"clk": clk, "pd": pd,
            "valid": np.where(cur >= valid_from, VDD, 0.0),
            "rstl": np.where(cur >= release_from, 0.0, VDD),
            "vlp": 0.5 + vl / 2 * np.ones_like(t), "vln": 0.5 - vl / 2 * np.ones_like(t)}
    for bit, name in zip((3, 2, 1, 0), ("d3", "d2", "d1", "d0")):
        cols[name] = ((shown >> bit) & 1) * VDD
    return t, cols


def test_per_cycle_reads_each_cycles_code():
    codes = list(range(16)) * 3
    t, cols = loop_waves(codes, 37, 21)
    got, valid, rstl, edges = lf.per_cycle(t, cols, VDD)
    assert list(got[:len(codes)]) == codes
    assert lf.release_cycle(rstl) == 21
    assert m.first_valid_cycle(valid) == 37


def test_dc_figures_known_answer():
    # cycles 33-288 alternate 10, 11: mean (2 x 10.5 - 15)/15 x 0.4 = 0.16 V; input 0.5 FS = 0.2 V
    codes = [0] * 8 + [8] * 24 + [10, 11] * 128
    t, cols = loop_waves(codes, 37, 21, vl=0.1)
    out = lf.dc_figures(t, cols, VDD, 0.5)
    assert out["err_pct"] == pytest.approx(100 * 0.04 / 0.8)
    assert out["fs_run"] == 0
    assert out["wake_fs_run"] == 8          # the eight zeros at the start
    assert out["wake_err_pct"] == pytest.approx(0.0)
    assert out["release_cycle"] == 21
    assert out["valid_cycle"] == 37
    assert out["vl_peak_mv"] == pytest.approx(100.0)


def test_dc_figures_sign_of_the_error_does_not_matter_but_the_input_does():
    codes = [8] * 32 + [10, 11] * 128
    t, cols = loop_waves(codes, 37, 21)
    assert lf.dc_figures(t, cols, VDD, 0.4)["err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert lf.dc_figures(t, cols, VDD, -0.4)["err_pct"] == pytest.approx(100 * 0.32 / 0.8)


def test_dc_figures_short_record_fails():
    t, cols = loop_waves([8] * 100, 37, 21)
    with pytest.raises(m.MeasureError):
        lf.dc_figures(t, cols, VDD, 0.0)


def test_pd_must_fall_once():
    t, cols = loop_waves([8] * 10, 3, 2)
    cols["pd"] = np.zeros_like(t)
    with pytest.raises(m.MeasureError):
        lf.per_cycle(t, cols, VDD)
