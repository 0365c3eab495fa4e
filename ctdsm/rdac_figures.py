"""Figures of the rdac_step bench, from the waveforms that the deck wrote in $SIGNOFF_DIR.

    python3 -m ctdsm.rdac_figures

The deck writes rdac.txt (wrdata of the vectors in COLUMNS, linearized) and rdac_conditions.txt
("vdd vref"). Each cycle runs from one CK falling edge (when the latched bits B3..B0 change) to the
next. Figures, each printed as `name = value`:
  skew_ps       max - min of the switching instants of every group's switch node (crossing VREF/2,
                after the CK falling edge that starts its cycle), over groups, sides and directions
  skew_rise_ps, skew_fall_ps   the same for the rising and the falling edges apart
  q_nl_fc       the largest residual of the cycle charges after the best linear fit to the codes
  q_lsb_fc      one LSB's charge in a cycle (the fit's g0 + g1 + g2)
  delay_ns      (g1 + g2) / (g0 + g1 + g2) x the cycle: the DAC's mean delay after CK falls
A missing or garbled file, a group that never switches, or too few cycles ends it with an error.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import measure as m

GROUPS = ["sp3", "sp2", "sp1", "sp0", "sn3", "sn2", "sn1", "sn0"]
COLUMNS = ["ck", "iop", "ion", *GROUPS, "b3", "b2", "b1", "b0"]
TAPS = 3


def switching_instants(t, v, level, starts):
    """Delay after the latest start before each crossing of `level`, split as (rising, falling).

    Each crossing is timed from the last entry of `starts` (the CK falling edges) before it.
    """
    starts = np.asarray(starts, float)
    found = []
    for rising in (True, False):
        delays = []
        for tc in m.crossings(t, v, level, rising=rising):
            before = starts[starts <= tc]
            if before.size == 0:
                continue
            delays.append(tc - before[-1])
        found.append(np.array(delays))
    return found


def cycle_charges(t, i, edges):
    """The charge of i between consecutive edges (trapezoidal), one value a cycle."""
    t, i, edges = np.asarray(t, float), np.asarray(i, float), np.asarray(edges, float)
    if edges.size < 2:
        raise m.MeasureError("fewer than two cycle edges")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise m.MeasureError("a cycle edge lies outside the record")
    q = []
    for a, b in zip(edges[:-1], edges[1:]):
        inside = (t > a) & (t < b)
        tt = np.concatenate(([a], t[inside], [b]))
        ii = np.concatenate(([np.interp(a, t, i)], i[inside], [np.interp(b, t, i)]))
        q.append(float(np.sum((ii[1:] + ii[:-1]) / 2 * np.diff(tt))))
    return np.array(q)


def linear_fit(q, codes, taps=TAPS):
    """Least-squares fit q[k] = sum_j g_j codes[k - j] + c over the cycles k >= taps - 1.

    Returns (g, c, residuals). The codes and charges are per cycle and of equal length.
    """
    q, codes = np.asarray(q, float), np.asarray(codes, float)
    if q.shape != codes.shape or q.ndim != 1:
        raise m.MeasureError("charges and codes must be 1-D and of equal length")
    rows = q.size - (taps - 1)
    if rows < taps + 3:
        raise m.MeasureError(f"{q.size} cycles are too few for a fit of {taps} taps")
    a = np.column_stack([codes[taps - 1 - j:q.size - j] for j in range(taps)] + [np.ones(rows)])
    y = q[taps - 1:]
    sol, *_ = np.linalg.lstsq(a, y, rcond=None)
    return sol[:taps], sol[taps], y - a @ sol


def figures(t, cols, vdd, vref, period):
    """All figures of the bench as a dict."""
    edges = m.crossings(t, cols["ck"], vdd / 2, rising=False)
    if edges.size < TAPS + 6:
        raise m.MeasureError(f"only {edges.size} CK falling edges")
    rise, fall = [], []
    for name in GROUPS:
        r, f = switching_instants(t, cols[name], vref / 2, edges)
        if r.size == 0 or f.size == 0:
            raise m.MeasureError(f"group {name} does not switch both ways")
        rise.append(r)
        fall.append(f)
    rise, fall = np.concatenate(rise), np.concatenate(fall)
    both = np.concatenate([rise, fall])
    if np.any(both > period / 2):
        raise m.MeasureError("a switch node crosses more than half a cycle after CK falls")
    # codes of each cycle: the latched bits read in the middle of the cycle
    mid = (edges[:-1] + edges[1:]) / 2
    codes = m.codes_at(t, [cols[b] for b in ("b3", "b2", "b1", "b0")], mid, vdd)
    # the DAC subtracts: current into the p-side ammeter less the n side's
    q = cycle_charges(t, cols["iop"] - cols["ion"], edges)
    g, _, res = linear_fit(q, codes)
    lsb = float(np.sum(g))
    if lsb == 0:
        raise m.MeasureError("the charge does not follow the code")
    return {
        "skew_ps": 1e12 * float(both.max() - both.min()),
        "skew_rise_ps": 1e12 * float(rise.max() - rise.min()),
        "skew_fall_ps": 1e12 * float(fall.max() - fall.min()),
        "t_rise_ns": 1e9 * float(rise.mean()),
        "t_fall_ns": 1e9 * float(fall.mean()),
        "q_nl_fc": 1e15 * float(np.max(np.abs(res))),
        "q_lsb_fc": 1e15 * abs(lsb),
        "delay_ns": 1e9 * period * float(np.sum(g[1:]) / lsb),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    t, cols = m.read_columns(folder / "rdac.txt", COLUMNS)
    words = (folder / "rdac_conditions.txt").read_text().split()
    if len(words) != 2:
        raise m.MeasureError("rdac_conditions.txt must hold: vdd vref")
    vdd, vref = float(words[0]), float(words[1])
    m.print_figures(figures(t, cols, vdd, vref, period=25e-9))


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as err:
        sys.exit(f"rdac_figures: {err}")
