"""Tests of scripts/bench_times.py: the stop time of a tran line and the cost of a cycle."""
import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("bench_times", Path(__file__).parent.parent / "scripts" / "bench_times.py")
bt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bt)

DECK = "title\n.control\ntran 0.5n 7.32u 0 50p\nrusage trantime\n.endc\n"
LOG = "No. of Data Rows : 10\nTransient analysis time = 1171.2\n\nTransient iterations = 5\n"


def test_stop_time_units():
    assert bt.tran_stop(DECK) == pytest.approx(7.32e-6)
    assert bt.tran_stop("tran 0.2n 1830n 0 50p") == pytest.approx(1.83e-6)
    assert bt.tran_stop("no transient here") is None


def test_cost_known_answer():
    cycles, per = bt.cost_per_cycle(DECK, LOG)
    assert cycles == pytest.approx(292.8)
    assert per == pytest.approx(1171.2 / 292.8)     # 4.0 s a cycle: a factor of 2 would show


def test_no_analysis_time_is_no_cost():
    assert bt.cost_per_cycle(DECK, "ngspice stopped: timestep too small\n") is None


def test_garbled_inputs_fail():
    with pytest.raises(bt.TimesError):
        bt.cost_per_cycle("title\n.end\n", LOG)          # a time but no tran line
    with pytest.raises(bt.TimesError):
        bt.cost_per_cycle(DECK + "tran 1n 2u\n", LOG)    # two tran lines
    with pytest.raises(bt.TimesError):
        bt.analysis_seconds(LOG + LOG)                   # two analysis times
    with pytest.raises(bt.TimesError):
        bt.cost_per_cycle("tran 1p 10n", LOG)            # less than a cycle
