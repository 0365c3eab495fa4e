"""Figures of the sarq bench, from the waveforms that the deck wrote in $SIGNOFF_DIR.

    python3 -m ctdsm.sarq_figures

Reads sarq.txt (wrdata of gclk, rdy, q3..q0), sarq_conditions.txt ("vdd") and the plan
benches/include/sarq_plan.csv (cycle, y_mv, expected_code; -1 = not checked). Cycle k starts at the
k-th rising edge of gclk. In each test cycle (expected code given, or a timing point after the
warm-up), the fourth RDY rising edge after the cycle's rising edge is the fourth decision; the
spare is the cycle's falling edge minus that time. The code of cycle k is read 1 ns before the
rising edge of cycle k + 1.
"""
import csv
import os
import sys
from pathlib import Path

import numpy as np

from . import measure as m

COLUMNS = ["gclk", "rdy", "q3", "q2", "q1", "q0"]
PLAN = Path(__file__).resolve().parent.parent / "benches" / "include" / "sarq_plan.csv"


def read_plan(path=PLAN):
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as err:
        raise m.MeasureError(f"can't read the plan: {err}") from None
    rows = list(csv.DictReader(lines))
    if not rows or any(set(row) != {"cycle", "y_mv", "expected_code"} for row in rows):
        raise m.MeasureError("the plan must have columns cycle, y_mv, expected_code")
    try:
        plan = [(int(r["cycle"]), float(r["y_mv"]), int(r["expected_code"])) for r in rows]
    except ValueError:
        raise m.MeasureError("the plan has a value that is not a number") from None
    if [c for c, _, _ in plan] != list(range(1, len(plan) + 1)):
        raise m.MeasureError("the plan's cycles must run 1, 2, 3, ...")
    return plan


def decisions(rises, start, stop):
    """RDY rising edges inside one window [start, stop)."""
    return rises[(rises >= start) & (rises < stop)]


def figures(t, cols, vdd, plan, warmup):
    rise = m.crossings(t, cols["gclk"], vdd / 2, rising=True)
    fall = m.crossings(t, cols["gclk"], vdd / 2, rising=False)
    rdy = m.crossings(t, cols["rdy"], vdd / 2, rising=True)
    if rise.size < len(plan) + 1:
        raise m.MeasureError(f"{rise.size} rising edges, the plan needs {len(plan) + 1}")
    codes = m.codes_at(t, [cols[q] for q in ("q3", "q2", "q1", "q0")], rise[1:len(plan) + 1] - 1e-9, vdd)
    spares, t4s, errors, incomplete = [], [], 0, 0
    for cycle, _, expected in plan:
        if cycle <= warmup:
            continue
        start = rise[cycle - 1]
        ends = fall[fall > start]
        if ends.size == 0:
            raise m.MeasureError(f"no falling edge after cycle {cycle}'s rising edge")
        edges = decisions(rdy, start, rise[cycle])
        if edges.size < 4:
            incomplete += 1
        else:
            spares.append(ends[0] - edges[3])
            t4s.append(edges[3] - start)
        if expected >= 0 and codes[cycle - 1] != expected:
            errors += 1
    out = {"code_errors": errors, "incomplete": incomplete}
    if incomplete == 0:
        out["spare_ns"] = m.worst(np.array(spares) * 1e9, larger_is_worse=False)
        out["t4_ns"] = m.worst(np.array(t4s) * 1e9, larger_is_worse=True)
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        t, cols = m.read_columns(Path(folder, "sarq.txt"), COLUMNS)
        vdd = float(Path(folder, "sarq_conditions.txt").read_text().split()[0])
        plan = read_plan()
        warmup = next(i for i, (_, _, code) in enumerate(plan) if code >= 0)   # cycles before the first checked one
        out = figures(t, cols, vdd, plan, warmup)
    except (m.MeasureError, OSError, ValueError, IndexError, StopIteration) as err:
        sys.exit(f"sarq_figures: {err}")
    for name, value in out.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
