"""Subsampler ring search and sweep coverage tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "subsampler"))
import sampler_measure as measure  # noqa: E402

PERIOD = 250e-12


def linear_bank(fastest, step, faster_code=0):
    """Frequencies of a bank whose period grows by step for every code away from faster_code."""
    return {code: 1 / (1 / fastest + step * abs(code - faster_code)) for code in range(32)}


# ring period

def test_period_of_a_steady_ring():
    rises = 0.1e-9 + PERIOD * np.arange(12)
    assert measure.ring_period(rises, 0.5e-9, 3e-9) == pytest.approx(PERIOD, rel=1e-12)


def test_period_uses_only_the_window():
    early = [0.05e-9, 0.2e-9, 0.33e-9]
    rises = np.concatenate([early, 0.5e-9 + 200e-12 * np.arange(10)])
    assert measure.ring_period(rises, 0.45e-9, 3e-9) == pytest.approx(200e-12, rel=1e-12)


def test_ring_still_moving_fails():
    rises = np.cumsum(PERIOD * (1 + 0.01 * np.arange(12)))
    with pytest.raises(measure.MeasureError):
        measure.ring_period(rises, 0.0, 10e-9)


def test_too_few_cycles_fail():
    with pytest.raises(measure.MeasureError):
        measure.ring_period(PERIOD * np.arange(4), 0.0, 3e-9)


# band search

@pytest.mark.parametrize("faster_code", [0, 31])
def test_band_search_lands_on_the_band_for_the_target(faster_code):
    bank = linear_bank(6e9, 4e-12, faster_code)
    want = min(bank, key=lambda code: abs(1 / bank[code] - 1 / 4e9))
    measured = {0: bank[0], 31: bank[31]}
    for _ in range(6):
        code = measure.next_band(measured, 4e9)
        if code in measured:
            break
        measured[code] = bank[code]
    assert code == want
    assert abs(bank[code] - 4e9) / 4e9 < 0.02


def test_target_beyond_the_bank_gives_the_nearest_end():
    assert measure.next_band({0: 3.5e9, 31: 2.0e9}, 4e9) == 0
    assert measure.next_band({0: 2.0e9, 31: 3.5e9}, 4e9) == 31


@pytest.mark.parametrize("frequencies", [{0: 4e9}, {0: 4e9, 31: 0.0}, {0: 4e9, 31: float("nan")}])
def test_band_search_rejects_bad_input(frequencies):
    with pytest.raises(measure.MeasureError):
        measure.next_band(frequencies, 4e9)


# sampling positions over a ring cycle

def test_positions_within_the_cycle():
    rises = PERIOD * np.arange(5)
    positions = measure.cycle_positions(rises, [PERIOD * 1.25, PERIOD * 3.5])
    assert positions == pytest.approx([0.25, 0.5])


def test_position_outside_the_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.cycle_positions(PERIOD * np.arange(5), [PERIOD * 4.5])
    with pytest.raises(measure.MeasureError):
        measure.cycle_positions(PERIOD * np.arange(5), [-1e-12])


def test_sixteen_positions_over_one_cycle_count_sixteen():
    positions = (np.arange(16) + 0.5) / 16
    assert measure.distinct_right(positions, [True] * 16, 16) == 16


def test_wrong_words_do_not_count():
    positions = (np.arange(16) + 0.5) / 16
    right = [True] * 16
    right[3] = False
    right[12] = False
    assert measure.distinct_right(positions, right, 16) == 14


def test_positions_bunched_in_half_a_cycle_count_once_each():
    # a sweep that steps by half the intended amount covers only half of the cycle
    positions = (np.arange(16) + 0.5) / 32
    assert measure.distinct_right(positions, [True] * 16, 16) == 8


@pytest.mark.parametrize("positions, right", [([0.5, 1.0], [True, True]), ([0.5], [True, True])])
def test_bad_positions_fail(positions, right):
    with pytest.raises(measure.MeasureError):
        measure.distinct_right(positions, right, 16)
