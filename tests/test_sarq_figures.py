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
    plan = [(1, 0.0, -1, -1), (2, 0.0, 5, 5), (3, 0.0, 9, 9)]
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
    out = s.figures(t, cols, VDD, [(1, 0.0, -1, -1), (2, 0.0, 5, 5), (3, 0.0, 9, 9)], warmup=1)
    assert out["code_errors"] == 1


def test_near_threshold_point_accepts_two_adjacent_codes_only():
    # a point 0.05 mV above y_5 accepts 5 and 6; 4 and 7 are lost SAR steps
    d = [1e-9, 2e-9, 3e-9, 4e-9]
    plan = [(1, 0.0, -1, -1), (2, -106.617, 5, 6), (3, -106.717, 5, 6)]
    for codes, errors in (([8, 5, 6], 0), ([8, 6, 5], 0), ([8, 4, 6], 1), ([8, 5, 7], 1), ([8, 7, 4], 2)):
        t, cols = waveforms([d, d, d], codes)
        assert s.figures(t, cols, VDD, plan, warmup=1)["code_errors"] == errors


def test_incomplete_conversion_gives_no_spare():
    d = [1e-9, 2e-9, 3e-9, 4e-9]
    t, cols = waveforms([d, d, d[:3]], [8, 5, 9])
    out = s.figures(t, cols, VDD, [(1, 0.0, -1, -1), (2, 0.0, 5, 5), (3, 0.0, -1, -1)], warmup=1)
    assert out["incomplete"] == 1
    assert "spare_ns" not in out


def test_short_record_fails():
    d = [1e-9, 2e-9, 3e-9, 4e-9]
    t, cols = waveforms([d, d], [8, 5])
    with pytest.raises(m.MeasureError):
        s.figures(t, cols, VDD, [(1, 0.0, -1, -1), (2, 0.0, 5, 5), (3, 0.0, 5, 5), (4, 0.0, 5, 5)], warmup=1)


def test_plan_reading(tmp_path):
    good = tmp_path / "plan.csv"
    good.write_text("# generated\ncycle,y_mv,code_low,code_high\n1,26.7,-1,-1\n2,-12,7,7\n3,0.05,7,8\n")
    assert s.read_plan(good) == [(1, 26.7, -1, -1), (2, -12.0, 7, 7), (3, 0.05, 7, 8)]
    header = "cycle,y_mv,code_low,code_high\n"
    garbled = ["cycle,y_mv\n1,2\n", "cycle,y_mv,expected_code\n1,2,3\n", header + "1,x,3,3\n", header + "2,0,3,3\n",
               header + "1,0,8,7\n", header + "1,0,7,9\n", header + "1,0,-1,7\n", header + "1,0,7,-1\n",
               header + "1,0,15,16\n", header + "1,0,7\n"]
    for text in garbled:
        bad = tmp_path / "bad.csv"
        bad.write_text(text)
        with pytest.raises(m.MeasureError):
            s.read_plan(bad)
    with pytest.raises(m.MeasureError):
        s.read_plan(tmp_path / "missing.csv")


def test_committed_plan_checks_both_sides_of_every_threshold():
    plan = s.read_plan()
    checked = [(y, low, high) for _, y, low, high in plan if low >= 0]
    for k in range(15):
        yk = (k - 7) * 800.0 / 15
        assert (pytest.approx(yk - 12.0, abs=1e-3), k, k) in checked
        assert (pytest.approx(yk + 12.0, abs=1e-3), k + 1, k + 1) in checked


def sar_path(k):
    """The decision (1-4) that compares against threshold k, and the bits decided before it."""
    bits, probe = [], 7
    for decision, step in enumerate((4, 2, 1, 0), start=1):
        if probe == k:
            return decision, bits
        bits.append(int(k > probe))
        probe += step if k > probe else -step
    raise ValueError(f"no decision compares against threshold {k}")


def test_committed_plan_has_near_zero_points_of_both_signs_on_every_decision():
    plan = s.read_plan()
    near = {}
    for _, y, low, high in plan:
        k = round(y * 15 / 800.0 + 7)
        offset = y - (k - 7) * 800.0 / 15
        if abs(offset) < 0.1 or abs(offset + 0.5) < 1e-3:
            assert (low, high) == (k, k + 1), f"point {y} mV near threshold {k} accepts {low}..{high}"
            near.setdefault(k, set()).add(round(offset, 3))
    covered = {k for k, offsets in near.items() if offsets >= {0.05, -0.05, -0.5}}
    print(f"thresholds with near-zero points of both signs: {sorted(covered)}")
    assert {sar_path(k)[0] for k in covered} == {1, 2, 3, 4}


def test_sar_path_known_answers():
    assert sar_path(7) == (1, [])
    assert sar_path(3) == (2, [0])
    assert sar_path(9) == (3, [1, 0])
    assert sar_path(6) == (4, [0, 1, 1])
    assert sar_path(14) == (4, [1, 1, 1])


# ---- cmp_setup_ps: the setup margin of CMP at the bit flops' pins

EDGE = 10e-12        # 10-90 % ramps: a crossing of VDD/2 sits at the given time


def level(t, transitions, start=0.0):
    """A logic waveform: `start` (0 or 1) then each (time, new level); crossings at those times."""
    v = np.full_like(t, start * VDD)
    for when, new in transitions:
        ramp = np.clip((t - when) / EDGE + 0.5, 0.0, 1.0)
        v = np.where(t >= when - EDGE / 2, (1 - ramp) * v[np.searchsorted(t, when - EDGE / 2)] + ramp * new * VDD, v)
    return v


FLOPS = {"ck_b3": [("cmp", False), ("cmp_n", True)], "ck_b2": [("cmp", False), ("cmp_n", True)],
         "ck_b1": [("cmp", False), ("cmp_n", True)], "ck_q": [("cmp", False)]}


def setup_waves(cycles):
    """cycles: per cycle a list of four (decision time, bit, clock delay after CMP, inverter delay).

    Cycle k spans [k x 25 ns, (k + 1) x 25 ns). A 1 decision raises CMP at its time and drops it
    0.6 ns later (comparator reset); cmp_n follows inverted after the inverter delay; the decision's
    gated clock rises `clock delay` after the decision and falls 0.3 ns after it.
    """
    t = np.arange(0, 25e-9 * len(cycles) + 1e-9, 1e-12)
    cmp, cmpn, cks = [], [], {ck: [] for ck in s.GATED_CLOCKS}
    for k, decisions in enumerate(cycles):
        for ck, (when, bit, ckdel, invdel) in zip(s.GATED_CLOCKS, decisions):
            at = k * 25e-9 + when
            if bit:
                cmp += [(at, 1), (at + 0.6e-9, 0)]
                cmpn += [(at + invdel, 0), (at + 0.6e-9 + invdel, 1)]
            cks[ck] += [(at + ckdel, 1), (at + ckdel + 0.3e-9, 0)]
    cols = {"cmp": level(t, cmp), "cmp_n": level(t, cmpn, start=1)}
    cols.update({ck: level(t, tr) for ck, tr in cks.items()})
    starts = [(k * 25e-9, (k + 1) * 25e-9) for k in range(len(cycles))]
    return t, cols, starts


def test_cmp_setup_known_answer_at_the_inverted_pin():
    # every decision a 1: CMP 80 ps ahead of its clock, cmp_n 30 ps later than CMP: 50 ps
    d = [(2e-9 + 2e-9 * i, 1, 80e-12, 30e-12) for i in range(4)]
    t, cols, starts = setup_waves([d])
    assert s.cmp_setup_ps(t, cols, VDD, starts, FLOPS) == pytest.approx(50.0, abs=1.5)
    # the last decision's clock takes CMP only (Q0): with 20 ps there, it is the worst
    d2 = d[:3] + [(8e-9, 1, 20e-12, 30e-12)]
    t, cols, starts = setup_waves([d2])
    assert s.cmp_setup_ps(t, cols, VDD, starts, FLOPS) == pytest.approx(20.0, abs=1.5)


def test_cmp_setup_worst_in_both_orders():
    good = [(2e-9 + 2e-9 * i, 1, 200e-12, 20e-12) for i in range(4)]     # 180 ps
    poor = [(2e-9 + 2e-9 * i, 1, 70e-12, 20e-12) for i in range(4)]      # 50 ps
    for order in ((good, poor), (poor, good)):
        t, cols, starts = setup_waves(list(order))
        assert s.cmp_setup_ps(t, cols, VDD, starts, FLOPS) == pytest.approx(50.0, abs=1.5)


def test_cmp_setup_late_data_is_negative():
    # CMP rises 40 ps after the clock (and cmp_n 20 ps later): -60 ps at the inverted pin
    d = [(2e-9, 1, 200e-12, 20e-12), (4e-9, 1, -40e-12, 20e-12), (6e-9, 0, 200e-12, 20e-12), (8e-9, 0, 200e-12, 20e-12)]
    t, cols, starts = setup_waves([d])
    assert s.cmp_setup_ps(t, cols, VDD, starts, FLOPS) == pytest.approx(-60.0, abs=1.5)


def test_cmp_setup_zero_decision_counts_from_the_last_change():
    # decision 2 is a 0: CMP last changed at decision 1's reset (2.6 ns); clock at 4.05 ns -> 1450 ps;
    # the others are 1s with 300 ps of margin, so the 0 decision is not the worst
    d = [(2e-9, 1, 300e-12, 0.0), (4e-9, 0, 50e-12, 0.0), (6e-9, 1, 300e-12, 0.0), (8e-9, 1, 300e-12, 0.0)]
    t, cols, starts = setup_waves([d])
    assert s.cmp_setup_ps(t, cols, VDD, starts, FLOPS) == pytest.approx(300.0, abs=1.5)


def test_cmp_setup_missing_clock_fails():
    d = [(2e-9 + 2e-9 * i, 1, 80e-12, 30e-12) for i in range(4)]
    t, cols, starts = setup_waves([d])
    cols["ck_b2"] = np.zeros_like(t)
    with pytest.raises(m.MeasureError):
        s.cmp_setup_ps(t, cols, VDD, starts, FLOPS)


NETLIST = """.subckt sar_ctrl CLK PD RDY CMP BPD
X1 cmp_n CMP VDD VSS sg13g2_inv_1
X2 SU2 ck_b3 cmp_n n53 VDD VSS sg13g2_dfrbpq_1
X3 SD2 ck_b3 CMP n53 VDD VSS sg13g2_dfrbpq_1
X4 SD1 ck_b2 CMP n53 VDD VSS sg13g2_dfrbpq_1
X5 SD0 ck_b1 CMP n53 VDD VSS sg13g2_dfrbpq_1
X6 Q0 ck_q CMP rel VDD VSS sg13g2_dfrbpq_1
X7 Q2 ck_q SD1 rel VDD VSS sg13g2_dfrbpq_1
.ends sar_ctrl
"""


def test_cmp_flops_reads_the_netlist():
    got = s.cmp_flops(NETLIST)
    assert got["ck_b3"] == [("cmp", False), ("cmp_n", True)]
    assert got["ck_b2"] == [("cmp", False)]
    assert got["ck_q"] == [("cmp", False)]          # Q2's D is SD1, not CMP


def test_cmp_flops_renamed_net_or_missing_clock_fails():
    with pytest.raises(m.MeasureError):
        s.cmp_flops(NETLIST.replace("cmp_n", "n31"))  # the deck saves cmp_n only
    with pytest.raises(m.MeasureError):
        s.cmp_flops(NETLIST.replace("X5 SD0 ck_b1 CMP", "X5 SD0 ck_b1 SD1"))
    with pytest.raises(m.MeasureError):
        s.cmp_flops("")


def test_cmp_flops_of_the_built_netlist():
    if not s.CELLS.exists():
        pytest.fail(f"{s.CELLS} is missing: run `make logic`")
    got = s.cmp_flops(s.CELLS.read_text())
    assert set(got) == set(s.GATED_CLOCKS)
