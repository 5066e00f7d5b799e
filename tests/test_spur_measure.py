"""Reference spur measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "spur"))
import spur_measure as measure  # noqa: E402

CASES = ROOT / "tests" / "cases" / "spur"
FREF = 400e6
PERIOD = 1 / FREF
KV = 1.2e9
COLUMNS = ("v(vctrl)", "v(up)", "v(dn)", "i(vmeter)", "i(vbiasmeter)")


def textbook(amplitude, harmonic, kv=KV):
    # Narrow-band FM: beta = Kv A / fm, each sideband J1(beta) / J0(beta), about beta / 2
    beta = kv * amplitude / (harmonic * FREF)
    j0 = sum((-1) ** k * (beta / 2) ** (2 * k) / math.factorial(k) ** 2 for k in range(8))
    j1 = sum((-1) ** k * (beta / 2) ** (2 * k + 1) / (math.factorial(k) * math.factorial(k + 1)) for k in range(8))
    return 20 * math.log10(j1 / j0)


def write_record(path, time, vctrl):
    # wrdata layout with every column the bench records
    zeros = np.zeros_like(time)
    rows = np.column_stack([time, vctrl, zeros, zeros, zeros, zeros])
    lines = ["time " + " ".join(COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def ragged_time(stop):
    # Simulator-like steps of 1 to 4 ps
    steps = 1e-12 + 3e-12 * (0.5 + 0.5 * np.sin(np.arange(40000) * 0.37))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop + 4e-12]


def ripple(time, parts, slope=0.0, decay=None):
    """vctrl at 0.3 V with harmonics {h: (amplitude, phase)}, a drift in V a cycle and an optional decay time."""
    level = 0.3 + slope * time / PERIOD
    envelope = 1.0 if decay is None else np.exp(-time / decay)
    for harmonic, (amplitude, phase) in parts.items():
        level = level + envelope * amplitude * np.sin(2 * math.pi * harmonic * FREF * time + phase)
    return level


def analyse(path, cycles=4, start=2 * PERIOD, harmonics=5):
    record = measure.read_record(path, COLUMNS)
    samples = measure.cycle_samples(record["time"], record["v(vctrl)"], start, PERIOD, cycles, 1000)
    slope = measure.drift(samples)
    detrended = measure.detrended(samples, slope)
    return slope, detrended, measure.harmonics(detrended[-1], harmonics)


# sideband formula

def test_sideband_matches_textbook():
    print("sideband: 1 mV at 400 MHz on 1.2 GHz/V is 20 log10(1.5e-3) = -56.5 dBc")
    level = measure.sideband_dbc(1e-3, KV, FREF)
    assert level == pytest.approx(-56.478, abs=0.01)
    assert abs(level - textbook(1e-3, 1)) < 0.5


def test_sideband_scales_with_amplitude_and_frequency():
    base = measure.sideband_dbc(1e-6, KV, FREF)
    assert measure.sideband_dbc(2e-6, KV, FREF) - base == pytest.approx(6.02, abs=0.01)
    assert measure.sideband_dbc(1e-6, KV, 2 * FREF) - base == pytest.approx(-6.02, abs=0.01)
    assert measure.sideband_dbc(1e-6, 2 * KV, FREF) - base == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("amplitude, kv, frequency", [(0.0, KV, FREF), (-1e-6, KV, FREF), (float("nan"), KV, FREF),
                                                      (1e-6, 0.0, FREF), (1e-6, KV, -FREF)])
def test_sideband_rejects_meaningless_input(amplitude, kv, frequency):
    with pytest.raises(measure.SpurError):
        measure.sideband_dbc(amplitude, kv, frequency)


# ripple record to sidebands

def test_known_ripple_gives_textbook_sidebands(tmp_path):
    print("ripple: 2 uV at 400 MHz and 0.5 uV at 800 MHz on a drift of 30 nV a cycle, ragged steps")
    time = ragged_time(6 * PERIOD)
    path = write_record(tmp_path / "ripple.txt", time, ripple(time, {1: (2e-6, 0.4), 2: (0.5e-6, -1.1)}, 30e-9))
    slope, _, amplitudes = analyse(path)
    assert slope == pytest.approx(30e-9, rel=0.02)
    assert abs(amplitudes[0]) == pytest.approx(2e-6, rel=0.01)
    assert abs(amplitudes[1]) == pytest.approx(0.5e-6, rel=0.02)
    assert max(abs(value) for value in amplitudes[2:]) < 0.02e-6
    found = measure.spurs(amplitudes, KV, FREF)
    print(f"ripple: sidebands {found[1]:.2f} and {found[2]:.2f} dBc")
    assert abs(found[1] - textbook(2e-6, 1)) < 0.5
    assert abs(found[2] - textbook(0.5e-6, 2)) < 0.5
    assert measure.worst(found) == (1, found[1])


def test_worst_harmonic_in_both_orders(tmp_path):
    time = ragged_time(6 * PERIOD)
    # 3 uV at 800 MHz is 3.5 dB above 1 uV at 400 MHz, and the other way round below
    high = write_record(tmp_path / "second.txt", time, ripple(time, {1: (1e-6, 0.0), 2: (3e-6, 0.3)}))
    low = write_record(tmp_path / "first.txt", time, ripple(time, {1: (3e-6, 0.0), 2: (1e-6, 0.3)}))
    harmonic, level = measure.worst(measure.spurs(analyse(high)[2], KV, FREF))
    assert harmonic == 2
    assert abs(level - textbook(3e-6, 2)) < 0.5
    harmonic, level = measure.worst(measure.spurs(analyse(low)[2], KV, FREF))
    assert harmonic == 1
    assert abs(level - textbook(3e-6, 1)) < 0.5


@pytest.mark.parametrize("found, expected", [({1: -90.0, 2: -80.0, 3: -95.0}, 2), ({1: -80.0, 2: -90.0, 3: -95.0}, 1),
                                             ({1: -95.0, 2: -90.0, 3: -80.0}, 3)])
def test_worst_picks_the_highest(found, expected):
    assert measure.worst(found) == (expected, found[expected])


def test_worst_of_nothing_fails():
    with pytest.raises(measure.SpurError):
        measure.worst({})


# steady state

def test_settled_ripple_passes(tmp_path):
    time = ragged_time(6 * PERIOD)
    path = write_record(tmp_path / "settled.txt", time, ripple(time, {1: (2e-6, 0.0), 3: (0.4e-6, 0.2)}, -10e-9))
    _, cycles, _ = analyse(path)
    change = measure.check_steady(cycles[-2], cycles[-1], 0.05, 5e-9)
    assert change < 0.01 * np.ptp(cycles[-1])


def test_ripple_still_decaying_fails(tmp_path):
    print("steady: a ripple that still shrinks by a third a cycle must fail")
    time = ragged_time(6 * PERIOD)
    path = write_record(tmp_path / "decaying.txt", time, ripple(time, {1: (2e-6, 0.0)}, decay=2.5 * PERIOD))
    _, cycles, _ = analyse(path)
    with pytest.raises(measure.SpurError, match="not settled"):
        measure.check_steady(cycles[-2], cycles[-1], 0.05, 5e-9)


def test_change_below_floor_counts_as_settled():
    cycle = np.sin(np.linspace(0, 2 * math.pi, 100, endpoint=False)) * 1e-9
    assert measure.check_steady(cycle * 0.5, cycle, 0.05, 5e-9) == pytest.approx(0.5e-9, rel=0.01)
    with pytest.raises(measure.SpurError):
        measure.check_steady(cycle * 0.5, cycle, 0.05, 0.1e-9)


# record files

@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "no_vctrl.txt", "not_finite.txt", "time_back.txt",
                                  "header_only.txt", "missing.txt"])
def test_bad_record_fails(name):
    with pytest.raises(measure.SpurError):
        measure.read_record(CASES / name, COLUMNS)


def test_record_too_short_fails(tmp_path):
    print("record: a run that stopped a cycle early must fail")
    time = ragged_time(5 * PERIOD)
    path = write_record(tmp_path / "short.txt", time, ripple(time, {1: (2e-6, 0.0)}))
    with pytest.raises(measure.SpurError, match="does not cover"):
        analyse(path)


def test_too_few_points_for_harmonics_fail():
    with pytest.raises(measure.SpurError):
        measure.harmonics(np.zeros(8), 5)


# balance of the two runs

def test_balance_interpolates_to_zero_net_current():
    weight = measure.balance((-0.5e-12, 0.5e-12), (-3e-7, 1e-7))
    assert weight == pytest.approx(0.75)
    assert measure.blend(-0.5e-12, 0.5e-12, weight) == pytest.approx(0.25e-12)


def test_balance_extrapolates_outside_the_bracket():
    assert measure.balance((0.0, 1e-12), (2e-7, 6e-7)) == pytest.approx(-0.5)


@pytest.mark.parametrize("offsets, slopes", [((0.0, 1e-12), (1e-7, -1e-7)), ((0.0, 1e-12), (1e-7, 1e-7)),
                                             ((1e-12, 0.0), (-1e-7, 1e-7))])
def test_balance_fails_where_the_pump_does_not_follow(offsets, slopes):
    print("balance: a net current that falls or stays as fdiv comes later is a swapped edge or a dead pump")
    with pytest.raises(measure.SpurError):
        measure.balance(offsets, slopes)


def test_mean_between_known_ramp():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    values = np.array([0.0, 1.0, 2.0, 4.0])
    assert measure.mean_between(time, values, 1.0, 3.0) == pytest.approx(2.0)
    assert measure.mean_between(time, values, 0.5, 1.5) == pytest.approx(1.0)
    with pytest.raises(measure.SpurError):
        measure.mean_between(time, values, 1.0, 5.0)



# supply path

KVDD = 2.63e9


def test_supply_sideband_matches_the_design_figure():
    print("supply: 1 mV of 400 MHz ripple on 2.63 GHz/V is -49.7 dBc, and -35 dBc takes 5.41 mV")
    assert measure.sideband_dbc(1e-3, KVDD, FREF) == pytest.approx(-49.66, abs=0.01)
    assert measure.ripple_limit(-35.0, KVDD, FREF) == pytest.approx(5.409e-3, rel=1e-3)
    assert measure.sideband_dbc(measure.ripple_limit(-35.0, KVDD, FREF), KVDD, FREF) == pytest.approx(-35.0, abs=1e-9)


@pytest.mark.parametrize("level, gain, frequency", [(-35.0, 0.0, FREF), (-35.0, -KVDD, FREF),
                                                    (float("nan"), KVDD, FREF), (-35.0, KVDD, 0.0)])
def test_ripple_limit_rejects_meaningless_input(level, gain, frequency):
    with pytest.raises(measure.SpurError):
        measure.ripple_limit(level, gain, frequency)


def supply_points(gain=KVDD, lag=(0.0, 0.0, 0.0), kv=KV):
    # vdd 10 mV either side of 0.7 V, with vctrl a little off 0.2935 V at each point
    return [(0.7 + step, 4.0e9 + gain * step + kv * offset, 0.2935 + offset)
            for step, offset in zip((-0.01, 0.0, 0.01), lag)]


def test_supply_gain_known_answer():
    print("supply: 2.63 GHz/V over 0.69 to 0.71 V reads 2.63 GHz/V, not half, twice or negative")
    found = measure.supply_gain(supply_points(), KV, 0.2935)
    assert found == pytest.approx(KVDD, rel=1e-9)
    assert measure.supply_gain(list(reversed(supply_points())), KV, 0.2935) == pytest.approx(KVDD, rel=1e-9)


def test_supply_gain_takes_out_the_vctrl_lag():
    print("supply: vctrl 3 mV low at the low supply and 2 mV high at the high one must not count")
    found = measure.supply_gain(supply_points(lag=(-0.003, 0.001, 0.002)), KV, 0.2935)
    assert found == pytest.approx(KVDD, rel=1e-9)


def test_supply_gain_of_a_ring_that_slows_with_its_supply_fails():
    with pytest.raises(measure.SpurError, match="does not speed up"):
        measure.supply_gain(supply_points(gain=-KVDD), KV, 0.2935)


@pytest.mark.parametrize("points", [
    [(0.69, 3.97e9, 0.2935)],
    [(0.69, 3.97e9, 0.2935), (0.69, 4.03e9, 0.2935)],
    [(0.69, 3.97e9, 0.2935), (0.71, float("nan"), 0.2935)],
    [(0.69, 3.97e9, 0.2935), (0.71, 4.03e9)],
])
def test_garbled_supply_points_fail(points):
    print("supply: a single point, two at one supply, a missing value or a short point must fail")
    with pytest.raises(measure.SpurError):
        measure.supply_gain(points, KV, 0.2935)


def test_supply_impedance_known_answer():
    print("supply: 1 nF beside 1 nH is 0.473 ohm at 400 MHz, capacitive, with its resonance at 159 MHz")
    found = measure.supply_impedance(FREF, 1e-9, 1e-9)
    omega = 2 * math.pi * FREF
    assert found == pytest.approx(1j * omega * 1e-9 / (1 - omega ** 2 * 1e-18), rel=1e-12)
    assert abs(found) == pytest.approx(0.4727, rel=1e-3)
    assert found.imag < 0
    assert abs(measure.supply_impedance(159.15e6, 1e-9, 1e-9)) > 1e3
    assert abs(measure.supply_impedance(10e6, 1e-9, 1e-9)) == pytest.approx(2 * math.pi * 10e6 * 1e-9, rel=0.01)
    with pytest.raises(measure.SpurError):
        measure.supply_impedance(FREF, 0.0, 1e-9)


def test_fourier_of_a_sine_on_ragged_steps():
    time = ragged_time(6 * PERIOD)
    current = 50e-6 + 20e-6 * np.sin(2 * math.pi * FREF * time + 0.7) + 5e-6 * np.sin(4 * math.pi * FREF * time)
    assert abs(measure.fourier(time, current, 2 * PERIOD, PERIOD, 4, 1)) == pytest.approx(20e-6, rel=1e-3)
    assert abs(measure.fourier(time, current, 2 * PERIOD, PERIOD, 4, 2)) == pytest.approx(5e-6, rel=1e-3)


def test_fourier_of_narrow_current_pulses():
    print("supply: 2.5 fC drawn in a 6 ps pulse each cycle is 1 uA mean and 2 uA at 400 MHz")
    centres = np.arange(7) * PERIOD + 1e-9
    corners = (centres[:, None] + np.array([-3e-12, 0.0, 3e-12])).ravel()
    time = np.unique(np.concatenate([ragged_time(6 * PERIOD), corners]))
    current = sum(np.clip(1 - np.abs(time - centre) / 3e-12, 0, None) * 2.5e-15 / 3e-12 for centre in centres)
    found = abs(measure.fourier(time, current, 2 * PERIOD, PERIOD, 4, 1))
    assert found == pytest.approx(2e-6, rel=0.01)


def test_fourier_outside_the_record_fails():
    time = ragged_time(5 * PERIOD)
    with pytest.raises(measure.SpurError, match="does not cover"):
        measure.fourier(time, np.zeros_like(time), 2 * PERIOD, PERIOD, 4, 1)
    with pytest.raises(measure.SpurError):
        measure.fourier(time, np.zeros_like(time), 0.0, PERIOD, 1, 0)
