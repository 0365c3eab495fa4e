"""The resistor feedback DAC: 15 units a side, each a ladder of series rppd pieces."""
from dataclasses import dataclass

import numpy as np

from .quantizer import LEVELS

TS = 25e-9


@dataclass(frozen=True)
class Rdac:
    """Per-side RDAC of 15 units R_u, each in `pieces` series pieces with c_piece at the inner nodes.

    t_switch is the time from the sampling instant to the units' switching (the CLK fall and the
    retiming latch and drivers). level_errors, if given, are 16 errors in volts of the units'
    differential Thevenin voltage, one a code (unit mismatch).
    """
    r_unit: float = 187.5e3
    units: int = 15
    pieces: int = 4
    c_piece: float = 40e-15
    vref: float = 1.0
    t_switch: float = TS / 2 + 0.35e-9
    level_errors: tuple | None = None

    @property
    def delay(self):
        """Elmore delay of a unit's output current into a virtual ground."""
        m = self.pieces
        fractions = np.arange(1, m) / m
        return float(np.sum(self.c_piece * self.r_unit * fractions * (1 - fractions)))

    def source(self, code):
        """Differential Thevenin voltage of the units for a code, behind R_u / 15 a side."""
        w = -(2.0 * code - (LEVELS - 1)) / (LEVELS - 1) * self.vref
        if self.level_errors is not None:
            w += self.level_errors[code]
        return w


def c_piece_for_delay(delay, r_unit, pieces=4):
    """The inner-node capacitance that gives a unit the Elmore delay `delay`."""
    fractions = np.arange(1, pieces) / pieces
    return delay / (r_unit * float(np.sum(fractions * (1 - fractions))))
