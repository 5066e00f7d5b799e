"""Jitter integration, loop transfer and budget tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import noise  # noqa: E402

CARRIER = 4.0e9
BAND = (1e4, 2e8)
GRID = np.logspace(4, 9, 51)
PASSIVES = {"r1_ohm": 4e3, "c1_f": 80e-12, "c2_f": 1.5e-12, "r3_ohm": 8e3, "c3_f": 0.5e-12}
VARACTOR = 126e-15
ICP, KV = 84e-6, 1.2e9


def flat(level_dbc):
    return noise.from_ssb_dbc(np.full(GRID.shape, level_dbc))


# Integration

def test_flat_spectrum_gives_the_textbook_jitter():
    # -100 dBc/Hz single sideband over 10 kHz to 200 MHz is 2 x 1e-10 x (2e8 - 1e4) rad^2
    expected = math.sqrt(2 * 1e-10 * (2e8 - 1e4)) / (2 * math.pi * CARRIER) * 1e12
    found = noise.jitter_ps(GRID, flat(-100), CARRIER, *BAND)
    print(f"flat -100 dBc/Hz: {found:.4f} ps against {expected:.4f} ps")
    assert found == pytest.approx(7.96, rel=0.01)
    assert found == pytest.approx(expected, rel=1e-9)


def test_single_sideband_counts_both_sidebands():
    # 3 dB less L must give exactly 1/sqrt(2) of the jitter, and L is half of S_phi
    assert noise.ssb_dbc(noise.from_ssb_dbc(-97.0)) == pytest.approx(-97.0)
    assert noise.ssb_dbc(2e-10) == pytest.approx(-100.0)
    ratio = noise.jitter_ps(GRID, flat(-103.0103), CARRIER, *BAND) / noise.jitter_ps(GRID, flat(-100), CARRIER, *BAND)
    assert ratio == pytest.approx(1 / math.sqrt(2), rel=1e-4)


def test_power_law_is_integrated_exactly_on_a_coarse_grid():
    # -100 dBc/Hz at 1 MHz falling 20 dB a decade: integral of 2e-10 (1e6 / f)^2 over the band
    coarse = np.array([1e4, 1e6, 1e9])
    spectrum = 2e-10 * (1e6 / coarse) ** 2
    expected = 2e-10 * 1e12 * (1 / BAND[0] - 1 / BAND[1])
    assert noise.integrate(coarse, spectrum, *BAND) == pytest.approx(expected, rel=1e-9)


def test_one_over_f_segment_uses_the_logarithm():
    coarse = np.array([1e3, 1e9])
    spectrum = 1e-6 / coarse
    assert noise.integrate(coarse, spectrum, *BAND) == pytest.approx(1e-6 * math.log(2e8 / 1e4), rel=1e-9)


def test_spectrum_short_of_the_band_fails():
    with pytest.raises(noise.NoiseError, match="spans"):
        noise.integrate(np.logspace(5, 9, 41), np.full(41, 1e-10), *BAND)


def test_non_positive_or_garbled_spectrum_fails():
    spectrum = flat(-100)
    spectrum[7] = 0.0
    with pytest.raises(noise.NoiseError, match="positive"):
        noise.integrate(GRID, spectrum, *BAND)
    with pytest.raises(noise.NoiseError, match="one value"):
        noise.integrate(GRID, flat(-100)[:-1], *BAND)
    with pytest.raises(noise.NoiseError, match="rising"):
        noise.integrate(GRID[::-1], flat(-100), *BAND)


def test_value_at_interpolates_a_power_law():
    assert noise.value_at(np.array([1e5, 1e7]), np.array([1e-8, 1e-12]), 1e6) == pytest.approx(1e-10, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.value_at(np.array([1e5, 1e7]), np.array([1e-8, 1e-12]), 1e8)


# Loop

def test_filter_impedance_at_low_frequency_is_the_total_capacitance():
    low = np.array([10.0])
    total = PASSIVES["c1_f"] + PASSIVES["c2_f"] + PASSIVES["c3_f"] + VARACTOR
    impedance = noise.filter_impedance(low, PASSIVES, VARACTOR)[0]
    assert abs(impedance) == pytest.approx(1 / (2 * math.pi * 10.0 * total), rel=1e-4)


def test_pump_noise_at_low_offset_is_reference_noise_times_n():
    # Well inside the loop a pump noise current i reads as a reference phase of 2 pi i / Icp
    low = np.array([1e4])
    gain = noise.open_loop(low, ICP, KV, 10, PASSIVES, VARACTOR)
    found = noise.pump_output(np.array([1e-22]), low, ICP, 10, gain)[0]
    reference = 1e-22 * (2 * math.pi / ICP) ** 2
    print(f"pump at 10 kHz: {found:.4e} rad^2/Hz against N^2 times {reference:.4e}")
    assert found == pytest.approx(100 * reference, rel=1e-3)
    assert noise.pump_output(np.array([1e-22]), low, ICP, 12, gain)[0] == pytest.approx(144 * reference, rel=1e-3)


def test_ring_noise_is_suppressed_inside_the_loop_and_kept_outside():
    frequencies = np.array([1e4, 1e9])
    gain = noise.open_loop(frequencies, ICP, KV, 10, PASSIVES, VARACTOR)
    kept = noise.ring_output(np.ones(2), gain)
    assert kept[0] < 1e-4
    assert kept[1] == pytest.approx(1.0, rel=0.01)


def test_vctrl_noise_at_high_offset_follows_kv_over_f():
    high = np.array([1e9])
    gain = noise.open_loop(high, ICP, KV, 10, PASSIVES, VARACTOR)
    found = noise.vctrl_output(np.array([1e-17]), high, KV, gain)[0]
    assert found == pytest.approx(1e-17 * (KV / 1e9) ** 2, rel=0.02)


def test_first_order_loop_has_its_bandwidth_at_crossover():
    frequencies = np.logspace(5, 9, 401)
    gain = 1e7 / (1j * frequencies)
    assert noise.closed_loop_bandwidth(frequencies, gain) == pytest.approx(1e7, rel=1e-3)


def test_nominal_loop_has_a_bandwidth_near_ten_megahertz():
    frequencies = np.logspace(5, 9, 401)
    gain = noise.open_loop(frequencies, ICP, KV, 10, PASSIVES, VARACTOR)
    bandwidth = noise.closed_loop_bandwidth(frequencies, gain)
    print(f"nominal loop: {bandwidth / 1e6:.2f} MHz")
    assert 8e6 < bandwidth < 13e6


def test_loop_without_feedback_gives_no_small_jitter():
    # A free-running ring of -100 dBc/Hz at 1 MHz with the pump current at zero
    ring = 2e-10 * (1e6 / GRID) ** 2
    locked = noise.ring_output(ring, noise.open_loop(GRID, ICP, KV, 10, PASSIVES, VARACTOR))
    open_loop = noise.ring_output(ring, noise.open_loop(GRID, 0.0, KV, 10, PASSIVES, VARACTOR))
    free, held = (noise.jitter_ps(GRID, spectrum, CARRIER, *BAND) for spectrum in (open_loop, locked))
    print(f"free-running {free:.1f} ps, locked {held:.3f} ps")
    assert free > 4 and free > 10 * held


def test_mash_noise_follows_its_textbook_form():
    # (2 pi)^2 / (12 fref) (2 sin(pi f / fref))^4 single sideband, with no loop around it
    frequencies = np.array([1e6, 1e8])
    spectrum = noise.mash_output(frequencies, 400e6, np.full(2, 1e12), 3)
    expected = (2 * math.pi) ** 2 / (12 * 400e6) * (2 * np.sin(math.pi * frequencies / 400e6)) ** 4
    assert noise.ssb_dbc(spectrum) == pytest.approx(10 * np.log10(expected), abs=1e-6)
    # Over one decade far below fref a second-order modulator rises 20 dB and a third-order one 40
    decade = np.array([1e5, 1e6])
    for order, rise in ((2, 20), (3, 40)):
        found = noise.mash_output(decade, 400e6, np.full(2, 1e12), order)
        assert 10 * np.log10(found[1] / found[0]) == pytest.approx(rise, abs=0.01)


# Shares

def test_shares_add_to_one_hundred_in_proportion():
    spectra = {"ring": flat(-100), "pump": flat(-110), "filter": flat(-120)}
    found = noise.shares(GRID, spectra, *BAND)
    assert sum(found.values()) == pytest.approx(100)
    assert found["ring"] == pytest.approx(100 / 1.11, rel=1e-6)
    assert found["pump"] == pytest.approx(10 / 1.11, rel=1e-6)


def test_largest_share_in_both_orders():
    assert noise.largest_share({"ring": 70.0, "pump": 20.0, "filter": 10.0}) == "ring"
    assert noise.largest_share({"filter": 10.0, "pump": 20.0, "ring": 70.0}) == "ring"
    assert noise.largest_share({"ring": 20.0, "pump": 70.0}) == "pump"
    assert noise.largest_share({"pump": 70.0, "ring": 20.0}) == "pump"
    with pytest.raises(noise.NoiseError):
        noise.largest_share({})
