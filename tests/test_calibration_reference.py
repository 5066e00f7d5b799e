# Sampled charge-pump loop for the calibration tests

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
REFERENCE_HZ = 400e6
PERIOD_S = 1.0 / REFERENCE_HZ
R1_OHM = 4e3
KV_HZ_PER_V = 1.2e9
C2_RATIO = 1.5 / 80
# R3 (C3 + 140 fF of varactor) over R1 C1, the varactor load of the committed calibration tables
TAU3_RATIO = 8e3 * (0.5e-12 + 140e-15) / (4e3 * 80e-12)
# Pump current of 38.7 + 3.24 x trim uA, in codes
PUMP_BASE = 11.94
# The high pump range gives twice the unit current where the low gives 0.75 of it
HIGH_RANGE = 2 / 0.75
NOMINAL_GAIN_HZ = 84e-6 * KV_HZ_PER_V * R1_OHM / 10
NOMINAL_ZERO_HZ = 1.0 / (2 * math.pi * R1_OHM * 80e-12)


def expm(matrix):
    """Matrix exponential by scaling, Taylor series and squaring."""
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2**squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 24):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def loop_matrices(gain_hz, zero_hz, c2_ratio=C2_RATIO, tau3_ratio=TAU3_RATIO):
    """One reference cycle of the loop: filter nodes C1, vcp, vctrl and the ring phase in cycles.

    The pump charge of a cycle is an impulse at the reference edge, proportional to the
    phase error in ring cycles. Returns the transition matrix and the charge input vector.
    """
    if not (gain_hz > 0 and zero_hz > 0 and math.isfinite(gain_hz) and math.isfinite(zero_hz)):
        raise ValueError(f"loop gain {gain_hz} and zero {zero_hz} must be positive")
    c1 = 1.0 / (2 * math.pi * zero_hz * R1_OHM)
    c2 = c1 * c2_ratio
    r3 = 2 * R1_OHM
    c3 = tau3_ratio * R1_OHM * c1 / r3
    n = 10.0
    pump_a = gain_hz * n / (KV_HZ_PER_V * R1_OHM)
    system = np.zeros((4, 4))
    system[0, :3] = [-1 / (R1_OHM * c1), 1 / (R1_OHM * c1), 0]
    system[1, :3] = [1 / (R1_OHM * c2), -1 / (R1_OHM * c2) - 1 / (r3 * c2), 1 / (r3 * c2)]
    system[2, :3] = [0, 1 / (r3 * c3), -1 / (r3 * c3)]
    system[3, 2] = KV_HZ_PER_V
    transition = expm(system * PERIOD_S)
    charge = np.array([0.0, pump_a * PERIOD_S / n / c2, 0.0, 0.0])
    return transition, charge


def ring_phase(gain_hz, zero_hz, divider_phase, **ratios):
    """Ring excess phase (cycles) at each reference edge for a divider phase sequence (cycles)."""
    transition, charge = loop_matrices(gain_hz, zero_hz, **ratios)
    state = np.zeros(4)
    phase = np.zeros(len(divider_phase))
    for k, target in enumerate(divider_phase):
        phase[k] = state[3]
        state = transition @ (state + charge * (target - state[3]))
    return phase


def step_residual(gain_hz, zero_hz, length=512, direction=1):
    """Residual e(k) in eighths after a modulus step of 1/16 at k = 0, the ramp removed."""
    ramp = direction * np.arange(length) / 16.0
    phase = ring_phase(gain_hz, zero_hz, ramp)
    return 8.0 * direction * (phase - ramp)


def closed_loop(gain_hz, zero_hz, frequency_hz, **ratios):
    """Reference-to-output phase response at one frequency."""
    transition, charge = loop_matrices(gain_hz, zero_hz, **ratios)
    feedback = np.zeros((4, 4))
    feedback[:, 3] = charge
    closed = transition @ (np.eye(4) - feedback)
    drive = transition @ charge
    z = np.exp(2j * math.pi * frequency_hz * PERIOD_S)
    state = np.linalg.solve(z * np.eye(4) - closed, drive)
    return state[3]


def bandwidth(gain_hz, zero_hz, **ratios):
    """Closed-loop -3 dB frequency (Hz) of reference-to-output phase."""
    limit = 1.0 / math.sqrt(2.0)
    low = high = 1e4
    while abs(closed_loop(gain_hz, zero_hz, high, **ratios)) >= limit:
        low, high = high, high * 1.2
        if high > REFERENCE_HZ / 2:
            raise ValueError("no -3 dB point below half the reference")
    for _ in range(50):
        middle = 0.5 * (low + high)
        if abs(closed_loop(gain_hz, zero_hz, middle, **ratios)) >= limit:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def analytic_bandwidth(gain_hz, zero_hz):
    """-3 dB frequency of the continuous second-order loop K (s + wz) / (s^2 + K s + K wz)."""
    natural = math.sqrt(gain_hz * 2 * math.pi * zero_hz)
    damping2 = (gain_hz / (2 * natural)) ** 2
    term = 1 + 2 * damping2
    return natural * math.sqrt(term + math.sqrt(term**2 + 1)) / (2 * math.pi)


def test_slow_loop_matches_continuous_bandwidth():
    print("reference: a slow loop without upper poles has the analytic -3 dB frequency")
    for gain in (2 * math.pi * 0.5e6, 2 * math.pi * 1e6):
        simulated = bandwidth(gain, 20e3, c2_ratio=1e-5, tau3_ratio=1e-5)
        expected = analytic_bandwidth(gain, 20e3)
        print(f"  K {gain / 1e6:.2f} MHz: {simulated / 1e6:.4f} against {expected / 1e6:.4f} MHz")
        assert simulated == pytest.approx(expected, rel=0.01)


def test_bandwidth_follows_gain():
    print("reference: doubling K raises the bandwidth well above the 2% tolerance")
    single = bandwidth(NOMINAL_GAIN_HZ, NOMINAL_ZERO_HZ)
    double = bandwidth(2 * NOMINAL_GAIN_HZ, NOMINAL_ZERO_HZ)
    print(f"  {single / 1e6:.3f} MHz and {double / 1e6:.3f} MHz")
    assert 9.0e6 < single < 11.0e6
    assert double > 1.6 * single


def test_first_cycles_of_a_step():
    print("reference: the ring does not move before the first charge, then follows the step")
    residual = step_residual(NOMINAL_GAIN_HZ, NOMINAL_ZERO_HZ)
    # The divider leads by 1/16 cycle at cycle 1, and the first charge has barely moved the ring at cycle 2
    assert residual[0] == pytest.approx(0.0, abs=1e-12)
    assert residual[1] == pytest.approx(-0.5, abs=1e-12)
    assert -1.0 < residual[2] < -0.98
    assert residual.min() < -4.5
    assert abs(residual[-1]) < 0.1


def test_step_direction_mirrors():
    print("reference: a down step gives the same residual as an up step")
    up = step_residual(NOMINAL_GAIN_HZ, NOMINAL_ZERO_HZ, 64, 1)
    down = step_residual(NOMINAL_GAIN_HZ, NOMINAL_ZERO_HZ, 64, -1)
    assert np.allclose(up, down, atol=1e-9)


def test_phase_step_settles_to_the_step():
    print("reference: a divider phase step of 1/64 cycle moves the ring by exactly 1/64 cycle")
    phase = ring_phase(NOMINAL_GAIN_HZ, NOMINAL_ZERO_HZ, np.full(4000, 1.0 / 64))
    assert phase[-1] == pytest.approx(1.0 / 64, rel=1e-4)
    assert phase.max() > 1.0 / 64


def test_generated_tables_match_reference():
    print("reference: the modal model of the generated tables gives the reference residual")
    sys.path.insert(0, str(ROOT / "rtl" / "gen"))
    import calibration_tables  # noqa: E402
    rates, weights = calibration_tables.network()
    for gain_scale, zero_scale in ((1.0, 1.0), (0.5, 1.56), (2.0, 0.69)):
        gain = NOMINAL_GAIN_HZ * gain_scale
        zero = NOMINAL_ZERO_HZ * zero_scale
        a = gain * PERIOD_S
        b = 2 * math.pi * zero * PERIOD_S
        decay, mean = calibration_tables.step_terms(rates, b)
        modes = np.zeros(3)
        phase = 0.0
        modal = []
        for k in range(200):
            modal.append(phase)
            modes = modes + b * weights * ((k + 1) / 16.0 - phase)
            phase += a * float(np.sum(mean * modes))
            modes = decay * modes
        reference = ring_phase(gain, zero, np.arange(1, 201) / 16.0)
        assert np.allclose(modal, reference, atol=1e-9)


def test_generated_bandwidth_matches_reference():
    print("reference: the generator's bandwidth agrees with the reference's")
    sys.path.insert(0, str(ROOT / "rtl" / "gen"))
    import calibration_tables  # noqa: E402
    for gain_scale, zero_scale in ((1.0, 1.0), (1.4, 0.7)):
        gain = NOMINAL_GAIN_HZ * gain_scale
        zero = NOMINAL_ZERO_HZ * zero_scale
        generated = calibration_tables.bandwidth(gain * PERIOD_S, 2 * math.pi * zero * PERIOD_S)
        assert generated == pytest.approx(bandwidth(gain, zero), rel=1e-6)


def test_garbled_loop_fails():
    print("reference: a zero, negative or missing gain or zero raises")
    for gain, zero in ((0.0, NOMINAL_ZERO_HZ), (NOMINAL_GAIN_HZ, -1.0), (float("nan"), NOMINAL_ZERO_HZ)):
        with pytest.raises(ValueError):
            bandwidth(gain, zero)
