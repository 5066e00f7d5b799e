"""Pump bench measurement tests"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "pump"))
import pump_measure as measure  # noqa: E402

CASES = ROOT / "tests" / "cases" / "pump"
PS = 1e-12


def near(value, expected, tolerance):
    return abs(value - expected) <= tolerance


# waveform files

def test_read_table_columns():
    table = measure.read_table(CASES / "pulses.txt")
    assert list(table) == ["time", "v(up)", "v(dn)"]
    assert len(table["time"]) == 14
    assert table["v(up)"][2] == pytest.approx(0.7)


@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "missing.txt"])
def test_read_table_rejects_bad_input(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / name)


def test_read_table_rejects_empty(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text(" time v(up)\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(empty)


# edges and pulse widths

def test_crossings_tell_rising_from_falling():
    table = measure.read_table(CASES / "pulses.txt")
    rising = measure.crossings(table["time"], table["v(up)"], 0.35, rising=True)
    falling = measure.crossings(table["time"], table["v(up)"], 0.35, rising=False)
    assert [round(t / PS, 6) for t in rising] == [105, 335]
    assert [round(t / PS, 6) for t in falling] == [175, 385]


def test_overlap_widths_known_pulses():
    table = measure.read_table(CASES / "pulses.txt")
    widths = measure.overlap_widths(table["time"], table["v(up)"], table["v(dn)"], 0.35)
    assert len(widths) == 2
    assert near(widths[0], 40 * PS, 0.01 * PS)
    assert near(widths[1], 50 * PS, 0.01 * PS)


def test_overlap_is_symmetric_in_its_inputs():
    table = measure.read_table(CASES / "pulses.txt")
    forward = measure.overlap_widths(table["time"], table["v(up)"], table["v(dn)"], 0.35)
    backward = measure.overlap_widths(table["time"], table["v(dn)"], table["v(up)"], 0.35)
    assert forward == pytest.approx(backward)


def test_waveform_must_have_increasing_time():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)


# averages

def test_mean_over_known_pulses():
    table = measure.read_table(CASES / "pulses.txt")
    average = measure.mean_over(table["time"], table["v(up)"], 0.0, 500 * PS)
    assert average == pytest.approx(0.168, rel=1e-9)


def test_mean_over_partial_window():
    # the first up pulse alone, cut in the middle of both edges
    table = measure.read_table(CASES / "pulses.txt")
    average = measure.mean_over(table["time"], table["v(up)"], 105 * PS, 175 * PS)
    assert average == pytest.approx((0.525 * 5 + 0.7 * 60 + 0.525 * 5) / 70, rel=1e-9)


def test_mean_over_rejects_window_outside():
    with pytest.raises(measure.MeasureError):
        measure.mean_over([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)


# static sweep files

def test_range_sweeps_split_on_the_range_level_in_rising_vcp():
    print("static file: range low and range high, each swept downward, come back apart and in rising vcp")
    sweeps = measure.read_range_sweeps(CASES / "ranges_downward.txt", 0.35)
    assert sweeps[0]["v-sweep"] == pytest.approx([0.15, 0.3, 0.5])
    assert sweeps[0]["i(vforce)"] == pytest.approx([88e-6, 86e-6, 80e-6])
    assert sweeps[1]["v-sweep"] == pytest.approx([0.15, 0.3, 0.5])
    assert sweeps[1]["i(vforce)"] == pytest.approx([234e-6, 228e-6, 210e-6])


def test_range_sweeps_follow_the_level_not_the_row_order(tmp_path):
    rows = (CASES / "ranges_downward.txt").read_text().splitlines()
    swapped = tmp_path / "swapped.txt"
    swapped.write_text("\n".join([rows[0]] + rows[4:] + rows[1:4]) + "\n")
    sweeps = measure.read_range_sweeps(swapped, 0.35)
    assert sweeps[1]["i(vforce)"][0] == pytest.approx(234e-6)
    assert sweeps[0]["i(vforce)"][0] == pytest.approx(88e-6)


@pytest.mark.parametrize("name", ["range_low_only.txt", "no_range_column.txt", "garbled.txt", "missing.txt",
                                  "pulses.txt"])
def test_range_sweeps_reject_bad_input(name):
    with pytest.raises(measure.MeasureError):
        measure.read_range_sweeps(CASES / name, 0.35)


def test_finished_sweep_counts_rows_in_each_range():
    assert measure.finished_sweep(CASES / "ranges_downward.txt", 3, 0.35)
    assert not measure.finished_sweep(CASES / "ranges_downward.txt", 6, 0.35)
    assert not measure.finished_sweep(CASES / "range_high_short.txt", 3, 0.35)


@pytest.mark.parametrize("name", ["range_low_only.txt", "no_range_column.txt", "garbled.txt", "short_row.txt",
                                  "missing.txt", "pulses.txt"])
def test_finished_sweep_is_false_for_bad_input(name):
    assert not measure.finished_sweep(CASES / name, 3, 0.35)


# pump currents

def sweeps():
    up = measure.read_table(CASES / "sweep_up.txt")
    down = measure.read_table(CASES / "sweep_down.txt")
    return up["v-sweep"], up["i(vforce)"], [-value for value in down["i(vforce)"]]


def test_worst_mismatch_known_sweep():
    vcp, up, down = sweeps()
    percent, where = measure.worst_mismatch(vcp, up, down, 0.15, 0.5)
    assert percent == pytest.approx(4 / 78 * 100, rel=1e-9)
    assert where == pytest.approx(0.5)


def test_worst_mismatch_either_side_larger():
    vcp = [0.15, 0.3, 0.5]
    first = measure.worst_mismatch(vcp, [90e-6, 84e-6, 80e-6], [80e-6, 84e-6, 84e-6], 0.15, 0.5)
    second = measure.worst_mismatch(vcp, [80e-6, 84e-6, 84e-6], [90e-6, 84e-6, 80e-6], 0.15, 0.5)
    assert first == pytest.approx(second)
    assert first[1] == pytest.approx(0.15)
    third = measure.worst_mismatch(vcp, [84e-6, 84e-6, 90e-6], [84e-6, 84e-6, 80e-6], 0.15, 0.5)
    assert third[1] == pytest.approx(0.5)
    assert third[0] == pytest.approx(10 / 85 * 100)


def test_worst_mismatch_ignores_points_outside_range():
    vcp, up, down = sweeps()
    percent, _ = measure.worst_mismatch(vcp, up, down, 0.15, 0.5)
    assert percent < 10


def test_worst_mismatch_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.worst_mismatch([0.2, 0.3], [1e-6], [1e-6, 1e-6], 0.15, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.worst_mismatch([0.6, 0.7], [1e-6, 1e-6], [1e-6, 1e-6], 0.15, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.worst_mismatch([0.2, 0.3], [1e-6, 1e-6], [-1e-6, 1e-6], 0.15, 0.5)


def test_largest_step_picks_the_larger_in_both_orders():
    assert measure.largest_step([10.0, 10.5, 12.0]) == pytest.approx((100 * 1.5 / 10.5, 1))
    assert measure.largest_step([10.0, 12.0, 12.5]) == pytest.approx((20.0, 0))


def test_largest_step_rejects_bad_table():
    with pytest.raises(measure.MeasureError):
        measure.largest_step([10.0])
    with pytest.raises(measure.MeasureError):
        measure.largest_step([10.0, 0.0, 12.0])


def test_unit_current_of_ideal_dac():
    currents = [(10 + code) * 3.6e-6 for code in range(32)]
    assert measure.unit_current(currents) == pytest.approx(3.6e-6, rel=1e-12)
    assert measure.nearest_code(currents, 84e-6) == 13


def test_unit_current_rejects_short_table():
    with pytest.raises(measure.MeasureError):
        measure.unit_current([1e-6])
    with pytest.raises(measure.MeasureError):
        measure.nearest_code([], 84e-6)


# phase detector gain

def test_phase_gain_known_answer_and_sign():
    icp, error, period = 84e-6, 20e-12, 2.5e-9
    lead = icp * error / period
    gain = measure.phase_gain(lead, -lead, error, period)
    assert gain == pytest.approx(icp / (2 * math.pi), rel=1e-12)
    assert measure.phase_gain(-lead, lead, error, period) == pytest.approx(-gain)


def test_phase_gain_rejects_bad_error():
    with pytest.raises(measure.MeasureError):
        measure.phase_gain(1e-6, -1e-6, 0.0, 2.5e-9)


# simulator logs

def test_log_of_finished_run_passes():
    measure.check_log((CASES / "finished.log").read_text(), 42e-9)


def test_log_of_aborted_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.check_log((CASES / "aborted.log").read_text(), 42e-9)


def test_log_of_short_run_fails():
    text = (CASES / "finished.log").read_text().replace("4.200000e-08", "2.100000e-08")
    with pytest.raises(measure.MeasureError):
        measure.check_log(text, 42e-9)
    with pytest.raises(measure.MeasureError):
        measure.check_log("Doing analysis\n", 42e-9)


def test_log_with_failed_measure_fails():
    with pytest.raises(measure.MeasureError):
        measure.check_log("reset_width = failed\nstop_reached = 4.2e-08\n", 42e-9)
