"""Compare the codes of two runs of a loop deck cycle by cycle: a tolerance's effect on the record.

    python3 -m ctdsm.compare_codes REFERENCE_FOLDER OTHER_FOLDER [--from CYCLE]

Each folder holds the loop.txt and loop_conditions.txt that a loop deck wrote. Cycles are counted
from PD release as everywhere (ctdsm/loop_figures.py). Prints `cycles_compared`, `cycles_equal`,
`first_difference` (the first cycle whose codes differ, 0 when none does) and `max_code_step` (the
largest difference of two codes of one cycle). The records are compared over the cycles that both
hold, from --from (default 1); fewer than 32 such cycles is an error.
"""
import sys

import numpy as np

from . import loop_figures as lf
from . import measure as m

MIN_CYCLES = 32


def compare(codes_a, codes_b, first=1):
    """Figures of two per-cycle code records, from cycle `first` (1-based) to the shorter's end."""
    a, b = np.asarray(codes_a), np.asarray(codes_b)
    n = min(a.size, b.size)
    if first < 1:
        raise m.MeasureError("cycles count from 1")
    if n - first + 1 < MIN_CYCLES:
        raise m.MeasureError(f"only {max(n - first + 1, 0)} cycles to compare, {MIN_CYCLES} needed")
    a, b = a[first - 1:n], b[first - 1:n]
    differ = np.nonzero(a != b)[0]
    return {
        "cycles_compared": int(a.size),
        "cycles_equal": int(a.size - differ.size),
        "first_difference": int(differ[0]) + first if differ.size else 0,
        "max_code_step": int(np.max(np.abs(a - b))),
    }


def codes_of(folder):
    t, cols, vdd, _, _ = lf.load(folder)
    return lf.per_cycle(t, cols, vdd)[0]


def main(argv):
    args = argv[1:]
    first = 1
    if "--from" in args:
        k = args.index("--from")
        first = int(args[k + 1])
        del args[k:k + 2]
    if len(args) != 2:
        sys.exit(__doc__)
    try:
        figures = compare(codes_of(args[0]), codes_of(args[1]), first)
    except (m.MeasureError, OSError, ValueError) as err:
        sys.exit(f"compare_codes: {err}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
