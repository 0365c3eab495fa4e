"""Known answers for the loop model: filter, quantizer, exact integration and a short loop run."""
import math

import numpy as np
import pytest

from model.calibrate import filter_response, fit_ota
from model.corners import CORNERS, build
from model.kit import cmim_side, cmim_value, rppd_length
from model.loop import Filter, Tone, simulate
from model.ota import Ota
from model.quantizer import LSB, THRESHOLDS, quantize, volts
from model.rdac import TS, Rdac, c_piece_for_delay
from model.sab import FS, Sab, from_coefficients


# filter coefficients from R and C

def test_sab_coefficients_of_the_present_filter():
    sab = Sab()
    # C1 2.46 pF, C2 2.32 pF, R_IN 5 k, R1 18.05 k, R2 303 k
    assert sab.k1 == pytest.approx(2.155, rel=1e-3)
    assert sab.k2 == pytest.approx(1.2134, rel=1e-3)
    assert sab.wp == pytest.approx(0.14151, rel=1e-3)


def test_from_coefficients_round_trip_without_damping():
    sab = from_coefficients(1.45, 0.94, 0.125)
    assert (sab.k1, sab.k2, sab.wp) == pytest.approx((1.45, 0.94, 0.125), rel=1e-12)
    assert sab.damping == pytest.approx(0.0, abs=1e-6)
    assert sab.c2 == pytest.approx(sab.c1 * (1 - sab.r1 / sab.r2), rel=1e-12)


def test_scaled_moves_every_time_constant():
    sab = Sab().scaled(1.1, 1.1)
    assert sab.k1 == pytest.approx(Sab().k1 / 1.21)
    assert sab.k2 == pytest.approx(Sab().k2 / 1.21 ** 2)
    assert sab.wp == pytest.approx(Sab().wp / 1.21)


# the filter in the loop model

def ideal_filter(sab):
    return Filter(sab, Ota(), Rdac(r_unit=37.5 * sab.r_in, pieces=1))


def test_ideal_filter_dc_gain_and_sign():
    sab = from_coefficients(1.73, 0.78, 0.1134)
    h = filter_response(sab, Ota(), 2.5 * sab.r_in, [1.0])[0]
    assert h.real == pytest.approx(sab.r2 / sab.r_in, rel=1e-6)      # +R2/R_IN, the loop's sign
    assert abs(h.imag) < 1e-3


def test_ideal_filter_resonates_at_wp():
    sab = from_coefficients(1.73, 0.78, 0.1134)
    poles = np.linalg.eigvals(ideal_filter(sab).a)
    assert sorted(abs(poles.imag)) == pytest.approx([sab.wp * FS] * 2, rel=1e-9)
    assert np.all(abs(poles.real) < 1e-6 * sab.wp * FS)


def test_filter_with_finite_gain_at_dc():
    # closed form: L / VIN = (R2 / R_IN) A0 / (A0 + R2 (1/R_IN + 1/R2 + 1/R_dac))
    sab, a0, r_dac = Sab(), 300.0, 12.5e3
    h = filter_response(sab, Ota(a0=a0), r_dac, [1.0])[0]
    g = 1 / sab.r_in + 1 / sab.r2 + 1 / r_dac
    assert h.real == pytest.approx(sab.r2 / sab.r_in * a0 / (a0 + sab.r2 * g), rel=1e-6)


def test_ota_fit_recovers_a_known_ota():
    sab, truth = Sab(), Ota(400.0, 0.6e6, 12e6, 150e6)
    f = np.logspace(4, 7.6, 60)
    fitted = fit_ota(f, filter_response(sab, truth, 12.5e3, f), sab, 12.5e3)
    assert fitted.a0 == pytest.approx(truth.a0, rel=1e-3)
    assert fitted.f1 == pytest.approx(truth.f1, rel=1e-3)
    assert fitted.gbw == pytest.approx(truth.gbw, rel=1e-3)


def test_ota_fit_refuses_a_short_record():
    with pytest.raises(ValueError):
        fit_ota([1e5, 1e6], [1.0, 1.0], Sab(), 12.5e3)


# quantizer

def test_quantizer_levels_and_lsb():
    assert volts(0) == pytest.approx(-0.4)
    assert volts(15) == pytest.approx(0.4)
    assert volts(8) - volts(7) == pytest.approx(LSB)
    assert LSB == pytest.approx(0.05333, rel=1e-3)
    assert len(THRESHOLDS) == 15 and THRESHOLDS[7] == pytest.approx(0.0)


def test_quantizer_signs_and_ends():
    assert quantize(+1e-6) == 8
    assert quantize(-1e-6) == 7
    assert quantize(5.0) == 15
    assert quantize(-5.0) == 0
    assert [quantize(volts(d)) for d in range(16)] == list(range(16))
    assert quantize(0.01, offset=0.02) == 7          # an offset moves every threshold up


# exact integration

def test_step_matches_closed_form_dac_step():
    # ideal OTA, no ladder: a DAC current I0 from rest gives
    # y(t) = -(I0 / C2) (sin(wp t) / wp + a (1 - cos(wp t)) / wp^2), a = 1 / (R1 C1)
    sab = from_coefficients(1.73, 0.78, 0.1134)
    filt = ideal_filter(sab)
    w = 0.8
    i0 = w * filt.rdac.units / filt.rdac.r_unit
    wp = sab.wp * FS
    a = 1 / (sab.r1 * sab.c1)
    for h in (7e-9, TS, 1e-6):
        phi, gamma = filt.step(h)
        vl = filt.vl_row @ (phi @ np.zeros(filt.n) + gamma * w)
        y = -(i0 / sab.c2) * (math.sin(wp * h) / wp + a * (1 - math.cos(wp * h)) / wp ** 2)
        assert vl == pytest.approx(-y, rel=1e-9)


def test_step_composes():
    filt, _ = build(CORNERS["tt"])
    phi1, gamma1 = filt.step(10e-9)
    phi2, gamma2 = filt.step(20e-9)
    state = np.linspace(-0.1, 0.1, filt.n)
    two = phi1 @ (phi1 @ state + gamma1 * 0.3) + gamma1 * 0.3
    assert two == pytest.approx(phi2 @ state + gamma2 * 0.3, rel=1e-9, abs=1e-12)


def test_ladder_delay():
    rdac = Rdac(r_unit=187.5e3, pieces=4, c_piece=40e-15)
    assert rdac.delay == pytest.approx(0.625 * 187.5e3 * 40e-15)
    assert c_piece_for_delay(rdac.delay, 187.5e3) == pytest.approx(40e-15)


# the loop

@pytest.mark.parametrize("vin", [0.2, -0.2, 0.05])
def test_loop_tracks_dc(vin):
    filt, beta = build(CORNERS["tt"])
    record = simulate(filt, Tone(offset=vin), 1200, beta=beta, skip=100)
    mean = volts(record.codes[176:]).mean()
    print(f"dc {vin:+.3f} V: mean {mean:+.5f} V, V_L peak {record.vl_peak * 1e3:.1f} mV")
    assert mean == pytest.approx(vin, abs=0.5e-3)
    assert record.vl_peak < 0.15
    full = np.isin(record.codes[100:], [0, 15]).astype(int)
    assert np.convolve(full, np.ones(8), "valid").max() < 8


def test_loop_refuses_a_switch_outside_the_cycle():
    filt = Filter(Sab(), Ota(), Rdac(pieces=1, t_switch=TS))
    with pytest.raises(ValueError):
        simulate(filt, Tone(), 10)


def test_loop_refuses_nothing_after_skip():
    filt, beta = build(CORNERS["tt"])
    with pytest.raises(ValueError):
        simulate(filt, Tone(), 10, beta=beta, skip=10)


# kit arithmetic

def test_kit_sizes_of_the_present_filter():
    assert rppd_length(5000) == pytest.approx(19.19, abs=0.01)
    assert rppd_length(151500, 0.5) == pytest.approx(298.07, abs=0.01)
    assert cmim_side(2.32e-12) == pytest.approx(39.27, abs=0.01)
    assert cmim_value(40.44) == pytest.approx(2.4596e-12, rel=1e-4)
    with pytest.raises(ValueError):
        cmim_side(9e-12)


# the loop's SNDR (model.loop_sine)

def test_ideal_loop_reads_the_plans_sqnr():
    # the architecture plan: ideal OTA and quantizer, NRZ DAC 0.67 Ts late, beta 0.98: 71.5 dB at -3 dBFS
    from model.loop_sine import long_record
    sab = from_coefficients(1.73, 0.78, 0.1134)
    filt = Filter(sab, Ota(), Rdac(r_unit=37.5 * sab.r_in, pieces=1, t_switch=0.67 * TS))
    sndr, vl = long_record(filt, 0.98)
    print(f"ideal loop: {sndr:.2f} dB, V_L peak {vl * 1e3:.0f} mV")
    assert sndr == pytest.approx(71.5, abs=1.5)
    assert vl < 0.3


def test_short_records_are_seeded_and_spread():
    from model.loop_sine import short_records
    filt, beta = build(CORNERS["tt"])
    a = short_records(filt, beta, phases=6)
    assert a == pytest.approx(short_records(filt, beta, phases=6))
    assert a.size == 6 and np.ptp(a) > 0.1


def test_present_loop_holds_its_corners():
    # the loop centred on ss_cold: 67 dB or more there, and stable at ff_hot with its gain x1.15
    from model.loop_sine import long_record
    filt, beta = build(CORNERS["ss_cold"])
    assert long_record(filt, beta)[0] >= 67.0
    filt, beta = build(CORNERS["ff_hot"], gain=1.15)
    sndr, vl = long_record(filt, beta)
    print(f"ff_hot x1.15: {sndr:.2f} dB, V_L peak {vl * 1e3:.0f} mV")
    assert vl < 0.3 and sndr > 67.0
