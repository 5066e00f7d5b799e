"""Model bench measurements on signals with known answers"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402

PERIOD_S = 2.5e-9
FREQUENCIES = np.geomspace(0.2e6, 100e6, 600)


def second_order_step(natural_hz, damping, cycles=2048, step_ps=10.0):
    """Output delay of a second-order low-pass to a reference delay step, from the last
    sample before the step."""
    omega = 2 * math.pi * natural_hz
    damped = omega * math.sqrt(1 - damping ** 2)
    time = np.arange(cycles) * PERIOD_S
    response = 1 - np.exp(-damping * omega * time) * (np.cos(damped * time)
                                                      + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * time))
    return np.concatenate([[0.0], step_ps * response])


def test_butterworth_bandwidth():
    print("second-order response, damping 0.707, 8 MHz")
    response = bench.loop_response(second_order_step(8e6, 1 / math.sqrt(2)), 10.0, FREQUENCIES)
    bandwidth, peaking = bench.bandwidth_peaking(FREQUENCIES, response)
    print(f"bandwidth {bandwidth:.3f} MHz, peaking {peaking:.3f} dB")
    assert bandwidth == pytest.approx(8.0, rel=0.02)
    assert peaking < 0.1


def test_peaked_bandwidth():
    print("second-order response, damping 0.5, 6 MHz")
    response = bench.loop_response(second_order_step(6e6, 0.5), 10.0, FREQUENCIES)
    bandwidth, peaking = bench.bandwidth_peaking(FREQUENCIES, response)
    expected = 6.0 * math.sqrt(1 - 2 * 0.25 + math.sqrt(4 * 0.0625 - 4 * 0.25 + 2))
    print(f"bandwidth {bandwidth:.3f} MHz against {expected:.3f}, peaking {peaking:.3f} dB against 1.249")
    assert bandwidth == pytest.approx(expected, rel=0.02)
    assert peaking == pytest.approx(-20 * math.log10(2 * 0.5 * math.sqrt(0.75)), abs=0.1)


def test_negative_step():
    print("the same response to a step of -10 ps")
    response = bench.loop_response(-second_order_step(6e6, 0.5), -10.0, FREQUENCIES)
    bandwidth, _ = bench.bandwidth_peaking(FREQUENCIES, response)
    assert bandwidth == pytest.approx(7.632, rel=0.02)


def test_response_of_wrong_sign_fails():
    print("output moving against the step")
    with pytest.raises(bench.BenchError):
        bench.loop_response(-second_order_step(6e6, 0.5), 10.0, FREQUENCIES)


def test_unsettled_response_fails():
    print("record cut off before the response settles")
    with pytest.raises(bench.BenchError):
        bench.loop_response(second_order_step(0.3e6, 0.3, cycles=256), 10.0, FREQUENCIES)


def test_garbled_response_fails():
    print("a sample that is not a number, a short record, a zero step")
    samples = second_order_step(6e6, 0.5)
    samples[100] = math.nan
    with pytest.raises(bench.BenchError):
        bench.loop_response(samples, 10.0, FREQUENCIES)
    with pytest.raises(bench.BenchError):
        bench.loop_response(second_order_step(6e6, 0.5)[:20], 10.0, FREQUENCIES)
    with pytest.raises(bench.BenchError):
        bench.loop_response(second_order_step(6e6, 0.5), 0.0, FREQUENCIES)


def exponential_hop(time_constant_ns, start_hz=4.00e9, final_hz=4.05e9, cycles=400, lead=16):
    """Reference edge times and ring phase of a frequency settling exponentially from the
    request at edge lead."""
    times = (np.arange(cycles) - lead) * PERIOD_S
    tau = time_constant_ns * 1e-9
    after = np.maximum(times, 0)
    phase = np.where(times < 0, start_hz * times,
                     final_hz * after + (start_hz - final_hz) * tau * (1 - np.exp(-after / tau)))
    return (times + 1e-6) * 1e12, phase, 1e-6 * 1e12


def expected_settling(time_constant_ns, start_hz=4.00e9, final_hz=4.05e9):
    """Centre of the last 40 ns gate reading outside 100 ppm for an exponential."""
    half = 20.0 / time_constant_ns
    gain = math.sinh(half) / half
    return time_constant_ns * math.log(abs(start_hz - final_hz) / final_hz * gain / 1e-4)


def test_exponential_settling():
    print("frequency settling with a 25 ns time constant")
    times, phase, request = exponential_hop(25.0)
    centre, frequency = bench.gate_readings(times, phase, request)
    settling = bench.settling_ns(centre, frequency, 4.05e9)
    expected = expected_settling(25.0)
    print(f"settles in {settling:.2f} ns, expected {expected:.2f} ns less one gate step")
    assert expected - 2.5 - 1e-6 <= settling <= expected + 1e-6


def test_hop_picks_the_worst_run_in_both_orders():
    print("two runs of 20 and 30 ns time constant, in both orders")
    runs = {}
    for tau in (20.0, 30.0):
        times, phase, request = exponential_hop(tau)
        runs[tau] = bench.gate_readings(times, phase, request)
    for order in ((20.0, 30.0), (30.0, 20.0)):
        mean_ns, single_ns, _ = bench.hop_figures([runs[tau] for tau in order], 4.05e9)
        print(f"order {order}: mean {mean_ns:.2f} ns, worst single {single_ns:.2f} ns")
        assert single_ns == pytest.approx(bench.settling_ns(*runs[30.0], 4.05e9))
        assert single_ns >= expected_settling(30.0) - 2.5
        assert expected_settling(20.0) - 2.5 < mean_ns < expected_settling(30.0)


def test_unsettled_hop_fails():
    print("a hop still 300 ppm off at the end of its record")
    times, phase, request = exponential_hop(25.0, final_hz=4.05e9)
    centre, frequency = bench.gate_readings(times, phase, request)
    with pytest.raises(bench.BenchError):
        bench.settling_ns(centre, frequency, 4.05e9 * (1 + 300e-6))


def test_garbled_hop_fails():
    print("edge times out of order, and too few edges")
    times, phase, request = exponential_hop(25.0)
    times[50], times[51] = times[51], times[50]
    with pytest.raises(bench.BenchError):
        bench.gate_readings(times, phase, request)
    with pytest.raises(bench.BenchError):
        bench.gate_readings(times[:10], phase[:10], request)
    with pytest.raises(bench.BenchError):
        bench.hop_figures([], 4.05e9)


def phase_modulated(tones, carrier_hz=4.0e9, cycles=4096):
    """Output delay (ps) with sinusoidal tones of the given (frequency, amplitude ps)."""
    time = np.arange(cycles) * PERIOD_S
    return sum(amplitude * np.sin(2 * math.pi * frequency * time + 0.3) for frequency, amplitude in tones) \
        + 3.0 + 1e-4 * np.arange(cycles)


def sideband_dbc(amplitude_ps, carrier_hz=4.0e9):
    return 20 * math.log10(2 * math.pi * carrier_hz * amplitude_ps * 1e-12 / 2)


def test_known_sideband():
    print("0.2 ps of phase modulation at 3.3 MHz on 4.0 GHz")
    level, offset = bench.worst_spur(phase_modulated([(3.3e6, 0.2)]), 4.0e9)
    print(f"{level:.2f} dBc at {offset / 1e6:.3f} MHz, expected {sideband_dbc(0.2):.2f} dBc")
    assert level == pytest.approx(sideband_dbc(0.2), abs=0.1)
    assert offset == pytest.approx(3.3e6, abs=0.2e6)


def test_worst_sideband_in_both_orders():
    print("tones of 0.05 and 0.4 ps, in both orders")
    for tones in ([(2.0e6, 0.05), (17.0e6, 0.4)], [(2.0e6, 0.4), (17.0e6, 0.05)]):
        level, offset = bench.worst_spur(phase_modulated(tones), 4.0e9)
        larger = max(tones, key=lambda tone: tone[1])
        print(f"tones {tones}: {level:.2f} dBc at {offset / 1e6:.3f} MHz")
        assert level == pytest.approx(sideband_dbc(0.4), abs=0.1)
        assert offset == pytest.approx(larger[0], abs=0.2e6)


def test_garbled_spectrum_fails():
    print("a sample that is not a number, and a short record")
    samples = phase_modulated([(3.3e6, 0.2)])
    samples[7] = math.inf
    with pytest.raises(bench.BenchError):
        bench.worst_spur(samples, 4.0e9)
    with pytest.raises(bench.BenchError):
        bench.worst_spur(samples[:100], 4.0e9)


# Excursions of vctrl and the robustness cases
def excursion_run(lows=(0.21, 0.19), highs=(0.31, 0.33), calibration=(0.22, 0.30)):
    """A run locked at 0.25 V from cycle 100, with a hop window at 600 to 700 and one at 800 to 900.

    Each window dips to its low at its start and peaks at its high at its end."""
    vctrl = np.full(1000, 0.25)
    vctrl[600], vctrl[699] = lows[0], highs[0]
    vctrl[800], vctrl[899] = lows[1], highs[1]
    cycles = np.zeros((1000, 11))
    cycles[:, 0] = np.arange(1000)
    cycles[:, 3] = vctrl
    run = bench.ModelRun("case", cycles=cycles)
    run.marks = {"lock": [(100, 0.0)], "excursion": [(600, 0.0)], "excursion_end": [(700, 0.0)]}
    run.info = {"calibration_low_v": calibration[0], "calibration_high_v": calibration[1]}
    run.reads = [(0, bench.STATUS, 0x0801), (0, bench.BAND, 14 << 8), (0, bench.TRIM, (1 << 13) | (5 << 8)),
                 (0, bench.CAL_GAIN, 10240), (0, bench.CAL_ZERO, 8000), (0, bench.CAL_SLOPE, 0xFC00)]
    return run


def test_slope_register_is_signed():
    print("model bench: CAL_SLOPE 0xFC00 reads as -4 MHz per unit of N, 0x0400 as +4")
    run = excursion_run()
    assert bench.status_of(run)["slope"] / 256 == pytest.approx(-4.0)
    run.reads[-1] = (0, bench.CAL_SLOPE, 0x0400)
    assert bench.status_of(run)["slope"] / 256 == pytest.approx(4.0)


def test_calibration_errors_known_answer():
    print("model bench: 10240/256 = 40 MHz against 39.2 MHz is +2.04%, 8000/16 = 500 kHz against 510 kHz is -1.96%")
    status = {"gain": 10240, "zero": 8000}
    found = bench.calibration_errors(status, 39.2e6, 510e3, 8)
    assert found["gain_error_n8_pct"] == pytest.approx(100 * (40 / 39.2 - 1))
    assert found["zero_error_n8_pct"] == pytest.approx(100 * (500 / 510 - 1))
    with pytest.raises(bench.BenchError):
        bench.calibration_errors(status, 0.0, 510e3, 8)


@pytest.mark.parametrize("values", [(-2.5, 1.0, 0.5), (0.5, 1.0, -2.5), (1.0, -2.5, 0.5)])
def test_calibration_worst_takes_the_largest_magnitude(values):
    print(f"model bench: the worst of {values} is 2.5 whichever N holds it")
    figures = {f"gain_error_n{n}_pct": value for n, value in zip((8, 10, 12), values)}
    figures.update({f"zero_error_n{n}_pct": value / 5 for n, value in zip((8, 10, 12), values)})
    worst = bench.calibration_worst(figures)
    assert worst["gain_error_pct"] == pytest.approx(2.5)
    assert worst["zero_error_pct"] == pytest.approx(0.5)


def test_calibration_worst_without_one_corner_fails():
    figures = {f"gain_error_n{n}_pct": 0.1 for n in (8, 10, 12)}
    figures.update({f"zero_error_n{n}_pct": 0.1 for n in (8, 10)})
    with pytest.raises(bench.BenchError):
        bench.calibration_worst(figures)


@pytest.mark.parametrize("lows, highs", [((0.21, 0.19), (0.31, 0.33)), ((0.19, 0.21), (0.33, 0.31))])
def test_excursions_known_answer_in_both_orders(lows, highs):
    found = bench.excursion_figures(excursion_run(lows, highs), 10, [(800, 900)])
    print(found)
    assert found["band_n10"] == 14
    assert found["vctrl_lock_n10"] == pytest.approx(0.25)
    assert found["vctrl_hop_low_n10"] == pytest.approx(0.19)
    assert found["vctrl_hop_high_n10"] == pytest.approx(0.33)
    assert (found["vctrl_cal_low_n10"], found["vctrl_cal_high_n10"]) == (0.22, 0.30)


def test_excursions_read_only_their_windows():
    # The second window is not given, so its 0.19 and 0.33 V stay out
    found = bench.excursion_figures(excursion_run(), 8)
    assert (found["vctrl_hop_low_n8"], found["vctrl_hop_high_n8"]) == (0.21, 0.31)


def test_excursions_without_marks_or_calibration_fail():
    run = excursion_run()
    del run.marks["excursion_end"]
    with pytest.raises(bench.BenchError):
        bench.excursion_figures(run, 10)
    run = excursion_run()
    del run.info["calibration_high_v"]
    with pytest.raises(bench.BenchError):
        bench.excursion_figures(run, 10)
    # The model's untouched extremes (1 V low, 0 V high) mean that no calibration step was seen
    with pytest.raises(bench.BenchError):
        bench.excursion_figures(excursion_run(calibration=(1.0, 0.0)), 10)


def test_pump_range_is_read_from_trim():
    status = bench.status_of(excursion_run())
    assert (status["trim"], status["high_range"], status["band"]) == (5, 1, 14)


def robust_figures(bandwidths, peakings, failures):
    figures = {}
    for name, bandwidth, peaking, failed in zip(bench.ROBUSTNESS, bandwidths, peakings, failures):
        figures.update({f"{name}_bw_mhz": bandwidth, f"{name}_peaking_db": peaking, f"cal_failed_{name}": failed})
    return figures


@pytest.mark.parametrize("order", [1, -1])
def test_robustness_takes_the_worst_case_in_both_orders(order):
    bandwidths, peakings, failures = [9.2, 10.1, 10.9, 9.6], [0.7, 1.4, 0.9, 0.8], [0, 1, 0, 1]
    found = bench.robustness_figures(robust_figures(bandwidths[::order], peakings[::order], failures[::order]))
    assert (found["robust_bw_low_mhz"], found["robust_bw_high_mhz"]) == (9.2, 10.9)
    assert found["robust_peaking_db"] == 1.4
    assert found["robust_cal_failures"] == 2


def test_robustness_without_a_case_fails():
    figures = robust_figures([9.2, 10.1, 10.9, 9.6], [0.7, 1.4, 0.9, 0.8], [0, 0, 0, 0])
    del figures[f"{list(bench.ROBUSTNESS)[2]}_bw_mhz"]
    with pytest.raises(bench.BenchError):
        bench.robustness_figures(figures)


def test_scaled_ring_gain_keeps_the_search_point():
    # f = 4 + 1.2 x - 0.5 x^2 about the centre; at x = -0.075 the frequency stays and the slope scales
    curve = [4.0, 1.2, -0.5, 0.0]
    for gain in (0.6, 1.6):
        scaled = bench.scaled_gain(curve, gain, -0.075)
        value = np.polyval(curve[::-1], -0.075)
        assert np.polyval(scaled[::-1], -0.075) == pytest.approx(value, rel=1e-12)
        slope = np.polyval(np.polyder(np.array(curve[::-1])), 0.02)
        assert np.polyval(np.polyder(np.array(scaled[::-1])), 0.02) == pytest.approx(gain * slope, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_vctrl_extremes_over_every_modulus_in_both_orders(order):
    values = np.linspace(0.2, 0.3, 15)[::order]
    names = [f"vctrl_{kind}_n{modulus}" for modulus in (8, 10, 12)
             for kind in ("lock", "cal_low", "cal_high", "hop_low", "hop_high")]
    found = bench.excursion_extremes(dict(zip(names, values)))
    assert (found["vctrl_low_v"], found["vctrl_high_v"]) == (pytest.approx(0.2), pytest.approx(0.3))
    with pytest.raises(bench.BenchError):
        bench.excursion_extremes(dict(zip(names[1:], values[1:])))
