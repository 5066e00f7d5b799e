# Calibration tables of window sums

import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl" / "gen"))
import calibration_tables as tables  # noqa: E402

LENGTHS = [last - first for first, last in tables.WINDOWS]


def test_schedule_alternates_down_and_up():
    print("tables: pairs step down, then up, by 1/16 for one record and return for the next")
    offsets, pairs = tables.schedule()
    assert len(pairs) == tables.PAIRS
    assert [direction for _, direction in pairs[:4]] == [-1, 1, -1, 1]
    for start, direction in pairs:
        away = offsets[start:start + tables.RECORD]
        back = offsets[start + tables.RECORD:start + 2 * tables.RECORD]
        assert np.all(away == direction * tables.STEP)
        assert np.all(back == 0.0)
    assert np.all(offsets[:tables.SETTLE] == 0.0)


def test_referenced_sums_remove_a_constant_of_the_away_records():
    print("tables: a constant c in every sample of a record adds c times each window's length, and goes")
    base = np.array([300.0, 600.0, 280.0, 15.0])
    constant = 0.05
    shifted = base + constant * np.array(LENGTHS)
    assert np.allclose(tables.referenced(shifted), tables.referenced(base))
    # The end window's own weight matters: taking it away once, not in proportion, leaves most of the constant
    once = shifted[:3] - shifted[3]
    assert not np.allclose(once, tables.referenced(base))


def test_sides_mirror_for_a_linear_loop():
    print("tables: the down and up sides of a linear loop give the same sums, as the logic's signs expect")
    sums = tables.measured_sums([(tables.NOMINAL_GAIN, tables.NOMINAL_ZERO)])
    assert np.allclose(sums[0, 0], sums[0, 1], rtol=2e-3)
    assert sums[0, 0, 0] > 0 and sums[0, 0, 1] > 0


def test_sums_follow_gain_and_zero():
    print("tables: twice the gain shrinks the gain window's sum, and a higher zero shrinks the second zero window")
    points = [(tables.NOMINAL_GAIN, tables.NOMINAL_ZERO), (2 * tables.NOMINAL_GAIN, tables.NOMINAL_ZERO),
              (tables.NOMINAL_GAIN, 1.5 * tables.NOMINAL_ZERO)]
    sums = tables.referenced(tables.measured_sums(points).mean(axis=1))
    print(sums)
    assert sums[1, 0] < 0.75 * sums[0, 0]
    assert sums[2, 2] / sums[2, 1] < 0.8 * sums[0, 2] / sums[0, 1]


def test_grid_is_monotonic_where_the_search_runs():
    print("tables: the gain sum falls with the gain node from 0.35 times nominal up, and the ratio with the zero node")
    gain_sum, ratio = tables.grid_tables()
    assert np.all(np.diff(gain_sum[4:], axis=0) < 0)
    assert np.all(np.diff(ratio, axis=1) < 0)


def test_package_generator_rejects_garbled_arguments(tmp_path):
    print("tables: a negative varactor or an absurd capacitor scale stops the generator")
    script = ROOT / "rtl" / "gen" / "calibration_tables.py"
    for arguments in (["--varactor-ff", "-5"], ["--cscale", "4"], ["--varactor-ff", "many"]):
        result = subprocess.run([sys.executable, str(script), "--output", str(tmp_path / "pkg.sv")] + arguments,
                                capture_output=True, text=True)
        assert result.returncode != 0, arguments
        assert not (tmp_path / "pkg.sv").exists()


@pytest.mark.parametrize("varactor_ff", [119.0, 166.0])
def test_package_takes_the_corner_varactor(tmp_path, varactor_ff):
    print(f"tables: the package made for {varactor_ff} fF names it and differs from the committed one")
    path = tmp_path / "pkg.sv"
    tables.write_package(path, tables.c3_ratio(varactor_ff * 1e-15), varactor_ff * 1e-15)
    text = path.read_text()
    assert f"Varactor {varactor_ff:.1f} fF" in text
    committed = (ROOT / "rtl" / "gen" / "bogle_calibration_tables_pkg.sv").read_text()
    assert text.split("\n", 2)[2] != committed.split("\n", 2)[2]
