"""Overload recovery of the loop (benches/overload.sp): cycles until the code settles after an input
beyond full scale.

    python3 -m ctdsm.overload        post script of the overload bench; reads $SIGNOFF_DIR

The deck writes overload.txt (wrdata of the vectors in COLUMNS, linearized) and
overload_conditions.txt ("vdd vin_over_fs vin_back_fs t_over_end t_back_start t_back_end": the
supply, the two input levels in FS and the times at which the input reaches the overload, leaves it
and reaches the level it returns to). Figures, printed as `name = value`:

    recovery_cycles  cycles from the first cycle that samples the returned input (its rising edge
                     after t_back_end) to the first cycle s from which the mean code over every
                     16-cycle window that starts at s or later lies within 1 % FS of the input, with no
                     run of 8 full-scale codes from s on and at least 32 cycles of record from s. A loop
                     that does not settle so within the record prints the cycles of record after the
                     return plus one.
    over_fs_run      the longest run of full-scale codes while the input is beyond full scale (it shows
                     that the loop was overloaded)
    settled_err_pct  |mean of the last 32 cycles - input| in % FS
    valid_cycle      the first cycle with VALID high to the end
    back_cycle       the first cycle that samples the returned input

A missing or garbled file, a record too short, or an input that never returns ends the script with an
error: no figure is printed then.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import measure as m

COLUMNS = ["clk", "pd", "d3", "d2", "d1", "d0", "valid"]
WINDOW = 16             # cycles of the running mean
BOUND_PCT = 1.0         # % FS: the specification's DC-tracking bound
FS_RUN = 8              # the specification's full-scale run
HOLD = 32               # cycles of record needed after the recovery point


def running_mean_volts(codes, window=WINDOW):
    """Mean voltage of the codes over each window of `window` cycles; entry i starts at codes[i]."""
    volts = m.code_to_volts(codes)
    if window < 1 or volts.size < window:
        raise m.MeasureError(f"a running mean of {window} needs {window} codes or more, got {volts.size}")
    csum = np.concatenate(([0.0], np.cumsum(volts)))
    return (csum[window:] - csum[:-window]) / window


def recovery_cycles(codes, back, vin, window=WINDOW, bound_pct=BOUND_PCT, fs_run=FS_RUN, hold=HOLD):
    """Cycles from cycle `back` (1-based) until the loop has settled on the input `vin` (volts).

    codes[k] is the code of cycle k + 1. The loop has settled from cycle s >= back when every window
    of `window` cycles that starts at s or later (to the end of the record) has its mean within
    bound_pct % FS of vin, the codes from s on hold no run of `fs_run` full-scale codes, and the
    record holds at least `hold` cycles from s. Returns s - back for the first such s, or the number
    of cycles of record from back plus one when no s qualifies.
    """
    codes = np.asarray(codes)
    n = codes.size
    if back < 1 or back > n:
        raise m.MeasureError(f"the return cycle {back} lies outside the record's {n} cycles")
    if n - back + 1 < hold:
        raise m.MeasureError(f"{n - back + 1} cycles of record after the return, {hold} or more needed")
    means = running_mean_volts(codes, window)            # means[i]: cycles i+1 .. i+window
    ok = np.abs(m.pct_fs(means - vin)) <= bound_pct
    # windows that start at cycle s (index s-1) or later are all within the bound
    ok_from = np.logical_and.accumulate(ok[::-1])[::-1]
    for s in range(back, n - hold + 2):
        if ok_from[s - 1] and m.longest_run(codes[s - 1:]) < fs_run:
            return s - back
    return n - back + 1


def first_cycle_after(edges, t):
    """The first cycle (1-based; edges[k - 1] starts cycle k) whose starting edge comes after t."""
    later = np.nonzero(np.asarray(edges) > t)[0]
    if later.size == 0:
        raise m.MeasureError(f"no CLK rising edge after {t:g} s")
    return int(later[0]) + 1


def load(folder):
    t, cols = m.read_columns(Path(folder, "overload.txt"), COLUMNS)
    try:
        words = Path(folder, "overload_conditions.txt").read_text().split()
    except OSError as err:
        raise m.MeasureError(f"can't read overload_conditions.txt: {err}") from None
    if len(words) != 6:
        raise m.MeasureError("overload_conditions.txt must hold: vdd vin_over_fs vin_back_fs "
                             "t_over_end t_back_start t_back_end")
    try:
        cond = [float(w) for w in words]
    except ValueError:
        raise m.MeasureError(f"overload_conditions.txt: not numbers: {words}") from None
    return t, cols, cond


def figures(t, cols, cond):
    vdd, vin_over_fs, vin_back_fs, t_over_end, t_back_start, t_back_end = cond
    if not (vdd > 0 and t_over_end < t_back_start <= t_back_end):
        raise m.MeasureError("conditions: vdd must be positive and the overload must end after it begins")
    if abs(vin_over_fs) <= 1.0 or abs(vin_back_fs) >= 1.0:
        raise m.MeasureError("the overload must lie beyond full scale and the return level inside it")
    pd_fall = m.crossings(t, cols["pd"], vdd / 2, rising=False)
    if pd_fall.size != 1:
        raise m.MeasureError(f"PD must fall once in the record, found {pd_fall.size}")
    keep = t >= pd_fall[0]
    tt = t[keep]
    codes, edges = m.cycle_codes(tt, cols["clk"][keep], [cols[b][keep] for b in ("d3", "d2", "d1", "d0")], vdd)
    valid = m.sample(tt, cols["valid"][keep], edges[1:] - 1e-9) > vdd / 2
    over_first = first_cycle_after(edges, t_over_end)
    back = first_cycle_after(edges, t_back_end)
    last_over = first_cycle_after(edges, t_back_start) - 1
    if back > codes.size:
        raise m.MeasureError("the record ends before the input returns")
    vin = vin_back_fs * m.FS_PP / 2
    return {
        "recovery_cycles": recovery_cycles(codes, back, vin),
        "over_fs_run": m.longest_run(m.window(codes, over_first, last_over)),
        "settled_err_pct": abs(float(m.pct_fs(m.mean_volts(codes[-HOLD:]) - vin))),
        "valid_cycle": m.first_valid_cycle(valid),
        "back_cycle": back,
    }


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python3 -m ctdsm.overload")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        t, cols, cond = load(folder)
        result = figures(t, cols, cond)
    except (m.MeasureError, OSError, ValueError) as err:
        sys.exit(f"overload: {err}")
    m.print_figures(result)


if __name__ == "__main__":
    main(sys.argv)
