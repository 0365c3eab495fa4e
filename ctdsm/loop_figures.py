"""Figures of the loop benches, from the waveforms that the deck wrote in $SIGNOFF_DIR.

    python3 -m ctdsm.loop_figures dc     loop_dc: DC tracking and wake-up (cycles from PD release)
    python3 -m ctdsm.loop_figures sine   loop_sine: in-band SNDR of the -3 dBFS tone, and its spread
    python3 -m ctdsm.loop_figures power_up   power_up: wake-up after a supply ramp (PD high)

The deck writes loop.txt (wrdata of the vectors in COLUMNS, linearized) and its conditions in
loop_conditions.txt ("vdd vin_fs tone_bin"). Every figure is printed as `name = value`; a missing
or garbled file, or a record too short for a window, ends the script with an error.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import measure as m

COLUMNS = ["clk", "pd", "d3", "d2", "d1", "d0", "valid", "rstl", "vlp", "vln"]
N_SINE = 512
BAND_BINS = 16          # 1.25 MHz at 40 MS/s and 512 points: 78.125 kHz a bin
SINE_OFFSETS = 8        # record starts for the SNDR's spread


def load(folder):
    t, cols = m.read_columns(Path(folder, "loop.txt"), COLUMNS)
    words = Path(folder, "loop_conditions.txt").read_text().split()
    if len(words) != 3:
        raise m.MeasureError("loop_conditions.txt must hold: vdd vin_fs tone_bin")
    vdd, vin_fs, tone_bin = float(words[0]), float(words[1]), int(float(words[2]))
    return t, cols, vdd, vin_fs, tone_bin


def per_cycle(t, cols, vdd):
    """Codes, VALID and RSTL of each cycle after PD release, and the V_L trace."""
    pd_fall = m.crossings(t, cols["pd"], vdd / 2, rising=False)
    if pd_fall.size != 1:
        raise m.MeasureError(f"PD must fall once in the record, found {pd_fall.size}")
    keep = t >= pd_fall[0]
    tt = t[keep]
    codes, edges = m.cycle_codes(tt, cols["clk"][keep], [cols[b][keep] for b in ("d3", "d2", "d1", "d0")], vdd)
    read = edges[1:] - 1e-9
    valid = m.sample(tt, cols["valid"][keep], read) > vdd / 2
    rstl = m.sample(tt, cols["rstl"][keep], read) > vdd / 2
    return codes, valid, rstl, edges


def release_cycle(rstl):
    """The first cycle (1-based) with the loop out of reset."""
    low = np.nonzero(~np.asarray(rstl, bool))[0]
    if low.size == 0:
        raise m.MeasureError("the loop never leaves reset")
    return int(low[0]) + 1


def vl_peak_mv(t, cols, start):
    vl = (cols["vlp"] - cols["vln"])[t >= start]
    if vl.size == 0:
        raise m.MeasureError("no V_L samples after the record's start")
    return 1e3 * float(np.max(np.abs(vl)))


def dc_figures(t, cols, vdd, vin_fs):
    codes, valid, rstl, edges = per_cycle(t, cols, vdd)
    vin = vin_fs * m.FS_PP / 2
    track = m.window(codes, 33, 288)
    first = m.first_valid_cycle(valid)
    return {
        "err_pct": abs(float(m.pct_fs(m.mean_volts(track) - vin))),
        "fs_run": m.longest_run(track),
        "wake_err_pct": abs(float(m.pct_fs(m.mean_volts(m.window(codes, 49, 80)) - m.mean_volts(m.window(codes, 161, 288))))),
        "wake_fs_run": m.longest_run(m.window(codes, 1, 80)),
        "release_cycle": release_cycle(rstl),
        "valid_cycle": first,
        "vl_peak_mv": vl_peak_mv(t, cols, edges[first - 1]),
    }


def sine_figures(t, cols, vdd, tone_bin):
    """loop_sine: SNDR of the record from first_cycle, and its spread with the record moved 0..7 cycles earlier."""
    codes, valid, rstl, edges = per_cycle(t, cols, vdd)
    first = m.first_valid_cycle(valid)
    start = max(first, 49)
    if start - (SINE_OFFSETS - 1) < first:
        raise m.MeasureError(f"a record moved {SINE_OFFSETS - 1} cycles from cycle {start} would start before VALID (cycle {first})")

    # SNDR at each start
    sndr = [m.sndr_db(m.code_to_volts(m.window(codes, start - offset, start - offset + N_SINE - 1)), tone_bin, BAND_BINS)
            for offset in range(SINE_OFFSETS)]
    return {
        "sndr_db": sndr[0],
        "sndr_min_db": min(sndr),
        "sndr_max_db": max(sndr),
        "sndr_spread_db": max(sndr) - min(sndr),
        "first_cycle": start,
        "valid_cycle": first,
        "vl_peak_mv": vl_peak_mv(t, cols, edges[start - 1]),
    }


def power_up_figures(t, cols, vdd, vin_fs, t_pin, vdd_pin):
    """power_up: wake-up after a supply ramp, 82 cycles from PD release.

    fs_run_1_80: longest full-scale run in cycles 1-80; err_49_80_pct: |mean of cycles 49-80 - input|
    in % FS (the record is too short for a settled mean: the input stands in for it);
    vdd_release_v: VDD at the macro's pin (t_pin, vdd_pin) when PD falls.
    """
    codes, valid, rstl, edges = per_cycle(t, cols, vdd)
    pd_fall = m.crossings(t, cols["pd"], vdd / 2, rising=False)[0]
    vin = vin_fs * m.FS_PP / 2
    return {
        "fs_run_1_80": m.longest_run(m.window(codes, 1, 80)),
        "err_49_80_pct": abs(float(m.pct_fs(m.mean_volts(m.window(codes, 49, 80)) - vin))),
        "release_cycle": release_cycle(rstl),
        "valid_cycle": m.first_valid_cycle(valid),
        "vdd_release_v": float(m.sample(t_pin, vdd_pin, [pd_fall])[0]),
    }


def main(argv):
    if len(argv) != 2 or argv[1] not in ("dc", "sine", "power_up"):
        sys.exit("usage: python3 -m ctdsm.loop_figures dc|sine|power_up")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        t, cols, vdd, vin_fs, tone_bin = load(folder)
        if argv[1] == "power_up":
            t_pin, pin = m.read_columns(Path(folder, "power_up_vdd.txt"), ["vdd"])
            figures = power_up_figures(t, cols, vdd, vin_fs, t_pin, pin["vdd"])
        else:
            figures = dc_figures(t, cols, vdd, vin_fs) if argv[1] == "dc" else sine_figures(t, cols, vdd, tone_bin)
    except (m.MeasureError, OSError, ValueError) as err:
        sys.exit(f"loop_figures: {err}")
    m.print_figures(figures)


if __name__ == "__main__":
    main(sys.argv)
