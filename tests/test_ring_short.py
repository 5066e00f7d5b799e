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

    def run(self, requested):
        self.runs += 1
        measured = [(band, round(vctrl - 0.002, 4), model(band, vctrl - 0.002)) for band, vctrl in requested]
        for point, (_, vctrl) in zip(measured, requested):
            self.settings[point] = vctrl
        self.points += measured
        return measured

    curve = run_ring.Bench.curve
    setting = run_ring.Bench.setting
    at_search = run_ring.Bench.at_search


def test_search_finds_the_bracketing_bands():
    bench = FakeBench()
    bench.run([(0, run_ring.VCTRL_SEARCH), (31, run_ring.VCTRL_SEARCH)])
    found = run_ring.locate(bench, (4.0, 3.2, 4.8))
    print("brackets", found, "after", bench.runs, "runs")
    for target, (fast, slow) in found.items():
        assert slow == fast + 1
        assert model(fast, 0.248) >= target >= model(slow, 0.248)
    assert len(bench.points) <= 12
    assert bench.runs == 2


def test_band_estimate_from_one_band_follows_the_typical_bank():
    # 6.4 / (1 + 0.0425 n) runs at 4.0 GHz at n = 0.6 / 0.0425
    assert run_ring.shape_estimate(16, 6.4 / 1.68, 4.0) == pytest.approx(0.6 / 0.0425)
    assert run_ring.shape_estimate(16, 6.4 / 1.68, 9.0) == 0
    assert run_ring.shape_estimate(16, 6.4 / 1.68, 1.0) == 31


def test_search_from_one_band_finds_the_bracket():
    # The model bank steps 5% a code, not the typical 4.25%, so the first estimate lands off
    bench = FakeBench()
    bench.run([(16, run_ring.VCTRL_SEARCH)])
    found = run_ring.locate(bench, (4.0,))
    print("bracket", found, "points", bench.points)
    fast, slow = found[4.0]
    assert slow == fast + 1
    assert model(fast, 0.248) >= 4.0 >= model(slow, 0.248)
    assert len(bench.points) <= 4


def test_search_beyond_the_fastest_band_ends_there():
    # Band search keeps band 0 for a target above it at the search vctrl, and 31 below
    bench = FakeBench()
    bench.run([(0, run_ring.VCTRL_SEARCH), (31, run_ring.VCTRL_SEARCH)])
    assert run_ring.locate(bench, (9.0, 1.0)) == {9.0: (0,), 1.0: (31,)}


def test_target_that_no_band_reaches_fails_at_its_lock_point():
    bench = FakeBench()
    bench.run([(0, run_ring.VCTRL_SEARCH), (31, run_ring.VCTRL_SEARCH), (0, 0.15), (0, 0.5)])
    band = run_ring.locate(bench, (9.0,))[9.0][0]
    with pytest.raises(tuning.TuningError):
        run_ring.lock_points(bench, {9.0: band})


def test_lock_points_land_within_the_window():
    bench = FakeBench()
    bench.run([(10, 0.15), (10, 0.5)])
    run_ring.lock_points(bench, {4.0: 10})
    vctrl, slope = tuning.local_gain(bench.curve(10), 4.0, run_ring.WINDOW)
    print("lock", vctrl, slope, bench.curve(10))
    assert vctrl == pytest.approx(0.3, abs=1e-5)
    assert slope == pytest.approx(1.5 * 6.0 / 4.0 / 1.5, rel=1e-6)
    # The first estimate expects a bowed curve and lands 55 mV low on this straight one
    assert len(bench.curve(10)) <= 6 and bench.runs <= 4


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
    def sweep(folder, name, header, netlist, root, vdd, points, guesses, reading=None, jobs=1):
        return {index: (model(band, vctrl - 0.035), 1e-3, 1e-4, vctrl - 0.035, 0.25)
                for index, (band, vctrl) in enumerate(points)}

    monkeypatch.setattr(run_ring, "sweep", sweep)
    bench = run_ring.Bench(tmp_path, "header", "netlist", ROOT, 0.7)
    measured = bench.run([(5, 0.15), (5, 0.5)])
    print("measured", measured)
    assert bench.runs == 2
    assert sorted(round(vctrl, 4) for _, vctrl, _ in measured) == [0.115, 0.15, 0.465, 0.5]
    ranges = tuning.band_ranges(bench.points, 0.15, 0.5)
    assert ranges[5][0] == pytest.approx(model(5, 0.15), rel=1e-9)
    assert ranges[5][1] == pytest.approx(model(5, 0.5), rel=1e-9)


def fake_sweep(folder, name, header, netlist, root, vdd, points, guesses, reading=None, jobs=1):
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
    # At the search vctrl band 9 runs 59 MHz above 4.0 GHz and band 10 77 MHz below it
    assert int(printed["band_4g"]) == 9
    assert float(printed["kv_ghz_per_v"]) == pytest.approx(2.25 / 1.45, rel=1e-3)
    assert float(printed["vctrl_4g"]) == pytest.approx(0.3 - 0.2 / 2.25, abs=1e-4)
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
    # At the search vctrl (0.249 V measured) the nearest bands run 4.059, 3.181 and 4.708 GHz
    assert (int(printed["band_4g"]), int(printed["band_3g2"]), int(printed["band_4g8"])) == (9, 17, 5)
    assert float(printed["vctrl_4g"]) == pytest.approx(0.3 - 0.2 / 2.25, abs=1e-4)
    assert float(printed["kv_ghz_per_v"]) == pytest.approx(2.25 / 1.45, rel=1e-3)
    assert float(printed["kv_3g2_ghz_per_v"]) == pytest.approx(2.25 / 1.85, rel=1e-3)
    assert float(printed["kv_4g8_ghz_per_v"]) == pytest.approx(2.25 / 1.25, rel=1e-3)
    assert float(printed["vctrl_leak_na"]) == pytest.approx(2.5)
    near = [v for band, v, _ in bench.points if band == 9 and abs(v - 0.2111) <= 0.02]
    assert len(near) >= 3
    assert len(bench.points) <= 32


def test_lock_form_on_a_known_ring(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run_ring, "sweep", fake_sweep)
    monkeypatch.setattr(run_ring, "simulate", lambda *args: (CASES / "control_known.log").read_text())
    bench = run_ring.Bench(tmp_path, "header", "netlist", ROOT, 0.7)
    run_ring.lock(bench, 0.7)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    print(printed, sorted(bench.points))
    assert int(printed["band_4g"]) == 9
    assert float(printed["vctrl_4g"]) == pytest.approx(0.3 - 0.2 / 2.25, abs=1e-4)
    assert float(printed["kv_ghz_per_v"]) == pytest.approx(2.25 / 1.45, rel=1e-3)
    # Bands 0 and 31 serve only the 3.2 and 4.8 GHz estimates of the short form
    assert not {band for band, _, _ in bench.points} & {0, 31}
    assert len(bench.points) <= 12


# Points near a vctrl and guesses
@pytest.mark.parametrize("reverse", [False, True])
def test_value_near_interpolates_between_enclosing_points(reverse):
    curve = [(0.29, 3.9), (0.31, 4.1), (0.5, 5.0)]
    if reverse:
        curve.reverse()
    assert tuning.value_near(curve, 0.3, 0.06) == pytest.approx(4.0)
    assert tuning.value_near(curve, 0.28, 0.06) == pytest.approx(3.9)
    assert tuning.value_near(curve, 0.2, 0.06) is None
    assert tuning.value_near([], 0.3, 0.06) is None


@pytest.mark.parametrize("reverse", [False, True])
def test_estimate_from_one_band(reverse):
    curve = [(0.15, 3.7), (0.5, 4.4)]
    if reverse:
        curve.reverse()
    frequency, uncertainty = tuning.estimate_at(curve, 0.3)
    assert frequency == pytest.approx(4.0)
    assert uncertainty == pytest.approx(0.03)
    # 50 mV beyond the last point adds 1%
    frequency, uncertainty = tuning.estimate_at(curve, 0.55)
    assert frequency == pytest.approx(4.5)
    assert uncertainty == pytest.approx(0.04)
    frequency, uncertainty = tuning.estimate_at([(0.3, 4.0)], 0.5)
    assert frequency == pytest.approx(4.2)
    assert uncertainty == pytest.approx(0.06)
    assert tuning.estimate_at([], 0.3) is None


def test_guess_follows_the_measured_bands(tmp_path):
    bench = run_ring.Bench(tmp_path, "header", "netlist", ROOT, 0.7)
    assert bench.predict(16, 0.3)[1] == run_ring.MARGIN_LIMIT
    bench.points = [(band, vctrl, model(band, vctrl)) for band in (0, 16, 31) for vctrl in (0.15, 0.5)]
    for band, vctrl in ((16, 0.3), (8, 0.5), (20, 0.15), (24, 0.3)):
        frequency, uncertainty = bench.predict(band, vctrl)
        print(band, vctrl, frequency, model(band, vctrl), uncertainty)
        assert frequency == pytest.approx(model(band, vctrl), rel=uncertainty)
        assert uncertainty < 0.15
    # One band measured: the typical shape of the bank, with 1% a code of doubt
    bench.points = [(16, 0.3, model(16, 0.3))]
    frequency, uncertainty = bench.predict(0, 0.3)
    assert frequency == pytest.approx(model(16, 0.3) * (1 + 0.0425 * 16))
    assert uncertainty == pytest.approx(0.03 + 0.16)


def test_guess_follows_a_bowed_bank(tmp_path):
    # The period bows in the code: 1 / f = (1 + 0.04 n + 0.0004 n^2) / 6 ns
    def bowed(band, vctrl):
        return 6.0 / (1 + 0.04 * band + 0.0004 * band ** 2)

    bench = run_ring.Bench(tmp_path, "header", "netlist", ROOT, 0.7)
    bench.points = [(band, vctrl, bowed(band, vctrl)) for band in (0, 16, 31) for vctrl in (0.15, 0.5)]
    for band in (5, 20):
        frequency, uncertainty = bench.predict(band, 0.5)
        print(band, frequency, bowed(band, 0.5), uncertainty)
        assert frequency == pytest.approx(bowed(band, 0.5), rel=1e-9)
        assert uncertainty < 0.06
    # The short form's reading keeps the line through the nearest two
    bench.reading = run_ring.TWO_PERIODS
    frequency, _ = bench.predict(5, 0.5)
    assert frequency == pytest.approx(1 / (11 / 16 / bowed(0, 0.5) + 5 / 16 / bowed(16, 0.5)), rel=1e-9)
    bench.reading = run_ring.ONE_PERIOD
    # Beyond the measured bands the line through the nearest two stands
    bench.points = [(band, vctrl, bowed(band, vctrl)) for band in (0, 8, 16) for vctrl in (0.15, 0.5)]
    frequency, _ = bench.predict(20, 0.5)
    assert frequency == pytest.approx(1 / (1.5 / bowed(16, 0.5) - 0.5 / bowed(8, 0.5)), rel=1e-9)


def compressive(band, vctrl, range_pct=8.0):
    """Binary bank, 5% a code, with a varactor that saturates towards the top of vctrl."""
    shape = (1 - math.exp(-(vctrl - 0.1) / 0.12)) / (1 - math.exp(-0.4 / 0.12))
    return 6.4 / (1 + 0.05 * band) * (1 + range_pct / 100 * shape)


def compressive_sweep(range_pct, lag=0.0):
    def sweep(folder, name, header, netlist, root, vdd, points, guesses, reading=None, jobs=1):
        return {index: (compressive(band, vctrl - lag, range_pct), 1e-3, 1e-4, vctrl - lag, 0.25)
                for index, (band, vctrl) in enumerate(points)}
    return sweep


def printed_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def model_overlap(range_pct):
    ranges = {band: (compressive(band, 0.15, range_pct), compressive(band, 0.5, range_pct)) for band in range(32)}
    return tuning.smallest_overlap(ranges, 3.2, 4.8)[0]


def test_full_form_reports_a_gap_between_bands(tmp_path, monkeypatch, capsys):
    # A varactor range of 2% against a band step of 2.5 to 3.7%, as with one side of each stage lost,
    # leaves 4.0 GHz in a gap, which the overlap shows
    monkeypatch.setattr(run_ring, "sweep", compressive_sweep(3.0, lag=0.002))
    bench = run_ring.Bench(tmp_path, "header", "netlist", ROOT, 0.7)
    run_ring.full(bench, 0.7)
    output = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    print(output)
    assert set(printed) == {"fmin_ghz", "fmax_ghz", "overlap_pct"}
    assert "no band reaches 4.0 GHz" in output
    # Ends are read 2 mV beyond the points on a line to the far end, about 0.03% off on this curve
    assert float(printed["overlap_pct"]) == pytest.approx(model_overlap(3.0), abs=0.05)
    assert float(printed["overlap_pct"]) < -0.5
    assert float(printed["fmax_ghz"]) == pytest.approx(compressive(0, 0.5, 3.0), rel=1e-3)
    assert bench.runs <= 8


def test_full_form_on_a_ring_with_a_narrow_varactor(tmp_path, monkeypatch, capsys):
    # A range of 6.5% leaves small overlaps and a steep, curved tuning curve at 4.0 GHz
    monkeypatch.setattr(run_ring, "sweep", compressive_sweep(6.5, lag=0.002))
    bench = run_ring.Bench(tmp_path, "header", "netlist", ROOT, 0.7)
    run_ring.full(bench, 0.7)
    printed = printed_figures(capsys)
    print(printed, bench.runs, "runs")
    assert float(printed["overlap_pct"]) == pytest.approx(model_overlap(6.5), abs=0.08)
    assert 0 < float(printed["overlap_pct"]) < 1
    band, vctrl = int(printed["band_4g"]), float(printed["vctrl_4g"])
    assert compressive(band, vctrl, 6.5) == pytest.approx(4.0, rel=3e-4)
    assert len([v for code, v, _ in bench.points if code == band and abs(v - vctrl) <= 0.02]) >= 3
    assert bench.runs <= 10


def test_full_form_on_a_compressive_ring(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run_ring, "sweep", compressive_sweep(8.0))
    bench = run_ring.Bench(tmp_path, "header", "netlist", ROOT, 0.7)
    run_ring.full(bench, 0.7)
    printed = printed_figures(capsys)
    assert float(printed["overlap_pct"]) == pytest.approx(model_overlap(8.0), abs=1e-3)
    assert float(printed["fmin_ghz"]) == pytest.approx(compressive(31, 0.15), abs=1e-4)
    table = tuning.read_table(tmp_path / "ring_tuning.csv")
    bands = sorted({band for band, _, _ in table})
    ranges = tuning.band_ranges(table, 0.15, 0.5)
    # The swept bands run from the last wholly above 4.8 GHz to the first wholly below 3.2 GHz
    swept = [band for band in bands if band not in (0, 16, 31)]
    assert min(ranges[swept[0]]) > 4.8 >= min(ranges[swept[0] + 1])
    assert max(ranges[swept[-1]]) < 3.2 <= max(ranges[swept[-1] - 1])
    print(len(table), "points")
    assert len(table) <= 2 * len(bands) + 8


def test_lock_form_on_a_known_ring(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run_ring, "sweep", fake_sweep)
    monkeypatch.setattr(run_ring, "simulate", lambda *args: (CASES / "control_known.log").read_text())
    bench = run_ring.Bench(tmp_path, "header", "netlist", ROOT, 0.7)
    run_ring.lock(bench, 0.7)
    printed = printed_figures(capsys)
    print(printed, len(bench.points), "points")
    assert set(printed) == {"band_4g", "vctrl_4g", "kv_ghz_per_v", "reach_up_pct", "reach_down_pct",
                            "vctrl_leak_na", "cvar_ff", "ring_power_mw"}
    assert int(printed["band_4g"]) == 9
    assert float(printed["vctrl_4g"]) == pytest.approx(0.3 - 0.2 / 2.25, abs=1e-4)
    assert float(printed["kv_ghz_per_v"]) == pytest.approx(2.25 / 1.45, rel=1e-3)
    assert float(printed["reach_up_pct"]) == pytest.approx(100 * (model(9, 0.5) / 4.0 - 1), rel=1e-6)
    table = tuning.read_table(tmp_path / "ring_tuning.csv")
    curve = [(vctrl, frequency) for band, vctrl, frequency in table if band == 9]
    assert len([v for v, _ in curve if abs(v - 0.2111) <= 0.02]) >= 3
    assert tuning.band_ranges([(9, v, f) for v, f in curve], 0.15, 0.5)
    assert len(bench.points) <= 14


def test_lock_form_matches_the_short_form(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run_ring, "sweep", compressive_sweep(8.0))
    monkeypatch.setattr(run_ring, "simulate", lambda *args: (CASES / "control_known.log").read_text())
    figures = []
    for form in (run_ring.short, run_ring.lock):
        (tmp_path / form.__name__).mkdir()
        form(run_ring.Bench(tmp_path / form.__name__, "header", "netlist", ROOT, 0.7), 0.7)
        figures.append(printed_figures(capsys))
    for name, value in figures[1].items():
        print(name, value, figures[0][name])
        assert float(value) == pytest.approx(float(figures[0][name]), rel=2e-3, abs=1e-3)


@pytest.mark.parametrize("reverse", [False, True])
def test_first_estimate_follows_the_bow_of_a_band(reverse):
    # Ends of band 14 at tt, whose 4.0 GHz point lies at 0.2925 V; a straight line puts it at 0.346 V
    ends = [(0.1499, 3.8143), (0.4999, 4.1452)]
    if reverse:
        ends.reverse()
    assert tuning.first_estimate(ends, 4.0) == pytest.approx(0.2938, abs=5e-4)
    assert tuning.lock_point(ends, 4.0)[0] == pytest.approx(0.3463, abs=5e-4)
    # Short segments and falling curves are read on the straight line
    assert tuning.first_estimate([(0.15, 3.8), (0.3, 4.0), (0.5, 4.2)], 3.9) == pytest.approx(0.225)
    assert tuning.first_estimate([(0.15, 4.2), (0.5, 3.8)], 4.0) == pytest.approx(0.325)
