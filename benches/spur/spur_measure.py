"""Reference spur measurements"""

import math

import numpy as np


class SpurError(ValueError):
    pass


def read_record(path, names):
    """Columns of an ngspice wrdata record written with wr_vecnames and wr_singlescale, as arrays."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SpurError(f"cannot read {path}: {error.strerror}") from None
    if len(rows) < 3:
        raise SpurError(f"{path} holds no record")
    header = [name.lower() for name in rows[0]]
    wanted = ["time"] + [name.lower() for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise SpurError(f"{path} has no column {', '.join(missing)}")
    values = []
    for number, words in enumerate(rows[1:], start=2):
        if len(words) != len(header):
            raise SpurError(f"{path} line {number} has {len(words)} columns, expected {len(header)}")
        try:
            values.append([float(word) for word in words])
        except ValueError:
            raise SpurError(f"{path} line {number} is not numeric") from None
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise SpurError(f"{path} holds a value that is not finite")
    columns = {name: table[:, header.index(name)] for name in wanted}
    if np.any(np.diff(columns["time"]) <= 0):
        raise SpurError(f"time does not increase in {path}")
    return columns


def cycle_samples(time, values, start, period, cycles, points):
    """Waveform on a uniform grid of points a cycle, one row per cycle from start on."""
    if period <= 0 or cycles < 1 or points < 8:
        raise SpurError("sampling needs a positive period, a cycle and at least 8 points a cycle")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise SpurError(f"the record ends at {time[-1] * 1e9:.3f} ns and does not cover {start * 1e9:.3f}"
                        f" to {stop * 1e9:.3f} ns")
    grid = start + np.arange(cycles * points) * (period / points)
    return np.interp(grid, time, values).reshape(cycles, points)


def mean_between(time, values, start, stop):
    """Time average of a piecewise-linear record between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise SpurError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the record")
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(np.diff(moments) * (levels[1:] + levels[:-1]) / 2) / (stop - start))


def drift(samples):
    """Least-squares slope of the cycle means, in units of the samples a cycle."""
    if samples.shape[0] < 2:
        raise SpurError("a drift needs two cycles or more")
    means = samples.mean(axis=1)
    return float(np.polyfit(np.arange(len(means)), means, 1)[0])


def detrended(samples, slope):
    """Each cycle with the drift line and its own mean taken out."""
    points = samples.shape[1]
    ramp = slope * np.arange(points) / points
    cycles = samples - ramp
    return cycles - cycles.mean(axis=1, keepdims=True)


def check_steady(previous, last, share, floor):
    """Largest change from one detrended cycle to the next; raises where the ripple has not settled."""
    change = float(np.max(np.abs(last - previous)))
    swing = float(np.ptp(last))
    if not change <= share * swing + floor:
        raise SpurError(f"the ripple has not settled: it changed by {change * 1e6:.4g} uV from one cycle to the next,"
                        f" against {share * 100:.0f}% of its {swing * 1e6:.4g} uV swing plus {floor * 1e6:.3g} uV")
    return change


def harmonics(cycle, count):
    """Complex amplitudes of harmonics 1 to count of one uniformly sampled cycle, peak values."""
    points = len(cycle)
    if count < 1 or 2 * count >= points:
        raise SpurError(f"{points} points a cycle cannot give {count} harmonics")
    spectrum = np.fft.rfft(cycle) * 2 / points
    return spectrum[1:count + 1]


def sideband_dbc(amplitude, kv_hz_per_v, modulation_hz):
    """Narrow-band FM sideband of a sinusoidal control ripple, 20 log10(Kv A / (2 fm))."""
    if not (kv_hz_per_v > 0 and modulation_hz > 0):
        raise SpurError(f"Kv {kv_hz_per_v} Hz/V and fm {modulation_hz} Hz must be positive")
    if not (amplitude > 0 and math.isfinite(amplitude)):
        raise SpurError(f"a ripple amplitude of {amplitude} V gives no sideband")
    return 20 * math.log10(kv_hz_per_v * amplitude / (2 * modulation_hz))


def spurs(amplitudes, kv_hz_per_v, fundamental_hz):
    """Sideband of each harmonic, keyed by harmonic number from 1."""
    return {index: sideband_dbc(float(abs(amplitude)), kv_hz_per_v, index * fundamental_hz)
            for index, amplitude in enumerate(amplitudes, start=1)}


def worst(found):
    """Harmonic and level of the highest sideband."""
    if not found:
        raise SpurError("no sideband to choose from")
    harmonic = max(found, key=lambda key: found[key])
    return harmonic, found[harmonic]


def balance(offsets, nets):
    """Weight on the second run that brings the net current into the filter to zero, by linear interpolation.

    offsets are the fdiv delays after the reference of the two runs. A later fdiv edge lengthens
    the up pulse, so the net current must rise with the offset.
    """
    (first, second), (net_first, net_second) = offsets, nets
    if not second > first:
        raise SpurError("the second run must have the later fdiv edge")
    if not net_second > net_first:
        raise SpurError(f"the net current is {net_first * 1e9:.4g} nA at {first * 1e12:.3f} ps and"
                        f" {net_second * 1e9:.4g} nA at {second * 1e12:.3f} ps, so the pump does not follow the phase")
    return net_first / (net_first - net_second)


def blend(first, second, weight):
    return first + weight * (second - first)



def fourier(time, values, start, period, cycles, harmonic):
    """Complex peak amplitude of one harmonic over whole cycles, integrated on the record's own points.

    Narrow current spikes fall between the points of a uniform grid, so the record is not resampled.
    """
    if period <= 0 or cycles < 1 or harmonic < 1:
        raise SpurError("a harmonic needs a positive period, a cycle and a harmonic number of 1 or more")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise SpurError(f"the record ends at {time[-1] * 1e9:.3f} ns and does not cover {start * 1e9:.3f}"
                        f" to {stop * 1e9:.3f} ns")
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    product = levels * np.exp(-2j * math.pi * harmonic * (moments - start) / period)
    return complex(np.sum(np.diff(moments) * (product[1:] + product[:-1]) / 2) * 2 / (stop - start))


def supply_gain(points, kv_hz_per_v, vctrl):
    """Ring frequency against its supply (Hz/V) from (vdd, frequency, measured vctrl) points.

    Each point is first moved to the common vctrl along Kv, so a small lag of vctrl between the
    points does not count as supply gain. The frequency must rise with the supply at every step.
    """
    if len(points) < 2:
        raise SpurError("the supply gain needs two points or more")
    try:
        table = np.array(sorted(points), dtype=float)
    except (TypeError, ValueError):
        raise SpurError("every supply point needs a supply, a frequency and a vctrl") from None
    if table.ndim != 2 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise SpurError("every supply point needs a finite supply, frequency and vctrl")
    if not kv_hz_per_v > 0:
        raise SpurError(f"Kv {kv_hz_per_v} Hz/V must be positive")
    supplies, frequencies = table[:, 0], table[:, 1] - kv_hz_per_v * (table[:, 2] - vctrl)
    if np.any(np.diff(supplies) <= 0):
        raise SpurError("the supply points must lie at distinct supplies")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise SpurError("the ring does not speed up at every step of its supply: "
                        + ", ".join(f"{frequency / 1e9:.5f} GHz at {supply:.4f} V"
                                    for supply, frequency in zip(supplies, frequencies)))
    return float(np.polyfit(supplies, frequencies, 1)[0])


def supply_impedance(frequency, capacitance, inductance):
    """Impedance (ohm) of the on-chip decoupling capacitance in parallel with the package inductance."""
    if not (frequency > 0 and capacitance > 0 and inductance > 0):
        raise SpurError("the supply impedance needs a positive frequency, capacitance and inductance")
    omega = 2 * math.pi * frequency
    return 1j * omega * inductance / (1 - omega ** 2 * inductance * capacitance)


def ripple_limit(level_dbc, gain_hz_per_v, modulation_hz):
    """Ripple amplitude (V) at which the narrow-band FM sideband reaches level_dbc."""
    if not (gain_hz_per_v > 0 and modulation_hz > 0 and math.isfinite(level_dbc)):
        raise SpurError(f"a gain of {gain_hz_per_v} Hz/V at {modulation_hz} Hz gives no ripple limit")
    return 2 * modulation_hz * 10 ** (level_dbc / 20) / gain_hz_per_v
