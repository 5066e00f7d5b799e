# Tests of the loop bench's preset: trim, tuning fit and start offset

import importlib.util
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.insert(0, str(ROOT / "benches" / "ring"))
import tuning  # noqa: E402

spec = importlib.util.spec_from_file_location("loop_run", ROOT / "benches" / "loop" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

# Three bands: 3.2 GHz in band 2, 4.0 GHz in band 1, 4.8 GHz in band 0
RANGES = {0: (4.60, 5.02), 1: (3.86, 4.21), 2: (3.06, 3.34)}


def pump(unit=3.6, codes=(4, 13, 22), down_scale=1.0, low=0.75, high=2.0):
    return {select: [(code, scale * (10 + code) * unit, scale * (10 + code) * unit * down_scale) for code in codes]
            for select, scale in ((0, low), (1, high))}


def write_table(path, rows, header="code,range,vcp,i_up_ua,i_dn_ua"):
    path.write_text(header + "\n" + "\n".join(",".join(str(value) for value in row) for row in rows) + "\n")
    return path


# trim from the pump table

def test_nominal_loop_needs_code_21_of_range_low():
    print("trim: 1.2 GHz/V, 4 kOhm and a 3.6 uA unit need 84 uA, code 21 of range low")
    code, select, needed = run.trim_for(pump(), 1.2, 1.0)
    assert needed == pytest.approx(84e-6)
    assert (code, select) == (round(84 / (0.75 * 3.6) - 10), 0) == (21, 0)


def test_trim_follows_r1_kv_and_modulus():
    print("trim: R1 up 20%, Kv 1.75 GHz/V, N = 12")
    assert run.trim_for(pump(), 1.2, 1.2)[2] == pytest.approx(70e-6)
    assert run.trim_for(pump(), 1.2, 1.2)[:2] == (round(70 / 2.7 - 10), 0)
    assert run.trim_for(pump(), 1.75, 1.0)[:2] == (round(84 * 1.2 / 1.75 / 2.7 - 10), 0)
    assert run.trim_for(pump(), 1.2, 1.0, modulus=8)[:2] == (round(84 * 0.8 / 2.7 - 10), 0)


def test_code_above_29_of_range_low_takes_range_high():
    print("trim: R1 down 20% needs 105 uA, code 29 of range low with a 3.55 uA unit, code 30 with 3.52 uA")
    assert run.trim_for(pump(unit=3.55), 1.2, 0.8)[:2] == (29, 0)
    code, select, needed = run.trim_for(pump(unit=3.52), 1.2, 0.8)
    assert select == 1
    assert code == round(needed * 1e6 / (2 * 3.52) - 10) == 5


def test_range_high_is_read_from_its_own_rows():
    print("trim: a range high twice as strong as its nominal halves its code offset")
    _, select, needed = run.trim_for(pump(unit=3.0, high=4.0), 1.2, 0.8)
    assert select == 1
    assert run.trim_for(pump(unit=3.0, high=4.0), 1.2, 0.8)[0] == round(needed * 1e6 / (4 * 3.0) - 10)


def test_swapped_ranges_give_another_choice():
    print("trim: with range low the stronger one, 84 uA is code 2 of range low, not 21")
    assert run.trim_for(pump(low=2.0, high=0.75), 1.2, 1.0)[:2] == (2, 0)


def test_trim_uses_the_mean_of_up_and_down():
    print("trim: down 20% weaker than up")
    code, select, _ = run.trim_for(pump(down_scale=0.8), 1.2, 1.0)
    assert (code, select) == (round(84 / (0.75 * 3.6 * 0.9) - 10), 0)


def test_trim_is_not_clamped():
    print("trim: a weak pump needs a code of range high above 31")
    assert run.trim_for(pump(unit=1.0), 1.2, 1.0)[:2] == (32, 1)


@pytest.mark.parametrize("select", [0, 1])
def test_trim_needs_a_rising_pump(select):
    table = pump()
    table[select] = [(4, 50.0, 50.0), (22, 40.0, 40.0)]
    with pytest.raises(run.BenchError, match=f"range {select} does not rise"):
        run.trim_for(table, 0.2, 1.0)


# pump table

def test_pump_table_nearest_vcp(tmp_path):
    print("pump table: two vcp points per code and range, the nearer one taken")
    rows = [(4, 0, 0.30, 37.0, 38.0), (4, 0, 0.35, 36.0, 36.5), (13, 0, 0.30, 62.0, 63.0), (13, 0, 0.35, 61.0, 61.5),
            (4, 1, 0.30, 100.0, 101.0), (4, 1, 0.35, 98.0, 99.0), (13, 1, 0.30, 165.0, 166.0),
            (13, 1, 0.35, 163.0, 164.0)]
    path = write_table(tmp_path / "pump_table.csv", rows)
    assert run.read_pump_table(path, 0.31) == {0: [(4, 37.0, 38.0), (13, 62.0, 63.0)],
                                               1: [(4, 100.0, 101.0), (13, 165.0, 166.0)]}
    assert run.read_pump_table(path, 0.34) == {0: [(4, 36.0, 36.5), (13, 61.0, 61.5)],
                                               1: [(4, 98.0, 99.0), (13, 163.0, 164.0)]}


def test_pump_table_keeps_the_ranges_apart(tmp_path):
    rows = [(13, 1, 0.35, 163.0, 164.0), (4, 0, 0.35, 36.0, 36.5), (4, 1, 0.35, 98.0, 99.0), (13, 0, 0.35, 61.0, 61.5)]
    table = run.read_pump_table(write_table(tmp_path / "pump_table.csv", rows), 0.35)
    assert table[0] == [(4, 36.0, 36.5), (13, 61.0, 61.5)]
    assert table[1] == [(4, 98.0, 99.0), (13, 163.0, 164.0)]


GOOD = [(4, 0, 0.35, 36.0, 36.0), (13, 0, 0.35, 61.0, 61.0), (4, 1, 0.35, 98.0, 98.0), (13, 1, 0.35, 163.0, 163.0)]


@pytest.mark.parametrize("rows, header, message", [
    ([(4, 0.35, 50.0, 50.0), (13, 0.35, 80.0, 80.0)], "code,vcp,i_up_ua,i_dn_ua", "columns"),
    (GOOD, "code,range,vcp,up,down", "columns"),
    (GOOD[:3], "code,range,vcp,i_up_ua,i_dn_ua", "range 1 of the pump table needs two codes"),
    (GOOD[1:], "code,range,vcp,i_up_ua,i_dn_ua", "range 0 of the pump table needs two codes"),
    ([(4, 2, 0.35, 50.0, 50.0)] + GOOD, "code,range,vcp,i_up_ua,i_dn_ua", "range 2 is neither"),
    ([(4, "low", 0.35, 50.0, 50.0)] + GOOD, "code,range,vcp,i_up_ua,i_dn_ua", "line 2"),
    ([(4, 0, 0.35, "5O.0", 50.0)] + GOOD, "code,range,vcp,i_up_ua,i_dn_ua", "line 2"),
    ([(4, 0, 0.35, 50.0, -50.0)] + GOOD, "code,range,vcp,i_up_ua,i_dn_ua", "positive"),
    ([(4, 0, "nan", 50.0, 50.0)] + GOOD, "code,range,vcp,i_up_ua,i_dn_ua", "positive"),
])
def test_pump_table_rejects_bad_files(tmp_path, rows, header, message):
    path = write_table(tmp_path / "pump_table.csv", rows, header)
    with pytest.raises(run.BenchError, match=message):
        run.read_pump_table(path, 0.35)


def test_pump_table_missing(tmp_path):
    with pytest.raises(run.BenchError, match="No such file"):
        run.read_pump_table(tmp_path / "pump_table.csv", 0.35)


# Kv at 3.2 and 4.8 GHz for the trim bench

def test_band_slopes_scale_with_the_band():
    print("trim: 3.2 GHz band has 0.8 of the mean slope, 4.8 GHz band 1.2 of it")
    slopes = run.band_slopes(RANGES, 1, 1.2)
    assert slopes[10] == 1.2
    assert slopes[8] == pytest.approx(1.2 * 0.28 / 0.35)
    assert slopes[12] == pytest.approx(1.2 * 0.42 / 0.35)


def test_band_slopes_out_of_reach():
    with pytest.raises(tuning.TuningError):
        run.band_slopes({1: (3.86, 4.21), 2: (3.06, 3.34)}, 1, 1.2)


# tuning fit and start offset

def curve(vctrl, f0=4.0, kv=1.75, bend=-2.0, center=0.24):
    return f0 + kv * (vctrl - center) + bend * (vctrl - center) ** 2


def test_lock_curve_fits_points_near_the_lock():
    print("fit: three points within 20 mV, one far point and another band left out")
    table = [(12, v, curve(v)) for v in (0.225, 0.24, 0.255)] + [(12, 0.45, 9.9), (11, 0.24, 3.5)]
    coefficients, worst, span = run.lock_curve(table, 12, 0.24)
    assert np.polyval(coefficients, 0.235) == pytest.approx(curve(0.235), rel=1e-9)
    assert worst < 1e-6
    assert span == (0.225, 0.255)


def test_lock_curve_needs_three_points():
    print("fit: two points near the lock are not enough")
    table = [(12, v, curve(v)) for v in (0.22, 0.25, 0.30)]
    with pytest.raises(run.BenchError, match="needs 3"):
        run.lock_curve(table, 12, 0.24)


@pytest.mark.parametrize("kv", [1.2, 1.75])
def test_start_is_1500_ppm_slow(kv):
    print(f"start: Kv {kv} GHz/V")
    coefficients = np.polyfit([0.22, 0.24, 0.26], [curve(v, kv=kv) for v in (0.22, 0.24, 0.26)], 2)
    vctrl, offset = run.start_vctrl(coefficients, 0.24, kv)
    assert offset == pytest.approx(-1500, abs=0.01)
    assert curve(vctrl, kv=kv) == pytest.approx(4.0 * (1 - 1500e-6), rel=1e-9)
    assert vctrl == pytest.approx(0.24 - 4.0 * 1500e-6 / kv, abs=2e-4)


# stand-in divider

def test_stand_in_divider_reads_its_modulus(tmp_path):
    print("stand-in: d_osc at 4 GHz, the counter at modulus 10 and then 7")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    run.counter_states(tmp_path / "counter.states")
    deck = f"""stand-in divider
.param vdd=0.7 ring_cvar=1f ring_leak=0
.include {ROOT / 'tests' / 'behavioural' / 'models.spice'}
.include {ROOT / 'tests' / 'behavioural' / 'ring.spice'}
.include {ROOT / 'tests' / 'behavioural' / 'outbuf.spice'}
.include {ROOT / 'tests' / 'behavioural' / 'mmd.spice'}
{run.ring_model(np.array([1.0, 3.76]), 0.24)}
.model bhv_counter d_state clk_delay=1e-12 reset_delay=1e-12 state_file="{tmp_path / 'counter.states'}" reset_state=0
vctrl vctrl 0 0.24
vmod3 mod3 0 pwl(0 0.7 20n 0.7 20.01n 0)
vmod2 mod2 0 pwl(0 0 20n 0 20.01n 0.7)
vmod1 mod1 0 0.7
vmod0 mod0 0 pwl(0 0 20n 0 20.01n 0.7)
xring vctrl b4 b3 b2 b1 b0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring
xbuf ph0 ph2 ph4 ph6 clk_i clk_q vdd 0 outbuf
amod [mod3 mod2 mod1 mod0] [dmod3 dmod2 dmod1 dmod0] sense
.model sense adc_bridge in_low=0.35 in_high=0.35
xdiv clk_i dmod3 dmod2 dmod1 dmod0 fdiv vdd 0 mmd
arecord [clk_i] [clock] bhv_out
rclock clock 0 1meg
rfdiv fdiv 0 1meg
vdd vdd 0 0.7
.tran 5p 40n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata divider.txt v(clock) v(fdiv)
.endc
.end
"""
    (tmp_path / "divider.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "divider.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "divider.txt", skiprows=1)
    t, clock, divided = data[:, 0], data[:, 1], data[:, 2]
    ring = run.measure.crossings(t, clock, 0.35, "rise")
    edges = run.measure.crossings(t, divided, 0.35, "rise")
    assert np.diff(ring[5:]) == pytest.approx(np.full(ring.size - 6, 250e-12), rel=1e-6)
    counts = [int(np.sum((ring >= first) & (ring < second))) for first, second in zip(edges, edges[1:])]
    assert counts[:5] == [10] * 5
    assert counts[-5:] == [7] * 5
    assert edges[1] - (ring[ring < edges[1]][-1]) == pytest.approx(1e-12, abs=0.2e-12)
