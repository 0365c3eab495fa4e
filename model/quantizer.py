"""The SAR's 16-level quantizer and the code-to-volts map."""
import numpy as np

LEVELS = 16
FULL_SCALE = 0.4          # V differential peak
LSB = 2 * FULL_SCALE / (LEVELS - 1)


def volts(code):
    """V(D) = (2 D - 15) / 15 x 0.4 V, differential."""
    return (2.0 * np.asarray(code) - (LEVELS - 1)) / (LEVELS - 1) * FULL_SCALE


# 15 thresholds, halfway between neighbouring levels
THRESHOLDS = (volts(np.arange(LEVELS - 1)) + volts(np.arange(1, LEVELS))) / 2


def quantize(y, offset=0.0):
    """The code whose level is nearest y: the number of thresholds (plus offset) below y."""
    return int(np.searchsorted(THRESHOLDS + offset, y, side="left"))
