"""Loop measurement tests."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "benches" / "loop" / "measure.py"
CASES = ROOT / "tests" / "cases" / "loop"
sys.path.insert(0, str(ROOT / "tests"))
import test_calibration_reference as reference  # noqa: E402

spec = importlib.util.spec_from_file_location("measure", TOOL)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

VDD = 0.7
FREF = 400e6
T_REF = 1 / FREF
EDGE = 20e-12


def grid(stop, seed=1):
    """Time points from 0 to stop with random steps of 1 to 5 ps."""
    steps = np.random.default_rng(seed).uniform(1e-12, 5e-12, int(stop / 1e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def clock(t, rises, high):
    """Trapezoid clock whose rising edges cross vdd/2 exactly at rises."""
    rises = np.asarray(rises)
    corners = np.stack([rises - EDGE / 2, rises + EDGE / 2, rises + high - EDGE / 2, rises + high + EDGE / 2], axis=1)
    levels = np.tile([0.0, VDD, VDD, 0.0], (rises.size, 1))
    return np.interp(t, corners.ravel(), levels.ravel(), left=0.0, right=0.0)


def loop_signals(cycles=25, ppm=0.0, phase=0.0, offsets=None, out_rises=None, seed=1):
    """Reference, divider (30% duty) and output clocks of a loop near lock."""
    t = grid(cycles * T_REF + 0.3e-9, seed)
    ref_rises = 0.1e-9 + np.arange(cycles + 1) * T_REF
    div_rises = ref_rises + phase + (0.0 if offsets is None else offsets)
    if out_rises is None:
        out_period = 1 / (10 * FREF * (1 + ppm * 1e-6))
        out_rises = 0.05e-9 + np.arange(int(t[-1] / out_period) + 1) * out_period
    return (t, clock(t, ref_rises, T_REF / 2), clock(t, div_rises, 0.3 * T_REF),
            clock(t, out_rises, 0.1e-9))


def write_wrdata(path, t, columns):
    """Write columns in ngspice's wrdata form with wr_singlescale and wr_vecnames."""
    names = "".join(f" {name:<15}" for name in ["time", *columns])
    np.savetxt(path, np.column_stack([t, *columns.values()]), fmt=" %.8e", delimiter=" ", header=names, comments="")


def run_tool(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def run_ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "abort" not in log.lower(), log


# crossings

def test_crossings_rising_and_falling_edges():
    t = np.arange(6.0)
    v = np.array([0.0, 1.0, 1.0, 1.0, 0.5, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([4.5])


def test_crossings_follow_a_level_array():
    t = np.arange(4.0)
    v = np.array([0.0, 1.0, 1.0, 0.0])
    level = np.array([0.5, 0.5, 0.8, 0.8])
    assert measure.crossings(t, v, level, "fall") == pytest.approx([2.2])


def test_crossings_reject_unknown_edge():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# lock, known answers

@pytest.mark.parametrize("ppm, phase", [(37.0, 3e-12), (-37.0, -3e-12)])
def test_lock_known_frequency_and_phase(ppm, phase):
    result = measure.lock(*loop_signals(ppm=ppm, phase=phase), VDD)
    assert result.locked == 1
    assert result.freq_error_ppm == pytest.approx(ppm, abs=0.5)
    assert result.phase_errors_ps == pytest.approx(np.full(20, phase * 1e12), abs=0.01)
    assert result.phase_wander_ps < 0.01
    assert result.stop - result.start == pytest.approx(20 * T_REF, rel=1e-9)


def test_lock_reads_supply_waveform_as_threshold():
    t, ref, div, out = loop_signals(ppm=20.0, phase=4e-12)
    result = measure.lock(t, ref, div, out, np.full(t.size, VDD))
    assert result.freq_error_ppm == pytest.approx(20.0, abs=0.5)
    assert result.phase_errors_ps == pytest.approx(np.full(20, 4.0), abs=0.01)


@pytest.mark.parametrize("ppm, locked", [(90.0, 1), (-90.0, 1), (110.0, 0), (-110.0, 0), (300.0, 0), (-300.0, 0)])
def test_lock_frequency_limit(ppm, locked):
    result = measure.lock(*loop_signals(ppm=ppm, phase=2e-12), VDD)
    assert result.freq_error_ppm == pytest.approx(ppm, abs=0.5)
    assert result.locked == locked


@pytest.mark.parametrize("early, late, wander, locked", [
    (9e-12, -6e-12, 15.0, 0),
    (-6e-12, 9e-12, 15.0, 0),
    (-4e-12, -15e-12, 15.0, 0),
    (-15e-12, -4e-12, 15.0, 0),
    (5e-12, -3e-12, 8.0, 1),
    (-3e-12, 5e-12, 8.0, 1),
])
def test_lock_phase_wander_in_both_orders(early, late, wander, locked):
    offsets = np.zeros(26)
    offsets[10] = early
    offsets[20] = late
    result = measure.lock(*loop_signals(phase=2e-12, offsets=offsets), VDD)
    assert result.phase_wander_ps == pytest.approx(wander, abs=0.01)
    assert result.locked == locked


def test_lock_judges_only_the_last_cycles():
    offsets = np.zeros(41)
    offsets[5] = 30e-12
    settled = measure.lock(*loop_signals(cycles=40, offsets=offsets), VDD)
    assert settled.locked == 1
    assert settled.phase_wander_ps < 0.01

    offsets[5] = 0.0
    offsets[35] = 30e-12
    drifting = measure.lock(*loop_signals(cycles=40, offsets=offsets), VDD)
    assert drifting.locked == 0
    assert drifting.phase_wander_ps == pytest.approx(30.0, abs=0.01)


def test_lock_counts_frequency_over_the_window_only():
    fast, slow = 1 / (4e9 * (1 + 500e-6)), 1 / (4e9 * (1 + 30e-6))
    early = 0.05e-9 + np.arange(150) * fast
    late = early[-1] + np.arange(1, 400) * slow
    result = measure.lock(*loop_signals(cycles=40, out_rises=np.concatenate((early, late))), VDD)
    assert result.freq_error_ppm == pytest.approx(30.0, abs=0.5)


# lock, bad records

def test_lock_fails_on_short_record():
    with pytest.raises(measure.MeasureError, match="reference cycles"):
        measure.lock(*loop_signals(cycles=15), VDD)


def test_lock_fails_on_missing_output_edge():
    period = 1 / 4e9
    rises = 0.05e-9 + np.arange(250) * period
    with pytest.raises(measure.MeasureError, match="out"):
        measure.lock(*loop_signals(out_rises=np.delete(rises, 200)), VDD)


def test_lock_fails_when_the_ring_stops():
    rises = 0.05e-9 + np.arange(200) * (1 / 4e9)
    with pytest.raises(measure.MeasureError, match="out"):
        measure.lock(*loop_signals(out_rises=rises), VDD)


def test_lock_fails_on_missing_divider_edge():
    t, ref, div, out = loop_signals()
    edge = 0.1e-9 + 20 * T_REF
    div[(t > edge - T_REF / 4) & (t < edge + T_REF / 2)] = 0.0
    with pytest.raises(measure.MeasureError, match="div"):
        measure.lock(t, ref, div, out, VDD)


def test_lock_fails_on_extra_output_edge():
    t, ref, div, out = loop_signals()
    glitch = (t > 40e-9) & (t < 40.02e-9)
    out[glitch] = VDD - out[glitch]
    with pytest.raises(measure.MeasureError, match="out"):
        measure.lock(t, ref, div, out, VDD)


# power

def test_power_sign_and_value():
    t = grid(10e-9)
    assert measure.power(t, np.full(t.size, -1e-3), VDD, 1e-9, 9e-9) == pytest.approx(0.7)
    assert measure.power(t, np.full(t.size, 1e-3), VDD, 1e-9, 9e-9) == pytest.approx(-0.7)


def test_power_integrates_uneven_steps():
    t = np.concatenate((np.linspace(0, 10e-9, 1001), np.linspace(11e-9, 20e-9, 10)))
    current = -1e-3 * (1 + t / 20e-9)
    supply = np.full(t.size, VDD)
    assert measure.power(t, current, supply, 5e-9, 15e-9) == pytest.approx(0.7 * 1.5, rel=1e-9)
    assert measure.power(t, current, supply, 0.0, 20e-9) == pytest.approx(0.7 * 1.5, rel=1e-9)


@pytest.mark.parametrize("t0, t1", [(-1e-9, 5e-9), (5e-9, 21e-9), (8e-9, 4e-9)])
def test_power_fails_outside_the_record(t0, t1):
    t = np.linspace(0, 20e-9, 101)
    with pytest.raises(measure.MeasureError, match="window"):
        measure.power(t, np.full(t.size, -1e-3), VDD, t0, t1)


# free-running ring against the lock criteria

def free_running(ppm, cycles=25, phase=50e-12, seed=3):
    """Reference and a ring with no feedback, its divider output every tenth ring edge."""
    t = grid(cycles * T_REF + 0.3e-9, seed)
    ref_rises = 0.1e-9 + np.arange(cycles + 1) * T_REF
    ring_period = 1 / (10 * FREF * (1 + ppm * 1e-6))
    ring_rises = 0.1e-9 + phase - 9 * ring_period + np.arange(int(t[-1] / ring_period) + 10) * ring_period
    ring_rises = ring_rises[ring_rises > 0.02e-9]
    first = int(np.argmin(np.abs(ring_rises - (0.1e-9 + phase))))
    div_rises = ring_rises[first::10]
    return (t, clock(t, ref_rises, T_REF / 2), clock(t, div_rises, 0.3 * T_REF), clock(t, ring_rises, 0.1e-9))


@pytest.mark.parametrize("ppm", [-1500.0, 1500.0, -1000.0])
def test_free_running_ring_at_the_start_offset_is_not_locked(ppm):
    print(f"lock: ring {ppm:+.0f} ppm off with no feedback")
    result = measure.lock(*free_running(ppm), VDD)
    assert result.freq_error_ppm == pytest.approx(ppm, abs=1.0)
    assert result.phase_wander_ps == pytest.approx(abs(ppm) * 1e-6 * T_REF * 1e12 * 19, rel=0.02)
    assert result.locked == 0


def test_ring_at_the_target_is_locked():
    print("lock: ring on 4.0 GHz, divider 50 ps late")
    result = measure.lock(*free_running(0.0), VDD)
    assert result.freq_error_ppm == pytest.approx(0.0, abs=1.0)
    assert result.phase_errors_ps == pytest.approx(np.full(20, 50.0), abs=0.05)
    assert result.locked == 1


def test_free_running_ring_close_to_the_target_passes():
    print("lock: a ring 40 ppm off passes with no feedback, so the preset starts 1000 ppm away")
    assert measure.lock(*free_running(40.0), VDD).locked == 1


# settling tail

def settling(errors_ps, ppm=0.0, seed=5):
    cycles = len(errors_ps)
    t = grid(cycles * T_REF + 0.3e-9, seed)
    ref_rises = 0.1e-9 + np.arange(cycles + 1) * T_REF
    div_rises = ref_rises + np.concatenate(([0.0], errors_ps)) * 1e-12
    out_period = 1 / (10 * FREF * (1 + ppm * 1e-6))
    out_rises = 0.05e-9 + np.arange(int(t[-1] / out_period) + 1) * out_period
    return t, clock(t, ref_rises, T_REF / 2), clock(t, div_rises, 0.3 * T_REF), clock(t, out_rises, 0.1e-9)


def test_tail_finds_where_lock_begins():
    print("tail: 30 ps steps until cycle 40, then steady")
    errors = np.where(np.arange(80) < 40, 30.0 * (np.arange(80) % 2), 5.0)
    t, ref, div, out = settling(errors)
    result = measure.tail(t, ref, div, out, VDD, 0.0)
    assert result.errors_ps[1:] == pytest.approx(errors[:-1], abs=0.01)
    assert result.lock_time == pytest.approx(0.1e-9 + 60 * T_REF, abs=1e-12)


def test_tail_not_locked_at_the_end():
    print("tail: a jump in the last window")
    errors = np.zeros(60)
    errors[-3] = 15.0
    assert np.isnan(measure.tail(*settling(errors), VDD, 0.0).lock_time)
    print("tail: steady phase but 300 ppm off")
    assert np.isnan(measure.tail(*settling(np.zeros(60), ppm=300.0), VDD, 0.0).lock_time)


def test_tail_fails_on_a_short_record():
    with pytest.raises(measure.MeasureError, match="reference cycles"):
        measure.tail(*settling(np.zeros(10)), VDD, 0.0)


# model agreement

def loop_step(gain=1.0, cycles=10, step=150e-12, dt=1e-12):
    """PFD phase error (ps) at the stepped reference edge and after, for a charge-pump loop.

    A tri-state PFD, the loop filter of the design (R1 C1, C2, R3 C3) and a ring of 1.2 GHz/V
    at 4.0 GHz; gain scales the pump current.
    """
    period, n, f0, kv = 2.5e-9, 10, 4e9, 1.2e9
    icp, r1, c1, c2, r3, c3 = 84e-6 * gain, 4e3, 80e-12, 1.5e-12, 8e3, 0.5e-12
    refs = [(k + 1) * period + (step if k >= 1 else 0.0) for k in range(cycles + 3)]
    vcp = zero = vctrl = 0.0
    phase, up, down, edge, count, time = 0.0, 0, 0, 0, 1, 0.0
    errors, divs = [], []
    while len(errors) < cycles + 2:
        frequency = f0 + kv * vctrl
        phase += frequency * dt
        time += dt
        if edge < len(refs) and time >= refs[edge]:
            up, edge = 1, edge + 1
        if phase >= n * count:
            divs.append(time - (phase - n * count) / frequency)
            down, count = 1, count + 1
        if up and down:
            up = down = 0
            errors.append(divs[-1] - refs[edge - 1])
        current = icp * (up - down)
        i1, i3 = (vcp - zero) / r1, (vcp - vctrl) / r3
        vcp += (current - i1 - i3) / c2 * dt
        zero += i1 / c1 * dt
        vctrl += i3 / c3 * dt
    return np.array(errors[1:cycles + 2]) * 1e12


# Corners at the loop bench's trim: R and C scale, loop gain over the nominal, varactor load (fF)
CORNERS = {"tt": (1.0, 1.0, 0.992, 126.0), "ss_hot": (1.2, 1.2, 1.024, 116.0), "ff_cold": (0.8, 0.8, 1.009, 167.0)}


def corner_step(corner, gain=1.0, cycles=10, step_ps=150.0):
    """Change of the PFD phase error (ps) from the stepped edge on, in the sampled loop of the corner."""
    rscale, cscale, trim_gain, cvar_ff = CORNERS[corner]
    zero = 1 / (2 * np.pi * 4e3 * rscale * 80e-12 * cscale)
    tau3 = 8e3 * rscale * (0.5e-12 * cscale + cvar_ff * 1e-15) / (4e3 * rscale * 80e-12 * cscale)
    target = np.concatenate(([0.0], np.full(cycles + 1, step_ps * 4e9 * 1e-12)))
    phase = reference.ring_phase(reference.NOMINAL_GAIN_HZ * trim_gain * gain, zero, target, tau3_ratio=tau3)
    errors = (phase - target) * 250.0
    return errors[1:] - errors[0]


def test_model_error_known_answer():
    print("model: 2 ps off a correction of 12 ps at cycle 3, 1 ps off 25 ps at cycle 4, cycles 1 and 2 unscored")
    transistor = [-150.0, -148.0, -140.0, -136.0, -124.0]
    model = [-150.0, -149.0, -146.0, -138.0, -125.0]
    assert measure.model_error_pct(transistor, model) == pytest.approx(2 / 12 * 100)


def test_model_error_divides_by_the_model_correction():
    print("model: the same two responses in both orders")
    first = [-150.0, -149.0, -146.0, -130.0, -110.0]
    second = [-150.0, -149.0, -146.0, -140.0, -130.0]
    assert measure.model_error_pct(first, second) == pytest.approx(100.0)
    assert measure.model_error_pct(second, first) == pytest.approx(50.0)


@pytest.mark.parametrize("where, other", [(3, 5), (5, 3)])
def test_model_error_takes_the_worst_cycle(where, other):
    print(f"model: 20% off at cycle {where}, 10% the other way at cycle {other}")
    model = np.array([-150.0, -148.0, -144.0, -140.0, -130.0, -120.0])
    correction = model - model[0]
    transistor = model.copy()
    transistor[where] -= 0.2 * correction[where]
    transistor[other] += 0.1 * correction[other]
    assert measure.model_error_pct(transistor, model) == pytest.approx(20.0)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_model_error_of_a_loop_gain_moved_by_30_percent(corner):
    transistor = corner_step(corner)
    assert transistor[0] == pytest.approx(-150.0, abs=1e-9)
    assert 0.3 < transistor[-1] / transistor[0] < 0.7
    assert measure.model_error_pct(transistor, transistor) == 0.0
    for gain in (0.7, 1.3):
        model = corner_step(corner, gain)
        error = measure.model_error_pct(transistor, model)
        moved = measure.model_error_pct(model, transistor)
        print(f"model: {corner}, model gain {gain} times the transistors' {error:.1f}%, the other way {moved:.1f}%")
        assert error == pytest.approx(abs(1 - 1 / gain) * 100, abs=1.0)
        assert error > 20
        assert moved > 20
    assert measure.model_error_pct(transistor, corner_step(corner, 1.05)) < 10


def test_model_error_of_a_charge_pump_loop_in_time():
    print("model: a charge-pump loop in 1 ps steps, gain of 0.7 and 1.3 against 1.0")
    nominal = loop_step()
    assert nominal[0] == pytest.approx(-150.0, abs=1.0)
    assert 0.3 < nominal[-1] / nominal[0] < 0.6
    assert measure.model_error_pct(nominal, loop_step(1.3)) > 20
    assert measure.model_error_pct(nominal, loop_step(0.7)) > 20
    assert measure.model_error_pct(nominal, loop_step(1.05)) < 10


@pytest.mark.parametrize("transistor, model, message", [
    ([], [], "cycles"),
    ([-150.0, -149.0, -146.0], [-150.0, -149.0, -146.0], "cycles"),
    ([-150.0, -149.0, -146.0, -140.0], [-150.0, -149.0, -146.0, -140.0, -130.0], "against"),
    ([-150.0, -149.0, float("nan"), -140.0], [-150.0, -149.0, -146.0, -140.0], "finite"),
    ([-150.0, -149.0, -146.0, -140.0], [-150.0, -149.0, -146.0, float("inf")], "finite"),
    ([-150.0, -149.0, "garbled", -140.0], [-150.0, -149.0, -146.0, -140.0], "not a number"),
    ([[-150.0, -149.0, -146.0, -140.0]], [[-150.0, -149.0, -146.0, -140.0]], "flat"),
    ([-150.0, -149.0, -146.0, -140.0, -130.0], [-150.0, -149.0, -146.0, -150.0, -130.0], "no correction by cycle 3"),
])
def test_model_error_rejects_bad_responses(transistor, model, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.model_error_pct(transistor, model)


# load

def test_load_reads_named_columns():
    t, (div, ref) = measure.load(CASES / "valid.txt", ["fdiv", "V(FREF)"])
    assert t == pytest.approx([0.0, 1e-12, 2e-12])
    assert ref == pytest.approx([0.0, 0.35, 0.7])
    assert div == pytest.approx([0.0, 0.1, 0.2])


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "No such file"),
    ("empty.txt", "empty"),
    ("text_in_number.txt", "not a number"),
    ("not_finite.txt", "not finite"),
    ("short_line.txt", "fields"),
    ("no_names.txt", "wr_vecnames"),
    ("paired_scale.txt", "wr_singlescale"),
    ("time_backwards.txt", "increase"),
    ("time_repeated.txt", "increase"),
    ("one_point.txt", "at least 2"),
])
def test_load_rejects_bad_files(case, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.load(CASES / case, ["fref"])


def test_load_rejects_missing_column():
    with pytest.raises(measure.MeasureError, match="no vector v\\(clk\\)"):
        measure.load(CASES / "valid.txt", ["fref", "v(clk)"])


# command line

def test_command_line_prints_figures(tmp_path):
    t, ref, div, out = loop_signals(ppm=-45.0, phase=3e-12)
    current = np.full(t.size, -2e-3)
    path = tmp_path / "loop.txt"
    write_wrdata(path, t, {"v(fref)": ref, "v(fdiv)": div, "v(clk)": out, "v(vdd)": np.full(t.size, VDD),
                           "i(vdd)": current})

    result = run_tool("lock", path, "--ref", "fref", "--div", "fdiv", "--out", "clk", "--vdd", "vdd",
                      "--supply", "i(vdd)")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["locked", "freq_error_ppm", "phase_wander_ps", "power_mw"]
    assert values["locked"] == 1
    assert values["freq_error_ppm"] == pytest.approx(-45.0, abs=0.5)
    assert values["phase_wander_ps"] == pytest.approx(0.0, abs=0.01)
    assert values["power_mw"] == pytest.approx(1.4, abs=1e-4)

    result = run_tool("lock", path, "--ref", "fref", "--div", "fdiv", "--out", "clk", "--vdd", "vdd",
                      "--supply", "i(vdd)", "--vdd-volts", "0.665")
    assert figures(result.stdout)["power_mw"] == pytest.approx(1.33, abs=1e-4)


def test_command_line_without_supply(tmp_path):
    t, ref, div, out = loop_signals(ppm=300.0)
    path = tmp_path / "loop.txt"
    write_wrdata(path, t, {"v(fref)": ref, "v(fdiv)": div, "v(clk)": out, "v(vdd)": np.full(t.size, VDD)})
    result = run_tool("lock", path, "--ref", "fref", "--div", "fdiv", "--out", "clk", "--vdd", "vdd")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["locked", "freq_error_ppm", "phase_wander_ps"]
    assert values["locked"] == 0


@pytest.mark.parametrize("args", [
    ["lock", CASES / "missing.txt", "--ref", "fref", "--div", "fdiv", "--out", "fref", "--vdd", "fref"],
    ["lock", CASES / "text_in_number.txt", "--ref", "fref", "--div", "fdiv", "--out", "fref", "--vdd", "fref"],
    ["lock", CASES / "valid.txt", "--ref", "fref", "--div", "fdiv", "--out", "clk", "--vdd", "fref"],
    ["lock", CASES / "valid.txt", "--ref", "fref", "--div", "fdiv", "--out", "fref", "--vdd", "fref"],
    ["lock", CASES / "valid.txt", "--ref", "fref", "--div", "fdiv", "--out", "fref"],
    ["lock", CASES / "valid.txt", "--ref", "fref", "--div", "fdiv", "--out", "fref", "--vdd", "fref",
     "--vdd-volts", "0.7"],
    ["lock", CASES / "valid.txt", "--ref", "fref", "--div", "fdiv", "--out", "fref", "--vdd", "fref",
     "--cycles", "0"],
    ["phase", CASES / "valid.txt"],
])
def test_command_line_fails_on_bad_input(args):
    result = run_tool(*args)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "error" in result.stderr


def test_command_line_on_ngspice_output(tmp_path):
    run_ngspice(CASES / "clocks.cir", tmp_path)
    path = tmp_path / "clocks.txt"
    t, (ref, div, out, vdd) = measure.load(path, ["fref", "fdiv", "clk", "vdd"])
    assert measure.lock(t, ref, div, out, vdd).phase_errors_ps == pytest.approx(np.full(20, 3.0), abs=0.01)

    result = run_tool("lock", path, "--ref", "fref", "--div", "fdiv", "--out", "clk", "--vdd", "vdd",
                      "--supply", "i(vdd)")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["locked"] == 1
    assert values["freq_error_ppm"] == pytest.approx(40.0, abs=0.5)
    assert values["power_mw"] == pytest.approx(0.49, abs=1e-4)
