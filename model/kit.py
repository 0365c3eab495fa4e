"""Kit arithmetic for the loop filter's devices (rppd, cap_cmim at typical)."""
import math

# rppd: R = slope x l + heads, from a two-length fit of the typical models
RPPD = {1.0: (256.9, 70.0), 0.5: (507.8, 140.0)}
# cap_cmim: C = area x w l + perimeter x (w + l), fF and um
CMIM_AREA = 1.5
CMIM_PERIMETER = 0.08
CMIM_MAX = 8e-12


def rppd_length(r, w=1.0):
    """Length in um of an rppd of width w um (1 or 0.5) for r ohms."""
    slope, heads = RPPD[w]
    return (r - heads) / slope


def cmim_side(c):
    """Side in um of a square cap_cmim of c farads."""
    if c > CMIM_MAX:
        raise ValueError("a cap_cmim holds at most 8 pF")
    fF = c * 1e15
    return (-2 * CMIM_PERIMETER + math.sqrt(4 * CMIM_PERIMETER ** 2 + 4 * CMIM_AREA * fF)) / (2 * CMIM_AREA)


def cmim_value(side):
    """Capacitance in farads of a square cap_cmim of side um."""
    return (CMIM_AREA * side * side + CMIM_PERIMETER * 2 * side) * 1e-15
