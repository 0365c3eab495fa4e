"""Known answers for ctdsm.sarq_figures on made-up waveforms."""
import numpy as np
import pytest

from ctdsm import measure as m
from ctdsm import sarq_figures as s

VDD = 1.2
DT = 1e-12


def waveforms(decision_times, codes, period=25e-9, high=12.5e-9, t0=10e-9):
    """gclk rising at t0 + k period; rdy pulses (0.2 ns wide) at the given times after each rise;
    q shows codes[k] from 1 ns after the fourth decision of cycle k."""
    cycles = len(decision_times)
    t = np.arange(0, t0 + (cycles + 1) * period + 2e-9, 20e-12)
    phase = t - t0
    gclk = np.where((phase >= 0) & ((phase % period) < high), VDD, 0.0)
    rdy = np.zeros_like(t)
    code = np.zeros_like(t, dtype=int)
    for k, times in enumerate(decision_times):
        start = t0 + k * period
        for d in times:
            rdy[(t >= start + d) & (t < start + d + 0.2e-9)] = VDD
        if len(times) >= 4:
            code[t >= start + times[3] + 1e-9] = codes[k]
        elif k:
            code[t >= start] = code[np.searchsorted(t, start) - 1]
    cols = {"gclk": gclk, "rdy": rdy}
    for bit, name in zip((3, 2, 1, 0), ("q3", "q2", "q1", "q0")):
        cols[name] = ((code >> bit) & 1) * VDD
    return t, cols


def test_spare_known_answer_and_worst_in_both_orders():
    fast = [1e-9, 2e-9, 3e-9, 4e-9]         # fourth decision 4 ns after the rise: spare 8.5 ns
    slow = [1e-9, 3e-9, 6e-9, 9.5e-9]       # 9.5 ns: spare 3.0 ns
    plan = [(1, 0.0, -1), (2, 0.0, 5), (3, 0.0, 9)]
    for order in ((fast, slow), (slow, fast)):
        t, cols = waveforms([fast, *order], [8, 5, 9])
        out = s.figures(t, cols, VDD, plan, warmup=1)
        assert out["spare_ns"] == pytest.approx(3.0, abs=0.05)
        assert out["t4_ns"] == pytest.approx(9.5, abs=0.05)
        assert out["code_errors"] == 0
        assert out["incomplete"] == 0


def test_wrong_code_counts():
    d = [1e-9, 2e-9, 3e-9, 4e-9]
    t, cols = waveforms([d, d, d], [8, 5, 10])
    out = s.figures(t, cols, VDD, [(1, 0.0, -1), (2, 0.0, 5), (3, 0.0, 9)], warmup=1)
    assert out["code_errors"] == 1


def test_incomplete_conversion_gives_no_spare():
    d = [1e-9, 2e-9, 3e-9, 4e-9]
    t, cols = waveforms([d, d, d[:3]], [8, 5, 9])
    out = s.figures(t, cols, VDD, [(1, 0.0, -1), (2, 0.0, 5), (3, 0.0, -1)], warmup=1)
    assert out["incomplete"] == 1
    assert "spare_ns" not in out


def test_short_record_fails():
    d = [1e-9, 2e-9, 3e-9, 4e-9]
    t, cols = waveforms([d, d], [8, 5])
    with pytest.raises(m.MeasureError):
        s.figures(t, cols, VDD, [(1, 0.0, -1), (2, 0.0, 5), (3, 0.0, 5), (4, 0.0, 5)], warmup=1)


def test_plan_reading(tmp_path):
    good = tmp_path / "plan.csv"
    good.write_text("# generated\ncycle,y_mv,expected_code\n1,26.7,-1\n2,-12,7\n")
    assert s.read_plan(good) == [(1, 26.7, -1), (2, -12.0, 7)]
    for text in ("cycle,y_mv\n1,2\n", "cycle,y_mv,expected_code\n1,x,3\n", "cycle,y_mv,expected_code\n2,0,3\n"):
        bad = tmp_path / "bad.csv"
        bad.write_text(text)
        with pytest.raises(m.MeasureError):
            s.read_plan(bad)
    with pytest.raises(m.MeasureError):
        s.read_plan(tmp_path / "missing.csv")


def test_committed_plan_checks_both_sides_of_every_threshold():
    plan = s.read_plan()
    checked = [(y, code) for _, y, code in plan if code >= 0]
    for k in range(15):
        yk = (k - 7) * 800.0 / 15
        assert (pytest.approx(yk - 12.0, abs=1e-3), k) in [(y, c) for y, c in checked]
        assert (pytest.approx(yk + 12.0, abs=1e-3), k + 1) in [(y, c) for y, c in checked]
