"""Divider edge counting"""

import math
from pathlib import Path


class WaveformError(ValueError):
    pass


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0] != "time":
        raise WaveformError(f"{path} has no header line with time first")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path} line {number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path} line {number} is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)

    # reject a clock that runs backwards or a file that stops early
    time = columns["time"]
    if len(time) < 4:
        raise WaveformError(f"{path} holds {len(time)} points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path} time does not increase")
    return columns


def crossings(time, voltage, vdd, rising=True):
    """Times at which a signal passes half supply, with hysteresis of 20% of the supply.

    A crossing counts only after the signal has been beyond 30% (or 70%) of the supply on
    the other side, so a glitch that stays near the middle is not an edge.
    """
    if len(time) != len(voltage):
        raise WaveformError("time and voltage differ in length")
    low, middle, high = 0.3 * vdd, 0.5 * vdd, 0.7 * vdd
    if not voltage:
        return []
    armed = voltage[0] < low if rising else voltage[0] > high
    edges = []
    for index in range(1, len(time)):
        before, after = voltage[index - 1], voltage[index]
        if rising:
            if after < low:
                armed = True
            if armed and before < middle <= after:
                share = (middle - before) / (after - before)
                edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
                armed = False
        else:
            if after > high:
                armed = True
            if armed and before > middle >= after:
                share = (before - middle) / (before - after)
                edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
                armed = False
    return edges


def counts_per_interval(input_edges, output_edges):
    """Input edges in each interval [output edge k, output edge k+1)."""
    counts = []
    start = 0
    for begin, end in zip(output_edges, output_edges[1:]):
        while start < len(input_edges) and input_edges[start] < begin:
            start += 1
        stop = start
        while stop < len(input_edges) and input_edges[stop] < end:
            stop += 1
        counts.append(stop - start)
        start = stop
    return counts


def pulse_widths(rising_edges, falling_edges):
    """High time after each rising edge, up to the next falling edge."""
    widths = []
    index = 0
    for edge in rising_edges:
        while index < len(falling_edges) and falling_edges[index] <= edge:
            index += 1
        if index == len(falling_edges):
            break
        widths.append(falling_edges[index] - edge)
    return widths


def swing_between(time, voltage, edges):
    """Lowest and highest voltage between consecutive edges."""
    result = []
    index = 0
    for begin, end in zip(edges, edges[1:]):
        while index < len(time) and time[index] < begin:
            index += 1
        stop = index
        while stop < len(time) and time[stop] < end:
            stop += 1
        window = voltage[index:stop]
        if not window:
            raise WaveformError("no samples between two output edges")
        result.append((min(window), max(window)))
    return result


def check_division(table, vdd, presented, skip, input_name="v(fin)", output_name="v(fdiv)",
                   min_pulse=100e-12):
    """Hold the divider to the moduli that the logic presented.

    presented[k] is the modulus on mod[3:0] from output edge k to output edge k+1 (k from 0,
    with index 0 before the first edge). It is sampled at edge k+1 and must set the interval
    from edge k+1 to edge k+2. The first `skip` intervals are start-up and not judged.
    Returns a dict with the counts, the expected counts and the moduli that divided right.
    """
    for name in (input_name, output_name):
        if name not in table:
            raise WaveformError(f"{name} is not in the waveform")
    time = table["time"]
    input_edges = crossings(time, table[input_name], vdd)
    output_edges = crossings(time, table[output_name], vdd)
    output_falls = crossings(time, table[output_name], vdd, rising=False)
    counts = counts_per_interval(input_edges, output_edges)

    # interval k runs from output edge k+1 to k+2 and takes presented[k]
    if len(counts) < len(presented):
        raise WaveformError(f"{len(counts)} output intervals, {len(presented)} moduli presented")
    expected = list(presented)
    widths = pulse_widths(output_edges, output_falls)
    swings = swing_between(time, table[output_name], output_edges)

    right = {}
    for index in range(skip, len(expected)):
        modulus = expected[index]
        low, high = swings[index]
        good = (counts[index] == modulus and index < len(widths) and widths[index] >= min_pulse
                and low < 0.1 * vdd and high > 0.9 * vdd)
        right[modulus] = right.get(modulus, True) and good
    judged = widths[skip:len(expected)]
    return {
        "counts": counts,
        "expected": expected,
        "right": right,
        "min_pulse": min(judged) if judged else 0.0,
        "output_edges": output_edges,
        "input_edges": input_edges,
    }


def delay_to_output(input_edges, output_edges, period, skip=2):
    """Delay from the input edge that ends a cycle to the output edge, taken as the last input
    edge before each output edge. It must stay under 0.8 of a period to be unambiguous."""
    delays = []
    for edge in output_edges[skip:]:
        before = [value for value in input_edges if value < edge]
        if not before:
            continue
        delays.append(edge - before[-1])
    if not delays:
        raise WaveformError("no output edge to measure the delay on")
    if max(delays) - min(delays) > 0.1 * period or max(delays) > 0.8 * period:
        raise WaveformError("the delay is not steady or exceeds 0.8 of the input period")
    return sum(delays) / len(delays)


def average_power(table, vdd, output_edges, current_name="i(vdd)", skip=2):
    """Supply power over whole output cycles, from output edge skip to the last one."""
    if current_name not in table:
        raise WaveformError(f"{current_name} is not in the waveform")
    if len(output_edges) < skip + 2:
        raise WaveformError("too few output cycles for a power figure")
    begin, end = output_edges[skip], output_edges[-1]
    time, current = table["time"], table[current_name]
    charge = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], begin), min(time[index], end)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        at_left = current[index - 1] + (current[index] - current[index - 1]) * (left - time[index - 1]) / span
        at_right = current[index - 1] + (current[index] - current[index - 1]) * (right - time[index - 1]) / span
        charge += 0.5 * (at_left + at_right) * (right - left)
    # ngspice gives the current into the source's plus node, so the supply delivers -i
    power = -vdd * charge / (end - begin)
    if power <= 0:
        raise WaveformError("the supply takes power in, so the current is probed the wrong way")
    return power


def ring_frequency(table, vdd, name="v(ph0)", settle=0.8e-9, tolerance=0.005):
    """Frequency of a running oscillator from the rising edges after its start-up.

    Edges in the first `settle` seconds are start-up and not used. The mean period
    of the first half of the remaining edges must agree with that of the second half within
    `tolerance`, or the oscillator is still moving and the figure is refused.
    """
    if name not in table:
        raise WaveformError(f"{name} is not in the waveform")
    time = table["time"]
    begin = time[0] + settle
    edges = [edge for edge in crossings(time, table[name], vdd) if edge >= begin]
    if len(edges) < 5:
        raise WaveformError(f"{len(edges)} rising edges after start-up, at least 5 needed")
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    half = len(periods) // 2
    first = sum(periods[:half]) / half
    second = sum(periods[half:]) / (len(periods) - half)
    if abs(second - first) > tolerance * second:
        raise WaveformError(f"period moves from {first * 1e12:.2f} to {second * 1e12:.2f} ps, not settled")
    return (len(periods)) / (edges[-1] - edges[0])


def fastest(frequencies):
    """Key and value of the highest frequency in a mapping."""
    if not frequencies:
        raise WaveformError("no frequencies to choose from")
    key = max(frequencies, key=lambda item: frequencies[item])
    return key, frequencies[key]


def needs_fine_run(frequencies, steps, fine_step):
    """The fastest band when it was run on a coarser step than fine_step, else None."""
    band, _ = fastest(frequencies)
    if band not in steps:
        raise WaveformError(f"band {band} has no time step")
    return band if steps[band] > fine_step else None
