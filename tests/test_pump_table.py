"""Pump table and unit current tests"""

import csv
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "pump"))
import pump_measure as measure  # noqa: E402

CODES = [2, 4, 8, 13, 18, 24, 29]


# unit current from Icp = (10 + code) x Iu

def test_unit_current_of_an_exact_dac():
    currents = [(10 + code) * 3.6e-6 for code in CODES]
    unit, residual = measure.proportional_unit(CODES, currents)
    assert unit == pytest.approx(3.6e-6, rel=1e-9)
    assert residual == pytest.approx(0, abs=1e-9)


def test_unit_current_counts_the_fixed_ten_units():
    # a DAC of code x Iu alone must not fit as the same unit current
    currents = [code * 3.6e-6 for code in CODES]
    unit, residual = measure.proportional_unit(CODES, currents)
    assert unit < 3.0e-6
    assert residual > 20


def test_fit_error_of_one_code_off_by_ten_percent():
    currents = [(10 + code) * 3.6e-6 for code in CODES]
    currents[0] *= 1.1
    unit, residual = measure.proportional_unit(CODES, currents)
    assert unit == pytest.approx(3.6e-6, rel=0.01)
    assert residual == pytest.approx(10, abs=1)


@pytest.mark.parametrize("codes, currents", [([13], [83e-6]), ([4, 13], [50e-6]), ([4, 13], [50e-6, -1e-6]), ([], [])])
def test_unit_current_rejects_bad_input(codes, currents):
    with pytest.raises(measure.MeasureError):
        measure.proportional_unit(codes, currents)


# both ranges: Icp = (10 + code) x Iu x 0.75 or 2

def ranges(unit=3.45e-6, low=0.75, high=2.0):
    return ({code: low * (10 + code) * unit for code in CODES}, {code: high * (10 + code) * unit for code in CODES})


def test_one_unit_fits_both_ranges_at_their_scales():
    print("unit: range low at 0.75 and range high at 2 times (10 + code) x 3.45 uA give 3.45 uA")
    low, high = ranges()
    codes = CODES + CODES
    currents = [low[code] for code in CODES] + [high[code] for code in CODES]
    unit, residual = measure.proportional_unit(codes, currents, scales=[0.75] * len(CODES) + [2.0] * len(CODES))
    assert unit == pytest.approx(3.45e-6, rel=1e-9)
    assert residual == pytest.approx(0, abs=1e-9)


def test_swapped_ranges_do_not_fit_one_unit():
    low, high = ranges()
    codes = CODES + CODES
    currents = [high[code] for code in CODES] + [low[code] for code in CODES]
    _, residual = measure.proportional_unit(codes, currents, scales=[0.75] * len(CODES) + [2.0] * len(CODES))
    assert residual > 50


def test_unit_needs_one_scale_a_code():
    with pytest.raises(measure.MeasureError):
        measure.proportional_unit([4, 13], [50e-6, 80e-6], scales=[0.75])


def test_range_ratio_of_the_nominal_ranges():
    print("ratio: 2 over 0.75 is 2.667, and a swapped pair reads 0.375")
    low, high = ranges()
    assert measure.range_ratio(low, high) == pytest.approx(2 / 0.75, rel=1e-9)
    assert measure.range_ratio(high, low) == pytest.approx(0.75 / 2, rel=1e-9)


def test_range_ratio_is_not_fooled_by_a_factor_of_two():
    low, high = ranges(high=1.0)
    assert measure.range_ratio(low, high) == pytest.approx(1 / 0.75, rel=1e-9)


@pytest.mark.parametrize("low, high", [({4: 1e-5, 13: 2e-5}, {4: 3e-5}), ({4: 1e-5}, {4: 3e-5}),
                                       ({4: 1e-5, 13: -2e-5}, {4: 3e-5, 13: 5e-5})])
def test_range_ratio_rejects_bad_tables(low, high):
    with pytest.raises(measure.MeasureError):
        measure.range_ratio(low, high)


@pytest.mark.parametrize("tables, expected", [
    ({0: [10.0, 10.5, 12.0], 1: [20.0, 21.0, 22.0]}, (100 * 1.5 / 10.5, 0, 1)),
    ({0: [20.0, 21.0, 22.0], 1: [10.0, 10.5, 12.0]}, (100 * 1.5 / 10.5, 1, 1)),
    ({1: [10.0, 10.5, 12.0], 0: [20.0, 21.0, 22.0]}, (100 * 1.5 / 10.5, 1, 1)),
])
def test_largest_step_over_ranges_in_either_order(tables, expected):
    percent, name, code = measure.largest_step_of(tables)
    assert (percent, name, code) == (pytest.approx(expected[0]), expected[1], expected[2])


def test_largest_step_over_no_table_fails():
    with pytest.raises(measure.MeasureError):
        measure.largest_step_of({})
    with pytest.raises(measure.MeasureError):
        measure.largest_step_of({0: [10.0, 11.0], 1: [12.0]})


# worst mismatch over codes

@pytest.mark.parametrize("results", [{4: (1.0, 0.15), 29: (3.2, 0.5)}, {29: (3.2, 0.5), 4: (1.0, 0.15)}])
def test_worst_code_in_either_order(results):
    assert measure.worst_of(results) == (29, (3.2, 0.5))


@pytest.mark.parametrize("results", [{(29, 0): (1.2, 0.5), (3, 1): (1.6, 0.5)},
                                     {(3, 1): (1.6, 0.5), (29, 0): (1.2, 0.5)}])
def test_worst_code_and_range_in_either_order(results):
    assert measure.worst_of(results) == ((3, 1), (1.6, 0.5))


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_of({})


# pump table file

def test_pump_table_rows_in_microamps(tmp_path):
    path = tmp_path / "pump_table.csv"
    measure.write_pump_table(path, [(13, 1, 0.35, 163.2e-6, 162.4e-6), (13, 0, 0.35, 61.2e-6, 60.9e-6),
                                    (4, 0, 0.15, 38.5e-6, 38.2e-6)])
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0]) == ["code", "range", "vcp", "i_up_ua", "i_dn_ua"]
    assert [(row["code"], row["range"]) for row in rows] == [("4", "0"), ("13", "0"), ("13", "1")]
    assert float(rows[2]["i_up_ua"]) == pytest.approx(163.2)
    assert float(rows[1]["i_dn_ua"]) == pytest.approx(60.9)
    assert float(rows[0]["vcp"]) == pytest.approx(0.15)


@pytest.mark.parametrize("rows", [[], [(13, 0, 0.35, math.nan, 81e-6)], [(13, 1, 0.35, 81e-6, math.inf)],
                                  [(13, 2, 0.35, 81e-6, 81e-6)]])
def test_pump_table_rejects_bad_rows(tmp_path, rows):
    with pytest.raises(measure.MeasureError):
        measure.write_pump_table(tmp_path / "pump_table.csv", rows)
