"""Figures of the sarq bench, from the waveforms that the deck wrote in $SIGNOFF_DIR.

    python3 -m ctdsm.sarq_figures

Reads sarq.txt (wrdata of gclk, rdy, q3..q0), sarq_conditions.txt ("vdd") and the plan
benches/include/sarq_plan.csv (cycle, y_mv, code_low, code_high: the codes accepted, both -1 where
the code is not checked). Cycle k starts at the k-th rising edge of gclk. In each test cycle (every
cycle from the first checked one on), the fourth RDY rising edge after the cycle's rising edge is
the fourth decision; the spare is the cycle's falling edge minus that time. The code of cycle k is
read 1 ns before the rising edge of cycle k + 1; a code outside code_low..code_high is a code error.

cmp_setup_ps: the setup margin of CMP at the pins of the flops that take it (the bit flops SD/SU and
the code's last bit), from sarq_setup.txt; which flops take CMP, on which nets, is read from the
cells netlist build/logic/sar_ctrl_cells.spice (cmp_flops).
"""
import csv
import os
import sys
from pathlib import Path

import numpy as np

from . import measure as m

COLUMNS = ["gclk", "rdy", "q3", "q2", "q1", "q0"]
PLAN = Path(__file__).resolve().parent.parent / "benches" / "include" / "sarq_plan.csv"
CELLS = Path(__file__).resolve().parent.parent / "build" / "logic" / "sar_ctrl_cells.spice"
# sarq_setup.txt: the bit flops' D and CLK pins, as the deck saves them. SETUP_NETS maps each saved
# column to its net in the cells netlist; cmp_flops() checks that these are the nets the flops use.
SETUP_COLUMNS = ["cmp", "cmp_n", "ck_b3", "ck_b2", "ck_b1", "ck_q"]
SETUP_NETS = {"CMP": "cmp", "cmp_n": "cmp_n", "ck_b3": "ck_b3", "ck_b2": "ck_b2", "ck_b1": "ck_b1", "ck_q": "ck_q"}
GATED_CLOCKS = ["ck_b3", "ck_b2", "ck_b1", "ck_q"]       # decisions 1-4


def read_plan(path=PLAN):
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as err:
        raise m.MeasureError(f"can't read the plan: {err}") from None
    rows = list(csv.DictReader(lines))
    if not rows or any(set(row) != {"cycle", "y_mv", "code_low", "code_high"} for row in rows):
        raise m.MeasureError("the plan must have columns cycle, y_mv, code_low, code_high")
    try:
        plan = [(int(r["cycle"]), float(r["y_mv"]), int(r["code_low"]), int(r["code_high"])) for r in rows]
    except (ValueError, TypeError):
        raise m.MeasureError("the plan has a missing value or one that is not a number") from None
    if [c for c, *_ in plan] != list(range(1, len(plan) + 1)):
        raise m.MeasureError("the plan's cycles must run 1, 2, 3, ...")
    for cycle, _, low, high in plan:
        # a checked point accepts one code, or two adjacent ones near a threshold
        if (low, high) != (-1, -1) and not 0 <= low <= high <= min(low + 1, m.LEVELS - 1):
            raise m.MeasureError(f"cycle {cycle} accepts codes {low}..{high}: not one code or two adjacent ones")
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
    for cycle, _, low, high in plan:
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
        if low >= 0 and not low <= codes[cycle - 1] <= high:
            errors += 1
    out = {"code_errors": errors, "incomplete": incomplete}
    if incomplete == 0:
        out["spare_ns"] = m.worst(np.array(spares) * 1e9, larger_is_worse=False)
        out["t4_ns"] = m.worst(np.array(t4s) * 1e9, larger_is_worse=True)
    return out


def cmp_flops(netlist_text):
    """The flops that capture CMP or a copy of it, from the cells netlist of sar_ctrl.

    Returns {clock column: [(D column, inverted), ...]} in the deck's column names (SETUP_NETS);
    `inverted` is True for a D that is CMP through an odd number of inverters (its reset level is
    high, as CMP's is low). A flop whose CLK or D net the deck does not save is an error.
    """
    cells = []
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) >= 4:
            cells.append((words[-1], words[1:-1]))
    copies = {"CMP": False}                 # net -> inverted
    changed = True
    while changed:
        changed = False
        for cell, pins in cells:
            if cell.startswith(("sg13g2_inv_", "sg13g2_buf_")) and pins[1] in copies and pins[0] not in copies:
                copies[pins[0]] = copies[pins[1]] ^ cell.startswith("sg13g2_inv_")
                changed = True
    flops = {}
    for cell, pins in cells:
        if cell.startswith("sg13g2_df") and pins[2] in copies:     # pins Q CLK D ...
            clk, d = pins[1], pins[2]
            if clk not in SETUP_NETS or d not in SETUP_NETS:
                raise m.MeasureError(f"a flop takes CMP on D net {d} clocked by {clk}, which the deck does not save")
            flops.setdefault(SETUP_NETS[clk], set()).add((SETUP_NETS[d], copies[d]))
    if sorted(flops) != sorted(GATED_CLOCKS):
        raise m.MeasureError(f"the flops that take CMP are clocked by {sorted(flops)}, not by {GATED_CLOCKS}")
    return {ck: sorted(flops[ck]) for ck in GATED_CLOCKS}


def cmp_setup_ps(t, setup, vdd, starts, flops):
    """Worst setup margin (ps) of CMP at the bit flops' pins over the cycles that begin at `starts`.

    starts: (cycle start, next cycle start) pairs. For each rising edge tc of a gated clock inside a
    cycle and each D that the clock's flops take: tc minus the D's last crossing of VDD/2 before tc
    (no earlier than the cycle's start); a D that crosses away from its reset level after tc and
    before that clock falls again arrived late, and counts as tc minus that crossing (negative).
    """
    margins = []
    for start, stop in starts:
        for ck, ds in flops.items():
            rises = m.crossings(t, setup[ck], vdd / 2, rising=True)
            falls = m.crossings(t, setup[ck], vdd / 2, rising=False)
            edges = rises[(rises >= start) & (rises < stop)]
            if edges.size == 0:
                raise m.MeasureError(f"{ck} does not rise in the cycle from {start * 1e9:.3f} ns")
            for tc in edges:
                after = falls[falls > tc]
                end = after[0] if after.size else stop
                for d, inverted in ds:
                    both = np.sort(np.concatenate([m.crossings(t, setup[d], vdd / 2, rising=True),
                                                   m.crossings(t, setup[d], vdd / 2, rising=False)]))
                    away = m.crossings(t, setup[d], vdd / 2, rising=not inverted)
                    late = away[(away > tc) & (away < end)]
                    if late.size:
                        margins.append(tc - late[0])
                        continue
                    before = both[(both <= tc) & (both >= start)]
                    margins.append(tc - (before[-1] if before.size else start))
    if not margins:
        raise m.MeasureError("no decisions to measure the setup margin on")
    return m.worst(np.array(margins) * 1e12, larger_is_worse=False)


def test_cycles(t, cols, vdd, plan, warmup):
    """(start, stop) of each test cycle: gclk rising edges."""
    rise = m.crossings(t, cols["gclk"], vdd / 2, rising=True)
    if rise.size < len(plan) + 1:
        raise m.MeasureError(f"{rise.size} rising edges, the plan needs {len(plan) + 1}")
    return [(rise[c - 1], rise[c]) for c, *_ in plan if c > warmup]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        t, cols = m.read_columns(Path(folder, "sarq.txt"), COLUMNS)
        vdd = float(Path(folder, "sarq_conditions.txt").read_text().split()[0])
        plan = read_plan()
        warmup = next(i for i, (_, _, low, _) in enumerate(plan) if low >= 0)   # cycles before the first checked one
        out = figures(t, cols, vdd, plan, warmup)
    except (m.MeasureError, OSError, ValueError, IndexError, StopIteration) as err:
        sys.exit(f"sarq_figures: {err}")
    m.print_figures(out)
    # the setup margin only over complete conversions; any failure leaves it unprinted and fails
    try:
        if out["incomplete"]:
            raise m.MeasureError("a test cycle has fewer than four decisions")
        flops = cmp_flops(CELLS.read_text())
        ts, setup = m.read_columns(Path(folder, "sarq_setup.txt"), SETUP_COLUMNS)
        print(f"cmp_setup_ps = {cmp_setup_ps(ts, setup, vdd, test_cycles(t, cols, vdd, plan, warmup), flops):.6g}")
    except (m.MeasureError, OSError, ValueError) as err:
        sys.exit(f"sarq_figures: cmp_setup_ps: {err}")


if __name__ == "__main__":
    main()
