"""Divider edge counting tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "mmd"))
import count  # noqa: E402

CASES = ROOT / "tests" / "cases" / "mmd"
VDD = 0.7
PERIOD = 400e-12
PRESENTED = [15, 15, 4, 9, 12, 7, 8]


def check(name):
    return count.check_division(count.read_table(CASES / name), VDD, PRESENTED, skip=2)


# known answers

def test_counts_follow_the_presented_moduli():
    result = check("divide.txt")
    assert result["counts"][: len(PRESENTED)] == PRESENTED
    assert result["right"] == {4: True, 9: True, 12: True, 7: True, 8: True}


def test_pulse_width_is_two_input_periods():
    assert check("divide.txt")["min_pulse"] == pytest.approx(2 * PERIOD, abs=1e-12)


def test_delay_from_the_input_edge():
    result = check("divide.txt")
    delay = count.delay_to_output(result["input_edges"], result["output_edges"], PERIOD)
    assert delay == pytest.approx(60e-12, abs=1e-12)


def test_power_over_whole_cycles():
    table = count.read_table(CASES / "divide.txt")
    result = count.check_division(table, VDD, PRESENTED, skip=2)
    assert count.average_power(table, VDD, result["output_edges"]) == pytest.approx(35e-6, rel=1e-6)


# wrong dividers must fail

def test_modulus_taken_a_cycle_early_fails():
    result = check("early.txt")
    assert not all(result["right"].values())
    assert result["right"][4] is False


def test_input_at_twice_the_rate_fails():
    result = check("double.txt")
    assert result["counts"][2] == 8
    assert not any(result["right"].values())


def test_narrow_output_pulse_fails():
    result = check("narrow.txt")
    assert result["min_pulse"] == pytest.approx(90e-12, abs=1e-12)
    assert not any(result["right"].values())


def test_inverted_input_moves_the_delay_by_half_a_period():
    result = check("inverted.txt")
    delay = count.delay_to_output(result["input_edges"], result["output_edges"], PERIOD)
    assert delay == pytest.approx(60e-12 + PERIOD / 2, abs=1e-12)


def test_reversed_supply_current_fails():
    table = count.read_table(CASES / "reversed.txt")
    result = count.check_division(table, VDD, PRESENTED, skip=2)
    with pytest.raises(count.WaveformError):
        count.average_power(table, VDD, result["output_edges"])


# narrowest pulse in both orders

@pytest.mark.parametrize("widths", [(150e-12, 300e-12), (300e-12, 150e-12)])
def test_narrowest_pulse_in_either_order(widths):
    rising = [0.0, 1e-9]
    falling = [rising[0] + widths[0], rising[1] + widths[1]]
    assert min(count.pulse_widths(rising, falling)) == pytest.approx(150e-12)


# missing or garbled input

@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "backwards.txt", "absent.txt"])
def test_broken_file_fails(name):
    with pytest.raises(count.WaveformError):
        count.read_table(CASES / name)


def test_missing_output_column_fails():
    table = count.read_table(CASES / "no_output.txt")
    with pytest.raises(count.WaveformError):
        count.check_division(table, VDD, PRESENTED, skip=2)


def test_too_few_output_edges_fails():
    table = count.read_table(CASES / "divide.txt")
    with pytest.raises(count.WaveformError):
        count.check_division(table, VDD, PRESENTED * 3, skip=2)


def test_glitch_near_the_middle_is_not_an_edge():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    voltage = [0.0, 0.7, 0.3, 0.4, 0.7, 0.0, 0.7]
    assert count.crossings(time, voltage, VDD) == pytest.approx([0.5, 5.5])
