"""Corner parameters of the loop model."""
from dataclasses import dataclass, replace

from .loop import Filter
from .ota import Ota
from .rdac import TS, Rdac, c_piece_for_delay
from .sab import Sab


@dataclass(frozen=True)
class Corner:
    """What the loop model takes from one corner.

    res, cap: rppd and cap_cmim against tt; ota: fitted in the filter (model.calibrate.fit_ota on
    the filter's V_L / VIN on transistors); r_unit: an RDAC unit with its switch; unit_delay: the
    unit current's delay; beta: the residual ELD coefficient of the CDAC of design beta 1.52; switch_delay:
    the RDAC switching after CLK falls (an estimate).
    """
    res: float
    cap: float
    ota: Ota
    r_unit: float
    unit_delay: float
    beta: float
    switch_delay: float = 0.35e-9


# r_unit, unit_delay: rdac_unit (r_kohm, delay_ns); beta: cdac_step; ota: the filter's AC response
CORNERS = {
    "tt": Corner(res=1.0, cap=1.0, ota=Ota(411.65, 6.2032e5, 1.0996e7, 1.6148e8),
                 r_unit=187.45e3, unit_delay=4.74e-9, beta=1.514),
    "ss_cold": Corner(res=1.0891, cap=1.0995, ota=Ota(504.86, 4.3006e5, 9.0117e6, 1.2107e8),
                      r_unit=204.2e3, unit_delay=5.17e-9, beta=1.504),
    "ff_hot": Corner(res=0.9183, cap=0.9006, ota=Ota(260.21, 9.6863e5, 1.6166e7, 2.9108e8),
                     r_unit=172.1e3, unit_delay=4.35e-9, beta=1.527),
}

# the loop of commit 65afd58: C1 3.07 pF, C2 2.89 pF, the CDAC of design beta 0.98 (cdac_step)
SAB_65AFD58 = Sab(c1=3.07e-12, c2=2.89e-12)
CORNERS_65AFD58 = {name: replace(CORNERS[name], beta=beta)
                   for name, beta in (("tt", 0.974), ("ss_cold", 0.963), ("ff_hot", 0.987))}
# the loop of commit b6d98fc: C1 2.64 pF, C2 2.49 pF, the CDAC of design beta 1.42 (cdac_step)
SAB_B6D98FC = Sab(c1=2.64e-12, c2=2.49e-12)
CORNERS_B6D98FC = {name: replace(CORNERS[name], beta=beta)
                   for name, beta in (("tt", 1.414), ("ss_cold", 1.403), ("ff_hot", 1.427))}
DESIGNS = {"present": (Sab(), CORNERS), "b6d98fc": (SAB_B6D98FC, CORNERS_B6D98FC),
           "65afd58": (SAB_65AFD58, CORNERS_65AFD58)}


def build(corner: Corner, sab=Sab(), gain=1.0, pieces=4):
    """The loop filter of `sab` (tt values) at a corner, and its beta.

    gain > 1 raises the filter's gain (R_IN and R_u both divided by it) on top of the corner.
    """
    scaled = sab.scaled(corner.res, corner.cap)
    scaled = replace(scaled, r_in=scaled.r_in / gain)
    r_unit = corner.r_unit * sab.r_in / Sab().r_in / gain
    rdac = Rdac(r_unit=r_unit, pieces=pieces,
                c_piece=c_piece_for_delay(corner.unit_delay, corner.r_unit, pieces) * gain,
                t_switch=TS / 2 + corner.switch_delay)
    return Filter(scaled, corner.ota, rdac), corner.beta
