"""Figures of a model run: SNDR of a -3 dBFS tone and the V_L peak."""
import math

import numpy as np

from ctdsm.measure import sndr_db

from .loop import Tone, simulate
from .quantizer import FULL_SCALE, volts
from .rdac import TS

BAND = 1.25e6
AMPLITUDE = FULL_SCALE * 10 ** (-3 / 20)


def band_bins(points):
    return int(round(BAND * TS * points))


def sine(filt, beta, points=16384, tone_bin=97, settle=512, vl_points=8, phase=0.0):
    """SNDR in dB of a record of `points` codes after `settle` cycles, and the V_L peak in volts."""
    if points < 64 or settle < 0:
        raise ValueError("a record of 64 points or more is needed")
    tone = Tone(AMPLITUDE, tone_bin / (points * TS), phase)
    record = simulate(filt, tone, settle + points, beta=beta, points=vl_points, skip=settle)
    return sndr_db(volts(record.codes[settle:]), tone_bin, band_bins(points)), record.vl_peak
