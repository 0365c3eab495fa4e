"""Model parameters from block runs: the OTA fitted inside the loop filter."""
import numpy as np
from scipy.optimize import least_squares

from .ota import Ota
from .rdac import Rdac


def filter_response(sab, ota, r_dac, f):
    """V_L / VIN of the filter alone, the DAC a plain resistor r_dac a side (as in ota_loop)."""
    from .loop import Filter

    filt = Filter(sab, ota, Rdac(r_unit=15 * r_dac, pieces=1))
    eye = np.eye(filt.n)
    return np.array([filt.vl_row @ np.linalg.solve(2j * np.pi * x * eye - filt.a, filt.bu)
                     for x in np.asarray(f, float)])


def fit_ota(f, measured, sab, r_dac, f_min=1e4, f_max=40e6, start=(400, 0.6e6, 10e6, 150e6)):
    """A0, f1, f2, fz that make the model's filter match a measured V_L / VIN.

    The fit is on log magnitude and phase from f_min to f_max, so the OTA is judged where the
    loop uses it, with the filter's own loads.
    """
    f, measured = np.asarray(f, float), np.asarray(measured, complex)
    keep = (f >= f_min) & (f <= f_max)
    if keep.sum() < 8 or not np.all(np.isfinite(measured[keep])):
        raise ValueError("too few finite points to fit the OTA")
    f, measured = f[keep], measured[keep]

    def misfit(p):
        r = np.log(filter_response(sab, Ota(*np.exp(p)), r_dac, f) / measured)
        return np.concatenate([r.real, r.imag])

    return Ota(*np.exp(least_squares(misfit, np.log(start)).x))
