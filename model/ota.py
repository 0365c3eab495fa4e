"""The OTA as a linear voltage amplifier with finite gain and bandwidth."""
import math
from dataclasses import dataclass

import numpy as np
from scipy import signal


@dataclass(frozen=True)
class Ota:
    """A(s) = A0 (1 + s/wz) / ((1 + s/w1)(1 + s/w2)), frequencies in Hz; None drops a term.

    a0=None is the ideal OTA (infinite gain, a virtual ground at X).
    """
    a0: float | None = None
    f1: float | None = None
    f2: float | None = None
    fz: float | None = None

    @property
    def ideal(self):
        return self.a0 is None

    @property
    def gbw(self):
        return self.a0 * self.f1 if self.f1 else math.inf

    def zpk(self):
        """Zeros, poles (rad/s) and gain of A(s)."""
        zeros = [-2 * math.pi * self.fz] if self.fz else []
        poles = [-2 * math.pi * f for f in (self.f1, self.f2) if f]
        gain = self.a0 * np.prod([-p for p in poles]) / np.prod([-z for z in zeros])
        return zeros, poles, gain

    def state_space(self):
        """(A, B, C, D) of the OTA; a pure gain has no states."""
        zeros, poles, gain = self.zpk()
        if not poles:
            return np.zeros((0, 0)), np.zeros((0, 1)), np.zeros((1, 0)), np.array([[self.a0]])
        a, b, c, d = signal.zpk2ss(zeros, poles, gain)
        return a, b, c, d

    def response(self, f):
        s = 2j * math.pi * np.asarray(f, float)
        zeros, poles, gain = self.zpk()
        h = gain * np.ones_like(s)
        for z in zeros:
            h = h * (s - z)
        for p in poles:
            h = h / (s - p)
        return h
