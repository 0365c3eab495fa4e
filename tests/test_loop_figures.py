"""Known answers for ctdsm.loop_figures on made-up loop waveforms."""
from pathlib import Path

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


# ---- power_up: wake-up after the supply ramp (PD falls at 90 ns in loop_waves)

def pin_ramp(t):
    """VDD at the pin: 1.0 V + 1 V/us, so 1.09 V when PD falls at 90 ns."""
    return t, 1.0 + t * 1e6


def test_power_up_known_answer():
    # five full-scale codes at the start; cycles 49-80 all 9: (18 - 15)/15 x 0.4 = 0.08 V = 10 % FS
    codes = [15] * 5 + [8] * 43 + [9] * 32 + [8] * 20
    t, cols = loop_waves(codes, 37, 21)
    out = lf.power_up_figures(t, cols, VDD, 0.0, *pin_ramp(t))
    assert out["fs_run_1_80"] == 5
    assert out["err_49_80_pct"] == pytest.approx(10.0)
    assert out["release_cycle"] == 21
    assert out["valid_cycle"] == 37
    assert out["vdd_release_v"] == pytest.approx(1.09, abs=1e-3)
    # the input, with its sign: +0.2 FS is 0.08 V (no error), -0.2 FS is 0.16 V off
    assert lf.power_up_figures(t, cols, VDD, 0.2, *pin_ramp(t))["err_49_80_pct"] == pytest.approx(0.0, abs=1e-9)
    assert lf.power_up_figures(t, cols, VDD, -0.2, *pin_ramp(t))["err_49_80_pct"] == pytest.approx(20.0)


def test_power_up_full_scale_run_outside_1_80_is_not_counted():
    codes = [8] * 80 + [0] * 10 + [8] * 10
    t, cols = loop_waves(codes, 37, 21)
    assert lf.power_up_figures(t, cols, VDD, 0.0, *pin_ramp(t))["fs_run_1_80"] == 0


def test_power_up_short_record_fails():
    t, cols = loop_waves([8] * 60, 37, 21)
    with pytest.raises(m.MeasureError):
        lf.power_up_figures(t, cols, VDD, 0.0, *pin_ramp(t))


def test_power_up_missing_supply_file_fails(tmp_path, monkeypatch):
    t, cols = loop_waves([8] * 100, 37, 21)
    rows = np.column_stack([np.column_stack([t, cols[c]]) for c in lf.COLUMNS])
    np.savetxt(tmp_path / "loop.txt", rows)
    (tmp_path / "loop_conditions.txt").write_text("1.2 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        lf.main(["loop_figures", "power_up"])
    assert "power_up_vdd.txt" in str(stop.value)
    np.savetxt(tmp_path / "power_up_vdd.txt", np.column_stack(pin_ramp(t)))
    lf.main(["loop_figures", "power_up"])          # with the file it prints its figures


# ---- sine: SNDR of the record from first_cycle and its spread over eight starts

CASE = Path(__file__).parent / "cases" / "loop_sine_tt_65afd58"


def test_sine_figures_move_the_record_earlier_and_pick_both_ends(monkeypatch):
    # code = cycle mod 16, so the first code of each record names its start
    codes = [c % 16 for c in range(1, 49 + 512 + 1)]
    t, cols = loop_waves(codes, 37, 21)
    for order in (1, -1):
        starts = []

        def fake_sndr(x, tone_bin, band_bins):
            assert (x.size, tone_bin, band_bins) == (512, 7, 16)
            starts.append(int(round((x[0] / 0.4 * 15 + 15) / 2)))
            return 60.0 + order * len(starts)

        monkeypatch.setattr(m, "sndr_db", fake_sndr)
        out = lf.sine_figures(t, cols, VDD, 7)
        assert starts == [(49 - offset) % 16 for offset in range(8)]
        assert out["first_cycle"] == 49
        assert out["valid_cycle"] == 37
        assert out["sndr_db"] == 60.0 + order
        assert out["sndr_min_db"] == 60.0 + min(order, 8 * order)
        assert out["sndr_max_db"] == 60.0 + max(order, 8 * order)
        assert out["sndr_spread_db"] == pytest.approx(7.0)


def test_sine_figures_refuse_a_record_that_would_start_before_valid():
    # a quantized tone on bin 3: VALID at cycle 42 lets the record start at 42, 43 does not
    codes = [int(c) for c in np.round(7.5 + 5.3 * np.sin(2 * np.pi * 3 * np.arange(1, 561) / 512))]
    t, cols = loop_waves(codes, 42, 21)
    assert lf.sine_figures(t, cols, VDD, 3)["valid_cycle"] == 42
    t, cols = loop_waves(codes, 43, 21)
    with pytest.raises(m.MeasureError, match="before VALID"):
        lf.sine_figures(t, cols, VDD, 3)
    t, cols = loop_waves(codes[:559], 37, 21)
    with pytest.raises(m.MeasureError, match="runs past"):
        lf.sine_figures(t, cols, VDD, 3)


def test_sine_figures_on_the_loop_sine_case():
    codes = np.loadtxt(CASE / "codes.txt", dtype=int)
    t, cols = loop_waves(list(codes), 37, 21)
    out = lf.sine_figures(t, cols, VDD, 3)
    print()
    print("\n".join(m.figure_lines(out)))
    assert out["first_cycle"] == 49
    assert out["sndr_db"] == pytest.approx(m.sndr_db(m.code_to_volts(codes[48:560]), 3, 16))
    assert out["sndr_min_db"] <= out["sndr_db"] <= out["sndr_max_db"]
    assert out["sndr_spread_db"] < 0.3


def test_sine_reads_the_tone_bin_from_the_conditions(tmp_path, monkeypatch, capsys):
    codes = np.loadtxt(CASE / "codes.txt", dtype=int)
    t, cols = loop_waves(list(codes), 37, 21, step=1e-9)
    rows = np.column_stack([np.column_stack([t, cols[c]]) for c in lf.COLUMNS])
    np.savetxt(tmp_path / "loop.txt", rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "loop_conditions.txt").write_text("1.2 0 3\n")
    lf.main(["loop_figures", "sine"])
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["sndr_db", "sndr_min_db", "sndr_max_db", "sndr_spread_db",
                                                         "first_cycle", "valid_cycle", "vl_peak_mv"]
    # the wrong tone bin is refused, not measured
    (tmp_path / "loop_conditions.txt").write_text("1.2 0 7\n")
    with pytest.raises(SystemExit) as stop:
        lf.main(["loop_figures", "sine"])
    assert "not on its bin" in str(stop.value)
