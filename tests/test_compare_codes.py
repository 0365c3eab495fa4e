"""Tests of ctdsm/compare_codes.py."""
import numpy as np
import pytest

from ctdsm import compare_codes as cc
from ctdsm import measure as m


def test_equal_records():
    codes = np.arange(40) % 16
    assert cc.compare(codes, codes) == {"cycles_compared": 40, "cycles_equal": 40, "first_difference": 0,
                                        "max_code_step": 0}


def test_first_difference_is_one_based_and_counts_from_first():
    a = np.full(50, 8)
    b = a.copy()
    b[34] = 10          # cycle 35
    b[44] = 7           # cycle 45
    got = cc.compare(a, b, first=11)
    assert got == {"cycles_compared": 40, "cycles_equal": 38, "first_difference": 35, "max_code_step": 2}
    assert cc.compare(b, a, first=11) == got           # either order


def test_shorter_record_sets_the_length_and_too_few_cycles_fail():
    a, b = np.full(60, 3), np.full(45, 3)
    assert cc.compare(a, b)["cycles_compared"] == 45
    with pytest.raises(m.MeasureError):
        cc.compare(a, b, first=20)                     # 26 cycles left
    with pytest.raises(m.MeasureError):
        cc.compare(a, b, first=0)


def test_missing_folder_fails(tmp_path):
    with pytest.raises((m.MeasureError, OSError)):
        cc.codes_of(tmp_path)
