"""Subsampler measurements"""

import numpy as np

WIDTH = 8
RUN = 4


class MeasureError(ValueError):
    pass


def load_table(path, names):
    """Read an ngspice wrdata file (single scale, vector names) into arrays."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no time column in the header")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing vectors {', '.join(missing)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled row: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise MeasureError(f"{path}: table has no usable rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    table = {"time": data[:, 0]}
    for name in names:
        table[name] = data[:, header.index(name)]
    return table


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def ideal_word(time, phases, when):
    """Word that an ideal sampler behind inverting isolation reads at one instant.

    Bit i is set when phase i is below phase i+4.
    """
    if len(phases) != WIDTH:
        raise MeasureError(f"expected {WIDTH} phases, got {len(phases)}")
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"instant {when:.4g} s is outside the record")
    level = [np.interp(when, time, phase) for phase in phases]
    word = 0
    for bit in range(WIDTH):
        if level[bit] < level[(bit + RUN) % WIDTH]:
            word |= 1 << bit
    return word


def read_word(time, outputs, when, vdd):
    """Word on the flop outputs at one instant; a level between 30% and 70% of vdd fails."""
    if len(outputs) != WIDTH:
        raise MeasureError(f"expected {WIDTH} outputs, got {len(outputs)}")
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"instant {when:.4g} s is outside the record")
    word = 0
    for bit, output in enumerate(outputs):
        level = np.interp(when, time, output) / vdd
        if 0.3 < level < 0.7:
            raise MeasureError(f"q{bit} unresolved at {when * 1e9:.4f} ns ({level:.2f} of vdd)")
        if level >= 0.7:
            word |= 1 << bit
    return word


def is_thermometer(word):
    """True for a rotating run of four ones in eight bits."""
    run = (1 << RUN) - 1
    mask = (1 << WIDTH) - 1
    for shift in range(WIDTH):
        if word == ((run << shift) | (run >> (WIDTH - shift))) & mask:
            return True
    return False


def word_text(word):
    return format(word, f"0{WIDTH}b")


def peak_disturbance(time, signal, reference, events, window):
    """Largest difference between a net and its undisturbed replica after each event."""
    if len(events) == 0:
        raise MeasureError("no events to measure disturbance at")
    peak = 0.0
    for event in events:
        start, stop = event + window[0], event + window[1]
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"window at {event * 1e9:.4f} ns leaves the record")
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise MeasureError(f"no samples in the window at {event * 1e9:.4f} ns")
        peak = max(peak, float(np.max(np.abs(signal[inside] - reference[inside]))))
    return peak


def edge_shift(time, signal, reference, level, start, stop):
    """Largest time shift between the level crossings of a net and of its replica."""
    shifts = []
    for rising in (True, False):
        edges = between(crossings(time, signal, level, rising), start, stop)
        replica = between(crossings(time, reference, level, rising), start, stop)
        if len(edges) != len(replica) or len(edges) == 0:
            raise MeasureError(f"{len(edges)} edges against {len(replica)} on the replica")
        shifts.append(np.max(np.abs(edges - replica)))
    return float(max(shifts))


def between(times, start, stop):
    return times[(times >= start) & (times <= stop)]


def average_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply between two instants."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("power interval is outside the record")
    grid = np.linspace(start, stop, 20001)
    drawn = np.interp(grid, time, current)
    return vdd * float(np.trapezoid(drawn, grid)) / (stop - start)


def clock_to_q(time, outputs, edges, vdd, limit):
    """Delays from each clock edge to every output that changes within limit seconds."""
    level = vdd / 2
    delays = []
    for output in outputs:
        changes = np.sort(np.concatenate([crossings(time, output, level, True),
                                          crossings(time, output, level, False)]))
        for edge in edges:
            after = changes[(changes > edge) & (changes <= edge + limit)]
            if len(after):
                delays.append(after[0] - edge)
    return np.array(delays)


def ring_period(rises, start, stop, tolerance=0.005):
    """Mean period from the rising crossings between start and stop.

    The mean period of the first half must agree with that of the second half within tolerance,
    or the ring has not settled and the figure is refused.
    """
    rises = np.asarray(rises, dtype=float)
    inside = rises[(rises > start) & (rises < stop)]
    if len(inside) < 5:
        raise MeasureError(f"{len(inside)} ring cycles between {start * 1e9:.2f} and {stop * 1e9:.2f} ns, "
                           "at least 5 edges needed")
    periods = np.diff(inside)
    half = len(periods) // 2
    first, second = np.mean(periods[:half]), np.mean(periods[half:])
    if abs(second - first) > tolerance * second:
        raise MeasureError(f"ring period moves from {first * 1e12:.2f} to {second * 1e12:.2f} ps")
    return float((inside[-1] - inside[0]) / (len(inside) - 1))


def next_band(frequencies, target):
    """Band code to try next for target, from the frequencies measured so far (by band code).

    The period is taken as linear in the band code between the two nearest measured codes that
    bracket the target, as it is for a binary capacitor bank. When no pair brackets it, the
    measured code nearest in frequency is returned.
    """
    if len(frequencies) < 2:
        raise MeasureError("a band search needs two measured bands")
    if any(not np.isfinite(value) or value <= 0 for value in frequencies.values()):
        raise MeasureError("band frequencies must be positive")
    codes = sorted(frequencies)
    period = 1 / target
    for low, high in zip(codes, codes[1:]):
        first, second = 1 / frequencies[low], 1 / frequencies[high]
        if min(first, second) <= period <= max(first, second) and first != second:
            guess = low + (period - first) / (second - first) * (high - low)
            return int(min(max(round(guess), low), high))
    return min(codes, key=lambda code: abs(frequencies[code] - target))


def cycle_positions(rises, instants):
    """Position of each instant within its ring cycle, 0 to 1 from the rising crossing before it."""
    rises = np.asarray(rises, dtype=float)
    positions = []
    for instant in np.atleast_1d(instants):
        index = np.searchsorted(rises, instant, side="right")
        if index == 0 or index == len(rises):
            raise MeasureError(f"instant {instant * 1e9:.4f} ns has no ring cycle around it")
        positions.append((instant - rises[index - 1]) / (rises[index] - rises[index - 1]))
    return np.array(positions)


def distinct_right(positions, right, bins):
    """Number of the equal parts of a cycle that hold a sampling position with the right word."""
    if len(positions) != len(right):
        raise MeasureError("positions and results differ in length")
    if np.any((np.asarray(positions) < 0) | (np.asarray(positions) >= 1)):
        raise MeasureError("a position lies outside its cycle")
    return len({int(position * bins) for position, good in zip(positions, right) if good})


def crossing_after(crossing, period, time):
    """The first crossing at or after time on a grid of one period through crossing.

    The grid runs backwards as well, so a time before crossing gives an earlier crossing."""
    if not period > 0:
        raise MeasureError("the ring period must be positive")
    return crossing + int(np.ceil((time - crossing) / period - 1e-9)) * period


def sweep_schedule(crossing, period, offset, steps, cycles, reference, held):
    """Reference edges for a sweep through one ring cycle and a hold with en low.

    crossing is a crossing of the phase pair that the sampling instants are referred to, and
    offset is the shift of the sampling instant from the edge. One warm-up edge and `steps`
    sweep edges come `cycles` ring periods plus 1/steps of a period apart, so that the sampling
    instants fall in the middle of each 1/steps of the cycle. The last sweep edge and `held`
    more edges follow `reference` seconds apart. Returns the edges, the high time of each,
    and the time at which en falls, a quarter reference period before the first held edge.
    """
    if steps < 2 or cycles < 1 or held < 1 or not period > 0:
        raise MeasureError("a sweep needs two steps, one ring cycle between edges and a held edge")
    share = period / steps
    spacing = cycles * period + share
    if reference <= spacing:
        raise MeasureError("the reference period must be longer than the sweep spacing")
    first = crossing - offset + share / 2
    edges = [first + (index - 1) * spacing for index in range(steps + 1)]
    edges += [edges[-1] + count * reference for count in range(1, held + 1)]
    highs = [spacing / 2] * steps + [reference / 2] * (held + 1)
    enable_fall = edges[steps] + 0.75 * reference
    return np.array(edges), np.array(highs), enable_fall


def next_decision_offset(bounds, resolution, guesses):
    """Next edge offset for a bisection of the decision points in bounds (flop: [low, high]).

    The first guess that still lies inside a bracket wider than resolution comes first, and
    guesses are used up as they are taken or passed over. Otherwise the widest bracket is
    halved. Returns None once every bracket is within resolution.
    """
    brackets = list(bounds.values())
    if not brackets or any(low is None or high is None or low > high for low, high in brackets):
        raise MeasureError("every flop needs a decision point bracketed from both sides")
    wide = [(low, high) for low, high in brackets if high - low > resolution]
    if not wide:
        return None
    while guesses:
        guess = guesses.pop(0)
        if any(low < guess < high for low, high in wide):
            return guess
    low, high = max(wide, key=lambda pair: pair[1] - pair[0])
    return (low + high) / 2
