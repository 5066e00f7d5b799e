# Tests of the transistor run's start: ring probe and start state

import importlib.util
import pathlib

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
    run_values = dict(start, kind="check", pulses=[], release=1e-9, stop=5e-9, **extra)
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


@pytest.mark.parametrize("ppm, locked", [(-1500.0, False), (1500.0, False), (0.0, True), (60.0, True)])
def test_settling_run_ends_only_in_lock(tmp_path, ppm, locked):
    print(f"settling run paused with its ring {ppm:+.0f} ppm off and no feedback")
    settling_record(tmp_path, ppm)
    assert run.settled(tmp_path, VDD, 0.1e-9) is locked


def test_settling_run_goes_on_while_the_record_is_short(tmp_path):
    print("settling run paused before its lock window is full")
    settling_record(tmp_path, 0.0, cycles=12)
    assert run.settled(tmp_path, VDD, 0.1e-9) is False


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


def test_settling_run_ends_after_four_locked_checks_in_a_row():
    print("settling run: checks not locked, locked twice, not locked, locked four times")
    checks = []
    assert [run.held(checks, locked) for locked in (False, True, True, False, True, True, True, True)] == \
        [False, False, False, False, False, False, False, True]
