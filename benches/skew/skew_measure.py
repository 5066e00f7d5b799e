"""Quadrature skew measurements"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "subsampler"))
import sampler_measure  # noqa: E402

QUADRATURE_TOLERANCE = 0.125
MINIMUM_ROWS = 10


class MeasureError(ValueError):
    pass


def load_table(path, names):
    """Read an ngspice wrdata file (single scale, vector names) into arrays by vector name.

    The subsampler bench's reader does the parsing; a skew record must also be long enough and
    strictly rising in time."""
    try:
        table = sampler_measure.load_table(path, names)
    except sampler_measure.MeasureError as error:
        raise MeasureError(str(error)) from error
    if len(table["time"]) < MINIMUM_ROWS:
        raise MeasureError(f"{path}: {len(table['time'])} rows, too short a record")
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return table


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    above = signal >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(edges, first, last):
    """Edges first to last, counted from 1."""
    if not 1 <= first < last:
        raise ValueError(f"edges {first} to {last} are no window")
    edges = np.asarray(edges, dtype=float)
    if len(edges) < last:
        raise MeasureError(f"{len(edges)} clock edges where {last} are needed, the record is too short")
    return edges[first - 1:last]


def period(clock, first, last):
    """Mean period (s) of the clock over edges first to last."""
    edges = window(clock, first, last)
    return (edges[-1] - edges[0]) / (last - first)


def delays(clock, strobe, first, last):
    """Signed delay (s) from each clock edge first to last to the nearest strobe edge."""
    edges = window(clock, first, last)
    strobe = np.asarray(strobe, dtype=float)
    if len(strobe) == 0 or strobe[-1] <= edges[-1]:
        raise MeasureError("the record ends before the strobe edge of the last clock edge")
    nearest = np.argmin(np.abs(strobe[np.newaxis, :] - edges[:, np.newaxis]), axis=1)
    return strobe[nearest] - edges


def skews(clock, strobe, first, last):
    """Strobe delay less a quarter period (s) at each clock edge first to last, and the period (s).

    A strobe that does not lag the clock by a quarter period within an eighth of a period (a swapped or
    inverted tap) is an error, not a large skew."""
    cycle = period(clock, first, last)
    found = delays(clock, strobe, first, last)
    wrong = np.abs(found - cycle / 4) > QUADRATURE_TOLERANCE * cycle
    if np.any(wrong):
        raise MeasureError(f"the strobe follows the clock by {found[wrong][0] / cycle * 360:.1f} degrees, "
                           "not about 90")
    return found - cycle / 4, cycle


def run_figures(table, vdd, first, last, settled, period_settled, settle_from=None):
    """Frequency (Hz), skew (s, mean over the window), skew spread (s) and mean vctrl (V) of one run.

    The run must have settled: its skew may move by at most settled (s) over the window, and its periods
    by at most period_settled (a fraction) from clock edge settle_from (first unless given) to last."""
    time = table["time"]
    clock = crossings(time, table["v(clk_i)"], vdd / 2)
    strobe = crossings(time, table["v(clk_q)"], vdd / 2)
    values, cycle = skews(clock, strobe, first, last)
    spread = float(values.max() - values.min())
    if spread > settled:
        raise MeasureError(f"the skew moves by {spread * 1e12:.3f} ps over clock edges {first} to {last}, "
                           "the ring has not settled")
    start = first if settle_from is None else settle_from
    cycles = np.diff(window(clock, start, last))
    if (cycles.max() - cycles.min()) > period_settled * cycle:
        raise MeasureError(f"the period moves by {(cycles.max() - cycles.min()) * 1e12:.3f} ps over clock edges "
                           f"{start} to {last}, the ring has not settled")
    edges = window(clock, first, last)
    inside = (time >= edges[0]) & (time <= edges[-1])
    span = time[inside]
    vctrl = float(np.trapezoid(table["v(vctrl)"][inside], span) / (span[-1] - span[0]))
    return 1 / cycle, float(values.mean()), spread, vctrl


def statistics(values):
    """Mean, sample standard deviation and the magnitude of the mean plus three deviations."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasureError(f"{values.size} values, a spread needs two or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not a finite number")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma

