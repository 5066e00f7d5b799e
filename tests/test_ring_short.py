"""Ring short form and measured-vctrl tabulation"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ring"
sys.path.insert(0, str(ROOT / "benches" / "ring"))

import run_ring  # noqa: E402
import tuning  # noqa: E402


def model(band, vctrl):
    """Binary bank with a linear varactor: period linear in the code, 1.5 GHz/V at 4 GHz."""
    return (6.0 + 1.5 * (vctrl - 0.3) * 6.0 / 4.0) / (1 + 0.05 * band)


# Measured vctrl tabulation
def test_points_are_filed_under_measured_vctrl():
    requested = [(3, 0.15), (3, 0.5)]
    points = tuning.measured_points(requested, {0: (4.1, 0.1385), 1: (4.6, 0.4991)})
    print("points", points)
    assert points == [(3, 0.1385, 4.1), (3, 0.4991, 4.6)]


@pytest.mark.parametrize("results", [
    {0: (4.1, 0.1385)},
    {0: (4.1, 0.1385), 1: (4.6, 0.43)},
    {0: (4.1, 0.1385), 1: (float("nan"), 0.4991)},
    {0: (4.1, 0.1385), 1: (-4.6, 0.4991)},
])
def test_missing_strayed_or_garbled_point_fails(results):
    with pytest.raises(tuning.TuningError):
        tuning.measured_points([(3, 0.15), (3, 0.5)], results)


def test_band_end_read_on_the_line_through_its_nearest_points():
    # 2 GHz/V below 0.3 V and 1 GHz/V above, ends measured 12 mV inside and 3 mV outside
    curve = [(0.162, 3.724), (0.3, 4.0), (0.497, 4.197)]
    ranges = tuning.band_ranges([(5, v, f) for v, f in curve], 0.15, 0.5)
    print("ranges", ranges)
    assert ranges[5][0] == pytest.approx(3.7, abs=1e-9)
    assert ranges[5][1] == pytest.approx(4.2, abs=1e-9)


def test_band_end_too_far_from_its_point_fails():
    with pytest.raises(tuning.TuningError):
        tuning.band_ranges([(5, 0.175, 3.75), (5, 0.5, 4.2)], 0.15, 0.5)


def test_band_end_needs_two_points_unless_exact():
    assert tuning.band_ranges([(1, 0.15, 3.7), (2, 0.15, 3.5), (1, 0.5, 4.2), (2, 0.5, 4.0)], 0.15, 0.5) == \
        {1: (3.7, 4.2), 2: (3.5, 4.0)}
    with pytest.raises(tuning.TuningError):
        tuning.band_ranges([(1, 0.148, 3.7)], 0.15, 0.5)


# Band search
@pytest.mark.parametrize("reverse", [False, True])
def test_band_estimate_from_the_period(reverse):
    samples = [(0, model(0, 0.3)), (31, model(31, 0.3))]
    if reverse:
        samples.reverse()
    # 6 / (1 + 0.05 n) = 4 gives n = 10, and 3.2 GHz gives n = 17.5
    assert tuning.estimate_band(samples, 4.0) == pytest.approx(10.0)
    assert tuning.estimate_band(samples, 3.2) == pytest.approx(17.5)
    assert tuning.estimate_band(samples, 9.0) == 0
    assert tuning.estimate_band(samples, 1.0) == 31


@pytest.mark.parametrize("samples", [
    [(0, 6.0)],
    [(0, 6.0), (0, 5.0)],
    [(0, 6.0), (31, 0.0)],
    [(0, 6.0), (31, float("nan"))],
    [(0, 6.0), (31, 6.0)],
])
def test_band_estimate_rejects_bad_samples(samples):
    with pytest.raises(tuning.TuningError):
        tuning.estimate_band(samples, 4.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_bracket_in_either_order(reverse):
    samples = [(9, 4.13), (10, 3.99), (12, 3.75), (13, 3.66)]
    if reverse:
        samples.reverse()
    assert tuning.bracket(samples, 4.0) == (9, 10)
    assert tuning.bracket(samples, 3.7) == (12, 13)
    assert tuning.bracket(samples, 3.9) is None


@pytest.mark.parametrize("pair", [(14, 15), (15, 14)])
def test_nearer_band_in_either_order(pair):
    middle = {14: 4.0041, 15: 3.8974, 7: 4.9369, 8: 4.7708}
    assert tuning.nearer_band(pair, middle, 4.0) == 14
    assert tuning.nearer_band(pair, middle, 3.94) == 15
    assert tuning.nearer_band((8, 7), middle, 4.8) == 8


def test_nearer_band_without_a_frequency_fails():
    with pytest.raises(tuning.TuningError):
        tuning.nearer_band((14, 15), {14: 4.0}, 4.0)


class FakeBench:
    """Stands in for run_ring.Bench with the model above and a 2 mV lag."""

    def __init__(self):
        self.points, self.settings, self.runs = [], {}, 0

    def run(self, requested, guess_ghz):
        self.runs += 1
        measured = [(band, round(vctrl - 0.002, 4), model(band, vctrl - 0.002)) for band, vctrl in requested]
        for point, (_, vctrl) in zip(measured, requested):
            self.settings[point] = vctrl
        self.points += measured
        return measured

    curve = run_ring.Bench.curve
    setting = run_ring.Bench.setting
    middle = run_ring.Bench.middle


def test_search_finds_the_bracketing_bands():
    bench = FakeBench()
    bench.run([(0, run_ring.VCTRL_MIDDLE), (31, run_ring.VCTRL_MIDDLE)], 3.0)
    found = run_ring.locate(bench, (4.0, 3.2, 4.8))
    print("brackets", found, "after", bench.runs, "runs")
    for target, (fast, slow) in found.items():
        assert slow == fast + 1
        assert model(fast, 0.298) >= target >= model(slow, 0.298)
    assert len(bench.points) <= 12
    assert bench.runs == 2


def test_search_without_a_band_for_the_target_fails():
    bench = FakeBench()
    bench.run([(0, run_ring.VCTRL_MIDDLE), (31, run_ring.VCTRL_MIDDLE)], 3.0)
    with pytest.raises(tuning.TuningError):
        run_ring.locate(bench, (9.0,))


def test_lock_points_land_within_the_window():
    bench = FakeBench()
    bench.run([(10, 0.15), (10, 0.3), (10, 0.5)], 3.0)
    bench.run(run_ring.lock_settings(bench, 10, 4.0), 3.0)
    vctrl, slope = tuning.local_gain(bench.curve(10), 4.0, run_ring.WINDOW)
    print("lock", vctrl, slope)
    assert vctrl == pytest.approx(0.3, abs=1e-6)
    assert slope == pytest.approx(1.5 * 6.0 / 4.0 / 1.5, rel=1e-6)


# Local gain
def test_local_gain_known_line():
    curve = [(0.15, 3.8), (0.285, 3.9775), (0.295, 3.9925), (0.315, 4.0225), (0.5, 4.2)]
    vctrl, slope = tuning.local_gain(curve, 4.0, 0.02)
    # The three points near 4.0 GHz lie on 1.5 GHz/V; the far ones, on 1.14 GHz/V, are left out
    assert slope == pytest.approx(1.5, rel=1e-9)
    assert vctrl == pytest.approx(0.3, rel=1e-9)


def test_local_gain_sign_follows_the_curve():
    vctrl, slope = tuning.local_gain([(0.29, 4.012), (0.3, 4.0), (0.31, 3.988)], 4.0, 0.02)
    assert slope == pytest.approx(-1.2)
    assert vctrl == pytest.approx(0.3)


def test_local_gain_needs_three_points_near_the_lock_point():
    with pytest.raises(tuning.TuningError):
        tuning.local_gain([(0.15, 3.7), (0.25, 3.95), (0.27, 4.02), (0.5, 4.3)], 4.0, 0.02)


# Control input
def test_control_run_known_answer():
    leak, capacitance, average = run_ring.parse_control((CASES / "control_known.log").read_text(), "known")
    # 2.5 nA flows out of the source into vctrl with the ring held, and the 25 mV/ns ramp adds 6.68 uA
    assert leak * 1e9 == pytest.approx(2.5)
    assert capacitance * 1e15 == pytest.approx(267.2)
    assert average * 1e9 == pytest.approx(20.0)


@pytest.mark.parametrize("damage", [
    lambda log: log.replace("control 7.5E-10", "control garbled"),
    lambda log: log.replace("5.25E-09 5.25e-09", "2.0E-09 5.25e-09"),
    lambda log: log.replace("2.5E-09 3.0E-09", "3.0E-09 2.5E-09"),
    lambda log: log.replace("2.5e+07", "-2.5e+07"),
    lambda log: log + "tran simulation(s) aborted\n",
    lambda log: log + " meas tran t15 when v(ph0)=0.35 rise=15 failed!\n",
    lambda log: "",
])
def test_damaged_control_log_fails(damage):
    with pytest.raises(SystemExit) as stop:
        run_ring.parse_control(damage((CASES / "control_known.log").read_text()), "damaged")
    assert stop.value.code not in (0, None)


def test_gmin_note_is_not_a_failure():
    log = "Warning: Dynamic gmin stepping failed\n" + (CASES / "control_known.log").read_text()
    assert run_ring.parse_control(log, "noted")[0] * 1e9 == pytest.approx(2.5)


def test_missing_control_log_fails():
    with pytest.raises(OSError):
        (CASES / "no_such_control.log").read_text()


@pytest.mark.parametrize("reverse", [False, True])
def test_band_estimate_follows_a_curved_bank(reverse):
    # Middle-vctrl frequencies of one ring at tt; the crossings were read from points in bands 7 to 23
    samples = [(0, 6.0707), (16, 3.7724), (31, 2.6385)]
    if reverse:
        samples.reverse()
    for target, crossing in ((4.0, 14.04), (3.2, 22.44), (4.8, 7.83)):
        code = tuning.estimate_band(samples, target)
        print(target, "GHz: estimate", code, "crossing", crossing)
        # The search simulates the three bands from int(code - 0.5), which must enclose the crossing
        assert int(code - 0.5) <= int(crossing) <= int(code - 0.5) + 1


def test_point_that_misses_its_vctrl_is_run_again(tmp_path, monkeypatch):
    # Every point lands 35 mV low, as with a ring whose varactors sit on one side
    def sweep(folder, name, header, netlist, root, vdd, points, guess):
        return {index: (model(band, vctrl - 0.035), 1e-3, 1e-4, vctrl - 0.035, 0.25)
                for index, (band, vctrl) in enumerate(points)}

    monkeypatch.setattr(run_ring, "sweep", sweep)
    bench = run_ring.Bench(tmp_path, "header", "netlist", ROOT, 0.7)
    measured = bench.run([(5, 0.15), (5, 0.5)], 4.0)
    print("measured", measured)
    assert bench.runs == 2
    assert sorted(round(vctrl, 4) for _, vctrl, _ in measured) == [0.115, 0.15, 0.465, 0.5]
    ranges = tuning.band_ranges(bench.points, 0.15, 0.5)
    assert ranges[5][0] == pytest.approx(model(5, 0.15), rel=1e-9)
    assert ranges[5][1] == pytest.approx(model(5, 0.5), rel=1e-9)


def fake_sweep(folder, name, header, netlist, root, vdd, points, guess):
    return {index: (model(band, vctrl - 0.001), 1e-3, 1e-4, vctrl - 0.001, 0.25)
            for index, (band, vctrl) in enumerate(points)}


def test_full_form_on_a_known_ring(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run_ring, "sweep", fake_sweep)
    bench = run_ring.Bench(tmp_path, "header", "netlist", ROOT, 0.7)
    run_ring.full(bench, 0.7)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    print(printed)
    assert float(printed["fmax_ghz"]) == pytest.approx(model(0, 0.5), rel=1e-4)
    assert float(printed["fmin_ghz"]) == pytest.approx(model(31, 0.15), rel=1e-4)
    assert int(printed["band_4g"]) == 10
    assert float(printed["kv_ghz_per_v"]) == pytest.approx(1.5, rel=1e-3)
    assert float(printed["vctrl_4g"]) == pytest.approx(0.3, abs=1e-4)
    # Every band of the table has both ends, so the whole table gives ranges
    table = tuning.read_table(tmp_path / "ring_tuning.csv")
    assert len(tuning.band_ranges(table, 0.15, 0.5)) == len({band for band, _, _ in table})


def test_short_form_on_a_known_ring(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run_ring, "sweep", fake_sweep)
    monkeypatch.setattr(run_ring, "simulate", lambda *args: (CASES / "control_known.log").read_text())
    bench = run_ring.Bench(tmp_path, "header", "netlist", ROOT, 0.7)
    run_ring.short(bench, 0.7)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    print(printed, len(bench.points), "points")
    # 6 (1 + 0.0075 (v - 0.3) / 0.02) / (1 + 0.05 n) crosses 4.0 GHz at n = 10, 3.2 GHz at 17.5 and 4.8 GHz at 5
    assert (int(printed["band_4g"]), int(printed["band_3g2"]), int(printed["band_4g8"])) == (10, 17, 5)
    assert float(printed["vctrl_4g"]) == pytest.approx(0.3, abs=1e-4)
    assert float(printed["kv_ghz_per_v"]) == pytest.approx(1.5, rel=1e-3)
    assert float(printed["kv_3g2_ghz_per_v"]) == pytest.approx(2.25 / 1.85, rel=1e-3)
    assert float(printed["kv_4g8_ghz_per_v"]) == pytest.approx(2.25 / 1.25, rel=1e-3)
    assert float(printed["vctrl_leak_na"]) == pytest.approx(2.5)
    near = [v for band, v, _ in bench.points if band == 10 and abs(v - 0.3) <= 0.02]
    assert len(near) >= 3
    assert len(bench.points) <= 32
