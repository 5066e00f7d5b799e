# Predistortion sets against the sampled loop of the reference

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "rtl" / "gen"))
import calibration_tables  # noqa: E402
import test_calibration_reference as reference  # noqa: E402

GATE = 16


def sections_for(gain_hz, zero_hz):
    return calibration_tables.predistortion_sections(gain_hz / reference.REFERENCE_HZ,
                                                     2 * math.pi * zero_hz / reference.REFERENCE_HZ)


def run_filter(sections, x):
    for numerator, denominator in sections:
        y = np.zeros(len(x))
        for i in range(len(x)):
            past = [x[i - j] if i >= j else x[0] for j in range(3)]
            out = [y[i - j] if i >= j else x[0] for j in range(3)]
            y[i] = sum(numerator[j] * past[j] for j in range(3)) - sum(denominator[j] * out[j] for j in (1, 2))
        x = y
    return x


def hop_settling_ns(loop_gain_hz, loop_zero_hz, sections, step=0.125, before=100, after=400):
    """Last 16-cycle gate centre, from the request, with the output more than 100 ppm off."""
    setpoint = np.concatenate([np.zeros(before), np.full(after, step)])
    shaped = run_filter(sections, setpoint) if sections else setpoint
    ring = reference.ring_phase(loop_gain_hz, loop_zero_hz, np.cumsum(shaped))
    last = 0.0
    for i in range(before - GATE, before + after - GATE):
        frequency = (ring[i + GATE] - ring[i]) / GATE
        if abs(frequency - step) / (10.0 + step) > 100e-6:
            last = (i + GATE / 2 - before) * reference.PERIOD_S * 1e9
    return last


def test_sections_have_unit_dc_gain():
    print("predistortion: each section passes a constant set-point unchanged")
    for zero_scale in (0.7, 1.0, 1.5):
        for numerator, denominator in sections_for(reference.NOMINAL_GAIN_HZ, reference.NOMINAL_ZERO_HZ * zero_scale):
            assert np.sum(numerator) == pytest.approx(np.sum(denominator), rel=1e-12)


def test_hop_settles_with_the_fitted_set():
    print("predistortion: a hop of 1/8 settles to 100 ppm within 90 ns on the loop it was designed for")
    for zero_scale in (0.7, 1.0, 1.5):
        zero = reference.NOMINAL_ZERO_HZ * zero_scale
        gain = calibration_tables.gain_for(10e6, 2 * math.pi * zero / reference.REFERENCE_HZ) * reference.REFERENCE_HZ
        settled = hop_settling_ns(gain, zero, sections_for(gain, zero))
        bare = hop_settling_ns(gain, zero, None)
        print(f"  fz {zero / 1e3:.0f} kHz, K {gain / 1e6:.2f} MHz: {settled:.1f} ns, {bare:.1f} ns without")
        assert settled < 90.0
        assert bare > 400.0


def test_wrong_gain_or_zero_slows_the_hop():
    print("predistortion: a set for a gain 30% off, or a zero 30% off, misses 90 ns")
    gain, zero = reference.NOMINAL_GAIN_HZ, reference.NOMINAL_ZERO_HZ
    for design_gain, design_zero in ((gain * 1.3, zero), (gain / 1.3, zero), (gain, zero * 1.3), (gain, zero / 1.3)):
        settled = hop_settling_ns(gain, zero, sections_for(design_gain, design_zero))
        print(f"  designed for K {design_gain / 1e6:.1f} MHz, fz {design_zero / 1e3:.0f} kHz: {settled:.1f} ns")
        assert settled > 90.0


def test_varactor_is_in_the_loop_model():
    print("predistortion: the tables' C3 holds the varactor load")
    assert calibration_tables.C3_OVER_C1 == pytest.approx((0.5e-12 + 140e-15) / 80e-12)
    gain, zero = reference.NOMINAL_GAIN_HZ, reference.NOMINAL_ZERO_HZ
    assert hop_settling_ns(gain, zero, sections_for(gain, zero)) < 90.0


def test_garbled_loop_fails():
    print("predistortion: a zero, negative or missing gain or zero raises")
    for gain, zero in ((0.0, 0.0078), (0.1, -1.0), (float("nan"), 0.0078)):
        with pytest.raises(ValueError):
            calibration_tables.predistortion_fields(gain, zero)
