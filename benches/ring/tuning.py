"""Ring tuning figures"""

import csv
import math

COLUMNS = ("band", "vctrl", "f_ghz")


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


def band_ranges(points, vctrl_low, vctrl_high):
    """Frequency at the slow and the fast end of vctrl, for each band."""
    ends = {}
    for band, vctrl, frequency in points:
        for index, end in enumerate((vctrl_low, vctrl_high)):
            if abs(vctrl - end) < 1e-6:
                ends.setdefault(band, [None, None])[index] = frequency
    ranges = {band: tuple(pair) for band, pair in ends.items() if None not in pair}
    missing = sorted(set(band for band, _, _ in points) - set(ranges))
    if missing or not ranges:
        raise TuningError(f"bands {missing} lack a point at vctrl {vctrl_low} or {vctrl_high} V")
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


def summarize(points, vctrl_low, vctrl_high, target, low, high):
    ranges = band_ranges(points, vctrl_low, vctrl_high)
    fmin, fmax = frequency_limits(ranges)
    overlap, pair = smallest_overlap(ranges, low, high)
    band = choose_band(ranges, target)
    curve = [(vctrl, frequency) for code, vctrl, frequency in points if code == band]
    vctrl, slope = lock_point(curve, target)
    up, down = reach(ranges[band], target)
    return {"fmin_ghz": fmin, "fmax_ghz": fmax, "overlap_pct": overlap, "overlap_bands": pair,
            "kv_ghz_per_v": slope, "reach_up_pct": up, "reach_down_pct": down, "band_4g": band, "vctrl_4g": vctrl}
