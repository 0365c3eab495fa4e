#!/usr/bin/env python3
"""Plot the datasheet's loop curves from a signoff run's folders (matplotlib; not needed by CI).

    python3 scripts/plot_loop.py RUNROOT [LOOP_DC_RUN ...]

    python3 scripts/plot_loop.py --sim OUTDIR LOOP_SINE_RUN LOOP_DC_RUN    (make sim)

RUNROOT is a signoff run's spec folder, e.g. build/signoff/ctdsm/spec. Writes
doc/img/spectrum_tt.png (the loop_sine record's spectrum at tt) and doc/img/dc_codes.png (the
codes of the finished loop_dc runs given, with the cycles of loop release and VALID marked). The figures come from the
schematic runs of that folder; the caller names the run in the docs that show them. With --sim the
two PNGs go to OUTDIR, from one loop_sine run folder and one loop_dc run folder.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ctdsm import loop_figures as lf  # noqa: E402
from ctdsm import measure as m  # noqa: E402

OUT = Path(__file__).resolve().parent.parent / "doc" / "img"


def spectrum(folder, out=OUT):
    t, cols, vdd, _, tone = lf.load(folder)
    codes, valid, _, _ = lf.per_cycle(t, cols, vdd)
    start = max(m.first_valid_cycle(valid), 49)
    x = m.code_to_volts(m.window(codes, start, start + lf.N_SINE - 1))
    # Hann-windowed, as the SNDR: dB a bin against a full-scale sine's power (0.4 V peak)
    power = m.power_spectrum(x)
    dbfs = 10 * np.log10(power / (0.4 ** 2 / 2) + 1e-30)
    freq = np.arange(power.size) * 40e6 / x.size
    sndr = m.sndr_db(x, tone, lf.BAND_BINS)
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.semilogx(freq[1:] / 1e6, dbfs[1:], lw=0.8)
    ax.axvline(1.25, color="k", ls="--", lw=0.8)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dBFS a bin (Hann)")
    ax.set_title(f"loop_sine at tt, schematic: 512 codes after VALID, SNDR {sndr:.1f} dB", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(Path(out) / "spectrum_tt.png")


def dc_codes(folders, out=OUT):
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for folder in folders:
        t, cols, vdd, vin_fs, _ = lf.load(folder)
        codes, _, _, _ = lf.per_cycle(t, cols, vdd)
        ax.plot(np.arange(1, codes.size + 1), codes, lw=0.6, label=f"{Path(folder).name.split('_vin')[0]}, input {vin_fs:+.1f} FS")
    ax.axvline(21, color="k", ls=":", lw=0.8)
    ax.axvline(37, color="k", ls="--", lw=0.8)
    ax.set_xlabel("cycle after PD release (loop released at 21, VALID at 37)")
    ax.set_ylabel("code")
    ax.set_title("loop_dc, schematic: finished runs", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(Path(out) / "dc_codes.png")


def main():
    if len(sys.argv) == 5 and sys.argv[1] == "--sim":      # make sim: OUTDIR SINE_RUN DC_RUN
        out = Path(sys.argv[2])
        out.mkdir(parents=True, exist_ok=True)
        spectrum(Path(sys.argv[3]), out)
        dc_codes([Path(sys.argv[4])], out)
        return
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    root = Path(sys.argv[1])
    OUT.mkdir(parents=True, exist_ok=True)
    if len(sys.argv) > 2:                     # the loop_dc run folders to plot, by name
        dc_codes([root / "loop_dc" / name for name in sys.argv[2:]])
    else:
        spectrum(root / "loop_sine" / "tt")
        dc_codes(sorted(root.glob("loop_dc/tt_vin_fs_*")))


if __name__ == "__main__":
    main()
