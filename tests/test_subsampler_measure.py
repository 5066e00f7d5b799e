"""Subsampler measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "subsampler"))
import sampler_measure as measure  # noqa: E402

CASES = ROOT / "tests" / "cases" / "subsampler"
VDD = 0.7
PHASES = [f"v(ph{bit})" for bit in range(8)]
OUTPUTS = [f"v(q{bit})" for bit in range(8)]
VECTORS = PHASES + OUTPUTS + ["v(fref)", "v(en)", "i(vsub)"]

# The sample holds eight 4 GHz phases, a reference edge at 140 ps and
# outputs that settle to 11100001 with their midpoints at 190 ps.
SAMPLE_WORD = 0b11100001
SAMPLE_EDGE = 140e-12
SAMPLE_DELAY = 50e-12


@pytest.fixture
def sample():
    return measure.load_table(CASES / "sample.txt", VECTORS)


def phases(table):
    return [table[name] for name in PHASES]


def outputs(table):
    return [table[name] for name in OUTPUTS]


# Known answers
def test_reference_edge_found(sample):
    edges = measure.crossings(sample["time"], sample["v(fref)"], VDD / 2)
    assert edges == pytest.approx([SAMPLE_EDGE], abs=0.1e-12)


def test_ideal_word_known(sample):
    word = measure.ideal_word(sample["time"], phases(sample), SAMPLE_EDGE)
    assert measure.word_text(word) == "11100001"


def test_read_word_known(sample):
    word = measure.read_word(sample["time"], outputs(sample), SAMPLE_EDGE + 200e-12, VDD)
    assert word == SAMPLE_WORD
    assert measure.is_thermometer(word)


def test_clock_to_q_known(sample):
    delays = measure.clock_to_q(sample["time"], outputs(sample), [SAMPLE_EDGE], VDD, 1e-9)
    assert len(delays) == 7
    assert delays == pytest.approx(SAMPLE_DELAY, abs=0.5e-12)


def test_crossing_direction():
    time = np.linspace(0, 0.9e-9, 901)
    signal = np.sin(2 * np.pi * 2e9 * time)
    assert measure.crossings(time, signal, 0.0, rising=True) == pytest.approx([0.5e-9], abs=1e-13)
    assert measure.crossings(time, signal, 0.0, rising=False) == pytest.approx([0.25e-9, 0.75e-9],
                                                                                abs=1e-13)


# Swapped order and edges
def test_swapped_bit_order_caught(sample):
    word = measure.read_word(sample["time"], outputs(sample)[::-1], SAMPLE_EDGE + 200e-12, VDD)
    assert measure.word_text(word) == "10000111"
    assert word != measure.ideal_word(sample["time"], phases(sample), SAMPLE_EDGE)


def test_reversed_phase_order_caught(sample):
    reversed_phases = [sample[PHASES[-bit % 8]] for bit in range(8)]
    word = measure.ideal_word(sample["time"], reversed_phases, SAMPLE_EDGE)
    assert word != SAMPLE_WORD


def test_late_edge_gives_other_word(sample):
    word = measure.ideal_word(sample["time"], phases(sample), SAMPLE_EDGE + 31.25e-12)
    assert word != SAMPLE_WORD
    assert measure.is_thermometer(word)


def test_clock_to_q_from_wrong_edge_differs(sample):
    delays = measure.clock_to_q(sample["time"], outputs(sample), [SAMPLE_EDGE + 25e-12], VDD, 1e-9)
    assert delays == pytest.approx(SAMPLE_DELAY - 25e-12, abs=0.5e-12)


# Thermometer patterns
@pytest.mark.parametrize("shift", range(8))
def test_every_rotation_is_thermometer(shift):
    word = ((0b1111 << shift) | (0b1111 >> (8 - shift))) & 0xFF
    assert measure.is_thermometer(word)


@pytest.mark.parametrize("word", [0b00000000, 0b11111111, 0b00010111, 0b00000111, 0b00011111,
                                  0b01010101, 0b11110001, 0b11101000])
def test_bad_patterns_rejected(word):
    assert not measure.is_thermometer(word)


# Peak disturbance
def disturbed_record(bumps):
    time = np.arange(0, 5e-9, 0.25e-12)
    replica = 0.35 + 0.35 * np.sin(2 * np.pi * time / 250e-12)
    signal = replica.copy()
    for when, height in bumps:
        signal += height * np.exp(-0.5 * ((time - when - 20e-12) / 5e-12) ** 2)
    return time, signal, replica


@pytest.mark.parametrize("order", [1, -1])
def test_peak_disturbance_takes_largest(order):
    bumps = [(1e-9, 3e-3), (3e-9, -6e-3)][::order]
    time, signal, replica = disturbed_record(bumps)
    events = [when for when, _ in bumps]
    peak = measure.peak_disturbance(time, signal, replica, events, (-10e-12, 150e-12))
    assert peak == pytest.approx(6e-3, rel=0.02)


def test_peak_disturbance_outside_window_ignored():
    time, signal, replica = disturbed_record([(1e-9, 6e-3)])
    peak = measure.peak_disturbance(time, signal, replica, [2e-9], (-10e-12, 150e-12))
    assert peak < 1e-6


def test_peak_disturbance_window_must_fit():
    time, signal, replica = disturbed_record([])
    with pytest.raises(measure.MeasureError):
        measure.peak_disturbance(time, signal, replica, [4.95e-9], (-10e-12, 150e-12))


def test_peak_disturbance_needs_events():
    time, signal, replica = disturbed_record([])
    with pytest.raises(measure.MeasureError):
        measure.peak_disturbance(time, signal, replica, [], (-10e-12, 150e-12))


def test_edge_shift_known():
    time = np.arange(0, 2e-9, 0.1e-12)
    replica = 0.35 + 0.35 * np.sin(2 * np.pi * time / 250e-12)
    signal = 0.35 + 0.35 * np.sin(2 * np.pi * (time - 0.3e-12) / 250e-12)
    shift = measure.edge_shift(time, signal, replica, 0.35, 0.1e-9, 1.9e-9)
    assert shift == pytest.approx(0.3e-12, rel=0.02)


def test_edge_shift_missing_edge_fails():
    time = np.arange(0, 2e-9, 0.1e-12)
    replica = 0.35 + 0.35 * np.sin(2 * np.pi * time / 250e-12)
    with pytest.raises(measure.MeasureError):
        measure.edge_shift(time, np.full_like(time, 0.7), replica, 0.35, 0.1e-9, 1.9e-9)


# Power
def test_average_power_known():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where(np.mod(time, 2e-9) < 1e-9, 40e-6, 0.0)
    power = measure.average_power(time, current, VDD, 0.0, 8e-9)
    assert power == pytest.approx(14e-6, rel=0.01)


def test_average_power_outside_record_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, np.zeros_like(time), VDD, 0.5e-9, 2e-9)


# Missing and garbled input
def test_unresolved_output_fails(sample):
    levels = outputs(sample)
    levels[3] = np.full_like(levels[3], VDD / 2)
    with pytest.raises(measure.MeasureError, match="q3"):
        measure.read_word(sample["time"], levels, SAMPLE_EDGE + 200e-12, VDD)


def test_instant_outside_record_fails(sample):
    with pytest.raises(measure.MeasureError):
        measure.ideal_word(sample["time"], phases(sample), 1e-6)


def test_wrong_number_of_outputs_fails(sample):
    with pytest.raises(measure.MeasureError):
        measure.read_word(sample["time"], outputs(sample)[:7], SAMPLE_EDGE, VDD)


def test_missing_vector_fails():
    with pytest.raises(measure.MeasureError, match="v\\(q3\\)"):
        measure.load_table(CASES / "missing_vector.txt", VECTORS)


def test_garbled_table_fails():
    with pytest.raises(measure.MeasureError):
        measure.load_table(CASES / "garbled.txt", VECTORS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load_table(tmp_path / "absent.txt", VECTORS)


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "backwards.txt"
    path.write_text(" time v(fref)\n 0 0\n 2e-12 0.7\n 1e-12 0.7\n")
    with pytest.raises(measure.MeasureError):
        measure.load_table(path, ["v(fref)"])
