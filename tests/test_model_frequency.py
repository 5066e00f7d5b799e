"""Ring frequency of the real-number model at a constant vctrl"""

import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import fit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


@pytest.fixture(scope="module")
def model():
    # Build against the stand-in logic, since these runs bypass the logic
    saved = os.environ.get("BOGLE_MODEL_LOGIC")
    os.environ["BOGLE_MODEL_LOGIC"] = "stand-in"
    try:
        print("building the model")
        _, binary = bench.build(ROOT / "build" / "model-tests")
    finally:
        if saved is None:
            del os.environ["BOGLE_MODEL_LOGIC"]
        else:
            os.environ["BOGLE_MODEL_LOGIC"] = saved
    params = fit.fit(CASES / "tt" / "ring", CASES / "tt" / "pump", CASES / "tt" / "subsampler", 1.0, 1.0)
    return binary, params


def free_running(model, tmp_path, target_ghz, modulus, inflow_na=0.0, cycles=1000):
    binary, params = model
    band = int(params["band_4g"])
    vctrl = fit.lock_vctrl(bench.band_curves(params)[band], target_ghz)
    config = bench.bypass_config(params, band, 13, modulus, vctrl, hold=1, vctrl_inflow_na=inflow_na,
                                 log_divider_edges=1)
    run = bench.run_model(binary, config, [f"wait {cycles}"], tmp_path, "free")
    return run, fit.polynomial(bench.band_curves(params)[band], vctrl) * 1e9, vctrl


@pytest.mark.parametrize("target_ghz, modulus", [(4.05, 10), (4.0, 10), (3.9, 7)])
def test_constant_vctrl_gives_the_fitted_frequency(model, tmp_path, target_ghz, modulus):
    print(f"pump held, no current into vctrl, ring at {target_ghz} GHz, modulus {modulus}")
    run, frequency, _ = free_running(model, tmp_path, target_ghz, modulus)
    edges = np.array(run.divider_edges) * 1e-12
    periods = np.diff(edges)
    worst = np.max(np.abs(modulus / periods / frequency - 1)) * 1e6
    mean = (modulus * len(periods) / (edges[-1] - edges[0]) / frequency - 1) * 1e6
    print(f"{len(periods)} divider periods: worst {worst:.3f} ppm, mean {mean:.5f} ppm off {frequency / 1e9:.6f} GHz")
    assert len(periods) > 900
    assert worst < 1.0
    assert abs(mean) < 0.01


def test_current_into_vctrl_charges_the_filter(model, tmp_path):
    print("pump held, 100 nA into vctrl for 2.5 us")
    run, frequency, vctrl = free_running(model, tmp_path, 4.0, 10, inflow_na=100.0)
    params = model[1]
    total = params["c1_f"] + params["c2_f"] + params["c3_f"] + params["cvar_ff"] * 1e-15
    rows = run.rows(900, 1000)
    slope = np.polyfit(rows[:, 1] * 1e-12, rows[:, 4], 1)[0]
    print(f"vcp rises at {slope:.1f} V/s, expected {100e-9 / total:.1f} V/s")
    assert slope == pytest.approx(100e-9 / total, rel=0.01)
    assert rows[-1, 3] > vctrl


@pytest.mark.parametrize("modulus, hold, expected", [(16, 1, "outside the divider's 4 to 15"),
                                                     (4, 0, "below 5 with the loop closed"),
                                                     (13, 0, "outside 8.0 to 11.99")])
def test_modulus_assertions(model, tmp_path, modulus, hold, expected):
    print(f"modulus {modulus} with hold {'high' if hold else 'low'}")
    binary, params = model
    band = int(params["band_4g"])
    vctrl = fit.lock_vctrl(bench.band_curves(params)[band], 4.0)
    config = bench.bypass_config(params, band, 13, modulus, vctrl, hold=hold, steady=False)
    run = bench.run_model(binary, config, ["wait 100"], tmp_path, "illegal")
    print(f"{len(run.assertions)} assertion failures, first: {run.assertions[:1]}")
    assert any(expected in text for text in run.assertions)
    with pytest.raises(bench.BenchError):
        bench.check_assertions(run)


def test_legal_modulus_passes(model, tmp_path):
    print("modulus 12 with the loop closed, the top of integer mode")
    binary, params = model
    band = int(params["band_4g8"])
    vctrl = fit.lock_vctrl(bench.band_curves(params)[band], 4.8)
    leak = bench.static_leak_na(params, 13, vctrl, 0.0)
    config = bench.bypass_config(params, band, 13, 12, vctrl, vctrl_inflow_na=leak)
    run = bench.run_model(binary, config, ["wait 200"], tmp_path, "legal")
    assert run.assertions == []


def test_vctrl_out_of_range_fails(model, tmp_path):
    print("band 16 cannot reach 4.0 GHz below 0.5 V, so the loop pushes vctrl past it")
    binary, params = model
    config = bench.bypass_config(params, 16, 13, 10, 0.45, hold=0, steady=False)
    run = bench.run_model(binary, config, ["wait 1500"], tmp_path, "range")
    print(f"{len(run.assertions)} assertion failures, first: {run.assertions[:1]}")
    assert any("outside the pump's range" in text for text in run.assertions)
