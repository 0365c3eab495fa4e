"""The loop model in loop_sine's conditions and on long records, at each corner.

    python3 -m model.loop_sine [--design present|65afd58] [--gain 1.0] [--corners tt ss_cold ff_hot]

Per corner: the SNDR of long records (8192 codes after 512, eight tones of the band, their noise
powers averaged), the largest V_L over them, and the spread of loop_sine's own record (a -3 dBFS
tone on bin 3 of 512, the record from cycle 49 after a reset filter) over tone phases. The model is
noiseless, as the transistor transient is.
"""
import argparse
import math

import numpy as np

from ctdsm.measure import MeasureError

from .corners import DESIGNS, build
from .figures import sine

LONG_BINS = (37, 49, 61, 73, 97, 121, 151, 181)     # of 8192: 181 to 1104 kHz
PHASES = 40
SEED = 1


def long_record(filt, beta, bins=LONG_BINS, points=8192):
    """SNDR (dB) of the noise powers of several tones averaged, and the largest V_L (V)."""
    runs = [sine(filt, beta, points=points, tone_bin=k) for k in bins]
    sndr = np.array([r[0] for r in runs])
    return float(-10 * math.log10(np.mean(10 ** (-sndr / 10)))), max(r[1] for r in runs)


def short_records(filt, beta, phases=PHASES, seed=SEED, tone_bin=3, n=512, first=49):
    """loop_sine's SNDR (dB) at `phases` tone phases drawn with a fixed seed."""
    rng = np.random.default_rng(seed)
    return np.array([sine(filt, beta, points=n, tone_bin=tone_bin, settle=first - 1, vl_points=2,
                          phase=rng.uniform(0, 2 * math.pi))[0] for _ in range(phases)])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--design", choices=sorted(DESIGNS), default="present")
    parser.add_argument("--gain", type=float, default=1.0)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    args = parser.parse_args(argv)
    sab, corners = DESIGNS[args.design]
    print(f"design {args.design}: C1 {sab.c1 * 1e12:.3f} pF, C2 {sab.c2 * 1e12:.3f} pF, R1 {sab.r1 / 1e3:.2f} k, "
          f"R2 {sab.r2 / 1e3:.0f} k, R_IN {sab.r_in / 1e3:.2f} k; loop gain x{args.gain}")
    for name in args.corners:
        filt, beta = build(corners[name], sab=sab, gain=args.gain)
        try:
            sndr, vl = long_record(filt, beta)
            p10, p50, p90 = np.percentile(short_records(filt, beta), [10, 50, 90])
            print(f"{name}: beta {beta:.3f}, long records {sndr:.2f} dB, V_L peak {vl * 1e3:.0f} mV; "
                  f"loop_sine's record p10 / p50 / p90 {p10:.2f} / {p50:.2f} / {p90:.2f} dB")
        except MeasureError as err:       # an unstable loop overloads: no tone on its bin
            print(f"{name}: beta {beta:.3f}, no figure: {err}")


if __name__ == "__main__":
    main()
