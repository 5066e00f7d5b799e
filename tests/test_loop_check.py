# Tests of the transistor run's step check

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "loop"))
import measure  # noqa: E402

VDD = 0.7
FREF = 400e6
PERIOD = 1 / FREF
BEFORE = 4
CYCLES = 10
DIVIDER_DELAY = 30e-12


def square(t, edges, width):
    # Build a clock with 10 ps ramps from its rising edge times
    wave = np.zeros_like(t)
    for edge in edges:
        wave += np.clip((t - edge) / 10e-12 + 0.5, 0, 1) - np.clip((t - edge - width) / 10e-12 + 0.5, 0, 1)
    return VDD * wave


def record(step_ps=150.0, pull=0.9, ppm=0.0, pre_error_ps=-20.0, vctrl_slope=-1.0, drop_ring=None, extra_div=None,
           uneven=0.0):
    """Reference stepped at edge BEFORE, and a divider whose error decays back by `pull` a cycle."""
    edges = np.arange(BEFORE + CYCLES + 1)
    ref_edges = 1.0e-9 + edges * PERIOD + np.where(edges >= BEFORE, step_ps * 1e-12, 0.0)
    drift = -ppm * 1e-6 * PERIOD * 1e12
    errors = pre_error_ps + drift * (edges - (BEFORE - 1))
    errors -= np.where(edges >= BEFORE, step_ps * pull ** np.clip(edges - BEFORE, 0, None), 0.0)
    div_edges = ref_edges + errors * 1e-12
    div_edges = np.concatenate(([div_edges[0] - PERIOD], div_edges, [div_edges[-1] + PERIOD]))

    # Ten ring edges in each divider cycle, the last one DIVIDER_DELAY ahead of the divider edge
    # With uneven, the first ring period of each divider cycle is stretched by that fraction and the
    # second shortened by as much.
    spacing = np.arange(1, 11) + uneven * np.array([1.0] + [0.0] * 9)
    ring_edges = np.concatenate([first - DIVIDER_DELAY + spacing * (second - first) / 10
                                 for first, second in zip(div_edges, div_edges[1:])])
    if drop_ring is not None:
        ring_edges = np.delete(ring_edges, drop_ring)
    if extra_div is not None:
        div_edges = np.sort(np.append(div_edges, extra_div))

    stop = ref_edges[-1] + PERIOD
    t = np.arange(0, stop, 1e-12)
    step_time = 1.0e-9 + (BEFORE - 0.5) * PERIOD
    vctrl = 0.3 + np.where(t > step_time, vctrl_slope * 1e-3 * (t - step_time) / 1e-9, 0.0)
    signals = (t, square(t, ref_edges, PERIOD / 2), square(t, div_edges, 0.3 * PERIOD),
               square(t, ring_edges, PERIOD / 20), vctrl)
    return signals, step_time, errors


def check(signals, step_time, step_ps=150.0):
    return measure.step_check(*signals, VDD, step_time, step_ps, FREF, 10, CYCLES, BEFORE - 1)


def test_clean_step():
    print("check: 150 ps step, pulled back by 0.9 a cycle, vctrl falling")
    signals, step_time, errors = record()
    result = check(signals, step_time)
    assert (result.count_ok, result.sign_ok, result.offset_ok, result.locked) == (1, 1, 1, 1)
    assert result.ring_counts == [10] * CYCLES
    assert result.pre_error_ps == pytest.approx(-20.0, abs=0.05)
    assert result.freq_offset_ppm == pytest.approx(0.0, abs=5)
    assert result.changes_ps == pytest.approx(-150.0 * 0.9 ** np.arange(CYCLES + 1), abs=0.05)
    assert result.pulled_ps == pytest.approx(150.0 * (1 - 0.9 ** CYCLES), abs=0.05)
    assert result.vctrl_change_mv == pytest.approx(-(36.15 - 0.625 - 9.75), rel=0.001)


def test_frequency_offset_before_the_step():
    print("check: ring 2000 ppm fast before the step, divider drifting early, a correcting loop all the same")
    signals, step_time, errors = record(ppm=2000.0)
    result = check(signals, step_time)
    assert result.freq_offset_ppm == pytest.approx(2000.0, rel=0.01)
    assert result.pre_slope_ps == pytest.approx(-5.0, abs=0.05)
    assert result.pulled_ps == pytest.approx(150.0 * (1 - 0.9 ** CYCLES), abs=0.1)
    assert (result.sign_ok, result.offset_ok, result.locked) == (1, 0, 0)


@pytest.mark.parametrize("ppm", [-150.0, -1700.0])
def test_ring_that_ignores_vctrl_is_not_locked(ppm):
    print(f"check: ring {ppm:+.0f} ppm off with no feedback, the pump pulling vctrl the right way")
    signals, step_time, _ = record(pull=1.0, ppm=ppm)
    result = check(signals, step_time)
    drift = -ppm * 1e-6 * PERIOD * 1e12
    assert result.changes_ps[-1] - result.changes_ps[0] == pytest.approx(drift * CYCLES, abs=0.05)
    assert result.count_ok == 1 and result.vctrl_change_mv < 0
    assert result.pre_slope_ps == pytest.approx(drift, abs=0.02)
    assert result.pulled_ps == pytest.approx(0.0, abs=0.2)
    assert result.freq_offset_ppm == pytest.approx(ppm, abs=3)
    assert (result.sign_ok, result.offset_ok, result.locked) == (0, 0, 0)


def test_drift_inside_the_offset_limit_is_no_correction():
    print("check: ring 90 ppm slow with no feedback, within the offset limit, drift alone")
    signals, step_time, _ = record(pull=1.0, ppm=-90.0)
    result = check(signals, step_time)
    assert result.offset_ok == 1
    assert (result.sign_ok, result.locked) == (0, 0)


@pytest.mark.parametrize("ppm", [-80.0, 80.0])
def test_correcting_loop_with_a_drift_is_locked(ppm):
    print(f"check: a loop pulling back by 0.9 a cycle with its ring {ppm:+.0f} ppm off")
    signals, step_time, _ = record(ppm=ppm)
    result = check(signals, step_time)
    assert result.pulled_ps == pytest.approx(150.0 * (1 - 0.9 ** CYCLES), abs=0.1)
    assert result.locked == 1


@pytest.mark.parametrize("pull, sign_ok", [(0.99, 0), (0.985, 1)])
def test_correction_of_a_tenth_of_the_step(pull, sign_ok):
    print(f"check: pulled back by {pull} a cycle, {150 * (1 - pull ** CYCLES):.1f} ps against 15 ps")
    signals, step_time, _ = record(pull=pull)
    assert check(signals, step_time).sign_ok == sign_ok


def test_uneven_ring_periods_leave_the_frequency_alone():
    print("check: ring 300 ppm slow with uneven periods within each divider cycle")
    signals, step_time, errors = record(ppm=-300.0, uneven=0.3)
    result = check(signals, step_time)
    assert result.freq_offset_ppm == pytest.approx(-300.0, abs=3)


def test_missing_ring_edge_before_the_step():
    print("check: a ring edge missing two cycles before the step")
    signals, step_time, errors = record(drop_ring=10 * (BEFORE - 1) + 4)
    with pytest.raises(measure.MeasureError, match="before the step"):
        check(signals, step_time)


def test_missing_ring_edge():
    print("check: one ring edge missing after the step")
    signals, step_time, _ = record(drop_ring=90)
    result = check(signals, step_time)
    assert result.count_ok == 0
    assert sorted(result.ring_counts)[0] == 9


def test_extra_divider_edge():
    print("check: a divider edge too many")
    signals, step_time, _ = record(extra_div=1.0e-9 + (BEFORE + 5.5) * PERIOD)
    with pytest.raises(measure.MeasureError, match="div"):
        check(signals, step_time)


def test_error_running_away():
    print("check: the error grows after the step")
    signals, step_time, _ = record(pull=1.05)
    assert check(signals, step_time).sign_ok == 0


def test_vctrl_wrong_way():
    print("check: vctrl rises while the divider is early")
    signals, step_time, _ = record(vctrl_slope=1.0)
    assert check(signals, step_time).sign_ok == 0


def test_negative_step():
    print("check: reference 150 ps early, vctrl must rise")
    signals, step_time, _ = record(step_ps=-150.0, vctrl_slope=1.0)
    result = check(signals, step_time, -150.0)
    assert (result.count_ok, result.sign_ok) == (1, 1)
    assert result.changes_ps[0] == pytest.approx(150.0, abs=0.05)
    signals, step_time, _ = record(step_ps=-150.0, vctrl_slope=-1.0)
    assert check(signals, step_time, -150.0).sign_ok == 0


def test_short_record_fails():
    print("check: the record ends before ten cycles after the step")
    (t, ref, div, out, vctrl), step_time, _ = record()
    keep = t < 1.0e-9 + (BEFORE + 8) * PERIOD
    with pytest.raises(measure.MeasureError, match="after the step"):
        check((t[keep], ref[keep], div[keep], out[keep], vctrl[keep]), step_time)


def test_zero_step_fails():
    signals, step_time, _ = record()
    with pytest.raises(measure.MeasureError, match="0 ps"):
        check(signals, step_time, 0.0)
