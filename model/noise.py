# Jitter estimate

import math

import numpy as np


class NoiseError(ValueError):
    pass


# Records

def read_raw(path):
    """Vectors of an ngspice ASCII raw file, as {name: array}; a repeated name keeps its first vector."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(variables)]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ngspice ASCII raw file") from None
    if variables < 1 or points < 1 or len(words) != points * (variables + 1):
        raise NoiseError(f"{path}: {len(words)} values where {points} points of {variables} vectors need"
                         f" {points * (variables + 1)}")
    try:
        table = np.array(words, dtype=float).reshape(points, variables + 1)[:, 1:]
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not finite")
    found = {}
    for index, name in enumerate(names):
        found.setdefault(name, table[:, index])
    return found


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: array}."""
    try:
        lines = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise NoiseError(f"{path}: fewer than two rows")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise NoiseError(f"{path}: no column {', '.join(missing)}")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError:
        raise NoiseError(f"{path}: a row is short or holds a word that is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: rows do not match the header")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise NoiseError(f"{path}: the time column does not rise")
    return {name: table[:, header.index(name)] for name in names}


# Edges and impulse sensitivity

def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, interpolated linearly."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    sign = 1.0 if rising else -1.0
    before, after = sign * (values[:-1] - level), sign * (values[1:] - level)
    index = np.nonzero((before < 0) & (after >= 0))[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def phase_edges(time, waves, level):
    """Rising and falling crossings of every phase, as {(name, rising): times}."""
    return {(name, rising): crossings(time, wave, level, rising) for name, wave in waves.items()
            for rising in (True, False)}


def period_of(edges):
    """Mean period from the rising edges of every phase."""
    periods = [np.diff(times) for (name, rising), times in edges.items() if rising and len(times) > 1]
    if not periods:
        raise NoiseError("no phase has two rising edges")
    return float(np.mean(np.concatenate(periods)))


def node_phase(edges, node, moment, period):
    """Phase of a node at a moment, in cycles from its last rising edge."""
    rises = edges[(node, True)]
    earlier = rises[rises <= moment]
    if not len(earlier):
        raise NoiseError(f"{node} has no rising edge before {moment * 1e12:.1f} ps")
    return float((moment - earlier[-1]) / period) % 1.0


def lasting_shift(reference, kicked, start, stop):
    """Mean shift of the kicked run's edges against the reference's between start and stop, and its spread."""
    shifts = []
    for key, times in reference.items():
        other = kicked.get(key)
        if other is None or len(other) != len(times):
            raise NoiseError(f"{key[0]} has {len(times)} {'rising' if key[1] else 'falling'} edges in the"
                             f" reference run and {0 if other is None else len(other)} in the kicked run")
        chosen = (times >= start) & (times < stop)
        shifts.append(other[chosen] - times[chosen])
    shifts = np.concatenate(shifts)
    if len(shifts) < 4:
        raise NoiseError(f"{len(shifts)} edges between {start * 1e12:.1f} and {stop * 1e12:.1f} ps, too few to read")
    return float(np.mean(shifts)), float(np.ptp(shifts))


def read_isf(reference, kicked, kicks, settle, end, guard=0.0):
    """Impulse sensitivity (rad/C) at each kick from the lasting shift of the later edges.

    kicks are (time, node, charge) in time order; each one's shift is read from settle after it to
    guard before the next kick, less the shift before it. An edge that comes earlier is a phase
    advance, so positive.
    """
    if not kicks:
        raise NoiseError("no kicks")
    period = period_of(reference)
    moments = [moment for moment, _, _ in kicks]
    if any(later - earlier <= settle + guard for earlier, later in zip(moments, moments[1:])) \
            or end - moments[-1] <= settle + guard:
        raise NoiseError(f"kicks must lie more than {(settle + guard) * 1e12:.1f} ps apart")
    before, _ = lasting_shift(reference, kicked, 0.0, moments[0] - guard)
    samples = []
    for index, (moment, node, charge) in enumerate(kicks):
        if charge == 0:
            raise NoiseError(f"kick {index} carries no charge")
        stop = moments[index + 1] if index + 1 < len(kicks) else end
        shift, spread = lasting_shift(reference, kicked, moment + settle, stop - guard)
        step = shift - before
        before = shift
        samples.append({"node": node, "phase": node_phase(reference, node, moment, period), "charge": charge,
                        "shift": step, "spread": spread, "isf": -2 * math.pi * step / period / charge})
    return samples, period


def periodic_grid(phases, values, points):
    """Values at points equal steps over one cycle, by linear interpolation that wraps around."""
    phases, values = np.asarray(phases, dtype=float) % 1.0, np.asarray(values, dtype=float)
    if len(phases) < 4 or len(set(np.round(phases, 9))) != len(phases):
        raise NoiseError("at least four samples at distinct phases are needed")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    grid = np.arange(points) / points
    return np.interp(grid, np.concatenate([phases - 1, phases, phases + 1]), np.tile(values, 3))


def isf_figures(isf):
    """rms and mean of an ISF sampled at equal steps over one cycle."""
    isf = np.asarray(isf, dtype=float)
    return float(np.sqrt(np.mean(isf ** 2))), float(np.mean(isf))


# Ring phase noise

def ring_phase_noise(isf, white, flicker, frequencies, nodes):
    """Single-sideband phase noise spectrum S_phi (rad^2/Hz) of a ring from its nodes' ISF and noise.

    isf is the node's ISF (rad/C) on a grid of equal phase steps, white the white noise current
    (A^2/Hz) into the node at each grid phase, and flicker maps each device to its flicker noise
    current (A^2/Hz) at each grid phase and frequency. White noise goes through the rms of the
    ISF weighted by its own modulation, and each device's flicker through the mean of the ISF
    times the square root of its own noise, so that uncorrelated devices add in power. Every one
    of the nodes carries the same noise, shifted in phase.
    """
    isf = np.asarray(isf, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    white = np.asarray(white, dtype=float)
    if white.shape != isf.shape or np.any(white < 0):
        raise NoiseError("white noise must be one non-negative value for each ISF phase")
    rate = np.full(frequencies.shape, np.mean(isf ** 2 * white))
    for device, spectrum in flicker.items():
        spectrum = np.asarray(spectrum, dtype=float)
        if spectrum.shape != isf.shape + frequencies.shape or np.any(spectrum < 0):
            raise NoiseError(f"flicker noise of {device} must be one spectrum for each ISF phase")
        rate = rate + np.mean(isf[:, None] * np.sqrt(spectrum), axis=0) ** 2
    return nodes * rate / (2 * math.pi * frequencies) ** 2


# Gated pump noise

def gated_noise(frequencies, spectrum, share):
    """Mean spectrum (A^2/Hz) of a noise current that flows for a share of every reference cycle.

    The white floor folds from far above the reference and passes at the share. Slow noise keeps
    its value through each pulse, so its low-frequency part scales with the share squared. The
    floor is the spectrum's lowest level, and only the excess below that frequency counts as slow,
    since the rise above it comes from fast coupling.
    """
    frequencies, spectrum = np.asarray(frequencies, dtype=float), np.asarray(spectrum, dtype=float)
    if not 0 <= share <= 1:
        raise NoiseError(f"a share of {share} of the cycle is not one of 0 to 1")
    if frequencies.shape != spectrum.shape or len(spectrum) < 2 or np.any(np.diff(frequencies) <= 0):
        raise NoiseError("the noise needs one value at each of two rising frequencies or more")
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
        raise NoiseError("the noise must be finite and not negative")
    lowest = int(np.argmin(spectrum))
    if lowest == len(spectrum) - 1 and spectrum[-2] > spectrum[-1]:
        raise NoiseError(f"the noise still falls at {frequencies[-1]:.4g} Hz, so its white floor is not reached")
    floor = spectrum[lowest]
    slow = np.where(np.arange(len(spectrum)) < lowest, spectrum - floor, 0.0)
    return share * (spectrum - slow) + share ** 2 * slow


# Loop

def filter_impedance(frequencies, passives, varactor):
    """Transimpedance (ohm) from pump current into vcp to the voltage on vctrl."""
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    c3 = passives["c3_f"] + varactor
    shunt = 1 / (s * passives["c2_f"] + 1 / (passives["r1_ohm"] + 1 / (s * passives["c1_f"]))
                 + 1 / (passives["r3_ohm"] + 1 / (s * c3)))
    return shunt / (1 + s * passives["r3_ohm"] * c3)


def open_loop(frequencies, icp, kv, modulus, passives, varactor):
    """Open-loop gain of the charge-pump loop (pump in A, Kv in Hz/V), continuous-time."""
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    return icp / (2 * math.pi) * filter_impedance(frequencies, passives, varactor) * 2 * math.pi * kv / (s * modulus)


def ring_output(spectrum, gain):
    """Ring noise at the output, high-passed by the loop."""
    return np.asarray(spectrum) * np.abs(1 / (1 + gain)) ** 2


def pump_output(current, frequencies, icp, modulus, gain):
    """Output phase noise of a noise current (A^2/Hz) into vcp: referred to the reference by 2 pi / Icp,
    then multiplied by N and low-passed by the loop."""
    return np.asarray(current) * (2 * math.pi * modulus / icp) ** 2 * np.abs(gain / (1 + gain)) ** 2


def vctrl_output(voltage, frequencies, kv, gain):
    """Output phase noise of an open-loop noise voltage (V^2/Hz) on vctrl."""
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    return np.asarray(voltage) * np.abs(2 * math.pi * kv / s / (1 + gain)) ** 2


def mash_output(frequencies, fref, gain, order=3):
    """Output phase noise of a MASH quantizer of the given order.

    Its modulus error is (1 - z^-1)^order e with e uniform over one step, so the divider's phase error
    in output cycles is (1 - z^-1)^(order - 1) e, which the loop low-passes.
    """
    shaped = (2 * np.sin(math.pi * np.asarray(frequencies, dtype=float) / fref)) ** (2 * (order - 1))
    return 2 * (2 * math.pi) ** 2 / (12 * fref) * shaped * np.abs(gain / (1 + gain)) ** 2


def closed_loop_bandwidth(frequencies, gain):
    """Highest frequency at which the closed-loop gain |G / (1 + G)| falls through 1 / sqrt(2)."""
    frequencies = np.asarray(frequencies, dtype=float)
    level = 20 * np.log10(np.abs(np.asarray(gain) / (1 + np.asarray(gain))))
    above = np.nonzero(level >= -10 * math.log10(2))[0]
    if not len(above) or above[-1] + 1 >= len(frequencies):
        raise NoiseError("the closed-loop gain does not fall through -3 dB within the frequencies given")
    index = above[-1]
    share = (-10 * math.log10(2) - level[index]) / (level[index + 1] - level[index])
    return float(frequencies[index] * (frequencies[index + 1] / frequencies[index]) ** share)


# MASH sequence

FRACTION_STEPS = 1 << 16
DITHER_SEED = 0x1A5
DITHER_BITS = 9
DITHER_PERIOD = 511
DITHER_ONES = 256
MASH_RECORD = 1 << 17
FLAT_TOP = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)


def dither_bits(count):
    """Least significant bits that the MASH's nine-bit LFSR (x^9 + x^5 + 1) adds to its first accumulator."""
    state, bits = DITHER_SEED, np.empty(count, dtype=int)
    for index in range(count):
        bits[index] = state & 1
        state = (state << 1 | (state >> 8 ^ state >> 4) & 1) & ((1 << DITHER_BITS) - 1)
    return bits


def mash_sequence(fraction, count, dither=True):
    """MASH 1-1-1 output, -3 to +4, bit for bit as the logic's bogle_mash gives it from cleared accumulators."""
    if not isinstance(fraction, (int, np.integer)) or not 0 <= fraction < FRACTION_STEPS:
        raise NoiseError(f"the fraction {fraction} is not a whole number of 0 to 65535")
    if not isinstance(count, (int, np.integer)) or count < 1:
        raise NoiseError(f"a sequence of {count} cycles cannot be made")
    bits = dither_bits(count).tolist() if dither else [0] * count
    first = second = third = 0
    carry2_delayed = carry3_delayed = carry3_delayed2 = 0
    output = np.empty(count, dtype=int)
    for index in range(count):
        sum1 = first + int(fraction) + bits[index]
        sum2 = second + sum1 % FRACTION_STEPS
        sum3 = third + sum2 % FRACTION_STEPS
        carry1, carry2, carry3 = sum1 // FRACTION_STEPS, sum2 // FRACTION_STEPS, sum3 // FRACTION_STEPS
        output[index] = carry1 + carry2 - carry2_delayed + carry3 - 2 * carry3_delayed + carry3_delayed2
        first, second, third = sum1 % FRACTION_STEPS, sum2 % FRACTION_STEPS, sum3 % FRACTION_STEPS
        carry2_delayed, carry3_delayed2, carry3_delayed = carry2, carry3_delayed, carry3
    return output


def mash_mean(fraction, dither=True):
    """Long-run mean of the MASH output: the fraction, and with the dither 256 ones in every 511 cycles of
    its LFSR on top of it."""
    return (fraction + (DITHER_ONES / DITHER_PERIOD if dither else 0.0)) / FRACTION_STEPS


def divider_phase(sequence, mean):
    """Phase error of the divider (output cycles) at each reference edge, the running sum of the
    modulus offset from its long-run mean, since the mean is a frequency and not noise."""
    return np.cumsum(np.asarray(sequence, dtype=float) - mean)


def phase_lines(phase, fref):
    """Frequency (Hz) and peak amplitude of each bin of a phase record under a flat-top window, and
    the window's noise bandwidth in bins."""
    phase = np.asarray(phase, dtype=float)
    if len(phase) < 256 or not np.all(np.isfinite(phase)):
        raise NoiseError("a phase record needs 256 finite samples or more")
    angle = 2 * math.pi * np.arange(len(phase)) / len(phase)
    window = sum((-1) ** order * weight * np.cos(order * angle) for order, weight in enumerate(FLAT_TOP))
    amplitude = 2 * np.abs(np.fft.rfft((phase - np.mean(phase)) * window)) / np.sum(window)
    bandwidth = len(phase) * np.sum(window ** 2) / np.sum(window) ** 2
    return np.fft.rfftfreq(len(phase), 1 / fref), amplitude, bandwidth


def sequence_output(amplitude, gain):
    """Output phase (rad) of each line of the divider's phase error (output cycles), low-passed by the loop."""
    return 2 * math.pi * np.asarray(amplitude) * np.abs(np.asarray(gain) / (1 + np.asarray(gain)))


def largest_tone(frequencies, tones, low, high):
    """Largest sideband (dBc) of the output phase lines between low and high, and its frequency (Hz)."""
    frequencies, tones = np.asarray(frequencies, dtype=float), np.asarray(tones, dtype=float)
    chosen = np.nonzero((frequencies >= low) & (frequencies <= high))[0]
    if not len(chosen):
        raise NoiseError(f"no line lies between {low:.4g} and {high:.4g} Hz")
    index = chosen[np.argmax(tones[chosen])]
    return 20 * math.log10(max(tones[index] / 2, 1e-30)), float(frequencies[index])


def tone_power(frequencies, tones, bandwidth, low, high):
    """Power (rad^2) of the output phase lines between low and high, the window's noise bandwidth taken out."""
    chosen = (np.asarray(frequencies) >= low) & (np.asarray(frequencies) <= high)
    return float(np.sum(np.asarray(tones)[chosen] ** 2 / 2) / bandwidth)


def mash_lines(fraction, fref, gain_at, dither=True, count=MASH_RECORD):
    """Output phase lines (rad) of the bit-exact MASH through the loop, gain_at giving the open-loop
    gain at the lines' frequencies, with their frequencies and the window's noise bandwidth."""
    sequence = mash_sequence(fraction, count, dither)
    frequencies, amplitude, bandwidth = phase_lines(divider_phase(sequence, mash_mean(fraction, dither)), fref)
    lines = frequencies[1:]
    return lines, sequence_output(amplitude[1:], gain_at(lines)), bandwidth


def mash_figures(fraction, integer, fref, icp, kv, passives, varactor, low, high, dither=True):
    """Largest tone (dBc) and its frequency (Hz), and the jitter (ps) of the bit-exact MASH at
    N = integer + fraction / 2^16, through the continuous-time loop."""
    modulus = integer + fraction / FRACTION_STEPS
    frequencies, tones, bandwidth = mash_lines(
        fraction, fref, lambda lines: open_loop(lines, icp, kv, modulus, passives, varactor), dither)
    level, frequency = largest_tone(frequencies, tones, low, high)
    jitter = math.sqrt(tone_power(frequencies, tones, bandwidth, low, high)) / (2 * math.pi * modulus * fref) * 1e12
    return level, frequency, jitter


# Integration

def value_at(frequencies, spectrum, frequency):
    """Spectrum at one frequency, interpolated as a power law between its neighbours."""
    frequencies, spectrum = np.asarray(frequencies, dtype=float), np.asarray(spectrum, dtype=float)
    if not frequencies[0] <= frequency <= frequencies[-1] or np.any(spectrum <= 0):
        raise NoiseError(f"{frequency:.4g} Hz lies outside a positive spectrum of {frequencies[0]:.4g} to"
                         f" {frequencies[-1]:.4g} Hz")
    return float(np.exp(np.interp(math.log(frequency), np.log(frequencies), np.log(spectrum))))


def ssb_dbc(spectrum):
    """Single-sideband phase noise L (dBc/Hz) of a one-sided phase spectrum S_phi."""
    return 10 * np.log10(np.asarray(spectrum, dtype=float) / 2)


def from_ssb_dbc(levels):
    return 2 * 10 ** (np.asarray(levels, dtype=float) / 10)


def integrate(frequencies, spectrum, low, high):
    """Integral of a one-sided spectrum from low to high, exact for a power law between points."""
    frequencies, spectrum = np.asarray(frequencies, dtype=float), np.asarray(spectrum, dtype=float)
    if frequencies.shape != spectrum.shape or len(frequencies) < 2:
        raise NoiseError("the spectrum needs two points or more, one value at each frequency")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise NoiseError("frequencies must be positive and rising")
    if not (frequencies[0] <= low * (1 + 1e-9) and high <= frequencies[-1] * (1 + 1e-9) and low < high):
        raise NoiseError(f"the spectrum spans {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz, not"
                         f" {low:.4g} to {high:.4g} Hz")
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum <= 0):
        raise NoiseError("the spectrum must be positive and finite")
    slopes = np.diff(np.log(spectrum)) / np.diff(np.log(frequencies))
    total = 0.0
    for index, slope in enumerate(slopes):
        first, last = max(frequencies[index], low), min(frequencies[index + 1], high)
        if last <= first:
            continue
        level = spectrum[index] * (first / frequencies[index]) ** slope
        if abs(slope + 1) < 1e-9:
            total += level * first * math.log(last / first)
        else:
            total += level * first / (slope + 1) * ((last / first) ** (slope + 1) - 1)
    return total


def jitter_ps(frequencies, spectrum, carrier, low, high):
    """rms jitter (ps) of a carrier from its one-sided phase spectrum between low and high."""
    if carrier <= 0:
        raise NoiseError("the carrier frequency must be positive")
    return math.sqrt(integrate(frequencies, spectrum, low, high)) / (2 * math.pi * carrier) * 1e12


def shares(frequencies, spectra, low, high):
    """Share (%) of each source's integrated phase noise in the sum of all."""
    powers = {name: integrate(frequencies, spectrum, low, high) for name, spectrum in spectra.items()}
    total = sum(powers.values())
    return {name: 100 * power / total for name, power in powers.items()}


def largest_share(found):
    """Source with the largest share, the first named on a tie."""
    if not found:
        raise NoiseError("no sources")
    return max(found, key=lambda name: found[name])
