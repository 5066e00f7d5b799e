"""Gated pump noise tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import noise  # noqa: E402

GRID = np.logspace(4, 9, 51)
FLOOR = 2.6e-22
SHARE = 0.0126


def pump_like(corner=3e5, rise=3e7):
    # Flicker above a white floor, then the rise that fast coupling gives near the reference
    return FLOOR * (1 + corner / GRID + (GRID / rise) ** 2)


def test_white_floor_passes_at_the_share():
    print("gating: a flat 2.6e-22 A^2/Hz on for 1.26% of the cycle gives 3.28e-24 A^2/Hz")
    found = noise.gated_noise(GRID, np.full(GRID.shape, FLOOR), SHARE)
    assert found / (SHARE * FLOOR) == pytest.approx(np.ones(GRID.shape), rel=1e-12)


def test_flicker_passes_at_the_share_squared():
    spectrum = pump_like()
    found = noise.gated_noise(GRID, spectrum, SHARE)
    lowest = int(np.argmin(spectrum))
    floor = spectrum[lowest]
    expected = SHARE * floor + SHARE ** 2 * (spectrum[:lowest] - floor)
    print(f"gating: at 10 kHz {found[0]:.4g} A^2/Hz, against {SHARE * spectrum[0]:.4g} for the share alone")
    assert found[:lowest] / expected == pytest.approx(np.ones(lowest), rel=1e-12)
    # Flicker weighted by the share, or by twice its square, must not pass
    assert abs(found[0] / (SHARE * spectrum[0]) - 1) > 0.05
    assert abs(found[0] / (SHARE * floor + 2 * SHARE ** 2 * (spectrum[0] - floor)) - 1) > 0.05


def test_fast_rise_above_the_floor_passes_at_the_share():
    spectrum = pump_like()
    lowest = int(np.argmin(spectrum))
    found = noise.gated_noise(GRID, spectrum, SHARE)
    assert GRID[lowest] < 1e8
    assert found[lowest:] / (SHARE * spectrum[lowest:]) == pytest.approx(np.ones(len(GRID) - lowest), rel=1e-12)


def test_off_state_keeps_nearly_all_of_its_noise():
    spectrum = pump_like()
    found = noise.gated_noise(GRID, spectrum, 1 - SHARE)
    assert np.all(found <= spectrum)
    assert np.all(found >= (1 - SHARE) ** 2 * spectrum)


@pytest.mark.parametrize("share", [-0.01, 1.5, float("nan")])
def test_share_outside_the_cycle_fails(share):
    with pytest.raises(noise.NoiseError, match="share"):
        noise.gated_noise(GRID, pump_like(), share)


def test_garbled_noise_fails():
    print("gating: a spectrum with a value that is not a number, a negative one or a short one must fail")
    spectrum = pump_like()
    spectrum[9] = float("nan")
    with pytest.raises(noise.NoiseError, match="finite"):
        noise.gated_noise(GRID, spectrum, SHARE)
    spectrum[9] = -1e-22
    with pytest.raises(noise.NoiseError, match="finite"):
        noise.gated_noise(GRID, spectrum, SHARE)
    with pytest.raises(noise.NoiseError, match="one value"):
        noise.gated_noise(GRID, pump_like()[:-1], SHARE)
    with pytest.raises(noise.NoiseError, match="one value"):
        noise.gated_noise(GRID[::-1], pump_like(), SHARE)


def test_flicker_without_a_floor_in_the_sweep_fails():
    with pytest.raises(noise.NoiseError, match="floor"):
        noise.gated_noise(GRID, FLOOR * 1e9 / GRID, SHARE)
