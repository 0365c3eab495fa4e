"""Single-amplifier biquad: R_IN, R1, R2, C1, C2 and the filter they make."""
import math
from dataclasses import dataclass, replace

FS = 40e6


@dataclass(frozen=True)
class Sab:
    """Per-side values of the loop filter (design/sab.spice), ohms and farads."""
    r_in: float = 5.0e3
    r1: float = 18.05e3
    r2: float = 303e3
    c1: float = 2.46e-12
    c2: float = 2.32e-12

    def scaled(self, res=1.0, cap=1.0):
        """The same filter with every resistor times res and every capacitor times cap."""
        return replace(self, r_in=self.r_in * res, r1=self.r1 * res, r2=self.r2 * res,
                       c1=self.c1 * cap, c2=self.c2 * cap)

    @property
    def k1(self):
        return 1.0 / (self.r_in * self.c2 * FS)

    @property
    def k2(self):
        return 1.0 / (self.r_in * self.c2 * self.r1 * self.c1 * FS ** 2)

    @property
    def wp(self):
        """Resonance in rad/sample."""
        return 1.0 / (FS * math.sqrt(self.r1 * self.r2 * self.c1 * self.c2))

    @property
    def damping(self):
        """Coefficient of s in the denominator over C2 R1 C1: zero when C2 = C1 (1 - R1/R2)."""
        return (self.c2 + self.r1 * self.c1 / self.r2 - self.c1) / (self.c2 * self.r1 * self.c1)

    def ideal_response(self, f):
        """V_L / (VIN - DAC) with an ideal OTA, in the loop's sign: (k1 s + k2) / (s^2 + d s + wp^2)."""
        s = 2j * math.pi * f
        num = 1.0 / (self.r_in * self.c2) * (s + 1.0 / (self.r1 * self.c1))
        den = s * s + self.damping * s + 1.0 / (self.r1 * self.r2 * self.c1 * self.c2)
        return num / den


def from_coefficients(k1, k2, wp, r_in=5.0e3):
    """Values for k1, k2, wp (normalised to FS) with no damping term, C2 = C1 (1 - R1/R2)."""
    c2 = 1.0 / (r_in * k1 * FS)
    r1c1 = k1 / (k2 * FS)
    r2 = 1.0 / ((wp * FS) ** 2 * r1c1 * c2)
    c1 = c2 + r1c1 / r2
    return Sab(r_in=r_in, r1=r1c1 / c1, r2=r2, c1=c1, c2=c2)
