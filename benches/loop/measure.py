"""Loop bench measurements."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

LOCK_PPM = 100.0
LOCK_WANDER_PS = 10.0


class MeasureError(ValueError):
    pass


@dataclass
class Lock:
    locked: int
    freq_error_ppm: float
    phase_wander_ps: float
    phase_errors_ps: np.ndarray
    start: float
    stop: float


def load(path, names):
    """Read an ngspice wrdata file and return (time, [column for each name]).

    The file must be written with ``set wr_singlescale`` and ``set wr_vecnames``,
    so that the first line holds the names and the first column is time. A bare
    node name (fref) also matches its voltage vector (v(fref)).
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # check the header
    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise MeasureError(f"{path}: no vector names on the first line (write with set wr_vecnames)")
    if header.count("time") > 1:
        raise MeasureError(f"{path}: one time column per vector (write with set wr_singlescale)")

    # find the columns
    columns = []
    for name in names:
        key = name.lower()
        if key in header:
            columns.append(header.index(key))
        elif f"v({key})" in header:
            columns.append(header.index(f"v({key})"))
        else:
            raise MeasureError(f"{path}: no vector {name} (has {' '.join(lines[0][1:])})")

    # parse the rows
    width = len(header)
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} time points, need at least 2")

    data = np.array(rows)
    t = data[:, 0]
    steps = np.diff(t)
    if np.any(steps <= 0):
        number = int(np.argmax(steps <= 0)) + 3
        raise MeasureError(f"{path}:{number}: time does not increase")
    return t, [data[:, column] for column in columns]


def crossings(t, v, level, edge):
    """Times at which v crosses level on a rising or falling edge, interpolated.

    level can be a number or an array on the same time points (vdd / 2).
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    t = np.asarray(t, dtype=float)
    d = np.asarray(v, dtype=float) - level
    if edge == "rise":
        index = np.flatnonzero((d[:-1] < 0) & (d[1:] >= 0))
    else:
        index = np.flatnonzero((d[:-1] > 0) & (d[1:] <= 0))
    fraction = d[index] / (d[index] - d[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def check_edges(label, edges, start, stop, period):
    """Raise when an edge is missing or spurious between start and stop."""
    inside = edges[(edges > start) & (edges < stop)]
    bounds = np.concatenate(([start], inside, [stop]))
    gaps = np.diff(bounds)
    if np.any(gaps > 1.5 * period):
        where = int(np.argmax(gaps > 1.5 * period))
        raise MeasureError(
            f"{label}: no edge for {gaps[where] * 1e12:.1f} ps after {bounds[where] * 1e9:.3f} ns"
            f" against a period of {period * 1e12:.1f} ps")
    intervals = np.diff(inside)
    if np.any(intervals < 0.5 * period):
        where = int(np.argmax(intervals < 0.5 * period))
        raise MeasureError(
            f"{label}: edges {intervals[where] * 1e12:.1f} ps apart at {inside[where] * 1e9:.3f} ns"
            f" against a period of {period * 1e12:.1f} ps")
    return inside


def nearest_errors(ref_edges, div_edges):
    """Divider edge nearest each reference edge, minus that reference edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.size == 0:
        raise MeasureError("no divider edges")
    index = np.searchsorted(div_edges, ref_edges)
    left = np.clip(index - 1, 0, div_edges.size - 1)
    right = np.clip(index, 0, div_edges.size - 1)
    before = div_edges[left] - ref_edges
    after = div_edges[right] - ref_edges
    return np.where(np.abs(before) <= np.abs(after), before, after)


def lock(t, ref, div, out, vdd, fref=400e6, n=10, cycles=20):
    """Lock figures over the last `cycles` reference cycles of the record."""
    t = np.asarray(t, dtype=float)
    level = np.asarray(vdd, dtype=float) / 2
    period = 1 / fref

    # find the window
    # The last reference edge must be half a period clear of the record end, so
    # that a late divider edge after it is still in the record.
    ref_edges = crossings(t, ref, level, "rise")
    usable = ref_edges[ref_edges <= t[-1] - period / 2]
    if usable.size < cycles + 1:
        raise MeasureError(
            f"record holds {max(usable.size - 1, 0)} reference cycles, window needs {cycles}")
    window = usable[-(cycles + 1):]
    start, stop = window[0], window[-1]

    # check the edges
    check_edges("ref", window, start, stop, period)
    div_edges = crossings(t, div, level, "rise")
    check_edges("div", div_edges, start, stop, period)
    out_edges = check_edges("out", crossings(t, out, level, "rise"), start, stop, period / n)

    # count output edges
    frequency = (out_edges.size - 1) / (out_edges[-1] - out_edges[0])
    freq_error_ppm = (frequency / (n * fref) - 1) * 1e6

    # measure PFD phase error
    errors_ps = nearest_errors(window[1:], div_edges) * 1e12
    phase_wander_ps = float(errors_ps.max() - errors_ps.min())

    locked = int(abs(freq_error_ppm) <= LOCK_PPM and phase_wander_ps <= LOCK_WANDER_PS)
    return Lock(locked, float(freq_error_ppm), phase_wander_ps, errors_ps, float(start), float(stop))


def power(t, i_supply, vdd, t0, t1):
    """Mean power in mW delivered by a supply source between t0 and t1.

    ngspice gives i(vsource) as the current into the source's positive node,
    which is negative while the source delivers power, so the sign is turned
    here and a supply feeding the circuit reads positive.
    """
    t = np.asarray(t, dtype=float)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(
            f"power window {t0 * 1e9:.3f} to {t1 * 1e9:.3f} ns is not inside the record"
            f" ({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)")
    delivered = -np.asarray(i_supply, dtype=float) * np.asarray(vdd, dtype=float)

    # integrate over the window
    # Integrate by trapezoids rather than averaging samples, because the
    # simulator's time steps are not uniform.
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, delivered)], delivered[inside],
                             [np.interp(t1, t, delivered)]))
    energy = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return float(energy / (t1 - t0) * 1e3)


@dataclass
class Check:
    count_ok: int
    sign_ok: int
    divider_edges: int
    ring_edges: int
    vctrl_rise_mv: float
    errors_ps: np.ndarray
    start: float
    stop: float


def check(t, ref, div, out, vctrl, vdd, release, fref=400e6, n=10, cycles=10):
    """Count and correction sign over the first `cycles` reference cycles after release.

    The run starts in lock with a small phase error. A late divider edge must raise vctrl,
    an early one lower it, and the error must shrink.
    """
    t = np.asarray(t, dtype=float)
    level = np.asarray(vdd, dtype=float) / 2
    period = 1 / fref

    # find the cycles
    ref_edges = crossings(t, ref, level, "rise")
    ref_edges = ref_edges[ref_edges > release][:cycles + 1]
    if ref_edges.size < cycles + 1:
        raise MeasureError(f"record holds {max(ref_edges.size - 1, 0)} reference cycles after release, need {cycles}")
    div_edges = crossings(t, div, level, "rise")
    out_edges = crossings(t, out, level, "rise")
    if t[-1] < ref_edges[-1] + period / 2:
        raise MeasureError("record ends within half a cycle of the last reference edge")

    # count divider and ring edges, half a cycle later than the reference edges
    start, stop = ref_edges[0] + period / 2, ref_edges[-1] + period / 2
    divider_edges = int(np.sum((div_edges >= start) & (div_edges < stop)))
    ring_edges = int(np.sum((out_edges >= start) & (out_edges < stop)))
    count_ok = int(divider_edges == cycles and ring_edges == cycles * n)

    # check the correction
    errors_ps = nearest_errors(ref_edges, div_edges) * 1e12
    control = np.asarray(vctrl, dtype=float)
    rise_mv = float((np.interp(ref_edges[-1], t, control) - np.interp(ref_edges[0], t, control)) * 1e3)
    sign_ok = int(errors_ps[0] * rise_mv > 0 and abs(errors_ps[-1]) < abs(errors_ps[0]))
    return Check(count_ok, sign_ok, divider_edges, ring_edges, rise_mv, errors_ps, float(ref_edges[0]),
                 float(ref_edges[-1]))


def step_response(t_edges_ref, t_edges_div, t_step):
    """PFD phase error in ps at each reference edge from t_step on.

    The error at the last reference edge before the step is subtracted so that
    a static offset of the loop does not count as response.
    """
    ref_edges = np.asarray(t_edges_ref, dtype=float)
    errors = nearest_errors(ref_edges, t_edges_div) * 1e12
    before = np.flatnonzero(ref_edges < t_step)
    if before.size == 0:
        raise MeasureError(f"no reference edge before the step at {t_step * 1e9:.3f} ns")
    response = errors[ref_edges >= t_step] - errors[before[-1]]
    if response.size == 0:
        raise MeasureError(f"no reference edge after the step at {t_step * 1e9:.3f} ns")
    return response


def model_error_pct(a, b):
    """Largest difference between responses a and b, in percent of the peak of a.

    The responses are compared over the cycles they have in common.
    """
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    length = min(a.size, b.size)
    if length == 0:
        raise MeasureError("empty step response")
    peak = np.max(np.abs(a))
    if peak == 0:
        raise MeasureError("reference step response has no peak")
    return float(np.max(np.abs(a[:length] - b[:length])) / peak * 100)


def fixed(value, digits):
    # Round before formatting so that a value just below zero does not print as -0.000.
    return f"{round(value, digits) + 0.0:.{digits}f}"


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(1, f"{self.prog}: error: {message}\n")


def main(argv=None):
    parser = Parser(prog="measure.py", description="Measurements of the loop bench.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)
    command = commands.add_parser("lock", help="lock and power figures from a wrdata file")
    command.add_argument("file", help="ngspice wrdata file (wr_singlescale, wr_vecnames)")
    command.add_argument("--ref", required=True, help="reference input vector")
    command.add_argument("--div", required=True, help="divider output vector")
    command.add_argument("--out", required=True, help="ring output clock vector")
    command.add_argument("--vdd", required=True, help="supply voltage vector, sets the vdd/2 threshold")
    command.add_argument("--supply", help="supply source current, i(vdd); power is averaged over the lock window")
    command.add_argument("--vdd-volts", type=float, help="supply voltage for power (default: the --vdd vector)")
    command.add_argument("--fref", type=float, default=400e6, help="reference frequency in Hz")
    command.add_argument("--n", type=int, default=10, help="division ratio")
    command.add_argument("--cycles", type=int, default=20, help="reference cycles in the lock window")
    args = parser.parse_args(argv)

    if args.vdd_volts is not None and args.supply is None:
        parser.error("--vdd-volts needs --supply")
    if args.cycles < 1 or args.n < 1 or args.fref <= 0:
        parser.error("--cycles, --n and --fref must be positive")

    names = [args.ref, args.div, args.out, args.vdd] + ([args.supply] if args.supply else [])
    try:
        t, columns = load(args.file, names)
        ref, div, out, vdd = columns[:4]
        result = lock(t, ref, div, out, vdd, args.fref, args.n, args.cycles)
        figures = [("locked", f"{result.locked}"),
                   ("freq_error_ppm", fixed(result.freq_error_ppm, 3)),
                   ("phase_wander_ps", fixed(result.phase_wander_ps, 3))]
        if args.supply:
            supply_volts = vdd if args.vdd_volts is None else args.vdd_volts
            power_mw = power(t, columns[4], supply_volts, result.start, result.stop)
            figures.append(("power_mw", fixed(power_mw, 4)))
    except MeasureError as error:
        print(f"measure.py: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
