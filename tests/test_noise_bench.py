"""Noise bench decks and kick plan tests"""

import importlib.util
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("noise_run", ROOT / "benches" / "noise" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

CASES = ROOT / "tests" / "cases" / "noise"
ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(ROOT / "build" / "netlist" / "ring_stage.spice"),
       "SIGNOFF_DIR": "work", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_RSCALE": "1.0",
       "SIGNOFF_CSCALE": "1.0"}
RING = {"band": 14, "vctrl": 0.2926, "frequency": 4e9}
PERIOD = 250e-12
RISES = np.array([1.0e-9, 1.25e-9])


def node_phase(moment, node):
    # Phase of a kick in its node's cycle, each node rising an eighth of a cycle after the one before
    return ((moment - RISES[-1]) / PERIOD - run.STAGE_NODES.index(node) / 8) % 1.0


# Kick plan

def test_plan_places_every_phase_once_on_the_four_stages():
    kicks = run.kick_plan(RISES, PERIOD)
    assert len(kicks) == run.KICKS + 1
    singles = [(moment, node) for moment, node, charge in kicks if charge == run.CHARGE]
    phases = sorted(round(node_phase(moment, node) * run.KICKS) % run.KICKS for moment, node in singles)
    assert phases == list(range(run.KICKS))
    assert {node for _, node in singles} == set(run.STAGE_NODES)
    print(f"plan: {len(kicks)} kicks over {(kicks[-1][0] - RISES[-1]) / PERIOD:.2f} cycles")


def test_plan_keeps_the_kicks_apart_and_in_time_order():
    moments = [moment for moment, _, _ in run.kick_plan(RISES, PERIOD)]
    gaps = np.diff(moments) / PERIOD
    assert min(gaps) >= run.GAP_CYCLES - 1e-9
    assert moments[0] >= RISES[-1] + PERIOD - 1e-18


def test_linearity_pair_comes_first_at_one_phase():
    (first, node, charge), (second, other, double) = run.kick_plan(RISES, PERIOD)[:2]
    assert node == other == "ph0"
    assert double == pytest.approx(2 * charge)
    apart = node_phase(first, node) - node_phase(second, other)
    assert abs((apart + 0.5) % 1.0 - 0.5) < 1e-9


# Decks

def test_reference_run_has_the_kicked_run_breakpoints_at_zero():
    kicks = run.kick_plan(RISES, PERIOD)
    kicked = [line for line in run.kick_sources(kicks, 1.0)]
    reference = [line for line in run.kick_sources(kicks, 0.0)]
    assert len(kicked) == len(reference) == 4
    for hot, cold in zip(kicked, reference):
        hot_values = [float(word) for word in re.search(r"pwl\((.*)\)", hot).group(1).split()]
        cold_values = [float(word) for word in re.search(r"pwl\((.*)\)", cold).group(1).split()]
        assert hot_values[0::2] == cold_values[0::2]
        assert all(value == 0 for value in cold_values[1::2])


def test_each_kick_carries_its_charge():
    kicks = [(2e-9, "ph1", 1e-15), (3e-9, "ph1", 2e-15)]
    line = run.kick_sources(kicks, 1.0)[0]
    assert line.startswith("ikick_ph1 0 ph1 ")
    values = [float(word) for word in re.search(r"pwl\((.*)\)", line).group(1).split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    charge = np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(times))
    assert charge == pytest.approx(3e-15, rel=1e-4)


def test_transient_deck_loads_the_phases_and_runs_to_its_stop():
    text = run.transient_deck(ENV, RING, [], 2e-9, 0.0, "warmup")
    assert "xbuf ph0 ph2 ph4 ph6 clk_i clk_q vload 0 outbuf" in text
    assert sum(line.startswith("xiso") for line in text.splitlines()) == 8
    assert "vcontrol vctrl 0 dc 0.29260" in text
    assert "tran 2.5000e-12 2.00000e-09 0 2.5000e-12" in text
    assert "print stop_reached" in text
    # Band 14 through the drivers, bit 0 first
    assert [line.split()[-1] for line in text.splitlines() if line.startswith("vsel")] == ["0.0", "0.7", "0.7",
                                                                                           "0.7", "0.0"]


def test_noise_deck_holds_every_phase_at_each_bias_point():
    biases = [{phase: 0.01 * index + 0.1 * number for number, phase in enumerate(run.PHASES)} for index in range(3)]
    text = run.noise_deck(ENV, RING, biases, ["n3", "n4"])
    assert text.count("noise v(sense) vnoise_in") == 3
    assert text.count("alter vforce_") == 3 * 8
    assert "hsense sense 0 vforce_ph0 1" in text
    assert "onoise_n.xring.x0.n3_1overf onoise_n.xring.x0.n4_1overf" in text
    assert ".options sparse" in text and "klu" not in text


def test_stage_devices_come_from_the_netlist():
    devices = run.stage_devices(ENV["SIGNOFF_NETLIST"])
    assert devices[:4] == ["n1", "n2", "n3", "n4"]
    assert len(devices) == 32


def test_pump_deck_reads_both_currents_then_noise_on_and_off():
    text = run.pump_deck(ENV, 15, 0, 0.2926)
    assert "vforce vcp 0 dc 0.29260" in text
    assert text.count("noise v(sense)") == 2
    assert "write pump_on.raw" in text and "write pump_off.raw" in text
    # Trim 15 is 01111, trim4 first
    drivers = {line.split()[0]: line.split()[-1] for line in text.splitlines() if line.startswith("vtrim")}
    assert drivers == {"vtrim4_in": "0.0", "vtrim3_in": "0.7", "vtrim2_in": "0.7", "vtrim1_in": "0.7", "vtrim0_in": "0.7"}


@pytest.mark.parametrize("pump_range, level", [(0, "0.0"), (1, "0.7")])
def test_pump_deck_sets_the_range(pump_range, level):
    lines = run.pump_deck(ENV, 15, pump_range, 0.2926).splitlines()
    assert next(line for line in lines if line.startswith("vrange_in")).split()[-1] == level
    assert " trim0 range ibias " in next(line for line in lines if line.startswith("xpump"))


# Bias point records

def test_bias_noise_splits_white_and_flicker(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "BIAS_POINTS", 2)
    for index in range(2):
        shutil.copy(CASES / "spectrum_raw.txt", tmp_path / f"bias{index}.raw")
    frequencies, white, flicker = run.read_bias_noise(tmp_path, ["n3"])
    # The case holds 3e-10 total and 2e-10 flicker at 10 kHz, falling as 1/f in power
    assert list(frequencies) == [1e4, 1e5, 1e6]
    assert flicker["n3"][0] == pytest.approx([4e-20, 4e-21, 4e-22], rel=1e-9)
    assert white == pytest.approx([5e-22, 5e-22], rel=1e-9)


def test_missing_bias_point_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "BIAS_POINTS", 2)
    shutil.copy(CASES / "spectrum_raw.txt", tmp_path / "bias0.raw")
    with pytest.raises(run.noise.NoiseError, match="bias1.raw"):
        run.read_bias_noise(tmp_path, ["n3"])


def test_bias_point_without_the_device_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "BIAS_POINTS", 1)
    shutil.copy(CASES / "spectrum_raw.txt", tmp_path / "bias0.raw")
    with pytest.raises(run.BenchError, match="n4"):
        run.read_bias_noise(tmp_path, ["n3", "n4"])


# Fractional budget

def test_fractional_jitter_takes_the_bit_exact_mash_in_place_of_the_white_one():
    frequencies = np.logspace(4, 9, 51)
    flat = run.noise.from_ssb_dbc(np.full(51, -100.0))
    fractional = {"carrier": 4.05e9, "spectra": {"ring": flat, "pump": flat, "filter": flat, "mash": 1e6 * flat}}
    each = run.noise.jitter_ps(frequencies, flat, 4.05e9, *run.BAND)
    found = run.fractional_figures(frequencies, fractional, 2 * each)
    print(f"each source {each:.4f} ps, total {found['jitter_frac_ps']:.4f} ps")
    assert found["jitter_frac_ps"] == pytest.approx(7 ** 0.5 * each, rel=1e-9)
    assert found["frac_share_mash_pct"] == pytest.approx(400 / 7, rel=1e-9)
    assert found["frac_share_ring_pct"] == pytest.approx(100 / 7, rel=1e-9)
    assert sum(value for name, value in found.items() if name.startswith("frac_share")) == pytest.approx(100)


@pytest.mark.parametrize("mash_ps", [float("nan"), -0.5])
def test_garbled_mash_jitter_fails(mash_ps):
    frequencies = np.logspace(4, 9, 51)
    fractional = {"carrier": 4.05e9, "spectra": {"ring": run.noise.from_ssb_dbc(np.full(51, -100.0))}}
    with pytest.raises(run.BenchError, match="MASH"):
        run.fractional_figures(frequencies, fractional, mash_ps)


def test_fractional_code_is_n_ten_and_an_eighth():
    assert run.FRACTIONAL == 10.125
    assert run.FRACTIONAL_CODE == 0x2000
