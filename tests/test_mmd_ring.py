"""Divider toggle target tests"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "mmd"))
import count  # noqa: E402

VDD = 0.7


def oscillator(frequency, stop=4e-9, step=1e-12, chirp=0.0):
    """Table of a sine oscillator whose frequency may ramp by chirp (relative) over the record."""
    time, phase, voltage = [], 0.0, []
    for index in range(int(stop / step) + 1):
        moment = index * step
        time.append(moment)
        voltage.append(VDD / 2 * (1 + math.sin(2 * math.pi * phase)))
        phase += frequency * (1 + chirp * moment / stop) * step
    return {"time": time, "v(ph0)": voltage}


# known answers

@pytest.mark.parametrize("frequency", [3.2e9, 9.4e9])
def test_frequency_of_a_steady_ring(frequency):
    assert count.ring_frequency(oscillator(frequency), VDD) == pytest.approx(frequency, rel=2e-4)


def test_slow_ring_with_few_edges():
    assert count.ring_frequency(oscillator(2.0e9), VDD) == pytest.approx(2.0e9, rel=2e-4)


@pytest.mark.parametrize("frequencies", [{0: 9.4, 31: 3.2}, {0: 3.2, 31: 9.4}])
def test_fastest_band_in_either_order(frequencies):
    band, frequency = count.fastest(frequencies)
    assert frequency == 9.4
    assert frequencies[band] == 9.4


# broken input must fail

def test_ring_still_moving_fails():
    with pytest.raises(count.WaveformError):
        count.ring_frequency(oscillator(5e9, chirp=0.2), VDD)


def test_stopped_ring_fails():
    table = oscillator(5e9)
    table["v(ph0)"] = [VDD / 2] * len(table["time"])
    with pytest.raises(count.WaveformError):
        count.ring_frequency(table, VDD)


def test_too_few_cycles_fail():
    with pytest.raises(count.WaveformError):
        count.ring_frequency(oscillator(1.2e9), VDD)


def test_missing_phase_fails():
    table = oscillator(5e9)
    del table["v(ph0)"]
    with pytest.raises(count.WaveformError):
        count.ring_frequency(table, VDD)


def test_no_band_fails():
    with pytest.raises(count.WaveformError):
        count.fastest({})


# fine step for the fastest band

STEPS = {0: 1e-12, 31: 2e-12}


@pytest.mark.parametrize("frequencies, again", [({0: 9.4, 31: 3.2}, None), ({0: 3.2, 31: 9.4}, 31)])
def test_fastest_band_on_the_coarse_step_runs_again(frequencies, again):
    assert count.needs_fine_run(frequencies, STEPS, 1e-12) == again


def test_band_without_a_step_fails():
    with pytest.raises(count.WaveformError):
        count.needs_fine_run({0: 3.2, 7: 9.4}, STEPS, 1e-12)
