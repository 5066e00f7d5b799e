# Tests of the loop bench's runs: ring run, probe, start state and stop rule

import importlib.util
import pathlib
import re

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loop"
spec = importlib.util.spec_from_file_location("loop_run", ROOT / "benches" / "loop" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)
measure = run.measure

VDD = 0.7
FREF = 400e6
PERIOD = 1 / FREF
KV = 1.2e9


def clock(t, rises, width):
    # Clock with 10 ps ramps from its rising edge times
    wave = np.zeros_like(t)
    for edge in rises:
        wave += np.clip((t - edge) / 10e-12 + 0.5, 0, 1) - np.clip((t - edge - width) / 10e-12 + 0.5, 0, 1)
    return VDD * wave


def probe_record(ppm, vctrl=0.3, cycles=4, first=0.8e-9, uneven=0.0, drop_ring=None):
    """Ring at 4 GHz moved by ppm, divided by ten, with every tenth ring period stretched by uneven.

    The divider edges follow every tenth ring edge by 30 ps, and the record holds `cycles`
    whole divider cycles.
    """
    period = 1 / (10 * FREF * (1 + ppm * 1e-6))
    steps = np.full(10 * cycles + 5, period)
    steps[::10] += uneven * period
    steps[1::10] -= uneven * period
    ring = first + np.concatenate(([0.0], np.cumsum(steps)))
    divider = ring[:10 * cycles + 1:10] + 30e-12
    if drop_ring is not None:
        ring = np.delete(ring, drop_ring)
    t = np.arange(0, ring[-1] + 0.2e-9, 1e-12)
    control = np.full_like(t, vctrl) if np.isscalar(vctrl) else vctrl(t)
    return t, clock(t, divider, 0.3 * PERIOD), clock(t, ring, period / 2), control


def probe(record, target=0.3, start=0.5e-9, least=3):
    t, divider, ring, control = record
    return measure.ring_probe(t, divider, ring, control, VDD, start, target, KV, 10, FREF, least)


@pytest.mark.parametrize("ppm", [-700.0, 0.0, 450.0])
def test_probe_reads_the_ring_offset(ppm):
    print(f"probe: ring {ppm:+.0f} ppm from 4.0 GHz at the target vctrl")
    result = probe(probe_record(ppm))
    assert result.offset_ppm == pytest.approx(ppm, abs=2)
    assert result.shift == pytest.approx(-ppm * 1e-6 * 4e9 / KV, abs=0.01e-3)
    assert result.cycles == 4
    assert result.frequency == pytest.approx(4e9 * (1 + ppm * 1e-6), rel=2e-6)


def test_probe_moves_the_offset_to_the_target_vctrl():
    print("probe: ring 300 ppm slow at 5 mV below the target, so on target at the target")
    result = probe(probe_record(-300.0, vctrl=0.295), target=0.295 + 300e-6 * 4e9 / KV)
    assert result.vctrl == pytest.approx(0.295, abs=1e-6)
    assert result.offset_ppm == pytest.approx(0.0, abs=2)
    assert result.shift == pytest.approx(0.0, abs=0.01e-3)


def test_probe_counts_whole_divider_cycles():
    print("probe: uneven ring periods within each divider cycle leave the mean alone")
    result = probe(probe_record(-500.0, uneven=0.2))
    assert result.offset_ppm == pytest.approx(-500.0, abs=2)


def test_probe_takes_the_mean_vctrl_over_its_cycles():
    print("probe: vctrl ramp, mean over the counted cycles")
    record = probe_record(0.0, vctrl=lambda t: 0.29 + 1e6 * t)
    result = probe(record)
    middle = 0.8e-9 + 30e-12 + 2 * PERIOD
    assert result.vctrl == pytest.approx(0.29 + 1e6 * middle, abs=0.2e-3)


def test_probe_signs_of_fast_and_slow_rings():
    print("probe: a slow ring needs a higher vctrl, a fast one a lower vctrl")
    assert probe(probe_record(-800.0)).shift > 0
    assert probe(probe_record(800.0)).shift < 0


def test_probe_needs_enough_divider_cycles():
    print("probe: two divider cycles where three are needed")
    with pytest.raises(measure.MeasureError, match="whole divider cycles"):
        probe(probe_record(0.0, cycles=2))


def test_probe_fails_on_a_missing_ring_edge():
    print("probe: one ring edge missing")
    with pytest.raises(measure.MeasureError, match="out"):
        probe(probe_record(0.0, drop_ring=17))


@pytest.mark.parametrize("kv", [0.0, -1e9, float("nan")])
def test_probe_rejects_a_bad_slope(kv):
    t, divider, ring, control = probe_record(0.0)
    with pytest.raises(measure.MeasureError, match="tuning slope"):
        measure.ring_probe(t, divider, ring, control, VDD, 0.5e-9, 0.3, kv)


@pytest.mark.parametrize("ppm, within", [(10000.0, 0), (-10000.0, 0), (350.0, 0), (-350.0, 0), (200.0, 1),
                                         (-200.0, 1)])
def test_probe_check_fails_a_ring_far_from_the_stand_in(ppm, within):
    print(f"probe check: transistor ring {ppm:+.0f} ppm from 4.0 GHz at the settling run's last vctrl")
    result = probe(probe_record(ppm))
    assert result.offset_ppm == pytest.approx(ppm, abs=2)
    assert measure.probe_check(result) == within


def test_probe_check_of_a_garbled_reading_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.probe_check(measure.RingProbe(4e9, 0.3, float("nan"), 0.0, 2))


# ring run behind the stand-in

def level_record(segments, lead=0.8e-9, divider_delay=30e-12):
    """Ring held at (end time, ppm from 4.0 GHz, vctrl) in turn, divided by ten, with vctrl as a waveform."""
    ring, moment, index = [lead], lead, 0
    while moment < segments[-1][0]:
        while segments[index][0] <= moment:
            index += 1
        moment += 1 / (10 * FREF * (1 + segments[index][1] * 1e-6))
        ring.append(moment)
    ring = np.array(ring)
    divider = ring[::10] + divider_delay
    t = np.arange(0, segments[-1][0] + 0.1e-9, 1e-12)
    ends = np.array([end for end, _, _ in segments])
    control = np.array([level for _, _, level in segments])[np.minimum(np.searchsorted(ends, t, side="right"),
                                                                      len(segments) - 1)]
    return t, clock(t, divider, 0.3 * PERIOD), clock(t, ring, 1 / (20 * FREF)), control


@pytest.mark.parametrize("lead", [0.8e-9, 2.0e-9])
def test_ring_levels_read_each_level(lead):
    print("ring run: three levels 2000 ppm slow, 500 ppm slow and 1000 ppm fast")
    bounds, windows = run.ring_schedule(run.RING_LEAD, 3)
    segments = [(bounds[1], -2000.0, 0.295), (bounds[2], -500.0, 0.305), (bounds[3], 1000.0, 0.315)]
    t, divider, ring, control = level_record(segments, lead)
    found = measure.ring_levels(t, divider, ring, control, VDD, windows)
    assert [level.vctrl for level in found] == pytest.approx([0.295, 0.305, 0.315], abs=1e-9)
    assert [(level.frequency / 4e9 - 1) * 1e6 for level in found] == pytest.approx([-2000, -500, 1000], abs=3)
    assert all(level.cycles >= 2 for level in found)


@pytest.mark.parametrize("ppm", [-10000.0, 10000.0])
def test_ring_schedule_holds_two_divider_cycles_a_level(ppm):
    print(f"ring run: a ring {ppm:+.0f} ppm off still gives two whole divider cycles at every level and phase")
    bounds, windows = run.ring_schedule(run.RING_LEAD, 3)
    divider_period = PERIOD / (1 + ppm * 1e-6)
    for phase in np.linspace(0, divider_period, 11)[:-1]:
        edges = phase + np.arange(int(bounds[-1] / divider_period) + 2) * divider_period
        for start, stop in windows:
            assert np.sum((edges >= start) & (edges <= stop)) >= 3


def test_ring_levels_fail_where_vctrl_moves():
    print("ring run: vctrl ramps 3 mV within a level")
    bounds, windows = run.ring_schedule(run.RING_LEAD, 1)
    t, divider, ring, _ = level_record([(bounds[1], 0.0, 0.3)])
    with pytest.raises(measure.MeasureError, match="hold still"):
        measure.ring_levels(t, divider, ring, 0.3 + 3e-3 * t / t[-1], VDD, windows)


def test_ring_levels_fail_on_a_short_level():
    t, divider, ring, control = level_record([(5e-9, 0.0, 0.3)])
    with pytest.raises(measure.MeasureError, match="whole divider cycles"):
        measure.ring_levels(t, divider, ring, control, VDD, [(1e-9, 4e-9)])


def levels_of(curve, points):
    return [measure.RingLevel(vctrl, curve(vctrl) * 1e9, 2) for vctrl in points]


def bent(vctrl):
    return 4.0 + 1.2 * (vctrl - 0.30) - 2.0 * (vctrl - 0.30) ** 2


def test_decks_curve_finds_4_ghz():
    print("stand-in: quadratic through three levels, 4.0 GHz at 0.30 V with Kv 1.2 GHz/V")
    coefficients, lock, slope = run.decks_curve(levels_of(bent, (0.292, 0.302, 0.312)), 1.2)
    assert lock == pytest.approx(0.30, abs=1e-9)
    assert slope == pytest.approx(1.2, rel=1e-6)
    assert np.polyval(coefficients, 0.31) == pytest.approx(bent(0.31), rel=1e-9)


@pytest.mark.parametrize("points, message", [
    ((0.25, 0.26, 0.27), "more than 20 mV"),
    ((0.29, 0.30), "needs 3"),
])
def test_decks_curve_fails_away_from_the_lock(points, message):
    with pytest.raises(run.BenchError, match=message):
        run.decks_curve(levels_of(bent, points), 1.2)


def test_decks_curve_fails_on_a_falling_ring():
    with pytest.raises(run.BenchError, match="does not rise"):
        run.decks_curve(levels_of(lambda vctrl: 4.0 - 1.2 * (vctrl - 0.30), (0.29, 0.30, 0.31)), 1.2)


# start state

def test_internal_nodes_of_a_block():
    print("start state: internal nodes, continuation lines joined, ports and ground left out")
    text = (CASES / "state_cells.spice").read_text()
    assert run.internal_nodes(text, "pfd") == ["latch", "foot", "starve"]
    assert run.internal_nodes(text, "chargepump") == ["sink"]


def test_state_nodes_by_their_deck_names():
    nodes = run.state_nodes(CASES / "state_cells.spice")
    assert nodes[:5] == ["xpll.up", "xpll.upb", "xpll.dn", "xpll.dnb", "xpll.ibias"]
    assert nodes[5:] == ["xpll.xpfd.latch", "xpll.xpfd.foot", "xpll.xpfd.starve", "xpll.xcp.sink", "xpll.xbias.kick"]


def test_internal_nodes_of_a_missing_block_fail():
    with pytest.raises(run.BenchError, match="no subcircuit bias"):
        run.internal_nodes((CASES / "state_switch.spice").read_text(), "bias")


def test_internal_nodes_fail_on_an_unread_element():
    print("start state: a switch in a block is not skipped silently")
    with pytest.raises(run.BenchError, match="cannot read"):
        run.internal_nodes((CASES / "state_switch.spice").read_text(), "pfd")


def test_node_lines_split_and_round():
    lines = run.node_lines(".nodeset", {f"n{index}": index / 3 for index in range(10)}, per_line=4)
    assert len(lines) == 3
    assert lines[0] == ".nodeset v(n0)=0 v(n1)=0.333333 v(n2)=0.666667 v(n3)=1"


# start of the transistor run

def transistor_deck(tmp_path, **extra):
    env = {"SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "header.spice",
           "SIGNOFF_NETLIST": str(CASES / "state_cells.spice")}
    settings = {"band": 14, "trim": 16, "range": 1}
    start = {"vctrl": 0.31, "vcp": 0.296, "zero": 0.2955, "state": {"xpll.xcp.sink": 0.25}}
    run_values = dict(dict(start, kind="check", pulses=[], release=1e-9, stop=5e-9), **extra)
    return run.deck(env, tmp_path, "logic.so", settings, run_values).splitlines()


def test_transistor_run_starts_from_an_operating_point(tmp_path):
    print("start: operating point with the filter and ring held, the pump state as a guess")
    lines = transistor_deck(tmp_path)
    tran = [line for line in lines if line.startswith(".tran")]
    assert len(tran) == 1 and not tran[0].endswith("uic")
    assert ".nodeset v(xpll.xcp.sink)=0.25" in lines
    held = " ".join(line for line in lines if line.startswith(".ic"))
    assert "v(vctrl)=0.31 " in held and "v(xpll.vcp)=0.296 " in held and "v(xpll.ph0)=0.7" in held
    assert "v(xpll.xmmd.xext.rclk)=0" in held
    assert "vbias_en bias_en_src 0 0.7" in lines


def test_deck_drives_trim_and_range_as_register_levels(tmp_path):
    print("registers: trim 16 and range high behind 1 kOhm, range passed to the pll after trim0")
    lines = transistor_deck(tmp_path)
    assert "vrange range_src 0 0.7" in lines and "rrange range_src range 1k" in lines
    assert "vtrim4 trim4_src 0 0.7" in lines and "vtrim0 trim0_src 0 0.0" in lines
    assert "+ trim4 trim3 trim2 trim1 trim0 range hold bias_en preset sub_en" in lines
    ports = (ROOT / "spice" / "pll.spice").read_text().split(".subckt pll", 1)[1].split("\n*")[0].split()
    assert ports[ports.index("trim0") + 1] == "range"


def test_ring_run_takes_the_decks_step_and_method(tmp_path):
    print("ring run: vctrl from a source, the .tran and .options of the transistor run")
    force = [(0.0, 0.29), (9e-9, 0.29), (9.02e-9, 0.30)]
    ring = transistor_deck(tmp_path, kind="ring", force=force, release=1.0)
    check = transistor_deck(tmp_path)
    for keyword in (".tran", ".options"):
        found = [line for line in ring if line.startswith(keyword)]
        assert len(found) == 1 and found == [line for line in check if line.startswith(keyword)]
    assert "vforce vctrl 0 pwl(0.000000e+00 0.290000 9.000000e-09 0.290000 9.020000e-09 0.300000)" in ring
    held = " ".join(line for line in ring if line.startswith(".ic"))
    assert "v(vctrl)" not in held and "v(xpll.vcp)=0.296" in held
    assert "vhold hold_src 0 0.7" in ring


def test_transistor_run_from_uic_enables_the_bias_after_the_start(tmp_path):
    print("start: the uic fallback, no operating point and so no guess")
    lines = transistor_deck(tmp_path, uic=True)
    assert [line for line in lines if line.startswith(".tran")][0].endswith(" uic")
    assert not any(line.startswith(".nodeset") for line in lines)
    assert any(line.startswith("vbias_en bias_en_src 0 pwl(") for line in lines)


def fit_commands(tmp_path, monkeypatch):
    # Record the fit's command lines in place of running it
    calls = []

    def fake_run(command, **kwargs):
        calls.append(command)
        (tmp_path / "model.params").write_text("r1 = 4000\n")
        return run.subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(run.subprocess, "run", fake_run)
    return calls


def test_model_fit_reads_the_netlist_filter(tmp_path, monkeypatch):
    print("model: the fit is given the corner's netlist, whose loop filter it takes")
    calls = fit_commands(tmp_path, monkeypatch)
    env = {"SIGNOFF_RSCALE": "1.2", "SIGNOFF_CSCALE": "1.2", "SIGNOFF_NETLIST": "/corner/cells.spice"}
    run.fit_model(env, tmp_path)
    command = calls[0]
    assert command[command.index("--netlist") + 1] == "/corner/cells.spice"
    assert command[command.index("--rscale") + 1] == "1.2"


def test_loop_fit_takes_the_lock_form_without_the_subsampler(tmp_path, monkeypatch):
    print("loop: the model comparison is fitted without the subsampler and the far ring bands")
    calls = fit_commands(tmp_path, monkeypatch)
    env = {"SIGNOFF_RSCALE": "1.0", "SIGNOFF_CSCALE": "1.0", "SIGNOFF_NETLIST": "/corner/cells.spice"}
    run.fit_model(env, tmp_path, loop_only=True)
    run.fit_model(env, tmp_path)
    assert "--lock-only" in calls[0] and "--subsampler" not in calls[0]
    assert "--lock-only" not in calls[1] and "--subsampler" in calls[1]


RC_DECK = """* RC charged by a ramp
vin in 0 pwl(0 0 3n 3)
r1 in out 1k
c1 out 0 1p
.tran 10p 3n
.control
set wr_singlescale
set wr_vecnames
.endc
.end
"""


def test_paused_run_ends_at_the_first_accepted_pause(tmp_path):
    print("paused ngspice run: pauses at 1, 2 and 3 ns, accepted at 2 ns")
    asked = []

    def done():
        t, (out,) = measure.load(tmp_path / "loop.dat", ["out"])
        asked.append(t[-1])
        return t[-1] >= 2e-9

    ended = run.paused_simulate(tmp_path, "rc", RC_DECK, [1e-9, 2e-9, 3e-9], ["wrdata loop.dat v(out)"], done,
                                ["wrdata end.dat v(in)"])
    assert ended == 2e-9
    assert len(asked) == 2 and 1e-9 <= asked[0] < 1.1e-9 and 2e-9 <= asked[1] < 2.1e-9
    t, (level,) = measure.load(tmp_path / "end.dat", ["in"])
    assert 2e-9 <= t[-1] < 2.1e-9 and level[-1] == pytest.approx(t[-1] * 1e9, rel=1e-6)


def test_paused_run_ends_at_the_last_pause(tmp_path):
    print("paused ngspice run: no pause accepted, so it runs to its end")
    ended = run.paused_simulate(tmp_path, "rc", RC_DECK, [1e-9, 3e-9], ["wrdata loop.dat v(out)"], lambda: False,
                                [])
    t, _ = measure.load(tmp_path / "loop.dat", ["out"])
    assert ended == 3e-9 and t[-1] == pytest.approx(3e-9)


def test_paused_run_that_stops_short_fails(tmp_path):
    print("paused ngspice run: a pause beyond the end of the run is never reached")
    with pytest.raises(run.BenchError, match="ngspice failed"):
        run.paused_simulate(tmp_path, "rc", RC_DECK, [1e-9, 4e-9], ["wrdata loop.dat v(out)"], lambda: False, [])


def test_paused_run_of_a_broken_deck_fails(tmp_path):
    print("paused ngspice run: a deck with an unknown model")
    with pytest.raises(run.BenchError):
        run.paused_simulate(tmp_path, "rc", RC_DECK.replace("c1 out 0 1p", "m1 out in 0 0 nokit"), [1e-9, 3e-9],
                            ["wrdata loop.dat v(out)"], lambda: False, [])


def settling_record(folder, ppm, cycles=30):
    # Reference, divider and ring of a ring running ppm off 4.0 GHz with no feedback
    t = np.arange(0, cycles * PERIOD + 0.3e-9, 2e-12)
    references = 0.1e-9 + np.arange(cycles + 1) * PERIOD
    ring_period = 1 / (10 * FREF * (1 + ppm * 1e-6))
    ring = 0.1e-9 + 50e-12 + np.arange(int(t[-1] / ring_period)) * ring_period
    columns = [clock(t, references, PERIOD / 2), clock(t, ring[::10], 0.3 * PERIOD), clock(t, ring, ring_period / 2)]
    columns += [np.full_like(t, 0.3)] * 3 + [np.full_like(t, -3e-3)]
    names = ["time", "v(fref)", "v(fdiv)", "v(clk_record)", "v(vctrl)", "v(xpll.vcp)", "v(xpll.xfilter.zero)", "i(vdd)"]
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "loop.dat", np.column_stack([t, *columns]), fmt="%.12e", header=" ".join(names), comments="")


@pytest.mark.parametrize("ppm, locked", [(-1500.0, 0), (1500.0, 0), (0.0, 1), (60.0, 1)])
def test_settling_run_check_reads_the_lock_criteria(tmp_path, ppm, locked):
    print(f"settling run paused with its ring {ppm:+.0f} ppm off and no feedback")
    settling_record(tmp_path, ppm)
    result = run.settled(tmp_path, VDD, 0.1e-9)
    assert result.freq_error_ppm == pytest.approx(ppm, abs=1)
    assert result.locked == locked


def test_settling_run_goes_on_while_the_record_is_short(tmp_path):
    print("settling run paused before its lock window is full")
    settling_record(tmp_path, 0.0, cycles=12)
    assert run.settled(tmp_path, VDD, 0.1e-9) is None


def test_phases_report_their_start_and_time(tmp_path, monkeypatch, capsys):
    print("progress: a phase to the log and the terminal as it begins and ends")
    monkeypatch.setattr(run, "TERMINAL", str(tmp_path / "terminal"))
    (tmp_path / "terminal").write_text("")
    with run.phase("settling run"):
        pass
    lines = capsys.readouterr().err.splitlines()
    assert lines[0] == "loop: settling run begins"
    assert re.fullmatch(r"loop: settling run took \d+ s, \d+ CPU s", lines[1])
    assert (tmp_path / "terminal").read_text().splitlines() == lines


def test_phase_that_fails_says_so(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run, "TERMINAL", str(tmp_path / "missing" / "terminal"))
    with pytest.raises(run.BenchError, match="no operating point"):
        with run.phase("transistor run"):
            raise run.BenchError("no operating point")
    assert capsys.readouterr().err.splitlines()[-1].startswith("loop: transistor run failed after ")


def test_block_benches_start_the_next_as_soon_as_one_ends(tmp_path, monkeypatch):
    print("block benches: a slow, a quick and a third bench, two at a time")
    monkeypatch.setattr(run, "ROOT", tmp_path)
    stamp = "import time, sys; open(sys.argv[1], 'w').write(repr(time.time())); print('value = 1')"
    commands = {"slow": [run.sys.executable, "-c", "import time; time.sleep(2); print('value = 2')"],
                "quick": [run.sys.executable, "-c", "print('value = 3')"],
                "third": [run.sys.executable, "-c", stamp, str(tmp_path / "third.started")]}
    begun = run.time.time()
    found = run.block_benches(tmp_path, commands)
    assert found == {"slow": {"value": 2.0}, "quick": {"value": 3.0}, "third": {"value": 1.0}}
    assert float((tmp_path / "third.started").read_text()) - begun < 1.5


def test_block_bench_that_fails_stops_the_bench(tmp_path, monkeypatch):
    print("block benches: one exits 1")
    monkeypatch.setattr(run, "ROOT", tmp_path)
    with pytest.raises(run.BenchError, match="the broken bench failed"):
        run.block_benches(tmp_path, {"broken": [run.sys.executable, "-c", "raise SystemExit(1)"]})


def lock_checks(errors_ppm, locked=None):
    locked = [1] * len(errors_ppm) if locked is None else locked
    return [measure.Lock(flag, error, 2.0, np.zeros(20), 0.0, 50e-9) for error, flag in zip(errors_ppm, locked)]


@pytest.mark.parametrize("errors, locked, ended", [
    ([64.0, 78.0, 65.0, 60.0], None, True),
    ([90.0, 65.0, 47.0, 34.0], None, True),
    ([-90.0, -65.0, -47.0, -34.0], None, True),
    ([34.0, 47.0, 65.0, 90.0], None, False),
    ([-95.0, -65.0, -35.0, -5.0], None, False),
    ([-95.0, -75.0, -55.0, -35.0], None, False),
    ([60.0, 10.0, -20.0, -30.0], None, False),
    ([90.0, 65.0, 47.0, 34.0], [1, 1, 0, 1], False),
    ([64.0, 78.0, 65.0], None, False),
])
def test_settling_run_ends_on_a_shrinking_tail(errors, locked, ended):
    print(f"settling run: checks at {errors} ppm")
    assert measure.held(lock_checks(errors, locked), run.LOCKED_CHECKS) is ended


def test_settling_run_goes_on_past_an_unread_check():
    checks = lock_checks([90.0, 65.0, 47.0, 34.0])
    checks[1] = None
    assert measure.held(checks, run.LOCKED_CHECKS) is False


def fast_clock(t, rises, width):
    # Clock with 10 ps ramps, interpolated between its corners
    rises = np.asarray(rises)
    corners = np.stack([rises - 5e-12, rises + 5e-12, rises + width - 5e-12, rises + width + 5e-12], axis=1)
    return np.interp(t, corners.ravel(), np.tile([0.0, VDD, VDD, 0.0], rises.size), left=0.0, right=0.0)


def drifting_record(ppm_at, cycles, seed=7):
    """Reference and a ring with no feedback whose offset follows ppm_at(t), divided by ten."""
    fine = np.arange(0, (cycles + 1) * PERIOD, 0.5e-12)
    phase = np.concatenate(([0.0], np.cumsum(10 * FREF * (1 + ppm_at(fine[:-1]) * 1e-6) * np.diff(fine))))
    ring = np.interp(np.arange(1, int(phase[-1])), phase, fine) + 0.1e-9
    references = 0.1e-9 + np.arange(cycles + 1) * PERIOD
    steps = np.random.default_rng(seed).uniform(1e-12, 5e-12, int(cycles * PERIOD / 1e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= ring[-1]]
    return (t, fast_clock(t, references, PERIOD / 2), fast_clock(t, ring[9::10], 0.3 * PERIOD),
            fast_clock(t, ring, 1 / (20 * FREF)))


def first_ending(record, cycles):
    # Pause where the settling run's stop rule would end it, or None, and the checks up to there
    t, ref, div, out = record
    first = 0.1e-9
    checks = []
    for pause in run.check_times(first, 0.0, cycles, first + cycles * PERIOD + 0.6 * PERIOD):
        keep = t <= pause
        try:
            checks.append(measure.lock(t[keep], ref[keep], div[keep], out[keep], VDD, FREF, 10, run.LOCK_CYCLES))
        except measure.MeasureError:
            checks.append(None)
        if measure.held(checks, run.LOCKED_CHECKS):
            return pause, checks
    return None, checks


def longest_locked(checks):
    run_length = longest = 0
    for check in checks:
        run_length = run_length + 1 if check is not None and check.locked else 0
        longest = max(longest, run_length)
    return longest


@pytest.mark.parametrize("rate", [1.0, 1.5, 2.0, 4.0])
@pytest.mark.parametrize("offset", [-150.0, -130.0, -110.0])
def test_ramp_with_no_feedback_never_ends_the_settling_run(rate, offset):
    print(f"settling run: no feedback, ramping {rate} ppm a cycle from {offset:+.0f} ppm")
    cycles = 256
    record = drifting_record(lambda t: offset + rate * t / PERIOD, cycles)
    ended, checks = first_ending(record, cycles)
    print("  checks (ppm): " + " ".join(f"{check.freq_error_ppm:+.0f}" if check else "none" for check in checks))
    assert ended is None
    if rate <= 2.0:
        assert longest_locked(checks) >= run.LOCKED_CHECKS


@pytest.mark.parametrize("start, cycles_constant, wide", [(150.0, 50.0, True), (-150.0, 50.0, True),
                                                          (75.0, 128.0, False)])
def test_decaying_tail_ends_the_settling_run(start, cycles_constant, wide):
    print(f"settling run: tail from {start:+.0f} ppm decaying over {cycles_constant:.0f} cycles")
    cycles = 256
    record = drifting_record(lambda t: start * np.exp(-t / (cycles_constant * PERIOD)), cycles)
    ended, checks = first_ending(record, cycles)
    print("  checks (ppm): " + " ".join(f"{check.freq_error_ppm:+.0f}" for check in checks))
    assert ended is not None
    assert bool(np.ptp([check.freq_error_ppm for check in checks[-run.LOCKED_CHECKS:]]) >= 40) is wide
    assert (ended - 0.1e-9) / PERIOD == pytest.approx(run.LOCK_CYCLES + run.LOCKED_CHECKS * run.CHECK_CYCLES, abs=1)
