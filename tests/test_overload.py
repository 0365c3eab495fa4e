"""Known answers for ctdsm.overload: each tight enough to catch a factor of 2, a swapped sign or edge.

tests/cases/overload/ holds a written record (overload.txt, the deck's columns clk pd d3 d2 d1 d0
valid, 1.2 V logic levels, CLK rising at 100 ns + 25 ns k, PD falling at 90 ns, each cycle's code
shown from its CLK fall, VALID rising 0.5 ns after the 37th rising edge) with the codes: cycles 1-29
code 8, 30-45 code 15 (the overload), 46-49 code 13, 50-80 code 11; and its conditions (vdd 1.2,
overload 1.25 FS, return to 0.4666667 FS = V(11) = 186.67 mV, the overload reached at 810 ns, left at
1206 ns, the return level reached at 1208 ns, so cycle 46 is the first to sample it).
"""
import shutil
from pathlib import Path

import numpy as np
import pytest

from ctdsm import measure as m
from ctdsm import overload as ov

CASE = Path(__file__).parent / "cases" / "overload"
LSB = 0.8 / 15
V11 = m.code_to_volts([11])[0]           # 186.67 mV


def test_running_mean_known_and_sign():
    codes = [0] * 16 + [15] * 16
    means = ov.running_mean_volts(codes, 16)
    assert means.size == 17
    assert means[0] == pytest.approx(-0.4)
    assert means[-1] == pytest.approx(0.4)
    assert means[8] == pytest.approx(0.0)
    assert means[4] == pytest.approx(-0.2)          # 12 of code 0, 4 of code 15


def test_running_mean_refuses_short_or_garbled():
    with pytest.raises(m.MeasureError):
        ov.running_mean_volts([8] * 15, 16)
    with pytest.raises(m.MeasureError):
        ov.running_mean_volts([8] * 15 + [16], 16)


def tail_then_settled(tail, n_after=60, back=20):
    """Codes 15 up to cycle back - 1, then `tail`, then code 11 to the end."""
    codes = [15] * (back - 1) + list(tail)
    return np.array(codes + [11] * (back - 1 + n_after - len(codes))), back


def test_recovery_known_answer():
    # four cycles of code 13 after the return: a window starting j cycles after the return holds
    # 4 - j of them and is off by (4 - j) x 2 LSB / 16 = 6.67 mV x (4 - j): within 8 mV (1 % FS) from
    # j = 3 on
    codes, back = tail_then_settled([13] * 4)
    assert ov.recovery_cycles(codes, back, V11) == 3
    # a window of 8 doubles the offsets (recovered from j = 4), a window of 32 halves them (j = 2)
    assert ov.recovery_cycles(codes, back, V11, window=8) == 4
    assert ov.recovery_cycles(codes, back, V11, window=32) == 2
    # a bound of 2 % FS (16 mV) is met from j = 2
    assert ov.recovery_cycles(codes, back, V11, bound_pct=2.0) == 2


def test_recovery_sign_of_the_input():
    # the same record judged against -V(11) never settles
    codes, back = tail_then_settled([13] * 4)
    assert ov.recovery_cycles(codes, back, -V11) == codes.size - back + 1


def test_recovery_immediate_and_late_tail_order():
    codes, back = tail_then_settled([])
    assert ov.recovery_cycles(codes, back, V11) == 0
    # the same offset, later: a single code 15 at the 20th cycle after the return (4 LSB / 16 =
    # 13.3 mV) keeps every window holding it out of bound, so the loop settles after it
    codes2 = codes.copy()
    codes2[back - 1 + 20] = 15
    assert ov.recovery_cycles(codes2, back, V11) == 21


def test_recovery_never():
    codes = np.array([15] * 80)
    assert ov.recovery_cycles(codes, 20, V11) == 61


def test_recovery_full_scale_run_counts():
    # codes alternating 0 and 15 average exactly 0 V but form one long full-scale run: not settled
    codes = np.array([15] * 19 + [0, 15] * 30)
    assert ov.recovery_cycles(codes, 20, 0.0) == 60
    # with the mean's bound out of the way (100 % FS), a run of 7 full-scale codes right after the
    # return is allowed and a run of 8 is not: the loop counts as settled from the run's second code
    for run, expected in ((7, 0), (8, 1)):
        codes = np.array([8] * 19 + [15] * run + [11] * 60)
        assert ov.recovery_cycles(codes, 20, V11, bound_pct=100.0) == expected


@pytest.mark.parametrize("back", [0, 81, 60])
def test_recovery_refuses_bad_return(back):
    with pytest.raises(m.MeasureError):
        ov.recovery_cycles(np.array([11] * 80), back, V11)        # 60: only 21 cycles after it


def test_first_cycle_after():
    edges = [100e-9, 125e-9, 150e-9]
    assert ov.first_cycle_after(edges, 110e-9) == 2
    assert ov.first_cycle_after(edges, 90e-9) == 1
    with pytest.raises(m.MeasureError):
        ov.first_cycle_after(edges, 150e-9)


def test_case_record():
    t, cols, cond = ov.load(CASE)
    fig = ov.figures(t, cols, cond)
    assert fig["back_cycle"] == 46
    assert fig["recovery_cycles"] == 3
    assert fig["over_fs_run"] == 16
    assert fig["valid_cycle"] == 37
    # the last 32 cycles (49-80) hold one code 13 among 11s: 2 LSB / 32 = 3.33 mV = 0.4167 % FS
    assert fig["settled_err_pct"] == pytest.approx(100 * 2 * LSB / 32 / 0.8, rel=1e-4)


def test_case_record_missing_and_garbled(tmp_path):
    with pytest.raises(m.MeasureError):
        ov.load(tmp_path)                                   # no files
    shutil.copy(CASE / "overload.txt", tmp_path)
    with pytest.raises(m.MeasureError):
        ov.load(tmp_path)                                   # no conditions
    (tmp_path / "overload_conditions.txt").write_text("1.2 1.25 0.4666667 8.1e-07 1.206e-06\n")
    with pytest.raises(m.MeasureError):
        ov.load(tmp_path)                                   # five words
    (tmp_path / "overload_conditions.txt").write_text("1.2 1.25 0.4666667 8.1e-07 x 1.208e-06\n")
    with pytest.raises(m.MeasureError):
        ov.load(tmp_path)
    # the input returns after the record ends
    (tmp_path / "overload_conditions.txt").write_text("1.2 1.25 0.4666667 8.1e-07 2.2e-06 2.3e-06\n")
    t, cols, cond = ov.load(tmp_path)
    with pytest.raises(m.MeasureError):
        ov.figures(t, cols, cond)
    # a return level beyond full scale, or an overload inside it, is refused
    for words in ("1.2 1.25 1.1 8.1e-07 1.206e-06 1.208e-06", "1.2 0.9 0.4666667 8.1e-07 1.206e-06 1.208e-06"):
        (tmp_path / "overload_conditions.txt").write_text(words + "\n")
        t, cols, cond = ov.load(tmp_path)
        with pytest.raises(m.MeasureError):
            ov.figures(t, cols, cond)
    # a garbled line in the record
    lines = (CASE / "overload.txt").read_text().splitlines()
    lines[10] = lines[10].rsplit(" ", 1)[0]
    (tmp_path / "overload.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(m.MeasureError):
        ov.load(tmp_path)
