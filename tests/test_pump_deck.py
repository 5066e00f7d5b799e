"""Pump bench deck tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("pump_run", ROOT / "benches" / "pump" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def reference_edges(cycles):
    return [run.FIRST_EDGE + cycle * run.PERIOD for cycle in range(cycles)]


# run length

def test_full_transient_reaches_past_its_last_window():
    print("transient: the phase gain window must end inside the run, less than a period before its end")
    end = run.cycle_window(13, 15)[1]
    assert end < run.stop_time(run.CYCLES) < end + run.PERIOD


def test_short_transient_holds_three_settled_reset_pulses():
    print("short transient: at least three reset pulses must start in the settled window and end in the run")
    start, stop = run.cycle_window(2, 5)
    pulses = [edge for edge in reference_edges(run.SHORT_CYCLES) if start <= edge <= stop]
    assert len(pulses) >= 3
    assert pulses[-1] + 100e-12 < run.stop_time(run.SHORT_CYCLES)


def test_reference_edges_follow_the_cycle_count():
    deck = run.transient_deck("header.spice", "cells.spice", 0.7, run.SHORT_CYCLES)
    source = next(line for line in deck.splitlines() if line.startswith("vref_in"))
    assert source.count(" 0.7000") == 2 * run.SHORT_CYCLES


# operating points

def test_preset_comes_from_the_transient_alone():
    lines = run.transient_deck("header.spice", "cells.spice", 0.7, run.CYCLES).splitlines()
    assert "op" not in lines
    record = next(line for line in lines if line.startswith("wrdata wave.txt"))
    assert "v(vctrl)" in record.split()


def test_static_decks_choose_their_stepping():
    cases = run.static_cases((13,), False)
    source = run.static_deck("header.spice", "cells.spice", 0.7, cases, "dc vforce 0.5 0.15 -0.05", "source")
    gmin = run.static_deck("header.spice", "cells.spice", 0.7, cases, "dc vforce 0.5 0.15 -0.05", "gmin")
    fresh = run.static_deck("header.spice", "cells.spice", 0.7, cases, "dc vforce 0.15 0.5 0.05", "fresh")
    assert ".options noopiter gminsteps=-1" in source.splitlines()
    assert ".options noopiter" in gmin.splitlines() and "gminsteps" not in gmin
    assert "noopiter" not in fresh and "gminsteps" not in fresh
    assert "reset" in fresh.splitlines() and "reset" not in source.splitlines()


def test_static_deck_sweeps_both_ranges_in_each_case():
    print("static: every case sweeps vcp in range low, then in range high, and records the range")
    cases = run.static_cases((4, 13), False)
    text = run.static_deck("header.spice", "cells.spice", 0.7, cases, "dc vforce 0.5 0.15 -0.05", "source")
    lines = text.splitlines()
    assert lines.count("dc vforce 0.5 0.15 -0.05 vrange_in 0 0.7 0.7") == len(cases)
    assert "wrdata up13.txt i(vforce) v(range)" in lines
    assert "vrange_in range_in 0 dc 0" in lines and "rrange_in range_in range 1k" in lines
    pump = next(line for line in lines if line.startswith("xpump"))
    ports = pump.split()[1:-1]
    assert ports[ports.index("trim0") + 1] == "range"


def test_static_deck_drives_the_pump_behind_1k_without_buffers():
    cases = run.static_cases((13,), True)
    lines = run.static_deck("header.spice", "cells.spice", 0.7, cases, "dc vforce 0.35 0.35 0.05", "gmin").splitlines()
    assert not any("BUFx2" in line for line in lines)
    assert "ven_in en_in 0 dc 0.7" in lines and "vtrim0_in trim0_in 0 dc 0" in lines
    assert "rtrim0_in trim0_in trim0 1k" in lines
    assert "alter vhold_in dc = 0.7" in lines


def test_every_deck_gives_the_pump_its_range_after_trim0():
    decks = [run.transient_deck("header.spice", "cells.spice", 0.7, run.SHORT_CYCLES),
             run.startup_deck("header.spice", "cells.spice", 0.7)]
    for text in decks:
        pump = next(line for line in text.splitlines() if line.startswith("xpump"))
        assert " trim0 range ibias " in pump
        assert "vrange_in range_in 0 dc 0" in text


# passes of the static sweeps

SWEEP = (0.35, 0.35, 0.05)


def fake_simulator(solves):
    """simulate() stand-in that writes a one-point sweep for each case that solves(stepping, name) allows."""
    passes = []

    def simulate(folder, name, text, stop=None, checked=True, cpu_limit=None):
        stepping = "source" if "gminsteps=-1" in text else "gmin" if "noopiter" in text else "fresh"
        names = [line.split()[1][:-4] for line in text.splitlines() if line.startswith("wrdata ")]
        passes.append((stepping, names, cpu_limit))
        for case in names:
            if solves(stepping, case):
                (folder / f"{case}.txt").write_text("v-sweep i(vforce) v(range)\n0.35 1e-05 0\n0.35 2.7e-05 0.7\n")
        return 0.0

    return simulate, passes


def test_source_stepping_carries_on_after_a_good_first_case(tmp_path, monkeypatch):
    print("static: a first case that solves on source stepping sends the others the same way")
    simulate, passes = fake_simulator(lambda stepping, case: stepping == "source")
    monkeypatch.setattr(run, "simulate", simulate)
    cases = run.static_cases((4, 13), False)
    run.static_sweeps(tmp_path, "h", "n", 0.7, cases, SWEEP)
    assert [stepping for stepping, _, _ in passes] == ["source", "source"]
    assert passes[0][1] == ["up4"] and passes[1][1] == ["down4", "up13", "down13"]
    assert all(limit for _, _, limit in passes)


def test_failed_first_case_sends_every_case_to_gmin_stepping(tmp_path, monkeypatch):
    print("static: a first case that fails on source stepping sends every case to gmin stepping")
    simulate, passes = fake_simulator(lambda stepping, case: stepping == "gmin")
    monkeypatch.setattr(run, "simulate", simulate)
    cases = run.static_cases((4, 13), False)
    run.static_sweeps(tmp_path, "h", "n", 0.7, cases, SWEEP)
    assert [stepping for stepping, _, _ in passes] == ["source", "gmin"]
    assert passes[1][1] == ["up4", "down4", "up13", "down13"]


def test_case_left_unsolved_is_swept_upward_and_then_fails(tmp_path, monkeypatch):
    print("static: a case that no pass solves must fail the bench after the fresh upward pass")
    simulate, passes = fake_simulator(lambda stepping, case: case != "down13")
    monkeypatch.setattr(run, "simulate", simulate)
    with pytest.raises(run.measure.MeasureError, match="down13"):
        run.static_sweeps(tmp_path, "h", "n", 0.7, run.static_cases((4, 13), False), SWEEP)
    assert [stepping for stepping, _, _ in passes] == ["source", "source", "gmin", "fresh"]
    assert passes[-1][1] == ["down13"]


def test_case_with_one_range_missing_is_swept_again(tmp_path, monkeypatch):
    print("static: a file that holds range low alone counts as unsolved")
    simulate, passes = fake_simulator(lambda stepping, case: True)

    def cut_short(folder, name, text, stop=None, checked=True, cpu_limit=None):
        simulate(folder, name, text, stop, checked, cpu_limit)
        if name == "static_probe":
            (folder / "up4.txt").write_text("v-sweep i(vforce) v(range)\n0.35 1e-05 0\n")
        return 0.0

    monkeypatch.setattr(run, "simulate", cut_short)
    run.static_sweeps(tmp_path, "h", "n", 0.7, run.static_cases((4, 13), False), SWEEP)
    assert [stepping for stepping, _, _ in passes] == ["source", "gmin"]
    assert passes[1][1] == ["up4", "down4", "up13", "down13"]
