"""Pump bench measurements"""

import math
import re


class MeasureError(ValueError):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number} has {len(words)} columns, expected {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number} is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def read_range_sweeps(path, level):
    """Static sweeps of i(vforce) for range low (0) and range high (1), each in rising vcp whichever
    way it was swept. A row's range is its v(range) column against level, half the supply."""
    table = read_table(path)
    if any(name not in table for name in ("v-sweep", "i(vforce)", "v(range)")):
        raise MeasureError(f"{path} holds no v-sweep, i(vforce) and v(range) columns")
    found = {}
    for select in (0, 1):
        rows = sorted((vcp, current) for vcp, current, setting in
                      zip(table["v-sweep"], table["i(vforce)"], table["v(range)"]) if (setting > level) == select)
        if not rows:
            raise MeasureError(f"{path} holds no row of range {select}")
        found[select] = {"v-sweep": [vcp for vcp, _ in rows], "i(vforce)": [current for _, current in rows]}
    return found


def finished_sweep(path, points, level):
    """True if path holds a readable sweep of exactly points rows in each range."""
    try:
        return all(len(sweep["v-sweep"]) == points for sweep in read_range_sweeps(path, level).values())
    except MeasureError:
        return False


def check_log(text, stop_time=None):
    """Raise if an ngspice log shows an aborted or failed run, or a transient that stopped early."""
    for pattern in (r"simulation\(s\) aborted", r"Timestep too small", r"(?m)^\s*Error\b", r"(?m)=\s*failed\s*$"):
        if re.search(pattern, text):
            raise MeasureError(f"ngspice log matches '{pattern}'")
    if stop_time is not None:
        reached = re.findall(r"(?m)^\s*stop_reached\s*=\s*(\S+)", text)
        if not reached or float(reached[-1]) < stop_time * (1 - 1e-6):
            raise MeasureError("the transient did not reach its stop time")


def _check_wave(time, values):
    if len(time) < 2 or len(time) != len(values):
        raise MeasureError("a waveform needs at least two points and equal lengths")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError("time must increase")


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, by linear interpolation."""
    _check_wave(time, values)
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def overlap_widths(time, first, second, level):
    """Lengths of the intervals in which both waveforms are above level."""
    _check_wave(time, first)
    _check_wave(time, second)
    both = [min(a, b) for a, b in zip(first, second)]
    starts = crossings(time, both, level, rising=True)
    stops = crossings(time, both, level, rising=False)
    widths = []
    for start in starts:
        later = [stop for stop in stops if stop > start]
        if later:
            widths.append(later[0] - start)
    return widths


def mean_over(time, values, start, stop):
    """Time average of a piecewise-linear waveform between start and stop."""
    _check_wave(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the waveform")

    def at(moment):
        for index in range(1, len(time)):
            if time[index] >= moment:
                share = (moment - time[index - 1]) / (time[index] - time[index - 1])
                return values[index - 1] + share * (values[index] - values[index - 1])
        return values[-1]

    points = [(start, at(start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, at(stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def worst_mismatch(vcp, up, down, low, high):
    """Largest |up - down| over their mean, in percent, for vcp within low to high; returns (percent, vcp)."""
    if not (len(vcp) == len(up) == len(down)):
        raise MeasureError("vcp, up and down currents differ in length")
    worst = None
    for voltage, source, sink in zip(vcp, up, down):
        if not low - 1e-9 <= voltage <= high + 1e-9:
            continue
        if source <= 0 or sink <= 0:
            raise MeasureError(f"pump current at {voltage:g} V is not positive")
        percent = abs(source - sink) / ((source + sink) / 2) * 100
        if worst is None or percent > worst[0]:
            worst = (percent, voltage)
    if worst is None:
        raise MeasureError(f"no point between {low:g} and {high:g} V")
    return worst


def largest_step(currents):
    """Largest change between adjacent codes relative to the lower code, in percent; returns (percent, code)."""
    if len(currents) < 2 or any(current <= 0 for current in currents):
        raise MeasureError("a DAC table needs two or more positive currents")
    steps = [(abs(b - a) / a * 100, code) for code, (a, b) in enumerate(zip(currents, currents[1:]))]
    return max(steps)


def largest_step_of(tables):
    """Largest step over the DAC tables of {name: currents}, as (percent, name, code)."""
    if not tables:
        raise MeasureError("no DAC tables to compare")
    found = [(*largest_step(currents), name) for name, currents in tables.items()]
    percent, code, name = max(found)
    return percent, name, code


def unit_current(currents):
    """Least-squares slope of current against code."""
    count = len(currents)
    if count < 2:
        raise MeasureError("a DAC table needs two or more codes")
    mean_code = (count - 1) / 2
    mean_current = sum(currents) / count
    spread = sum((code - mean_code) ** 2 for code in range(count))
    return sum((code - mean_code) * (current - mean_current) for code, current in enumerate(currents)) / spread


def nearest_code(currents, target):
    """Code whose current lies closest to target."""
    if not currents:
        raise MeasureError("empty DAC table")
    return min(range(len(currents)), key=lambda code: abs(currents[code] - target))


def phase_gain(current_lead, current_lag, error, period):
    """Average pump current per radian of phase error from runs at +error and -error (reference leading is positive)."""
    if error <= 0 or period <= 0:
        raise MeasureError("phase error and period must be positive")
    return (current_lead - current_lag) / (2 * 2 * math.pi * error / period)


def proportional_unit(codes, currents, offset=10, scales=None):
    """Unit current of Icp = scale x (offset + code) x Iu by least squares through the origin.

    scales gives each current's range factor (1 for all where it is None). Returns the unit
    current and the largest deviation of a code from the fitted line, in percent.
    """
    scales = [1.0] * len(codes) if scales is None else scales
    if not len(codes) == len(currents) == len(scales) or len(codes) < 2:
        raise MeasureError("a unit-current fit needs two or more codes with one current and one scale each")
    steps = [scale * (offset + code) for code, scale in zip(codes, scales)]
    if any(step <= 0 for step in steps) or any(current <= 0 for current in currents):
        raise MeasureError("unit-current fit needs positive steps and currents")
    unit = sum(step * current for step, current in zip(steps, currents)) / sum(step * step for step in steps)
    worst = max(abs(current - step * unit) / (step * unit) * 100 for step, current in zip(steps, currents))
    return unit, worst


def range_ratio(low, high, offset=10):
    """Unit current of range high over that of range low, each fitted through the origin to
    Icp = (offset + code) x unit; low and high map code to current and need the same codes."""
    if set(low) != set(high):
        raise MeasureError("range low and range high were measured at other codes")
    codes = sorted(low)
    unit_low, _ = proportional_unit(codes, [low[code] for code in codes], offset)
    unit_high, _ = proportional_unit(codes, [high[code] for code in codes], offset)
    return unit_high / unit_low


def worst_of(results):
    """Key and value of the largest mismatch in a mapping of key to (percent, vcp)."""
    if not results:
        raise MeasureError("no mismatch results to choose from")
    key = max(results, key=lambda item: results[item][0])
    return key, results[key]


def write_pump_table(path, rows):
    """Pump table of (code, range, vcp, up current, down current) rows, currents in A, written in uA."""
    if not rows:
        raise MeasureError("no rows for the pump table")
    lines = ["code,range,vcp,i_up_ua,i_dn_ua"]
    for code, select, vcp, source, sink in sorted(rows):
        if select not in (0, 1):
            raise MeasureError(f"code {code} has range {select}, not 0 or 1")
        if not all(math.isfinite(value) for value in (vcp, source, sink)):
            raise MeasureError(f"code {code} of range {select} at {vcp} V is not finite")
        lines.append(f"{code},{select},{vcp:.4f},{source * 1e6:.5f},{sink * 1e6:.5f}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
