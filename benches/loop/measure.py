"""Loop bench measurements."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

LOCK_PPM = 100.0
LOCK_WANDER_PS = 10.0
# A correction under a tenth of the step, net of the drift, is no proof that the loop pulls
LEAST_PULL = 0.1
PROBE_PPM = 300.0
SETTLED_SPAN_PPM = 40.0
# A ramp keeps its changes from one check to the next, while a tail whose errors span 40 ppm or
# more inside the lock limit shrinks them to 0.84 or less a check
SHRINK = 0.9
# The first cycles after the step correct a few picoseconds, too little to divide by
FIRST_SCORED_CYCLE = 3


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
class StepCheck:
    count_ok: int
    sign_ok: int
    offset_ok: int
    ring_counts: list
    pre_error_ps: float
    pre_slope_ps: float
    freq_offset_ppm: float
    changes_ps: np.ndarray
    pulled_ps: float
    vctrl_change_mv: float
    start: float
    stop: float

    @property
    def locked(self):
        return int(self.count_ok and self.sign_ok and self.offset_ok)


def step_check(t, ref, div, out, vctrl, vdd, step_time, step_ps, fref=400e6, n=10, cycles=10, before=3):
    """Divider count, frequency offset and correction after a reference phase step.

    The reference edges from step_time on are later by step_ps (earlier for a negative step).
    Every divider cycle after the step must hold exactly n ring edges, and the ring must run
    within LOCK_PPM over the `before` divider cycles ahead of the step. The PFD phase error
    must move back toward its pre-step value by at least LEAST_PULL of the step, net of its own
    pre-step trend carried on over the cycles after the step, and vctrl must move the way the
    step calls for against its own trend, which is the pump's correction. A ring that ignores
    vctrl and runs slow drifts the right way with no correction at all.
    """
    t = np.asarray(t, dtype=float)
    level = np.asarray(vdd, dtype=float) / 2
    period = 1 / fref
    if step_ps == 0:
        raise MeasureError("a step of 0 ps shows no correction")

    # find the edges around the step
    ref_edges = crossings(t, ref, level, "rise")
    ahead = ref_edges[ref_edges < step_time]
    after = ref_edges[ref_edges >= step_time]
    if ahead.size < before + 1:
        raise MeasureError(f"{ahead.size} reference edges before the step, need {before + 1}")
    if after.size < cycles + 1:
        raise MeasureError(f"{after.size} reference edges after the step, need {cycles + 1}")
    ahead, after = ahead[-(before + 1):], after[:cycles + 1]
    if t[-1] < after[-1] + period / 2:
        raise MeasureError("record ends within half a cycle of the last reference edge")
    check_edges("ref", np.concatenate((ahead, after)), ahead[0], after[-1], period)
    div_edges = check_edges("div", crossings(t, div, level, "rise"), ahead[0] - period / 2, after[-1] + period / 2,
                            period)
    out_edges = crossings(t, out, level, "rise")

    # count ring edges in each divider cycle after the step
    window = div_edges[(div_edges > after[0] - period / 2) & (div_edges < after[-1] + period / 2)]
    ring_counts = [int(np.sum((out_edges >= first) & (out_edges < second)))
                   for first, second in zip(window, window[1:])]
    count_ok = int(len(ring_counts) == cycles and all(count == n for count in ring_counts))

    # pre-step error, its trend and the ring frequency
    # The divider loads the ring unevenly within its cycle, so the frequency is read over whole
    # divider cycles, each of which must hold n ring edges.
    errors_ahead = nearest_errors(ahead, div_edges) * 1e12
    pre_error_ps = float(errors_ahead[-1])
    pre_slope_ps = float(np.polyfit(np.arange(before + 1), errors_ahead, 1)[0])
    divided = ahead + errors_ahead * 1e-12
    counts = [int(np.sum((out_edges >= first) & (out_edges < second))) for first, second in zip(divided, divided[1:])]
    if any(count != n for count in counts):
        raise MeasureError(f"ring edges in the {before} divider cycles before the step: {counts}, not {n} each")
    frequency = n * before / (divided[-1] - divided[0])
    freq_offset_ppm = float((frequency / (n * fref) - 1) * 1e6)
    offset_ok = int(abs(freq_offset_ppm) <= LOCK_PPM)

    # correction after the step, net of the pre-step trend
    changes_ps = nearest_errors(after, div_edges) * 1e12 - pre_error_ps
    pulled_ps = float(changes_ps[-1] - changes_ps[0] - pre_slope_ps * cycles)
    control = np.asarray(vctrl, dtype=float)
    samples = np.interp(np.concatenate((ahead, after)) - period / 4, t, control)
    drift = np.polyfit(np.arange(before + 1), samples[:before + 1], 1)[0]
    vctrl_change_mv = float((samples[-1] - samples[before] - drift * cycles) * 1e3)
    direction = math.copysign(1.0, step_ps)
    sign_ok = int(direction * pulled_ps >= LEAST_PULL * abs(step_ps) and direction * vctrl_change_mv < 0)
    return StepCheck(count_ok, sign_ok, offset_ok, ring_counts, pre_error_ps, pre_slope_ps, freq_offset_ppm,
                     changes_ps, pulled_ps, vctrl_change_mv, float(ahead[0]), float(after[-1]))


def whole_cycles(t, div, out, vdd, start, stop, n=10, fref=400e6, least=3):
    """Ring frequency over the whole divider cycles between start and stop, and how many there are.

    The divider loads the ring unevenly within its cycle, so the ring edges are counted between
    the first and the last divider edge inside the window.
    """
    t = np.asarray(t, dtype=float)
    level = np.asarray(vdd, dtype=float) / 2
    div_edges = crossings(t, div, level, "rise")
    div_edges = div_edges[(div_edges >= start) & (div_edges <= stop)]
    if div_edges.size < least + 1:
        raise MeasureError(f"{max(div_edges.size - 1, 0)} whole divider cycles from {start * 1e9:.3f} to"
                           f" {stop * 1e9:.3f} ns, need {least}")
    first, last = div_edges[0], div_edges[-1]
    check_edges("div", div_edges, first, last, 1 / fref)
    out_edges = check_edges("out", crossings(t, out, level, "rise"), first, last, 1 / (n * fref))
    counted = int(np.sum((out_edges >= first) & (out_edges < last)))
    return counted / (last - first), first, last, int(div_edges.size - 1)


def mean_between(t, values, first, last):
    inside = (t >= first) & (t <= last)
    return float(np.trapezoid(np.asarray(values, dtype=float)[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


@dataclass
class RingProbe:
    frequency: float
    vctrl: float
    offset_ppm: float
    shift: float
    cycles: int


def ring_probe(t, div, out, vctrl, vdd, start, target, kv, n=10, fref=400e6, least=3):
    """Ring frequency over whole divider cycles from start on, and its offset at a target vctrl.

    The offset is the ring's at target vctrl, from the measured frequency moved by kv (Hz/V)
    over what separates the mean vctrl from target, and the shift is the move of vctrl that
    would put the ring on n x fref.
    """
    t = np.asarray(t, dtype=float)
    if not kv > 0:
        raise MeasureError(f"a tuning slope of {kv} Hz/V cannot place the ring")
    frequency, first, last, cycles = whole_cycles(t, div, out, vdd, start, t[-1], n, fref, least)
    level_v = mean_between(t, vctrl, first, last)
    at_target = frequency + kv * (target - level_v)
    offset_ppm = (at_target / (n * fref) - 1) * 1e6
    return RingProbe(float(frequency), level_v, float(offset_ppm), float((n * fref - at_target) / kv), cycles)


def probe_check(probe, limit=PROBE_PPM):
    """Whether the transistor ring starts within limit of 4.0 GHz at the vctrl where the settling run ended."""
    if not math.isfinite(probe.offset_ppm):
        raise MeasureError("the probe's offset is not a number")
    return int(abs(probe.offset_ppm) <= limit)


@dataclass
class RingLevel:
    vctrl: float
    frequency: float
    cycles: int


def ring_levels(t, div, out, vctrl, vdd, windows, n=10, fref=400e6, least=2):
    """Ring frequency over whole divider cycles in each window of a run that holds vctrl still.

    A window whose vctrl moves by more than a millivolt does not hold it still and fails.
    """
    t = np.asarray(t, dtype=float)
    control = np.asarray(vctrl, dtype=float)
    levels = []
    for start, stop in windows:
        frequency, first, last, cycles = whole_cycles(t, div, out, vdd, start, stop, n, fref, least)
        inside = (t >= first) & (t <= last)
        if np.ptp(control[inside]) > 1e-3:
            raise MeasureError(f"vctrl moves {np.ptp(control[inside]) * 1e3:.2f} mV from {first * 1e9:.3f} to"
                               f" {last * 1e9:.3f} ns, where it should hold still")
        levels.append(RingLevel(mean_between(t, control, first, last), float(frequency), cycles))
    return levels


@dataclass
class Tail:
    times: np.ndarray
    errors_ps: np.ndarray
    lock_time: float


def tail(t, ref, div, out, vdd, start, fref=400e6, n=10, cycles=20):
    """PFD phase error at every reference edge after start, and the time from which lock holds.

    Lock holds from the end of the first window of `cycles` reference cycles that meets the lock
    criteria, where every later window meets them too; nan if the last one does not.
    """
    t = np.asarray(t, dtype=float)
    level = np.asarray(vdd, dtype=float) / 2
    ref_edges = crossings(t, ref, level, "rise")
    ref_edges = ref_edges[(ref_edges > start) & (ref_edges <= t[-1] - 0.5 / fref)]
    if ref_edges.size < cycles + 1:
        raise MeasureError(f"record holds {max(ref_edges.size - 1, 0)} reference cycles after the start, need {cycles}")
    div_edges = crossings(t, div, level, "rise")
    out_edges = crossings(t, out, level, "rise")
    errors_ps = nearest_errors(ref_edges, div_edges) * 1e12

    # walk back from the end while every window is locked
    lock_time = math.nan
    for last in range(ref_edges.size - 1, cycles - 1, -1):
        first = last - cycles
        ring = out_edges[(out_edges >= ref_edges[first]) & (out_edges <= ref_edges[last])]
        if ring.size < 2:
            break
        ppm = ((ring.size - 1) / (ring[-1] - ring[0]) / (n * fref) - 1) * 1e6
        wander = np.ptp(errors_ps[first + 1:last + 1])
        if abs(ppm) > LOCK_PPM or wander > LOCK_WANDER_PS:
            break
        lock_time = float(ref_edges[last])
    return Tail(ref_edges, errors_ps, lock_time)


def held(checks, count=4):
    """Whether the last `count` lock checks of a settling run show a loop that has settled.

    Each check is a Lock over the last cycles of the run so far, or None where it could not
    be measured. All of them must meet the lock criteria. A true tail shrinks by a ratio from
    one check to the next and a ramp by a constant amount, so the frequency errors must shrink
    and so must the changes between them, each to SHRINK of the one before or less, unless the
    errors span less than SETTLED_SPAN_PPM.
    """
    last = list(checks)[-count:]
    if count < 3 or len(last) < count or not all(check is not None and check.locked for check in last):
        return False
    errors = np.array([check.freq_error_ppm for check in last])
    if np.ptp(errors) < SETTLED_SPAN_PPM:
        return True
    changes = np.abs(np.diff(errors))
    return bool(np.all(np.diff(np.abs(errors)) < 0) and np.all(changes[1:] <= SHRINK * changes[:-1]))


def model_error_pct(transistor, model):
    """Largest difference of two step responses, each cycle's in percent of the model's correction by then.

    Each response is the change of the PFD phase error from its pre-step value, one value a
    reference cycle from the stepped edge on. The model's correction at a cycle is its change
    from the stepped edge to that cycle, and cycles from FIRST_SCORED_CYCLE on are scored.
    Early in the response the correction is in proportion to the loop gain, so a gain off by
    a factor g reads about |1 - 1/g| there, whatever the corner.
    """
    try:
        a = np.asarray(transistor, dtype=float)
        b = np.asarray(model, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("a step response holds something that is not a number") from None
    if a.ndim != 1 or b.ndim != 1:
        raise MeasureError("step responses must be flat lists of numbers")
    if a.size != b.size:
        raise MeasureError(f"{a.size} transistor cycles against {b.size} model cycles")
    if a.size <= FIRST_SCORED_CYCLE:
        raise MeasureError(f"step responses of {a.size} cycles, need {FIRST_SCORED_CYCLE + 1} or more")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise MeasureError("a step response is not finite")

    # score each cycle against the model's correction by then
    correction = np.abs(b - b[0])[FIRST_SCORED_CYCLE:]
    least = 1e-3 * max(float(np.max(np.abs(b))), 1e-12)
    if np.any(correction < least):
        cycle = FIRST_SCORED_CYCLE + int(np.argmax(correction < least))
        raise MeasureError(f"the model makes no correction by cycle {cycle}")
    return float(np.max(np.abs(a - b)[FIRST_SCORED_CYCLE:] / correction) * 100)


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
