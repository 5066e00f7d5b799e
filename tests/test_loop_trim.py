# Tests of the pump trim codes that the loop bench predicts

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.insert(0, str(ROOT / "benches" / "ring"))
import run  # noqa: E402
import tuning  # noqa: E402

# Three bands: 3.2 GHz in band 2, 4.0 GHz in band 1, 4.8 GHz in band 0
RANGES = {0: (4.60, 5.02), 1: (3.86, 4.21), 2: (3.06, 3.34)}


def test_nominal_loop_needs_code_13():
    print("trim: Kv 1.2 GHz/V and a 3.6 uA unit give (10 + 13) x 3.6 = 84 uA")
    codes = run.trim_codes(RANGES, 1, 1.2, 3.6)
    assert codes[10] == 13


def test_codes_follow_kv_and_modulus():
    print("trim: 3.2 GHz band has 0.8 of the mean slope, 4.8 GHz band 1.2 of it")
    codes = run.trim_codes(RANGES, 1, 1.2, 3.6)
    # Kv(3.2) = 0.96 -> 84 x 1.25 x 0.8 = 84 uA -> 13; Kv(4.8) = 1.44 -> 84 x 0.8333 x 1.2 = 84 uA -> 13
    assert codes[8] == 13
    assert codes[12] == 13


def test_high_kv_needs_less_current():
    print("trim: doubling Kv halves the current")
    assert run.trim_codes(RANGES, 1, 2.4, 3.6)[10] == round(42 / 3.6 - 10)
    assert run.trim_codes(RANGES, 1, 1.2, 7.2)[10] == round(84 / 7.2 - 10)


def test_unequal_bands_in_both_orders():
    print("trim: a steeper 3.2 GHz band lowers only the N = 8 code")
    steep = {**RANGES, 2: (3.00, 3.42)}
    assert run.trim_codes(steep, 1, 1.2, 3.6)[8] < run.trim_codes(RANGES, 1, 1.2, 3.6)[8]
    assert run.trim_codes(steep, 1, 1.2, 3.6)[12] == run.trim_codes(RANGES, 1, 1.2, 3.6)[12]


def test_frequency_out_of_reach_fails():
    print("trim: no band reaches 4.8 GHz")
    with pytest.raises(tuning.TuningError):
        run.trim_codes({1: (3.86, 4.21), 2: (3.06, 3.34)}, 1, 1.2, 3.6)
