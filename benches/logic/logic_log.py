"""Logic bench: model log reading and measurements"""

from dataclasses import dataclass, field

import numpy as np

FREF_HZ = 400e6
ROW_COLUMNS = 11
GATE_CYCLES = 16

# Columns of a reference-edge row
CYCLE, TIME, PHASE, VCTRL, VCP, BAND, TRIM, HOLD, MODULUS, SAMPLED, WORD = range(ROW_COLUMNS)


class LogError(ValueError):
    pass


@dataclass
class ModelLog:
    rows: np.ndarray = None
    marks: dict = field(default_factory=dict)
    reads: list = field(default_factory=list)
    writes: list = field(default_factory=list)
    assertions: list = field(default_factory=list)
    info: dict = field(default_factory=dict)
    end_cycle: int = None
    end_violations: int = None

    def mark(self, name):
        """Cycle of the last mark of that name, or None."""
        found = self.marks.get(name)
        return found[-1][0] if found else None

    def reads_of(self, address):
        return [value for _, where, value in self.reads if where == address]

    def last_read(self, address):
        values = self.reads_of(address)
        if not values:
            raise LogError(f"register {address} was never read")
        return values[-1]

    def rows_between(self, first, last):
        """Rows with first <= cycle < last, every cycle present."""
        if self.rows is None or len(self.rows) == 0:
            raise LogError("the log holds no reference-edge rows")
        cycles = self.rows[:, CYCLE]
        chosen = self.rows[(cycles >= first) & (cycles < last)]
        if len(chosen) != last - first:
            raise LogError(f"reference cycles {first} to {last} are not all in the log")
        return chosen


def parse_log(text):
    """Read a model log; an unreadable line or a missing end line raises LogError."""
    log = ModelLog()
    rows = []
    ended = False
    for number, line in enumerate(text.splitlines(), start=1):
        parts = line.split()
        if not parts:
            continue
        kind = parts[0]
        try:
            if ended:
                raise ValueError("line after the end line")
            if kind == "R":
                if len(parts) != ROW_COLUMNS + 1:
                    raise ValueError("row length")
                rows.append(parts[1:])
            elif kind == "P" or kind == "F":
                float(parts[-1])
            elif kind == "M":
                log.marks.setdefault(parts[1], []).append((int(parts[2]), float(parts[3])))
            elif kind == "D":
                log.reads.append((int(parts[1]), int(parts[2]), int(parts[3])))
            elif kind == "W":
                log.writes.append((int(parts[1]), int(parts[2]), int(parts[3])))
            elif kind == "A":
                log.assertions.append((int(parts[1]), " ".join(parts[2:])))
            elif kind == "I":
                log.info[parts[1]] = float(parts[2])
            elif kind == "E":
                log.end_cycle = int(parts[1])
                float(parts[2])
                log.end_violations = int(parts[3])
                ended = True
            else:
                raise ValueError(kind)
        except (ValueError, IndexError):
            raise LogError(f"line {number} unreadable: {line[:60]}") from None
    if not ended:
        raise LogError("the model run has no end line")
    if log.end_violations != len(log.assertions):
        raise LogError(f"the end line counts {log.end_violations} assertion failures, the log holds "
                       f"{len(log.assertions)}")
    try:
        log.rows = np.array(rows, dtype=float) if rows else np.zeros((0, ROW_COLUMNS))
    except ValueError:
        raise LogError("a reference-edge row holds a value that is not a number") from None
    if len(log.rows) and not np.all(np.isfinite(log.rows)):
        raise LogError("a reference-edge row holds a value that is not finite")
    return log


def read_log(path):
    """Read and parse a model log file; a missing file raises LogError."""
    try:
        text = open(path).read()
    except OSError as error:
        raise LogError(f"cannot read the log {path}: {error.strerror}") from None
    return parse_log(text)


def parse_counts(text):
    """Divider count after each reference edge: times (ps) and counts."""
    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 3 or parts[0] != "C":
            raise LogError(f"count line {number} unreadable: {line[:60]}")
        try:
            values.append((float(parts[1]), int(parts[2])))
        except ValueError:
            raise LogError(f"count line {number} unreadable: {line[:60]}") from None
    if not values:
        raise LogError("the count log is empty")
    table = np.array(values)
    return table[:, 0], table[:, 1].astype(np.int64)


def window_counts(counts, first, cycles, windows, width=16):
    """Divider edges counted over consecutive windows of cycles reference edges, modulo 2^width."""
    counts = np.asarray(counts, dtype=np.int64)
    last = first + cycles * windows
    if first < 0 or last >= len(counts):
        raise LogError(f"count entries {first} to {last} are not all in the count log")
    edges = counts[first:last + 1:cycles]
    return np.diff(edges) % (1 << width)


def mean_frequency(rows):
    """Mean output frequency (Hz) from the first to the last row."""
    if len(rows) < 2:
        raise LogError("a frequency needs two rows or more")
    span = rows[-1, TIME] - rows[0, TIME]
    if span <= 0:
        raise LogError("reference edge times do not rise")
    return (rows[-1, PHASE] - rows[0, PHASE]) / span * 1e12


def gate_readings(rows, request_ps, gate=GATE_CYCLES):
    """Frequency (Hz) on sliding gates of gate reference cycles, at each gate's centre (ns from the request)."""
    times, phases = rows[:, TIME], rows[:, PHASE]
    if len(times) <= gate:
        raise LogError(f"gate readings need more than {gate} rows")
    if np.any(np.diff(times) <= 0):
        raise LogError("reference edge times do not rise")
    span = times[gate:] - times[:-gate]
    frequency = (phases[gate:] - phases[:-gate]) / span * 1e12
    centre = 0.5 * (times[gate:] + times[:-gate]) - request_ps
    return centre / 1e3, frequency


def settling_ns(centre_ns, frequency_hz, target_hz, limit_ppm=100.0, strict=True):
    """Time from the request to the centre of the last reading outside the limit.

    A strict reading fails when the record ends less than eight readings after it."""
    error = np.abs(np.asarray(frequency_hz) / target_hz - 1) * 1e6
    outside = np.nonzero(error > limit_ppm)[0]
    if len(outside) == 0:
        raise LogError("no reading is outside the limit, so the hop is not in the record")
    last = outside[-1]
    if strict and last >= len(error) - 8:
        raise LogError(f"still {error[-1]:.0f} ppm off at the end of the record")
    return float(centre_ns[last])


def mean_settling(runs, target_hz, limit_ppm=100.0):
    """Settling of the mean over runs and of the worst single run; runs hold (centre_ns, frequency_hz)."""
    if not runs:
        raise LogError("no hop runs")
    centre = runs[0][0]
    for other, _ in runs[1:]:
        if len(other) != len(centre) or np.max(np.abs(other - centre)) > 0.01:
            raise LogError("the hop runs do not share one gate grid")
    mean = np.mean([frequency for _, frequency in runs], axis=0)
    singles = [settling_ns(centre, frequency, target_hz, limit_ppm, strict=False) for _, frequency in runs]
    return settling_ns(centre, mean, target_hz, limit_ppm), max(singles)
