"""Closed loop of the real-number model against its own passives and pump"""

import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import fit  # noqa: E402

sys.path.insert(0, str(ROOT / "benches" / "loop"))
import measure as loop_measure  # noqa: E402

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


def continuous_response(params, trim, frequencies):
    """Closed loop of the continuous-time loop: pump, third-order filter with the varactor
    load, ring as an integrator."""
    _, _, vctrl = bench.true_loop(params, trim)
    up, down = bench.pump_ua(params, trim, vctrl)
    kv = fit.slope(bench.band_curves(params)[int(params["band_4g"])], vctrl) * 1e9
    s = 2j * np.pi * np.asarray(frequencies)
    c3 = params["c3_f"] + params["cvar_ff"] * 1e-15
    first = 1 / (s * params["c2_f"] + 1 / (params["r1_ohm"] + 1 / (s * params["c1_f"])))
    last = params["r3_ohm"] + 1 / (s * c3)
    transfer = 1 / (1 / first + 1 / last) / (s * c3) / last
    gain = 0.5 * (up + down) * 1e-6 * transfer * kv / (10 * s)
    return gain / (1 + gain)


@pytest.mark.parametrize("trim", [4, 20])
def test_step_response_matches_the_continuous_loop(model, tmp_path, trim):
    print(f"reference step of 10 ps at trim {trim}, loop without the logic")
    binary, params = model
    band = int(params["band_4g"])
    _, _, vctrl = bench.true_loop(params, trim)
    leak = bench.static_leak_na(params, trim, vctrl, 0.0)
    config = bench.bypass_config(params, band, trim, 10, vctrl, 0.0, vctrl_inflow_na=leak)
    run = bench.run_model(binary, config, ["wait 300", "step 10", f"wait {bench.RESPONSE_CYCLES}"], tmp_path, "step")
    bandwidth, peaking = bench.measure_response(run)
    frequencies = np.geomspace(0.2e6, 100e6, 2000)
    expected = bench.bandwidth_peaking(frequencies, continuous_response(params, trim, frequencies))
    print(f"model {bandwidth:.3f} MHz, {peaking:.3f} dB; continuous loop {expected[0]:.3f} MHz, {expected[1]:.3f} dB")
    assert bandwidth == pytest.approx(expected[0], rel=0.03)
    assert peaking == pytest.approx(expected[1], abs=0.15)


def test_pre_step_error_is_held(model, tmp_path):
    print("start with the divider 20 ps late, then no step")
    binary, params = model
    errors = bench.step_response(params, 6, 20.0, 0.0, 0.0, 10, tmp_path, binary=binary)
    print("errors " + " ".join(f"{value:.3f}" for value in errors))
    assert np.max(np.abs(np.array(errors) - 20.0)) < 0.05


def test_step_needs_no_subsampler(model, tmp_path):
    print("phase step of 150 ps from a fit with and without the subsampler and the far bands")
    binary, params = model
    loop_only = {name: value for name, value in params.items()
                 if name not in ("offset_ps", "decision_delay_ps", "band_3g2", "band_4g8")}
    assert params["decision_delay_ps"] != bench.UNREAD_SUBSAMPLER["decision_delay_ps"]
    whole = bench.step_response(params, 6, -3.0, 20.0, 150.0, 10, tmp_path / "whole", binary=binary)
    alone = bench.step_response(loop_only, 6, -3.0, 20.0, 150.0, 10, tmp_path / "alone", binary=binary)
    print("whole " + " ".join(f"{value:.3f}" for value in whole))
    print("alone " + " ".join(f"{value:.3f}" for value in alone))
    assert alone == pytest.approx(whole, abs=1e-3)


def test_moved_loop_gain_is_seen(model, tmp_path):
    print("phase step of 150 ps, loop gain moved by 30%")
    binary, params = model
    reference = bench.step_response(params, 6, -3.0, 20.0, 150.0, 10, tmp_path / "reference", binary=binary)
    moved = dict(params)
    for name in ("pump_up_a0_ua", "pump_up_a1_ua", "pump_down_a0_ua", "pump_down_a1_ua"):
        moved[name] = params[name] * 1.3
    stronger = bench.step_response(moved, 6, -3.0, 20.0, 150.0, 10, tmp_path / "moved", binary=binary)
    # Score as the loop bench does, on the changes from the pre-step value
    same = loop_measure.model_error_pct(np.subtract(reference[1:], reference[0]),
                                        np.subtract(reference[1:], reference[0]))
    error = loop_measure.model_error_pct(np.subtract(stronger[1:], stronger[0]),
                                         np.subtract(reference[1:], reference[0]))
    print("reference " + " ".join(f"{value:.2f}" for value in reference))
    print("moved     " + " ".join(f"{value:.2f}" for value in stronger))
    print(f"error {error:.1f}% with the gain moved, {same:.1f}% against itself")
    assert abs(reference[1] - reference[0] + 150.0) < 5.0
    assert abs(reference[-1] - reference[1]) > 20.0
    assert error > 20.0
    assert same == 0.0
