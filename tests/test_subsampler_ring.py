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


# crossing grid

def test_crossing_after_a_later_time():
    assert measure.crossing_after(1e-9, PERIOD, 1.3e-9) == pytest.approx(1.5e-9, abs=1e-18)


def test_crossing_after_runs_backwards():
    assert measure.crossing_after(1e-9, PERIOD, 0.6e-9) == pytest.approx(0.75e-9, abs=1e-18)


def test_crossing_at_the_time_itself():
    assert measure.crossing_after(1e-9, PERIOD, 1.5e-9) == pytest.approx(1.5e-9, abs=1e-18)


def test_crossing_grid_needs_a_period():
    with pytest.raises(measure.MeasureError):
        measure.crossing_after(1e-9, 0.0, 2e-9)


# sweep schedule

CROSSING = 2e-9
OFFSET = 36e-12
REFERENCE = 10 * PERIOD + PERIOD / 16


def schedule(period=PERIOD, offset=OFFSET, reference=REFERENCE):
    return measure.sweep_schedule(CROSSING, period, offset, 16, 4, reference, 2)


def test_sweep_instants_fall_in_the_middle_of_each_sixteenth():
    edges, _, _ = schedule()
    rises = CROSSING + PERIOD * np.arange(-10, 200)
    positions = measure.cycle_positions(rises, edges[1:17] + OFFSET)
    assert positions * 16 == pytest.approx(np.arange(16) + 0.5, abs=1e-6)
    assert measure.distinct_right(positions, [True] * 16, 16) == 16


def test_sweep_spacing_and_held_edges():
    edges, _, _ = schedule()
    print("sweep schedule: edges", np.round(edges * 1e9, 4))
    assert len(edges) == 19
    assert np.diff(edges[:17]) == pytest.approx(np.full(16, 4 * PERIOD + PERIOD / 16), rel=1e-12)
    assert np.diff(edges[16:]) == pytest.approx([REFERENCE, REFERENCE], rel=1e-12)


def test_sweep_clock_falls_before_each_next_edge_and_en_falls_while_it_is_low():
    edges, highs, enable_fall = schedule()
    assert np.all(edges[:-1] + highs[:-1] < edges[1:])
    assert highs[16:] == pytest.approx([REFERENCE / 2] * 3)
    assert edges[16] + highs[16] < enable_fall < edges[17]


def test_offset_with_the_wrong_sign_moves_the_instants():
    edges, _, _ = schedule(offset=-OFFSET)
    rises = CROSSING + PERIOD * np.arange(-10, 200)
    positions = measure.cycle_positions(rises, edges[1:17] + OFFSET) * 16
    assert np.max(np.abs(positions - np.arange(16) - 0.5)) > 0.1


def test_a_ring_slower_than_the_schedule_drifts_out_of_its_sixteenths():
    # a schedule built for a period 0.2% short falls about 2 sixteenths behind by the last step
    edges, _, _ = schedule(period=PERIOD * 0.998)
    rises = CROSSING + PERIOD * np.arange(-10, 200)
    positions = measure.cycle_positions(rises, edges[1:17] + OFFSET)
    assert measure.distinct_right(positions, [True] * 16, 16) < 16


@pytest.mark.parametrize("reference", [4 * PERIOD, 4 * PERIOD + PERIOD / 16])
def test_reference_no_longer_than_the_sweep_spacing_fails(reference):
    with pytest.raises(measure.MeasureError):
        schedule(reference=reference)


# decision bisection

def test_bisection_halves_the_widest_bracket_in_either_order():
    for bounds in ({0: [-62e-12, 0.0], 4: [-40e-12, -30e-12]}, {4: [-40e-12, -30e-12], 0: [-62e-12, 0.0]}):
        assert measure.next_decision_offset(bounds, 3e-12, []) == pytest.approx(-31e-12)


def test_guesses_inside_a_bracket_come_first():
    bounds = {0: [-62e-12, 0.0], 4: [-62e-12, 0.0]}
    guesses = [-37e-12, -35e-12]
    assert measure.next_decision_offset(bounds, 3e-12, guesses) == pytest.approx(-37e-12)
    assert guesses == [-35e-12]


def test_guess_outside_every_open_bracket_is_passed_over():
    bounds = {0: [-35e-12, -30e-12], 4: [-40e-12, -38.5e-12]}
    guesses = [-39e-12, -20e-12]
    # -39 ps lies only in the bracket of flop 4, which is already within resolution
    assert measure.next_decision_offset(bounds, 3e-12, guesses) == pytest.approx(-32.5e-12)
    assert guesses == []


def test_guesses_that_straddle_both_points_close_the_bisection():
    bounds = {0: [-62e-12, 0.0], 4: [-62e-12, 0.0]}
    guesses = [-37.5e-12, -35e-12]
    points = {0: -36.7e-12, 4: -35.8e-12}
    runs = 0
    while (offset := measure.next_decision_offset(bounds, 3e-12, guesses)) is not None:
        runs += 1
        for bit, point in points.items():
            bounds[bit][1 if offset > point else 0] = offset
    print(f"decision bisection: {runs} runs after the brackets, bounds {bounds}")
    assert runs == 2
    assert all(low < points[bit] < high for bit, (low, high) in bounds.items())


def test_bisection_ends_within_resolution():
    assert measure.next_decision_offset({0: [-37e-12, -36.6e-12], 4: [-36e-12, -35.7e-12]}, 0.5e-12, [-36e-12]) is None


@pytest.mark.parametrize("bounds", [{}, {0: [None, 0.0]}, {0: [-30e-12, -40e-12]}])
def test_open_or_crossed_brackets_fail(bounds):
    with pytest.raises(measure.MeasureError):
        measure.next_decision_offset(bounds, 3e-12, [])
