"""Ring tuning figures"""

import csv
import math

COLUMNS = ("band", "vctrl", "f_ghz")
END_TOLERANCE = 0.02
LAG_LIMIT = 0.06
BOW, SPAN_BOWED = 0.65, 0.3


class TuningError(ValueError):
    pass


def read_table(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(column not in rows[0] for column in COLUMNS):
        raise TuningError(f"{path}: expected the columns {', '.join(COLUMNS)}")
    points = []
    for number, row in enumerate(rows, start=2):
        try:
            band, vctrl, frequency = int(row["band"]), float(row["vctrl"]), float(row["f_ghz"])
        except (TypeError, ValueError) as error:
            raise TuningError(f"{path}, line {number}: {error}") from None
        if not (math.isfinite(vctrl) and math.isfinite(frequency)) or frequency <= 0:
            raise TuningError(f"{path}, line {number}: frequency {frequency} GHz is not a positive number")
        points.append((band, vctrl, frequency))
    return points


def write_table(path, points):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for band, vctrl, frequency in sorted(points):
            writer.writerow([band, f"{vctrl:.4f}", f"{frequency:.5f}"])


def end_value(curve, end, tolerance):
    """Frequency at vctrl = end from the two points of one band nearest to it, or None."""
    nearest = sorted(curve, key=lambda point: abs(point[0] - end))
    if not nearest or abs(nearest[0][0] - end) > tolerance:
        return None
    if abs(nearest[0][0] - end) < 1e-6:
        return nearest[0][1]
    if len(nearest) < 2 or abs(nearest[1][0] - nearest[0][0]) < 1e-6:
        return None
    (v1, f1), (v2, f2) = nearest[:2]
    return f1 + (f2 - f1) * (end - v1) / (v2 - v1)


def value_near(curve, vctrl, tolerance):
    """Frequency at vctrl from one band's points within tolerance of it, or None.

    Between two points that enclose vctrl it is interpolated, otherwise the nearest point stands for it."""
    near = [point for point in curve if abs(point[0] - vctrl) <= tolerance]
    if not near:
        return None
    below = max((point for point in near if point[0] <= vctrl), default=None)
    above = min((point for point in near if point[0] >= vctrl), default=None)
    if below and above and above[0] - below[0] > 1e-6:
        return below[1] + (above[1] - below[1]) * (vctrl - below[0]) / (above[0] - below[0])
    return min(near, key=lambda point: abs(point[0] - vctrl))[1]


def estimate_at(curve, vctrl):
    """Frequency expected at vctrl from one band's points, and its relative uncertainty, or None.

    Two points give a line; a single point is moved by a typical slope of 25% a volt."""
    nearest = sorted(curve, key=lambda point: abs(point[0] - vctrl))
    if not nearest:
        return None
    v1, f1 = nearest[0]
    second = next((point for point in nearest[1:] if abs(point[0] - v1) > 1e-6), None)
    if second is None:
        return f1 * (1 + 0.25 * (vctrl - v1)), 0.03 + 0.15 * abs(vctrl - v1)
    v2, f2 = second
    beyond = max(0.0, min(v1, v2) - vctrl, vctrl - max(v1, v2))
    return f1 + (f2 - f1) * (vctrl - v1) / (v2 - v1), 0.03 + 0.2 * beyond


def band_ranges(points, vctrl_low, vctrl_high, tolerance=END_TOLERANCE):
    """Frequency at the slow and the fast end of vctrl, for each band.

    Points are filed under their measured vctrl, which can differ from the set value by a few
    millivolts, so each end is read on the line through the band's two points nearest to it."""
    curves = {}
    for band, vctrl, frequency in points:
        curves.setdefault(band, []).append((vctrl, frequency))
    ranges, missing = {}, []
    for band, curve in sorted(curves.items()):
        pair = tuple(end_value(curve, end, tolerance) for end in (vctrl_low, vctrl_high))
        if None in pair:
            missing.append(band)
        else:
            ranges[band] = pair
    if missing or not ranges:
        raise TuningError(f"bands {missing} lack a point within {1e3 * tolerance:.0f} mV of vctrl "
                          f"{vctrl_low} or {vctrl_high} V")
    return ranges


def frequency_limits(ranges):
    fmin = min(min(pair) for pair in ranges.values())
    fmax = max(max(pair) for pair in ranges.values())
    return fmin, fmax


def used_bands(ranges, low, high):
    return sorted(band for band, pair in ranges.items() if min(pair) <= high and max(pair) >= low)


def smallest_overlap(ranges, low, high):
    """Smallest overlap in percent of adjacent band codes that both reach into low..high GHz."""
    used = used_bands(ranges, low, high)
    pairs = [(band, band + 1) for band in used if band + 1 in used]
    if not pairs:
        raise TuningError(f"fewer than two adjacent bands reach {low} to {high} GHz")
    worst = None
    for pair in pairs:
        bottom = max(min(ranges[band]) for band in pair)
        top = min(max(ranges[band]) for band in pair)
        overlap = 100 * (top - bottom) / bottom
        if worst is None or overlap < worst[0]:
            worst = (overlap, pair)
    return worst


def reach(pair, target):
    """Reach above and below target in percent, within one band."""
    return 100 * (max(pair) - target) / target, 100 * (target - min(pair)) / target


def choose_band(ranges, target):
    """The band whose range holds target with the most margin on its closer side."""
    holding = [band for band, pair in ranges.items() if min(pair) <= target <= max(pair)]
    if not holding:
        raise TuningError(f"no band reaches {target} GHz")
    return max(holding, key=lambda band: (min(reach(ranges[band], target)), -band))


def lock_point(curve, target):
    """vctrl for target GHz and the slope there (GHz/V), from (vctrl, f_ghz) points of one band."""
    curve = sorted(curve)
    if len(curve) < 2:
        raise TuningError("a tuning curve needs two points or more")
    for (v1, f1), (v2, f2) in zip(curve, curve[1:]):
        if v2 == v1:
            raise TuningError(f"two points at vctrl {v1} V")
        if min(f1, f2) <= target <= max(f1, f2) and f1 != f2:
            slope = (f2 - f1) / (v2 - v1)
            return v1 + (target - f1) / slope, slope
    raise TuningError(f"the curve does not cross {target} GHz")


def first_estimate(curve, target, bow=BOW):
    """vctrl expected for target, for placing a first point.

    Across a segment of SPAN_BOWED or more, in practice the two ends of a band, the compressive
    varactor is followed as f rising with the bow power of vctrl, which at tt puts the estimate
    within a few millivolts where a straight line lands 50 mV high."""
    vctrl, slope = lock_point(curve, target)
    below = max((point for point in curve if point[0] <= vctrl), default=None)
    above = min((point for point in curve if point[0] >= vctrl), default=None)
    if below is None or above is None or above[0] - below[0] < SPAN_BOWED or slope <= 0:
        return vctrl
    share = (target - below[1]) / (above[1] - below[1])
    return below[0] + (above[0] - below[0]) * share ** (1 / bow)


def summarize(points, vctrl_low, vctrl_high, target, low, high, window=None):
    """Range, overlap and lock-point figures; with window, Kv is fitted to the points within it."""
    ranges = band_ranges(points, vctrl_low, vctrl_high)
    fmin, fmax = frequency_limits(ranges)
    overlap, pair = smallest_overlap(ranges, low, high)
    band = choose_band(ranges, target)
    curve = [(vctrl, frequency) for code, vctrl, frequency in points if code == band]
    vctrl, slope = local_gain(curve, target, window) if window else lock_point(curve, target)
    up, down = reach(ranges[band], target)
    return {"fmin_ghz": fmin, "fmax_ghz": fmax, "overlap_pct": overlap, "overlap_bands": pair,
            "kv_ghz_per_v": slope, "reach_up_pct": up, "reach_down_pct": down, "band_4g": band, "vctrl_4g": vctrl}


def measured_points(requested, results, lag_limit=LAG_LIMIT):
    """(band, vctrl, f_ghz) with vctrl the mean measured over the timed cycles.

    requested holds (band, set vctrl) and results maps its index to (f_ghz, measured vctrl)."""
    points = []
    for index, (band, setting) in enumerate(requested):
        if index not in results:
            raise TuningError(f"point {index} (band {band}, {setting} V) has no result")
        frequency, measured = results[index]
        if not (math.isfinite(frequency) and math.isfinite(measured)) or frequency <= 0:
            raise TuningError(f"point {index} (band {band}, {setting} V): {frequency} GHz at {measured} V")
        if abs(measured - setting) > lag_limit:
            raise TuningError(f"point {index} (band {band}): vctrl measured {measured:.4f} V for {setting} V set")
        points.append((band, measured, frequency))
    return points


def estimate_band(samples, target, bands=32):
    """Band code, fractional, expected to run at target, from (band, f_ghz) samples at one vctrl.

    The band capacitance is binary weighted, so the period is close to linear in the code. The code
    is interpolated against the period through the two or three samples nearest to target."""
    samples = sorted(set(samples))
    if len(samples) < 2 or len({band for band, _ in samples}) < len(samples):
        raise TuningError("the band estimate needs two samples or more at distinct bands")
    if any(not math.isfinite(frequency) or frequency <= 0 for _, frequency in samples):
        raise TuningError(f"band samples {samples} hold a frequency that is not a positive number")
    nearest = sorted(samples, key=lambda sample: abs(1 / sample[1] - 1 / target))[:3]
    periods = [1 / frequency for _, frequency in nearest]
    if len(set(periods)) < len(periods):
        raise TuningError(f"two of the bands {[band for band, _ in nearest]} run at the same frequency")
    code = 0.0
    for index, (band, _) in enumerate(nearest):
        weight = 1.0
        for other, period in enumerate(periods):
            if other != index:
                weight *= (1 / target - period) / (periods[index] - period)
        code += band * weight
    return min(bands - 1.0, max(0.0, code))


def bracket(samples, target):
    """Adjacent bands (faster, slower) whose samples at one vctrl enclose target, or None."""
    found = dict(samples)
    for band in sorted(found):
        if band + 1 in found and found[band] >= target >= found[band + 1]:
            return band, band + 1
    return None


def nearer_band(bands, frequencies, target):
    """The band of bands whose frequency (a dict by band) lies nearer target."""
    missing = [band for band in bands if band not in frequencies]
    if missing or not bands:
        raise TuningError(f"bands {missing or list(bands)} have no frequency to compare with {target} GHz")
    return min(bands, key=lambda band: (abs(frequencies[band] - target), band))


def local_gain(curve, target, window=0.02, least=3):
    """vctrl for target and the least-squares slope (GHz/V) of the points within window of it."""
    vctrl, _ = lock_point(curve, target)
    near = [(v, f) for v, f in curve if abs(v - vctrl) <= window]
    if len(near) < least:
        raise TuningError(f"{len(near)} points within {1e3 * window:.0f} mV of the {target} GHz point "
                          f"at {vctrl:.4f} V, {least} needed")
    mean_v = sum(v for v, _ in near) / len(near)
    mean_f = sum(f for _, f in near) / len(near)
    spread = sum((v - mean_v) ** 2 for v, _ in near)
    if spread <= 0:
        raise TuningError("the points near the lock point share one vctrl")
    slope = sum((v - mean_v) * (f - mean_f) for v, f in near) / spread
    return mean_v + (target - mean_f) / slope, slope
