"""Reference spur bench decks and offset tests"""

import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("spur_run", ROOT / "benches" / "spur" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)
measure = run.measure

ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": "work",
       "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_RSCALE": "1.0",
       "SIGNOFF_CSCALE": "1.0"}
SETTINGS = {"vctrl": 0.2962, "trim": 22, "range": 1, "cvar": 125.68e-15, "draw": 0.399e-9}


def rising_edges(line):
    # Times at which a pwl source leaves 0 V
    values = [float(word) for word in re.search(r"pwl\((.*)\)", line).group(1).split()]
    points = list(zip(values[0::2], values[1::2]))
    return [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 == 0 and v1 > 0]


# static offset

def test_balanced_pump_without_draw_needs_no_offset():
    assert run.first_offset(84e-6, 84e-6, 30e-12, 0.0) == pytest.approx(0.0, abs=1e-18)


def test_draw_out_of_vctrl_needs_the_reference_ahead():
    print("offset: 1 nA drawn from vctrl over 2.5 ns needs 2.5 aC, 29.8 fs of 84 uA, fdiv late")
    assert run.first_offset(84e-6, 84e-6, 30e-12, 1e-9) == pytest.approx(2.5e-9 * 1e-9 / 84e-6, rel=1e-6)


def test_stronger_sink_needs_a_longer_up_pulse():
    offset = run.first_offset(84e-6, 84.84e-6, 30e-12, 0.0)
    assert offset == pytest.approx(0.3e-12, rel=1e-6)
    assert run.first_offset(84.84e-6, 84e-6, 30e-12, 0.0) < 0


# decks

def test_ripple_deck_places_fdiv_after_the_reference():
    text = run.ripple_deck(ENV, SETTINGS, 0.75e-12)
    reference = rising_edges(next(line for line in text.splitlines() if line.startswith("vref_in")))
    divider = rising_edges(next(line for line in text.splitlines() if line.startswith("vfdiv_in")))
    assert len(reference) == len(divider) == run.CYCLES + 1
    assert all(abs(late - early - 0.75e-12) < 1e-17 for early, late in zip(reference, divider))
    assert reference[1] - reference[0] == pytest.approx(2.5e-9)


def test_ripple_deck_buffers_both_clocks_and_loads_vctrl():
    text = run.ripple_deck(ENV, SETTINGS, 0.0)
    assert "xbref 0 vdd ref_in ref BUFx2_ASAP7_75t_R" in text
    assert "xbfdiv 0 vdd fdiv_in fdiv BUFx2_ASAP7_75t_R" in text
    assert "xpfd ref fdiv up upb dn dnb supply 0 pfd" in text
    assert "cvaractor vctrl 0 1.25680e-13" in text
    assert "ivaractor vctrl 0 dc 3.99000e-10" in text
    assert ".ic v(filter_in)=0.29620 v(xfilter.zero)=0.29620 v(vctrl)=0.29620" in text


def test_ripple_deck_meters_the_supply_of_the_pfd_pump_and_bias():
    lines = run.ripple_deck(ENV, SETTINGS, 0.0).splitlines()
    assert "vsupplymeter vdd supply 0" in lines
    for cell in ("pfd", "chargepump", "bias"):
        words = next(line for line in lines if line.endswith(f" {cell}")).split()
        assert words[-3:] == ["supply", "0", cell]
    buffers = [line for line in lines if line.endswith("BUFx2_ASAP7_75t_R")]
    assert len(buffers) == 2 and all(line.split()[2] == "vdd" for line in buffers)
    assert "i(vsupplymeter)" in next(line for line in lines if line.startswith("wrdata"))


def test_ripple_deck_sets_the_trim_bits_and_the_range():
    text = run.ripple_deck(ENV, SETTINGS, 0.0)
    levels = {name: float(value) for name, value in re.findall(r"^v(trim\d|range)_src \S+ 0 (\S+)$", text, re.M)}
    assert levels == {"trim4": 0.7, "trim3": 0.0, "trim2": 0.7, "trim1": 0.7, "trim0": 0.0, "range": 0.7}
    low = run.ripple_deck(ENV, dict(SETTINGS, range=0), 0.0)
    assert re.search(r"^vrange_src range_src 0 0\.0$", low, re.M)
    assert " trim0 range ibias " in next(line for line in text.splitlines() if line.startswith("xpump"))


def test_current_deck_reads_up_and_down_of_every_code_and_range():
    points = [(code, select) for select in (0, 1) for code in (4, 13, 22)]
    text = run.current_deck(ENV, points, 0.35)
    assert "vforce vcp 0 0.35000" in text
    assert text.count("dc vforce 0.35000 0.35000 0.01") == 12
    for code, select in points:
        assert f"wrdata up{code}_range{select}.txt i(vforce)" in text
        assert f"wrdata down{code}_range{select}.txt i(vforce)" in text


def test_current_deck_sets_each_code_and_range_before_its_sweep():
    lines = run.current_deck(ENV, [(4, 1), (22, 0), (13, 1)], 0.29).splitlines()
    for name, expected in (("up22_range0", {"trim4": 0.7, "trim3": 0.0, "trim2": 0.7, "trim1": 0.7, "trim0": 0.0,
                                             "range": 0.0}),
                           ("down13_range1", {"trim4": 0.0, "trim3": 0.7, "trim2": 0.7, "trim1": 0.0, "trim0": 0.7,
                                              "range": 0.7})):
        sweep = lines.index(f"wrdata {name}.txt i(vforce)")
        levels = {}
        for line in lines[:sweep]:
            match = re.match(r"alter v(trim\d|range)_src dc = (\S+)", line)
            if match:
                levels[match.group(1)] = float(match.group(2))
        assert levels == expected


# environment

def test_bench_outside_signoff_fails(tmp_path):
    print("environment: the bench run without signoff's variables must exit non-zero")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "spur" / "run.py")], cwd=ROOT, capture_output=True,
                          text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "unset" in done.stderr


# balance

def test_net_up_current_moves_fdiv_earlier():
    print("balance: 100 nA net over 2.5 ns is 250 aC, 2.98 ps of 84 uA, so fdiv comes 2.98 ps earlier")
    assert run.balanced_offset(0.0, 100e-9, 84e-6) == pytest.approx(-250e-18 / 84e-6, rel=1e-9)
    assert run.balanced_offset(2e-12, -100e-9, 84e-6) == pytest.approx(2e-12 + 250e-18 / 84e-6, rel=1e-9)


# supply path

def test_moved_header_sets_only_the_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.pm\n.temp 25\n.param vdd=0.7\n.param rscale=1.0\n")
    moved = run.moved_header(dict(ENV, SIGNOFF_HEADER=str(header)), tmp_path / "moved.spice", 0.71)
    assert moved.read_text() == "* tt\n.include models.pm\n.temp 25\n.param vdd=0.7100\n.param rscale=1.0\n"


@pytest.mark.parametrize("text", ["* tt\n.param rscale=1.0\n", ".param vdd=0.7\n.param vdd=0.665\n"])
def test_header_without_one_supply_line_fails(tmp_path, text):
    print("supply: a header with no vdd line, or two, must fail")
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(run.BenchError, match="vdd"):
        run.moved_header(dict(ENV, SIGNOFF_HEADER=str(header)), tmp_path / "moved.spice", 0.71)


def test_supply_figures_known_answer():
    print("supply: 100 uA at 400 MHz and the divider's bound of 89.1 uA into 0.473 ohm on 2.63 GHz/V")
    found = run.supply_figures(2.63e9, 100e-6, 0.7)
    divider = 2 * run.DIVIDER_POWER / 0.7
    assert found["divider_supply_ua"] == pytest.approx(89.143, rel=1e-4)
    assert found["supply_current_ua"] == pytest.approx(100 + divider * 1e6, rel=1e-9)
    assert found["supply_ohm"] == pytest.approx(0.4727, rel=1e-3)
    ripple = (100e-6 + divider) * found["supply_ohm"]
    assert found["supply_ripple_uv"] == pytest.approx(ripple * 1e6, rel=1e-9)
    assert found["supply_spur_dbc"] == pytest.approx(20 * math.log10(2.63e9 * ripple / 8e8), abs=1e-9)
    assert found["supply_spur_dbc"] == pytest.approx(-70.63, abs=0.01)
    assert found["supply_ripple_limit_mv"] == pytest.approx(5.409, rel=1e-3)
    assert found["kvdd_ghz_per_v"] == pytest.approx(2.63)


def test_garbled_supply_record_fails():
    print("supply: a record whose supply current holds a word that is not a number must fail")
    with pytest.raises(measure.SpurError, match="not numeric"):
        measure.read_record(ROOT / "tests" / "cases" / "spur" / "garbled_supply.txt", run.RECORD)
    with pytest.raises(measure.SpurError, match="no column"):
        measure.read_record(ROOT / "tests" / "cases" / "spur" / "garbled.txt", run.RECORD)
