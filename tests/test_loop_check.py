# Tests of the transistor check run's figures

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "loop"))
import measure  # noqa: E402

VDD = 0.7
FREF = 400e6
RELEASE = 5e-9


def square(t, edges, width):
    # Build a clock with 10 ps ramps from its rising edge times
    wave = np.zeros_like(t)
    for edge in edges:
        wave += np.clip((t - edge) / 10e-12 + 0.5, 0, 1) - np.clip((t - edge - width) / 10e-12 + 0.5, 0, 1)
    return VDD * wave


def record(errors_ps=None, ring_ghz=4.0, vctrl_slope=1.0, skip=None, stop=33e-9):
    t = np.arange(0, stop, 1e-12)
    ref_edges = 1.2e-9 + np.arange(0, 12.9) / FREF
    if errors_ps is None:
        errors_ps = np.linspace(20, 5, ref_edges.size)
    div_edges = ref_edges + np.asarray(errors_ps) * 1e-12
    if skip is not None:
        div_edges = np.delete(div_edges, skip)
    out_edges = 0.11e-9 + np.arange(0, stop * ring_ghz * 1e9) / (ring_ghz * 1e9)
    ref = square(t, ref_edges, 1.25e-9)
    div = square(t, div_edges, 0.5e-9)
    out = square(t, out_edges, 0.5 / (ring_ghz * 1e9))
    vctrl = 0.3 + vctrl_slope * 1e-3 * t / 1e-9
    return t, ref, div, out, vctrl


def test_clean_start_in_lock():
    print("check: ten cycles, right count, reference leading and closing")
    result = measure.check(*record(), VDD, RELEASE)
    assert (result.count_ok, result.sign_ok) == (1, 1)
    assert (result.divider_edges, result.ring_edges) == (10, 100)
    assert result.vctrl_rise_mv == pytest.approx(25.0, rel=1e-3)
    assert result.errors_ps[0] == pytest.approx(np.linspace(20, 5, 13)[2], abs=0.05)


def test_missing_divider_edge():
    print("check: a divider edge missing in the window")
    result = measure.check(*record(skip=6), VDD, RELEASE)
    assert result.count_ok == 0
    assert result.divider_edges == 9


def test_ring_off_by_a_tenth_and_by_two():
    print("check: ring at 3.6 GHz and at 8 GHz")
    assert measure.check(*record(ring_ghz=3.6), VDD, RELEASE).count_ok == 0
    result = measure.check(*record(ring_ghz=8.0), VDD, RELEASE)
    assert (result.count_ok, result.ring_edges) == (0, 200)


def test_wrong_sign_of_vctrl():
    print("check: vctrl falling while the reference leads")
    result = measure.check(*record(vctrl_slope=-1.0), VDD, RELEASE)
    assert (result.count_ok, result.sign_ok) == (1, 0)


def test_error_growing():
    print("check: phase error growing")
    assert measure.check(*record(errors_ps=np.linspace(5, 20, 13)), VDD, RELEASE).sign_ok == 0


def test_reference_lagging():
    print("check: divider early, vctrl must fall")
    early = np.linspace(-20, -5, 13)
    assert measure.check(*record(errors_ps=early, vctrl_slope=-1.0), VDD, RELEASE).sign_ok == 1
    assert measure.check(*record(errors_ps=early, vctrl_slope=1.0), VDD, RELEASE).sign_ok == 0


def test_short_record_fails():
    print("check: record ends before ten cycles")
    with pytest.raises(measure.MeasureError):
        measure.check(*record(stop=20e-9), VDD, RELEASE)
