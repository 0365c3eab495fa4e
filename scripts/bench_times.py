#!/usr/bin/env python3
"""Print the wall time of each bench run that a signoff run left in build/signoff/<config>/.

Each run folder holds the deck signoff wrote (run.sp, or nothing for a command bench) and the log
that ngspice or the command wrote last (run.log); the time between the two files' modification
times is the run's wall time. Usage: python3 scripts/bench_times.py [build/signoff/ctdsm]
"""
import sys
from pathlib import Path


def runs(root):
    for log in sorted(Path(root).glob("**/run.log")):
        start = min((p.stat().st_mtime for p in log.parent.iterdir() if p.name != "run.log"), default=None)
        if start is not None:
            yield log.parent.relative_to(root), log.stat().st_mtime - start


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ctdsm")
    found = list(runs(root))
    if not found:
        sys.exit(f"bench_times: no run folders under {root}")
    print(f"wall time of each run under {root} (minutes):")
    for folder, seconds in found:
        print(f"  {seconds / 60:7.1f}  {folder}")


if __name__ == "__main__":
    main()
