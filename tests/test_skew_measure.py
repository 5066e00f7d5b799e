"""Quadrature skew measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "skew"))
import skew_measure as measure  # noqa: E402

CASES = ROOT / "tests" / "cases" / "skew"
VECTORS = ["v(clk_i)", "v(clk_q)", "v(vctrl)"]
VDD = 0.7

# The known record holds 4.8 GHz clocks with 12 ps edges, clk_q 0.8 ps later than a quarter period,
# sampled at uneven steps of 1.0 to 2.2 ps, and vctrl at 0.31 V with a small ripple.
PERIOD = 1 / 4.8e9
KNOWN_SKEW = 0.8e-12


def edges(skew, count=8, start=50e-12):
    clock = start + PERIOD * np.arange(count)
    return clock, clock + PERIOD / 4 + skew


def copy_with_header(tmp_path, header):
    lines = (CASES / "known.txt").read_text().splitlines()
    path = tmp_path / "record.txt"
    path.write_text("\n".join([header] + lines[1:]) + "\n")
    return path


# Statistic
@pytest.mark.parametrize("sign", [1, -1])
def test_statistic_known(sign):
    mean, sigma, figure = measure.statistics([sign * value for value in (1.0, 2.0, 3.0, 4.0, 5.0)])
    print("mean", mean, "sigma", sigma, "figure", figure)
    assert mean == pytest.approx(sign * 3.0, abs=1e-12)
    assert sigma == pytest.approx(math.sqrt(2.5), abs=1e-12)
    assert figure == pytest.approx(3.0 + 3 * math.sqrt(2.5), abs=1e-12)


def test_statistic_keeps_mean_and_three_sigma():
    centred = [-2.0, -1.0, 0.0, 1.0, 2.0]
    _, sigma, figure = measure.statistics(centred)
    _, _, shifted = measure.statistics([value + 0.5 for value in centred])
    print("sigma", sigma, "figure", figure, "shifted", shifted)
    assert figure == pytest.approx(3 * math.sqrt(2.5), abs=1e-12)
    assert shifted - figure == pytest.approx(0.5, abs=1e-12)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, float("inf"), 2.0]])
def test_statistic_refuses_too_few_or_garbled(values):
    with pytest.raises(measure.MeasureError):
        measure.statistics(values)


# Delay on synthetic edges
@pytest.mark.parametrize("skew", [KNOWN_SKEW, -1.3e-12, 0.0])
def test_skew_known(skew):
    clock, strobe = edges(skew)
    values, cycle = measure.skews(clock, strobe, 3, 6)
    print("skews", values, "period", cycle)
    assert cycle == pytest.approx(PERIOD, rel=1e-9)
    assert len(values) == 4
    assert values == pytest.approx(skew, abs=1e-16)


def test_swapped_taps_change_sign_and_fail():
    clock, strobe = edges(KNOWN_SKEW)
    ahead = measure.delays(clock, strobe, 3, 6)
    behind = measure.delays(strobe, clock, 3, 6)
    print("delays", ahead, "swapped", behind)
    assert ahead == pytest.approx(PERIOD / 4 + KNOWN_SKEW, abs=1e-16)
    assert behind == pytest.approx(-(PERIOD / 4 + KNOWN_SKEW), abs=1e-16)
    with pytest.raises(measure.MeasureError):
        measure.skews(strobe, clock, 3, 6)


def test_inverted_strobe_fails():
    clock, strobe = edges(KNOWN_SKEW)
    with pytest.raises(measure.MeasureError):
        measure.skews(clock, strobe + PERIOD / 2, 3, 6)


def test_too_few_edges_fail():
    clock, strobe = edges(KNOWN_SKEW, count=5)
    with pytest.raises(measure.MeasureError):
        measure.skews(clock, strobe, 3, 6)
    with pytest.raises(measure.MeasureError):
        measure.skews(clock[:6], strobe[:5], 3, 6)


def test_crossing_direction():
    time = np.linspace(0, 0.9e-9, 901)
    signal = np.sin(2 * np.pi * 2e9 * time)
    assert measure.crossings(time, signal, 0.0) == pytest.approx([0.5e-9], abs=1e-13)
    assert measure.crossings(time, signal, 0.0, rising=False) == pytest.approx([0.25e-9, 0.75e-9], abs=1e-13)


# Records
def test_record_known():
    table = measure.load_table(CASES / "known.txt", VECTORS)
    frequency, skew, spread, vctrl = measure.run_figures(table, VDD, 3, 6, 0.3e-12, 0.005)
    print("frequency", frequency, "skew", skew, "spread", spread, "vctrl", vctrl)
    assert frequency == pytest.approx(4.8e9, rel=1e-5)
    assert skew == pytest.approx(KNOWN_SKEW, abs=0.01e-12)
    assert spread < 0.02e-12
    assert vctrl == pytest.approx(0.31, abs=1e-4)


def test_record_with_swapped_columns_fails(tmp_path):
    path = copy_with_header(tmp_path, " time v(clk_q) v(clk_i) v(vctrl)")
    table = measure.load_table(path, VECTORS)
    with pytest.raises(measure.MeasureError):
        measure.run_figures(table, VDD, 3, 6, 0.3e-12, 0.005)


def test_record_that_has_not_settled_fails():
    time = np.arange(0, 7 * PERIOD, 1e-12)
    drift = 0.1e-12 * time / PERIOD
    table = {"time": time, "v(vctrl)": np.full(len(time), 0.3),
             "v(clk_i)": VDD / 2 * (1 + np.sin(2 * np.pi * time / PERIOD)),
             "v(clk_q)": VDD / 2 * (1 + np.sin(2 * np.pi * (time - PERIOD / 4 - drift) / PERIOD))}
    measure.run_figures(table, VDD, 3, 6, 0.5e-12, 0.005)
    with pytest.raises(measure.MeasureError):
        measure.run_figures(table, VDD, 3, 6, 0.2e-12, 0.005)


def test_periods_are_judged_from_the_settling_edge():
    # The first cycle runs 2% long, as a ring still starting, and clk_q follows every edge by a quarter cycle
    edges = 50e-12 + np.concatenate([[0.0], np.cumsum([PERIOD, 1.02 * PERIOD] + [PERIOD] * 6)])
    time = np.arange(0, edges[-1], 1e-12)
    phase = np.interp(time, edges, np.arange(len(edges)))
    table = {"time": time, "v(vctrl)": np.full(len(time), 0.3),
             "v(clk_i)": VDD / 2 * (1 + np.sin(2 * np.pi * phase)),
             "v(clk_q)": VDD / 2 * (1 + np.sin(2 * np.pi * (phase - 0.25)))}
    frequency, skew, _, _ = measure.run_figures(table, VDD, 3, 4, 0.3e-12, 0.005, 2)
    print("frequency", frequency, "skew", skew)
    assert frequency == pytest.approx(1 / PERIOD, rel=1e-4)
    assert skew == pytest.approx(0.0, abs=0.01e-12)
    with pytest.raises(measure.MeasureError):
        measure.run_figures(table, VDD, 3, 4, 0.3e-12, 0.005, 1)


@pytest.mark.parametrize("name", ["short.txt", "garbled.txt", "garbled_value.txt", "absent.txt"])
def test_short_garbled_or_missing_record_fails(name):
    with pytest.raises(measure.MeasureError):
        table = measure.load_table(CASES / name, VECTORS)
        measure.run_figures(table, VDD, 3, 6, 0.3e-12, 0.005)


def test_record_missing_vector_fails(tmp_path):
    path = copy_with_header(tmp_path, " time v(clk_i) v(clk_x) v(vctrl)")
    with pytest.raises(measure.MeasureError):
        measure.load_table(path, VECTORS)
