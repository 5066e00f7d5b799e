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


# worst mismatch over codes

@pytest.mark.parametrize("results", [{4: (1.0, 0.15), 29: (3.2, 0.5)}, {29: (3.2, 0.5), 4: (1.0, 0.15)}])
def test_worst_code_in_either_order(results):
    assert measure.worst_of(results) == (29, (3.2, 0.5))


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_of({})


# pump table file

def test_pump_table_rows_in_microamps(tmp_path):
    path = tmp_path / "pump_table.csv"
    measure.write_pump_table(path, [(13, 0.35, 81.6e-6, 81.2e-6), (4, 0.15, 51.3e-6, 50.9e-6)])
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0]) == ["code", "vcp", "i_up_ua", "i_dn_ua"]
    assert [row["code"] for row in rows] == ["4", "13"]
    assert float(rows[1]["i_up_ua"]) == pytest.approx(81.6)
    assert float(rows[1]["i_dn_ua"]) == pytest.approx(81.2)
    assert float(rows[0]["vcp"]) == pytest.approx(0.15)


@pytest.mark.parametrize("rows", [[], [(13, 0.35, math.nan, 81e-6)], [(13, 0.35, 81e-6, math.inf)]])
def test_pump_table_rejects_bad_rows(tmp_path, rows):
    with pytest.raises(measure.MeasureError):
        measure.write_pump_table(tmp_path / "pump_table.csv", rows)
