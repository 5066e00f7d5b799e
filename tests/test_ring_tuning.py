"""Ring tuning figures"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ring"
sys.path.insert(0, str(ROOT / "benches" / "ring"))

import run_ring  # noqa: E402
import tuning  # noqa: E402


def known():
    return tuning.read_table(CASES / "tuning_known.csv")


def test_known_table():
    figures = tuning.summarize(known(), 0.15, 0.5, 4.0, 3.2, 4.8)
    print("known table:", figures)
    assert figures["fmin_ghz"] == pytest.approx(2.70)
    assert figures["fmax_ghz"] == pytest.approx(5.60)
    # Band 0 starts above 4.8 GHz and band 9 ends below 3.2 GHz, so their worse overlaps do not count
    assert figures["overlap_pct"] == pytest.approx(100 * 0.10 / 3.60, rel=1e-6)
    assert figures["overlap_bands"] == (5, 6)
    assert figures["band_4g"] == 4
    assert figures["kv_ghz_per_v"] == pytest.approx(0.45 / 0.35, rel=1e-4)
    assert figures["vctrl_4g"] == pytest.approx(0.15 + 0.15 * 0.35 / 0.45, abs=1e-4)
    assert figures["reach_up_pct"] == pytest.approx(7.5, rel=1e-6)
    assert figures["reach_down_pct"] == pytest.approx(3.75, rel=1e-6)


@pytest.mark.parametrize("worst_first", [True, False])
def test_overlap_worst_in_either_order(worst_first):
    if worst_first:
        ranges, pair, expected = {0: (4.0, 4.4), 1: (3.7, 4.08), 2: (3.4, 3.85)}, (0, 1), 2.0
    else:
        ranges, pair, expected = {0: (4.0, 4.4), 1: (3.7, 4.2), 2: (3.4, 3.77)}, (1, 2), 100 * 0.07 / 3.7
    overlap, found = tuning.smallest_overlap(ranges, 0.0, 99.0)
    print("pair", found, "overlap", overlap)
    assert found == pair
    assert overlap == pytest.approx(expected, rel=1e-9)


def test_overlap_gap_is_negative():
    overlap, pair = tuning.smallest_overlap({0: (4.0, 4.4), 1: (3.5, 3.9)}, 3.2, 4.8)
    assert pair == (0, 1)
    assert overlap == pytest.approx(-2.5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_band_choice_in_either_order(order):
    centred, edge = (3.80, 4.20), (3.98, 4.40)
    ranges = {order[0]: centred, order[1]: edge}
    assert tuning.choose_band(ranges, 4.0) == order[0]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_limits_in_either_order(order):
    pairs = [(3.0, 3.3), (4.0, 5.1), (3.5, 3.9)]
    ranges = {band: pairs[index] for index, band in enumerate(order)}
    assert tuning.frequency_limits(ranges) == (3.0, 5.1)


def test_falling_curve_gives_negative_gain():
    vctrl, slope = tuning.lock_point([(0.15, 4.3), (0.5, 3.6)], 4.0)
    assert slope == pytest.approx(-2.0)
    assert vctrl == pytest.approx(0.30)


def test_no_band_reaches_target():
    with pytest.raises(tuning.TuningError):
        tuning.choose_band({0: (4.1, 4.5), 1: (3.5, 3.9)}, 4.0)


def test_single_used_band_cannot_give_overlap():
    with pytest.raises(tuning.TuningError):
        tuning.smallest_overlap({0: (3.0, 5.0), 1: (2.0, 2.5)}, 3.2, 4.8)


@pytest.mark.parametrize("name", ["tuning_garbled.csv", "tuning_no_frequency.csv", "tuning_missing_end.csv"])
def test_bad_table_fails(name):
    with pytest.raises(tuning.TuningError):
        points = tuning.read_table(CASES / name)
        tuning.summarize(points, 0.15, 0.5, 4.0, 3.2, 4.8)


def test_missing_table_fails():
    with pytest.raises(OSError):
        tuning.read_table(CASES / "no_such_table.csv")


def test_table_round_trip(tmp_path):
    points = known()
    tuning.write_table(tmp_path / "copy.csv", points)
    for copied, original in zip(sorted(tuning.read_table(tmp_path / "copy.csv")), sorted(points)):
        assert copied == pytest.approx(original, rel=1e-5)


def good_log():
    return ("begin 0\npoint 0 3 0.15 1.0e-9 1.25e-9 2.5e-10 2.5e-10 -1.0e-3 -5.0e-5 0.149 1.1e-9 1.1625e-9 1.35e-9 2.7e-09 2.7e-09\n"
            "begin 1\npoint 1 3 0.5 1.0e-9 1.2e-9 2.0e-10 2.0e-10 -1.1e-3 -5.5e-5 0.499 1.1e-9 1.15e-9 1.3e-9 2.5e-09 2.5e-09\n")


def test_log_parse():
    results, retry = run_ring.parse(good_log(), [(3, 0.15), (3, 0.5)], "test")
    assert retry == []
    assert results[0][0] == pytest.approx(4.0)
    assert results[1][0] == pytest.approx(5.0)
    assert results[1][1] == pytest.approx(1.1e-3)
    assert results[0][4] == pytest.approx(0.25)


@pytest.mark.parametrize("damage", [
    lambda log: log.replace("2.0e-10 2.0e-10", "2.0e-10 2.2e-10"),
    lambda log: log.replace("point 1 3 0.5 1.0e-9 1.2e-9", "point 1 3 0.5 1.0e-9 0"),
    lambda log: log.replace("2.5e-09 2.5e-09", "1.0e-09 2.5e-09"),
])
def test_unsettled_point_is_retried(damage):
    results, retry = run_ring.parse(damage(good_log()), [(3, 0.15), (3, 0.5)], "test")
    assert retry == [1]
    assert list(results) == [0]


@pytest.mark.parametrize("damage", [
    lambda log: log.replace("point 1 ", "point 7 "),
    lambda log: log.replace("-1.1e-3", "garbled"),
    lambda log: log.replace("1.15e-9 1.3e-9", "1.15e-9 1.5e-9"),
])
def test_damaged_log_fails(damage):
    with pytest.raises(SystemExit) as stop:
        run_ring.parse(damage(good_log()), [(3, 0.15), (3, 0.5)], "test")
    assert stop.value.code not in (0, None)


def test_crashed_simulator_fails(tmp_path, monkeypatch):
    class Done:
        returncode = 1
        stdout = "ERROR: fatal error in ngspice, exit(1)\n"

    monkeypatch.setattr(run_ring.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(SystemExit) as stop:
        run_ring.simulate(tmp_path, "test", "* deck\n")
    assert stop.value.code not in (0, None)


def test_point_that_aborts_twice_fails(tmp_path, monkeypatch):
    short = good_log().replace("2.5e-09 2.5e-09", "1.0e-09 2.5e-09").replace("2.7e-09 2.7e-09", "1.0e-09 2.7e-09")
    monkeypatch.setattr(run_ring, "simulate", lambda *args: short)
    with pytest.raises(SystemExit) as stop:
        run_ring.sweep(tmp_path, "test", "header", "netlist", ROOT, 0.7, [(3, 0.15), (3, 0.5)], [(4.0, 0.05)] * 2)
    assert stop.value.code not in (0, None)


def test_point_faster_than_its_guess_is_run_again_in_finer_steps(tmp_path, monkeypatch):
    # Point 1 runs at 5.0 GHz against a guess of 4.0 GHz +/- 5%, so its steps were 20% too coarse
    decks = []

    def simulate(folder, name, text, points=1):
        decks.append((name, text))
        return good_log() if len(decks) == 1 else good_log().split("begin 1")[1].replace("point 1 ", "point 0 ")

    monkeypatch.setattr(run_ring, "simulate", simulate)
    found = run_ring.sweep(tmp_path, "test", "header", "netlist", ROOT, 0.7, [(3, 0.15), (3, 0.5)],
                           [(4.0, 0.05)] * 2)
    print([name for name, _ in decks])
    assert [name for name, _ in decks] == ["test", "test_finer"]
    assert "alterparam vctrl_set = 0.5" in decks[1][1] and "vctrl_set = 0.15" not in decks[1][1]
    # The second deck steps at 1/100 of 1/(5.0 GHz * 1.05)
    assert "tran 1.9048e-12" in decks[1][1]
    assert found[1][0] == pytest.approx(5.0)


def test_point_timing_follows_the_guess():
    step, stop, release, decay = run_ring.timing(4.0, 0.1)
    # 100 steps a period of the fastest ring allowed, and rise 3 of clk_i inside the run for a ring
    # slower by half the margin
    assert step == pytest.approx(0.25e-9 / 110)
    assert stop == pytest.approx(2.3 * 0.25e-9 / 0.95)
    assert stop > (run_ring.LAST_RISE - 0.84) * 0.25e-9 * 1.05
    assert (release, decay) == pytest.approx((0.125e-9, 0.125e-9))


def test_deck_holds_every_point_with_its_own_timing():
    text = run_ring.deck("header", "netlist", ROOT, 0.7, [(3, 0.15), (20, 0.5)], [(5.0, 0.03), (3.0, 0.2)])
    assert text.count("reset") == 2
    assert "tran 1.9417e-12" in text and "tran 2.7778e-12" in text
    assert "alterparam bit2 = 1" in text and "alterparam bit4 = 1" in text
    assert "exp(-max(time - {release}, 0) / {decay})" in text
    assert "chgtol" not in text


def test_stuck_simulator_stops_the_bench(tmp_path, monkeypatch):
    class Done:
        returncode = -24
        stdout = "begin 0\n"

    monkeypatch.setattr(run_ring.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(SystemExit) as stop:
        run_ring.simulate(tmp_path, "test", "* deck\n", 3)
    assert "signal 24" in str(stop.value.code)


def test_aborted_transient_is_left_to_the_retry(tmp_path, monkeypatch):
    class Done:
        returncode = 1
        stdout = good_log() + "doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n"

    monkeypatch.setattr(run_ring.subprocess, "run", lambda *args, **kwargs: Done())
    assert run_ring.simulate(tmp_path, "test", "* deck\n") == Done.stdout


def test_short_form_reading_keeps_two_periods_and_default_tolerances(tmp_path, monkeypatch):
    decks = []

    def simulate(folder, name, text, points=1):
        decks.append(text)
        return good_log().replace("1.0e-9 1.25e-9", "1.0e-9 1.5e-9").replace("1.0e-9 1.2e-9", "1.0e-9 1.4e-9")

    monkeypatch.setattr(run_ring, "simulate", simulate)
    found = run_ring.sweep(tmp_path, "test", "header", "netlist", ROOT, 0.7, [(3, 0.15), (3, 0.5)],
                           [(4.0, 0.05), (5.0, 0.05)], run_ring.TWO_PERIODS)
    # Rises 2 to 4 span two periods of 0.25 and 0.2 ns
    assert found[0][0] == pytest.approx(4.0)
    assert found[1][0] == pytest.approx(5.0)
    assert "rise=4" in decks[0] and "abstol" not in decks[0]
    assert "rise=4" not in run_ring.deck("header", "netlist", ROOT, 0.7, [(3, 0.15)], [(4.0, 0.05)])


def point_line(index, ghz, settled=True):
    period = 1e-9 / ghz
    first = period if settled else 1.2 * period
    return (f"begin {index}\npoint {index} 3 0.3 1.0e-9 {1.0e-9 + period:.6e} {first:.6e} {period:.6e}"
            f" -1.0e-3 -5.0e-5 0.3 1.1e-9 {1.1e-9 + period / 4:.6e} {1.1e-9 + period:.6e} 3e-09 3e-09\n")


def test_long_run_is_split_and_merged_in_order(tmp_path, monkeypatch):
    # Eight points at 4.0 to 4.7 GHz in two decks of four; the second deck's third point has not settled
    decks = []

    def simulate(folder, name, text, points=1):
        decks.append((name, text.count("reset")))
        if name == "testb":
            return "".join(point_line(index, 4.4 + 0.1 * index, settled=index != 2) for index in range(4))
        if name == "testa":
            return "".join(point_line(index, 4.0 + 0.1 * index) for index in range(4))
        return point_line(0, 4.6)

    monkeypatch.setattr(run_ring, "simulate", simulate)
    points = [(3, 0.3 + 0.01 * index) for index in range(8)]
    found = run_ring.sweep(tmp_path, "test", "header", "netlist", ROOT, 0.7, points, [(4.3, 0.25)] * 8, jobs=2)
    print(decks)
    assert sorted(decks) == [("test_again", 1), ("testa", 4), ("testb", 4)]
    assert sorted(found) == list(range(8))
    assert [round(found[index][0], 3) for index in range(8)] == [4.0, 4.1, 4.2, 4.3, 4.4, 4.5, 4.6, 4.7]


def test_short_run_stays_in_one_deck(tmp_path, monkeypatch):
    decks = []

    def simulate(folder, name, text, points=1):
        decks.append(name)
        return "".join(point_line(index, 4.0 + 0.1 * index) for index in range(3))

    monkeypatch.setattr(run_ring, "simulate", simulate)
    run_ring.sweep(tmp_path, "test", "header", "netlist", ROOT, 0.7, [(3, 0.3), (3, 0.31), (3, 0.32)],
                   [(4.1, 0.25)] * 3, jobs=2)
    assert decks == ["test"]
