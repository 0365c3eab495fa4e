"""The continuous-time loop: filter, OTA and RDAC as one linear system, sampled by the quantizer."""
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm

from .ota import Ota
from .quantizer import quantize, volts
from .rdac import TS, Rdac
from .sab import Sab


@dataclass(frozen=True)
class Tone:
    """VIN(t) = amplitude cos(2 pi frequency t + phase) + offset, volts differential."""
    amplitude: float = 0.0
    frequency: float = 0.0
    phase: float = 0.0
    offset: float = 0.0

    def __call__(self, t):
        return self.amplitude * math.cos(2 * math.pi * self.frequency * t + self.phase) + self.offset


@dataclass
class Record:
    codes: np.ndarray
    vl_peak: float
    vl: np.ndarray = field(repr=False)


class Filter:
    """The loop filter, OTA and RDAC ladder as ds/dt = A s + Bu u + Bw w, in differential volts.

    Each side is one half of a symmetric circuit, so the half circuit driven by differential
    sources gives differential node voltages. State: the OTA's own states, then v_C2 = Y - X and
    v_C1 = K - X, then the inner nodes of the RDAC ladder. w is the units' Thevenin voltage.
    """

    def __init__(self, sab: Sab, ota: Ota, rdac: Rdac):
        self.sab, self.ota, self.rdac = sab, ota, rdac
        ao, bo, co, do = ota.state_space() if not ota.ideal else (np.zeros((0, 0)),) * 4
        self.n_ota = ao.shape[0]
        self.n_ladder = rdac.pieces - 1
        n = self.n_ota + 2 + self.n_ladder
        self.n = n

        # node voltages as rows on the state: y = -(C_o z + D_o x), x = y - v_C2
        d = 0.0 if ota.ideal else float(np.atleast_2d(do)[0, 0])
        self.x_row = np.zeros(n)
        self.y_row = np.zeros(n)
        i_c2, i_c1 = self.n_ota, self.n_ota + 1
        if ota.ideal:
            self.y_row[i_c2] = 1.0
        else:
            self.x_row[:self.n_ota] = -np.asarray(co).ravel() / (1 + d)
            self.x_row[i_c2] = -1.0 / (1 + d)
            self.y_row = self.x_row.copy()
            self.y_row[i_c2] += 1.0
        k_row = self.x_row.copy()
        k_row[i_c1] += 1.0

        # currents into X, each a row on [state, u, w]
        def row(state_row, u=0.0, w=0.0):
            return np.concatenate([state_row, [u, w]])

        s = sab
        i_in = row(-self.x_row / s.r_in, u=1 / s.r_in)
        i_r2 = row((self.y_row - self.x_row) / s.r2)
        i_r1 = row((-self.y_row - k_row) / s.r1)
        r_piece = rdac.r_unit / rdac.units / rdac.pieces
        c_node = rdac.c_piece * rdac.units
        if self.n_ladder:
            last = np.zeros(n)
            last[n - 1] = 1.0
            i_dac = row((last - self.x_row) / r_piece)
        else:
            i_dac = row(-self.x_row * rdac.units / rdac.r_unit, w=rdac.units / rdac.r_unit)

        m = np.zeros((n, n + 2))
        m[i_c2] = -(i_in + i_r2 + i_r1 + i_dac) / s.c2
        m[i_c1] = i_r1 / s.c1
        if not ota.ideal:
            m[:self.n_ota, :self.n_ota] = ao
            m[:self.n_ota] += np.outer(np.asarray(bo).ravel(), row(self.x_row))

        # ladder: w, node 1 .. node m-1, X
        for j in range(self.n_ladder):
            here = self.n_ota + 2 + j
            left = row(np.eye(n)[here - 1]) if j else row(np.zeros(n), w=1.0)
            right = row(np.eye(n)[here + 1]) if j < self.n_ladder - 1 else row(self.x_row)
            m[here] = (left + right - 2 * row(np.eye(n)[here])) / (r_piece * c_node)

        self.a = m[:, :n]
        self.bu = m[:, n]
        self.bw = m[:, n + 1]
        # V_L in the loop's sign: OUTP - OUTN of the OTA, -y
        self.vl_row = -self.y_row

    def forced(self, tone: Tone):
        """Steady-state response to the tone alone: (phasor state, DC state)."""
        s = 2j * math.pi * tone.frequency
        phasor = np.linalg.solve(s * np.eye(self.n) - self.a, self.bu) * tone.amplitude
        dc = np.linalg.solve(-self.a, self.bu) * tone.offset if tone.offset else np.zeros(self.n)
        return phasor * np.exp(1j * tone.phase), dc

    def step(self, h):
        """Exact transition over h with w held: s(t+h) = Phi s(t) + Gamma w."""
        big = np.zeros((self.n + 1, self.n + 1))
        big[:self.n, :self.n] = self.a * h
        big[:self.n, self.n] = self.bw * h
        e = expm(big)
        return e[:self.n, :self.n], e[:self.n, self.n]


def simulate(filt: Filter, tone: Tone, cycles, beta=0.98, offset=0.0, points=4, first_code=8,
             skip=0):
    """Run the loop for `cycles` samples; the codes, and V_L at `points` instants a cycle.

    The V_L peak leaves out the first `skip` cycles (the loop's start from reset).

    At each sampling instant t_n = n Ts the quantizer decides
        y = VIN + V_L + beta (VIN - V(D[n-1])),
    and the RDAC moves to D[n] at t_n + t_switch. Between those events the filter is integrated
    exactly: the tone's part in closed form, the rest by the matrix exponential with w held.
    """
    t_switch = filt.rdac.t_switch
    if not 0 < t_switch < TS:
        raise ValueError("the DAC must switch inside the cycle")
    phasor, dc = filt.forced(tone)
    omega = 2 * math.pi * tone.frequency

    # transitions: sample -> switch, then switch -> next sample in `points` - 1 pieces
    pre = filt.step(t_switch)
    tail = TS - t_switch
    pieces = max(points - 1, 1)
    post = filt.step(tail / pieces)
    vl_forced = filt.vl_row @ phasor
    vl_dc = filt.vl_row @ dc

    def vl_tone(t):
        return (vl_forced * np.exp(1j * omega * t)).real + vl_dc

    # start from a reset filter: the homogeneous part cancels the tone's part at t = 0
    state = -(phasor.real + dc)
    code_prev = first_code
    codes = np.empty(cycles, dtype=int)
    vl = np.empty((cycles, pieces + 1))
    for n in range(cycles):
        t = n * TS
        vin = tone(t)
        v_l = filt.vl_row @ state + vl_tone(t)
        code = quantize(vin + v_l + beta * (vin - volts(code_prev)), offset)
        codes[n] = code
        vl[n, 0] = v_l
        state = pre[0] @ state + pre[1] * filt.rdac.source(code_prev)
        w = filt.rdac.source(code)
        for j in range(pieces):
            vl[n, j + 1] = filt.vl_row @ state + vl_tone(t + t_switch + j * tail / pieces)
            state = post[0] @ state + post[1] * w
        code_prev = code
    if skip >= cycles:
        raise ValueError("nothing left after the skipped cycles")
    return Record(codes=codes, vl_peak=float(np.abs(vl[skip:]).max()), vl=vl)
