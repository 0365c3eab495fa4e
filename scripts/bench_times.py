#!/usr/bin/env python3
"""Print the wall time of each bench run that a signoff run left, and the cost of a loop cycle.

Each run folder holds the deck signoff wrote (run.sp, or nothing for a command bench) and the log
that ngspice or the command wrote last (run.log); the time between the two files' modification
times is the run's wall time. Where the deck runs a transient of the clocked circuit and prints
ngspice's `rusage trantime` ("Transient analysis time = S"), the cost of a cycle is S divided by
the cycles simulated (the tran stop time over the 25 ns period): seconds of wall time a cycle
(ngspice times the analysis by the clock, so runs side by side each count their waits).
Usage: python3 scripts/bench_times.py [build/signoff/ctdsm]
"""
import re
import sys
from pathlib import Path

PERIOD = 25e-9
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
TRAN = re.compile(r"^\s*tran\s+\S+\s+([0-9.eE+-]+)([fpnum]?)s?\b", re.I | re.M)
ANALYSIS = re.compile(r"^Transient analysis time\s*=\s*([0-9.eE+-]+)\s*$", re.M)


class TimesError(ValueError):
    """A run folder whose deck or log can't be read as this script expects."""


def tran_stop(deck_text):
    """The stop time of the deck's one tran line, in seconds; None if it has none."""
    found = TRAN.findall(deck_text)
    if not found:
        return None
    if len(found) > 1:
        raise TimesError("more than one tran line")
    number, unit = found[0]
    return float(number) * SUFFIX[unit.lower()]


def analysis_seconds(log_text):
    """ngspice's transient analysis time (seconds of wall time); None if the log has none."""
    found = ANALYSIS.findall(log_text)
    if len(found) > 1:
        raise TimesError("more than one transient analysis time")
    return float(found[0]) if found else None


def cost_per_cycle(deck_text, log_text):
    """(cycles, seconds a cycle) of a clocked transient, or None when the log has no analysis time."""
    seconds = analysis_seconds(log_text)
    if seconds is None:
        return None
    stop = tran_stop(deck_text)
    if stop is None:
        raise TimesError("an analysis time but no tran line")
    cycles = stop / PERIOD
    if cycles < 1:
        raise TimesError(f"a transient of {stop:g} s holds no whole cycle")
    return cycles, seconds / cycles


def runs(root):
    for log in sorted(Path(root).glob("**/run.log")):
        # lstat: a run folder may hold a link (d_cosim's compiled logic) whose target is older than the run
        start = min((p.lstat().st_mtime for p in log.parent.iterdir() if p.name != "run.log"), default=None)
        if start is not None:
            yield log.parent, log.stat().st_mtime - start


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ctdsm")
    found = list(runs(root))
    if not found:
        sys.exit(f"bench_times: no run folders under {root}")
    print(f"wall time of each run under {root} (minutes), and the cost of a cycle of the clocked transients")
    print(f"  {'wall':>7}  {'cycles':>6}  {'s/cycle':>7}  run")
    bad = 0
    for folder, seconds in found:
        deck = folder / "run.sp"
        try:
            cost = cost_per_cycle(deck.read_text(), (folder / "run.log").read_text(errors="replace")) \
                if deck.exists() else None
        except (TimesError, OSError) as err:
            print(f"  {seconds / 60:7.1f}  cost unreadable: {err}  {folder.relative_to(root)}")
            bad += 1
            continue
        cycles, per = ("-", "-") if cost is None else (f"{cost[0]:.0f}", f"{cost[1]:.2f}")
        print(f"  {seconds / 60:7.1f}  {cycles:>6}  {per:>7}  {folder.relative_to(root)}")
    if bad:
        sys.exit(f"bench_times: {bad} run folders could not be read")


if __name__ == "__main__":
    main()
