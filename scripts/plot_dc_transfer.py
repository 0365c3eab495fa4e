#!/usr/bin/env python3
"""Plot the DC sweep: loop_dc's DC error in % FS against the input (matplotlib).

    python3 scripts/plot_dc_transfer.py ROOT [PNG]

Reads ROOT/dc_sweep.csv (written by scripts/dc_sweep.py collect) and writes PNG (default
doc/img/dc_transfer.png). Finished runs are points; a run that did not finish is a grey band at
its input, labelled 'did not finish', never drawn as a value. The 1 % FS limit is drawn.
"""
import csv
import sys
from pathlib import Path

OUT = Path(__file__).resolve().parent.parent / "doc" / "img" / "dc_transfer.png"
STATUSES = {"finished", "stopped", "failed", "missing"}


class PlotError(ValueError):
    """A sweep table that can't be plotted."""


def points(rows):
    """(inputs, errors) of the finished runs and the inputs of the others, from dc_sweep.csv rows."""
    done, errors, others = [], [], []
    if not rows:
        raise PlotError("the sweep table is empty")
    for row in rows:
        try:
            x, status = float(row["vin_fs"]), row["status"]
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"bad row {row}") from None
        if status not in STATUSES:
            raise PlotError(f"unknown status {status!r} at {x}")
        if status == "finished":
            try:
                errors.append(float(row["err_pct"]))
            except (KeyError, TypeError, ValueError):
                raise PlotError(f"a finished run without err_pct at {x}") from None
            done.append(x)
        else:
            others.append(x)
    return done, errors, others


def read(root):
    path = Path(root) / "dc_sweep.csv"
    try:
        with open(path, newline="") as f:
            return list(csv.DictReader(f))
    except OSError as err:
        raise PlotError(f"can't read {path}: {err}") from None


def draw(done, errors, others, png, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 2.8), dpi=100)
    ax.plot(done, errors, "o", ms=4, label="finished runs")
    for k, x in enumerate(others):           # a run without a value: a grey band, never a point
        ax.axvspan(x - 0.03, x + 0.03, color="0.85", lw=0, label="did not finish (no value)" if k == 0 else None)
    ax.axhline(1.0, color="k", ls="--", lw=0.8, label="limit 1 % FS")
    ax.set_xlabel("DC input (FS)")
    ax.set_ylabel("|DC error| (% FS)")
    ax.set_xlim(-1, 1)
    ax.set_ylim(bottom=0)
    ax.set_title(title, fontsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="best", framealpha=0.6)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: plot_dc_transfer.py ROOT [PNG]")
    png = Path(argv[2]) if len(argv) == 3 else OUT
    try:
        done, errors, others = points(read(argv[1]))
    except PlotError as err:
        sys.exit(f"plot_dc_transfer: {err}")
    png.parent.mkdir(parents=True, exist_ok=True)
    draw(done, errors, others, png, "loop_dc at tt, schematic: mean of cycles 33-288 (doc/dc_sweep.md)")


if __name__ == "__main__":
    main(sys.argv)
