"""Impulse sensitivity, ring phase noise and record tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import noise  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise"
PERIOD = 250e-12
PHASES = [f"ph{index}" for index in range(8)]


def edges(cycles, shifts=()):
    """Rising and falling edges of eight phases, each lagging the one before by an eighth of a cycle.

    shifts are (time, shift): every edge after time moves by the shift, on top of the ones before.
    """
    found = {}
    for index, name in enumerate(PHASES):
        for rising in (True, False):
            times = np.arange(cycles) * PERIOD + index * PERIOD / 8 + (0 if rising else PERIOD / 2)
            for moment, shift in shifts:
                times = times + np.where(times > moment, shift, 0.0)
            found[(name, rising)] = times
    return found


def kick_case(charges, steps):
    # Kicks on ph0 to ph3 at phases 0.1, 0.35, 0.6 and 0.85 of each node, 3.25 cycles apart
    kicks, shifts = [], []
    for index, (charge, step) in enumerate(zip(charges, steps)):
        node = PHASES[index % 4]
        moment = (2 + 3.25 * index) * PERIOD + (index % 4) * PERIOD / 8 + 0.1 * PERIOD
        kicks.append((moment, node, charge))
        shifts.append((moment, step))
    return kicks, shifts


# ISF reading

def test_known_shifts_give_the_isf_and_its_phases():
    steps = [-180e-15, 40e-15, 95e-15, -10e-15]
    kicks, shifts = kick_case([1e-15] * 4, steps)
    samples, period = noise.read_isf(edges(20), edges(20, shifts), kicks, PERIOD, 20 * PERIOD)
    assert period == pytest.approx(PERIOD)
    phases = [0.1, 0.35, 0.6, 0.85]
    for sample, step, phase in zip(samples, steps, phases):
        print(f"{sample['node']} at {sample['phase']:.3f}: {sample['isf'] * 1e-15:+.5f} rad/fC")
        assert sample["shift"] == pytest.approx(step, abs=1e-20)
        assert sample["phase"] == pytest.approx(phase, abs=1e-9)
        # An earlier edge is a phase advance
        assert sample["isf"] == pytest.approx(-2 * math.pi * step / PERIOD / 1e-15, rel=1e-9)
    assert samples[0]["isf"] > 0 > samples[1]["isf"]


def test_swapped_kick_sign_swaps_the_isf():
    steps = [-180e-15, 40e-15, 95e-15, -10e-15]
    kicks, shifts = kick_case([1e-15] * 4, steps)
    positive, _ = noise.read_isf(edges(20), edges(20, shifts), kicks, PERIOD, 20 * PERIOD)
    kicks, shifts = kick_case([-1e-15] * 4, steps)
    negative, _ = noise.read_isf(edges(20), edges(20, shifts), kicks, PERIOD, 20 * PERIOD)
    for first, second in zip(positive, negative):
        assert second["isf"] == pytest.approx(-first["isf"], rel=1e-9)


def test_twice_the_charge_for_the_same_shift_halves_the_isf():
    kicks, shifts = kick_case([1e-15, 2e-15], [-100e-15, -100e-15])
    samples, _ = noise.read_isf(edges(12), edges(12, shifts), kicks, PERIOD, 12 * PERIOD)
    assert samples[1]["isf"] == pytest.approx(samples[0]["isf"] / 2, rel=1e-9)


def test_guard_leaves_out_an_edge_that_the_next_kick_moves():
    # One kick, then a second one 0.5 ps after a ph0 edge that it has already moved by 30 fs
    kicks, shifts = kick_case([1e-15], [-100e-15])
    kicked = edges(14, shifts)
    edge = kicked[("ph0", True)][8]
    kicked[("ph0", True)][8] -= 30e-15
    kicks.append((edge + 0.5e-12, "ph1", 1e-15))
    plain, _ = noise.read_isf(edges(14), kicked, kicks, PERIOD, 14 * PERIOD)
    guarded, _ = noise.read_isf(edges(14), kicked, kicks, PERIOD, 14 * PERIOD, 0.1 * PERIOD)
    assert plain[0]["spread"] == pytest.approx(30e-15, rel=1e-6)
    assert guarded[0]["spread"] < 1e-20
    assert guarded[0]["shift"] == pytest.approx(-100e-15, abs=1e-20)


def test_edge_counts_that_differ_fail():
    kicks, shifts = kick_case([1e-15], [-100e-15])
    kicked = edges(12, shifts)
    kicked[("ph3", False)] = kicked[("ph3", False)][:-1]
    with pytest.raises(noise.NoiseError, match="ph3"):
        noise.read_isf(edges(12), kicked, kicks, PERIOD, 12 * PERIOD)


def test_kicks_closer_than_the_settling_time_fail():
    kicks = [(2e-9, "ph0", 1e-15), (2.1e-9, "ph1", 1e-15)]
    with pytest.raises(noise.NoiseError, match="apart"):
        noise.read_isf(edges(20), edges(20), kicks, PERIOD, 20 * PERIOD)


def test_kick_without_charge_fails():
    kicks, shifts = kick_case([0.0], [0.0])
    with pytest.raises(noise.NoiseError, match="no charge"):
        noise.read_isf(edges(12), edges(12, shifts), kicks, PERIOD, 12 * PERIOD)


def test_grid_wraps_around_the_cycle():
    grid = noise.periodic_grid([0.25, 0.5, 0.75, 0.95], [1.0, 2.0, 3.0, 4.0], 4)
    # Phase 0 lies a fifth of the way from 0.95 (4.0) to 1.25 (1.0)
    assert grid == pytest.approx([4.0 - 3.0 * 0.05 / 0.3, 1.0, 2.0, 3.0])
    with pytest.raises(noise.NoiseError):
        noise.periodic_grid([0.1, 0.1, 0.5, 0.7], [1, 2, 3, 4], 8)


def test_isf_figures_of_a_sinusoid():
    phases = np.arange(64) / 64
    rms, mean = noise.isf_figures(0.2 + np.cos(2 * math.pi * phases))
    assert rms == pytest.approx(math.sqrt(0.04 + 0.5), rel=1e-9)
    assert mean == pytest.approx(0.2, rel=1e-9)


# Ring phase noise

def test_white_noise_goes_through_the_isf_rms():
    isf = np.full(32, 3e12)
    frequencies = np.array([1e6])
    found = noise.ring_phase_noise(isf, np.full(32, 1e-23), {}, frequencies, 8)
    assert found[0] == pytest.approx(8 * 9e24 * 1e-23 / (2 * math.pi * 1e6) ** 2, rel=1e-9)


def test_twice_the_noise_current_gives_three_decibels_more():
    phases = np.arange(32) / 32
    isf = 4e12 * np.sin(2 * math.pi * phases) + 0.5e12
    white = 1e-23 * (1 + np.cos(2 * math.pi * phases))
    frequencies = np.logspace(4, 8, 5)
    flicker = {"n3": np.outer(white, 1e7 / frequencies)}
    once = noise.ring_phase_noise(isf, white, flicker, frequencies, 8)
    twice = noise.ring_phase_noise(isf, 2 * white, {"n3": 2 * flicker["n3"]}, frequencies, 8)
    assert noise.ssb_dbc(twice) - noise.ssb_dbc(once) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_flicker_of_devices_adds_in_power():
    # An odd ISF with one device conducting in each half: together they cancel, apart they do not
    phases = np.arange(32) / 32
    isf = np.where(phases < 0.5, 1e12, -1e12)
    first, second = np.where(phases < 0.5, 1e-22, 0.0), np.where(phases < 0.5, 0.0, 1e-22)
    frequencies = np.array([1e6])
    apart = noise.ring_phase_noise(isf, np.zeros(32), {"n3": first[:, None], "n4": second[:, None]}, frequencies, 1)
    expected = 2 * (1e12 * math.sqrt(1e-22) / 2) ** 2 / (2 * math.pi * 1e6) ** 2
    assert apart[0] == pytest.approx(expected, rel=1e-9)
    merged = noise.ring_phase_noise(isf, np.zeros(32), {"both": (first + second)[:, None]}, frequencies, 1)
    assert merged[0] == pytest.approx(0.0, abs=1e-30)


def test_noise_of_the_wrong_shape_fails():
    with pytest.raises(noise.NoiseError, match="white"):
        noise.ring_phase_noise(np.ones(32), np.ones(16), {}, np.array([1e6]), 8)
    with pytest.raises(noise.NoiseError, match="n3"):
        noise.ring_phase_noise(np.ones(32), np.ones(32), {"n3": np.ones((16, 1))}, np.array([1e6]), 8)


# Records

def test_raw_file_reads_its_vectors():
    vectors = noise.read_raw(CASES / "spectrum_raw.txt")
    assert list(vectors["frequency"]) == [1e4, 1e5, 1e6]
    assert vectors["onoise_n.xring.x0.n3_1overf"][1] == pytest.approx(6.324555320336759e-11)


@pytest.mark.parametrize("name, message", [("short_raw.txt", "values"), ("garbled_raw.txt", "number"),
                                           ("missing.raw", "No such file")])
def test_short_garbled_or_missing_raw_file_fails(name, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_raw(CASES / name)


def test_phase_record_reads_and_crosses():
    columns = noise.read_columns(CASES / "phases.txt", ["time", "v(ph0)", "v(ph1)"])
    assert noise.crossings(columns["time"], columns["v(ph0)"], 0.35 - 1e-9)[0] == pytest.approx(1e-12, rel=1e-6)
    assert len(noise.crossings(columns["time"], columns["v(ph0)"], 0.35, rising=False)) == 0
    assert noise.crossings(columns["time"], columns["v(ph1)"], 0.2, rising=False)[0] == pytest.approx(1e-12 / 0.7,
                                                                                                     rel=1e-9)


def test_short_row_or_missing_column_fails():
    with pytest.raises(noise.NoiseError, match="short"):
        noise.read_columns(CASES / "short_row.txt", ["time", "v(ph0)"])
    with pytest.raises(noise.NoiseError, match="v\\(ph7\\)"):
        noise.read_columns(CASES / "phases.txt", ["time", "v(ph7)"])
