"""Model parameter fit from the short block bench outputs"""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import fit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"

# Each garbled file and the file of the tt case that it replaces
GARBLED = {
    "ring_no_leak.log": "ring/bench.log",
    "ring_text_number.log": "ring/bench.log",
    "ring_wrong_kv.log": "ring/bench.log",
    "ring_band_not_in_table.log": "ring/bench.log",
    "tuning_short_row.csv": "ring/ring_tuning.csv",
    "tuning_no_frequency.csv": "ring/ring_tuning.csv",
    "tuning_not_finite.csv": "ring/ring_tuning.csv",
    "pump_no_code_22.log": "pump/bench.log",
    "pump_wrong_unit.log": "pump/bench.log",
    "pump_no_high_range.log": "pump/bench.log",
    "pump_table_text.csv": "pump/pump_table.csv",
    "pump_table_bad_range.csv": "pump/pump_table.csv",
    "subsampler_no_delay.log": "subsampler/bench.log",
}


def fit_case(folder, rscale=1.0, cscale=1.0):
    return fit.fit(folder / "ring", folder / "pump", folder / "subsampler", rscale, cscale)


def test_tt_case():
    print("hand-made tt case")
    params = fit_case(CASES / "tt")
    print(f"Kv {params['kv_ghz_per_v']:.4f} GHz/V at {params['vctrl_4g']:.4f} V, "
          f"unit {params['pump_up_a1_ua']:.4f} uA, reference {params['pump_vcp_reference_v']} V")
    assert params["kv_ghz_per_v"] == pytest.approx(1.75, rel=1e-3)
    assert params["vctrl_4g"] == pytest.approx(0.36, abs=1e-4)
    assert params["pump_up_a1_ua"] == pytest.approx(0.75 * 3.55 * 1.0025, rel=1e-3)
    assert params["pump_down_a0_ua"] == pytest.approx(0.75 * 35.5 * 0.9975, rel=1e-3)
    assert params["pump_up_high_a1_ua"] == pytest.approx(2 * 3.55 * 1.0025, rel=1e-3)
    assert params["pump_down_high_a0_ua"] == pytest.approx(2 * 35.5 * 0.9975, rel=1e-3)
    assert params["pump_up_slope_per_v"] == pytest.approx(-0.03, rel=0.01)
    assert params["pump_down_slope_per_v"] == pytest.approx(0.03, rel=0.01)
    assert params["pump_vcp_reference_v"] == pytest.approx(0.35)
    assert params["vctrl_leak_na"] == -20.0
    assert params["c1_f"] == pytest.approx(80e-12)
    assert fit.polynomial([params[f"ring_band22_c{power}"] for power in range(4)], 0.36) == \
        pytest.approx(4.0 * (18.07 / 28.07) ** 0.5, rel=1e-4)


def test_corner_scales():
    print("rscale 1.2 and cscale 0.8")
    params = fit_case(CASES / "tt", 1.2, 0.8)
    assert params["r1_ohm"] == pytest.approx(4800)
    assert params["c3_f"] == pytest.approx(0.4e-12)
    with pytest.raises(fit.FitError):
        fit_case(CASES / "tt", 12.0, 1.0)


def test_parameter_file_round_trip(tmp_path):
    print("parameter file written and read back")
    params = fit_case(CASES / "tt")
    fit.write_params(tmp_path / "params.txt", params)
    again = fit.read_params(tmp_path / "params.txt")
    assert set(again) == set(params)
    assert again["kv_ghz_per_v"] == pytest.approx(params["kv_ghz_per_v"], rel=1e-9)


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_input_fails(tmp_path, name):
    print(f"tt case with {GARBLED[name]} replaced by {name}")
    folder = tmp_path / "case"
    shutil.copytree(CASES / "tt", folder)
    shutil.copy(CASES / "garbled" / name, folder / GARBLED[name])
    with pytest.raises(fit.FitError):
        fit_case(folder)


@pytest.mark.parametrize("missing", ["ring/bench.log", "ring/ring_tuning.csv", "pump/pump_table.csv",
                                     "subsampler/bench.log"])
def test_missing_input_fails(tmp_path, missing):
    print(f"tt case without {missing}")
    folder = tmp_path / "case"
    shutil.copytree(CASES / "tt", folder)
    (folder / missing).unlink()
    with pytest.raises(fit.FitError):
        fit_case(folder)


def lock_form_case(tmp_path):
    # The tt case as the ring bench's lock form prints it, without the 3.2 and 4.8 GHz figures
    folder = tmp_path / "case"
    shutil.copytree(CASES / "tt", folder)
    log = folder / "ring" / "bench.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not any(key in line for key in ("3g2", "4g8"))))
    return folder


def test_loop_only_fit_of_the_lock_form(tmp_path):
    print("lock form of the ring bench and no subsampler, fitted for a run without the logic")
    folder = lock_form_case(tmp_path)
    params = fit.fit(folder / "ring", folder / "pump", None, 1.0, 1.0, lock_only=True)
    full = fit_case(CASES / "tt")
    assert "band_3g2" not in params and "band_4g8" not in params and "decision_delay_ps" not in params
    for name in ("kv_ghz_per_v", "vctrl_4g", "ring_band22_c1", "pump_up_a1_ua", "cvar_ff"):
        assert params[name] == pytest.approx(full[name], rel=1e-12)


def test_lock_form_fails_the_full_fit(tmp_path):
    print("lock form of the ring bench given to the fit of the model bench")
    folder = lock_form_case(tmp_path)
    with pytest.raises(fit.FitError, match="band_3g2"):
        fit_case(folder)


def test_full_fit_needs_the_subsampler():
    print("fit for the model with the logic and no subsampler folder")
    with pytest.raises(fit.FitError, match="subsampler"):
        fit.fit(CASES / "tt" / "ring", CASES / "tt" / "pump", None, 1.0, 1.0)


def test_loop_only_fit_still_needs_the_lock_figures(tmp_path):
    print("lock form without kv_ghz_per_v")
    folder = lock_form_case(tmp_path)
    log = folder / "ring" / "bench.log"
    log.write_text(log.read_text().replace("kv_ghz_per_v", "kv_unknown"))
    with pytest.raises(fit.FitError, match="kv_ghz_per_v"):
        fit.fit(folder / "ring", folder / "pump", None, 1.0, 1.0, lock_only=True)


def test_command_line_needs_the_corner_scales(tmp_path, monkeypatch):
    print("command line with no rscale given and none in the environment")
    monkeypatch.delenv("SIGNOFF_RSCALE", raising=False)
    monkeypatch.setattr(sys, "argv", ["fit.py", "--ring", str(CASES / "tt" / "ring"), "--pump",
                                      str(CASES / "tt" / "pump"), "--subsampler", str(CASES / "tt" / "subsampler"),
                                      "--cscale", "1", "--output", str(tmp_path / "params.txt")])
    with pytest.raises(SystemExit) as stop:
        fit.main()
    assert stop.value.code != 0
    assert not (tmp_path / "params.txt").exists()


def test_pump_table_of_the_short_form(tmp_path):
    print("pump table with one vcp a code, as the short form writes it")
    folder = tmp_path / "case"
    shutil.copytree(CASES / "tt", folder)
    shutil.copy(CASES / "variants" / "pump_table_one_vcp.csv", folder / "pump" / "pump_table.csv")
    params = fit_case(folder)
    assert params["pump_up_slope_per_v"] == 0.0
    assert params["pump_down_slope_per_v"] == 0.0
    assert params["pump_vcp_reference_v"] == pytest.approx(0.35)
    assert params["pump_up_a1_ua"] == pytest.approx(0.75 * 3.55 * 1.0025, rel=1e-3)


def test_tuning_curve_rises_over_the_whole_range():
    print("four points bunched below 0.3 V, whose cubic turns over before 0.5 V")
    vctrl = np.array([0.1498, 0.2783, 0.2943, 0.2999])
    frequency = np.array([4.55627, 4.78972, 4.81613, 4.82449])
    cubic = np.polyfit(vctrl - fit.CENTER_V, frequency, 3)
    assert np.polyval(np.polyder(cubic), 0.5 - fit.CENTER_V) < 0
    degree, coefficients = fit.rising_fit(vctrl, frequency, 14)
    slopes = [fit.slope(coefficients, value) for value in np.linspace(0.15, 0.5, 36)]
    print(f"degree {degree}, slope {min(slopes):.3f} to {max(slopes):.3f} GHz/V")
    assert degree < 3
    assert min(slopes) > 0
    assert fit.polynomial(coefficients, 0.2943) == pytest.approx(4.81613, rel=2e-4)


def test_falling_tuning_curve_fails():
    print("a band whose frequency falls with vctrl")
    with pytest.raises(fit.FitError):
        fit.rising_fit(np.array([0.15, 0.3, 0.5]), np.array([4.2, 4.1, 4.0]), 3)


# Loop filter read from the netlist

NETLISTS = Path(__file__).resolve().parent / "cases" / "model" / "netlist"


def test_filter_passives_known_values():
    values = fit.filter_passives(NETLISTS / "loopfilter_known.spice", 1.2, 0.8)
    assert values["r1_ohm"] == pytest.approx(4.8e3)
    assert values["c1_f"] == pytest.approx(64e-12)
    assert values["c2_f"] == pytest.approx(1.2e-12)
    assert values["r3_ohm"] == pytest.approx(9.6e3)
    assert values["c3_f"] == pytest.approx(0.4e-12)


def test_filter_passives_follow_a_changed_capacitor():
    values = fit.filter_passives(NETLISTS / "loopfilter_c2_slip.spice", 1.0, 1.0)
    assert values["c2_f"] == pytest.approx(15e-12)
    assert values["c1_f"] == pytest.approx(80e-12)


def test_filter_passives_missing_element_fails():
    with pytest.raises(fit.FitError, match="c3_f"):
        fit.filter_passives(NETLISTS / "loopfilter_no_c3.spice", 1.0, 1.0)


def test_filter_passives_garbled_value_fails():
    with pytest.raises(fit.FitError):
        fit.filter_passives(NETLISTS / "loopfilter_garbled.spice", 1.0, 1.0)


def test_filter_passives_missing_netlist_fails():
    with pytest.raises(fit.FitError):
        fit.filter_passives(NETLISTS / "absent.spice", 1.0, 1.0)
