#!/usr/bin/env python3
"""Fit the model parameters at one corner from the short block benches"""

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

CENTER_V = 0.325
VCTRL_LOW, VCTRL_HIGH = 0.15, 0.5
TARGET_GHZ = 4.0
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
PUMP_CODE = re.compile(r"^icp_(up|dn)_code(\d+)_range([01])_ua$")
PUMP_CODES = (4, 13, 22)
# Pump current in units of iu_ua at each range: (10 + trim) times 0.75 or 2
RANGE_UNITS = (0.75, 2.0)

RING_FIGURES = ("band_4g", "vctrl_4g", "kv_ghz_per_v", "band_3g2", "kv_3g2_ghz_per_v", "band_4g8",
                "kv_4g8_ghz_per_v", "vctrl_leak_na", "cvar_ff")
LOCK_FIGURES = ("band_4g", "vctrl_4g", "kv_ghz_per_v", "vctrl_leak_na", "cvar_ff")
LOCK_POINTS = (("band_4g", "kv_ghz_per_v"), ("band_3g2", "kv_3g2_ghz_per_v"), ("band_4g8", "kv_4g8_ghz_per_v"))
PUMP_FIGURES = ("iu_ua", "mismatch_pct", "reset_ps", "vpreset_v")
SUBSAMPLER_FIGURES = ("decision_delay_ps", "offset_ps")


class FitError(ValueError):
    pass


def say(text):
    print(f"fit: {text}", file=sys.stderr, flush=True)


def read_figures(path):
    """Figures printed as name = value lines; any other line is ignored. A value that is not
    a finite number is kept as text, so that it fails where it is needed."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = match.group(2)
        if isinstance(value, float) and not math.isfinite(value):
            value = match.group(2)
        found[match.group(1)] = value
    return found


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError(f"{source} printed no {', '.join(missing)}")
    garbled = [f"{name} = {figures[name]}" for name in names if isinstance(figures[name], str)]
    if garbled:
        raise FitError(f"{source} printed {', '.join(garbled)}, not a finite number")


def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(column not in rows[0] for column in columns):
        raise FitError(f"{path}: expected the columns {', '.join(columns)}")
    table = []
    for number, row in enumerate(rows, start=2):
        try:
            values = [float(row[column]) for column in columns]
        except (TypeError, ValueError):
            raise FitError(f"{path}, line {number}: unreadable row") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}, line {number}: value not finite")
        table.append(values)
    return np.array(table)


def fit_ring(figures, table, lock_only=False):
    """Cubic tuning curve of every band in the table, about CENTER_V.

    With lock_only, the ring bench ran its lock form, which reads the 4.0 GHz band and its
    neighbours alone, so the 3.2 and 4.8 GHz figures are neither needed nor written."""
    require(figures, LOCK_FIGURES if lock_only else RING_FIGURES, "the ring bench")
    params = {}
    if np.any(table[:, 2] <= 0) or np.any(table[:, 0] != np.round(table[:, 0])):
        raise FitError("the tuning table has a band code that is not an integer or a frequency that is not positive")
    counts = {int(code): len(set(table[table[:, 0] == code][:, 1])) for code in set(table[:, 0])}
    bands = sorted(code for code, count in counts.items() if count >= 2)
    if not bands:
        raise FitError("no band has two tuning points or more")
    for code in bands:
        points = table[table[:, 0] == code]
        degree, fit = rising_fit(points[:, 1], points[:, 2], code)
        for power, value in enumerate(fit):
            params[f"ring_band{code}_c{power}"] = value
        worst = np.max(np.abs(np.polyval(fit[::-1], points[:, 1] - CENTER_V) / points[:, 2] - 1)) * 1e6
        say(f"band {code}: {len(points)} points, degree {degree}, worst fit error {worst:.0f} ppm")

    # Scale the nearest fitted curve through a band read at one vctrl alone
    for code in sorted(set(counts) - set(bands)):
        vctrl, frequency = table[table[:, 0] == code][0, 1:3]
        near = min(bands, key=lambda other: (abs(other - code), other))
        curve = [params[f"ring_band{near}_c{power}"] for power in range(4)]
        scale = frequency / polynomial(curve, vctrl)
        for power, value in enumerate(curve):
            params[f"ring_band{code}_c{power}"] = value * scale
        say(f"band {code}: one point, band {near}'s curve scaled by {scale:.4f}")
    bands = sorted(counts)

    # Check the bands of the lock points and their slopes
    for name, kv_name in LOCK_POINTS[:1] if lock_only else LOCK_POINTS:
        code = int(figures[name])
        if code != figures[name] or not 0 <= code <= 31:
            raise FitError(f"{name} = {figures[name]} is not a band code")
        if code not in bands:
            raise FitError(f"the tuning table has no points in band {code} ({name})")
        if figures[kv_name] <= 0:
            raise FitError(f"{kv_name} = {figures[kv_name]} is not positive")
    code = int(figures["band_4g"])
    if np.sum(table[:, 0] == code) < 3:
        raise FitError(f"band {code} holds 4.0 GHz but has fewer than three tuning points")
    coefficients = [params[f"ring_band{code}_c{power}"] for power in range(4)]
    vctrl = lock_vctrl(coefficients, TARGET_GHZ)
    kv = slope(coefficients, vctrl)
    if abs(vctrl - figures["vctrl_4g"]) > 0.03:
        raise FitError(f"fitted 4.0 GHz point {vctrl:.4f} V against the bench's {figures['vctrl_4g']:.4f} V")
    if abs(kv / figures["kv_ghz_per_v"] - 1) > 0.25:
        raise FitError(f"fitted Kv {kv:.3f} GHz/V against the bench's {figures['kv_ghz_per_v']:.3f} GHz/V")
    say(f"4.0 GHz at {vctrl:.4f} V in band {code}, Kv {kv:.4f} GHz/V (bench {figures['kv_ghz_per_v']:.4f})")

    params.update({"ring_center_v": CENTER_V, "band_4g": code, "vctrl_4g": vctrl, "kv_ghz_per_v": kv,
                   "vctrl_leak_na": figures["vctrl_leak_na"], "cvar_ff": figures["cvar_ff"]})
    if not lock_only:
        params.update({"band_3g2": int(figures["band_3g2"]), "band_4g8": int(figures["band_4g8"])})
    if figures["cvar_ff"] < 0:
        raise FitError(f"cvar_ff = {figures['cvar_ff']} is negative")
    return params


def rising_fit(vctrl, frequency, code):
    """Polynomial of the highest degree, at most cubic, that rises over 0.15 to 0.5 V.

    Points bunched near a lock point can give a cubic that turns over beyond them, and a loop
    that passes the turn runs away, so the degree is lowered until the curve rises throughout."""
    grid = np.linspace(VCTRL_LOW, VCTRL_HIGH, 71) - CENTER_V
    for degree in range(min(3, len(set(vctrl)) - 1), 0, -1):
        fit = np.polyfit(vctrl - CENTER_V, frequency, degree)[::-1]
        if np.all(np.polyval(np.polyder(fit[::-1]), grid) > 0):
            return degree, np.pad(fit, (0, 4 - len(fit)))
    raise FitError(f"band {code}: the frequency does not rise with vctrl")


def polynomial(coefficients, vctrl):
    return sum(value * (vctrl - CENTER_V) ** power for power, value in enumerate(coefficients))


def slope(coefficients, vctrl):
    return sum(power * value * (vctrl - CENTER_V) ** (power - 1) for power, value in enumerate(coefficients) if power)


def lock_vctrl(coefficients, target):
    """vctrl in 0.15 to 0.5 V at which the curve gives target GHz."""
    grid = np.linspace(VCTRL_LOW, VCTRL_HIGH, 351)
    values = polynomial(coefficients, grid) - target
    crossing = np.nonzero(np.diff(np.sign(values)))[0]
    if len(crossing) == 0:
        raise FitError(f"the fitted curve does not reach {target} GHz within {VCTRL_LOW} to {VCTRL_HIGH} V")
    vctrl = grid[crossing[0]]
    for _ in range(30):
        vctrl -= (polynomial(coefficients, vctrl) - target) / slope(coefficients, vctrl)
    return float(vctrl)


def pump_codes(figures):
    """Up and down currents (uA) by range and code, from icp_SIDE_codeC_rangeR_ua."""
    found = {(side, high): {} for side in ("up", "dn") for high in (0, 1)}
    for name, value in figures.items():
        match = PUMP_CODE.match(name)
        if match:
            if isinstance(value, str):
                raise FitError(f"the pump bench printed {name} = {value}, not a finite number")
            found[match.group(1), int(match.group(3))][int(match.group(2))] = value
    for (side, high), currents in found.items():
        missing = [code for code in PUMP_CODES if code not in currents]
        if missing:
            raise FitError(f"the pump bench printed no icp_{side} in range {high} at codes {missing}")
    return found


def reference_vcp(figures, table, codes, fallback):
    """The vcp at which the per-code figures were read: the table row of code 13 nearest to them."""
    rows = table[(table[:, 0] == 13) & (table[:, 1] == 0)]
    if len(rows) == 0:
        return fallback
    distance = np.abs(rows[:, 3] - codes["up", 0][13]) + np.abs(rows[:, 4] - codes["dn", 0][13])
    return float(rows[int(np.argmin(distance)), 2])


def fit_pump(figures, table):
    """Pump current as (a0 + a1 trim) (1 + slope (vcp - vref)) on each side and in each range.

    The table's columns are code, range, vcp, up and down current."""
    require(figures, PUMP_FIGURES, "the pump bench")
    codes = pump_codes(figures)
    params = {}
    reference = 0.5 * (table[:, 2].min() + table[:, 2].max())
    if np.any(table[:, 3:5] <= 0):
        raise FitError("pump table: a current is not positive")
    if not set(table[:, 1]) <= {0.0, 1.0}:
        raise FitError("pump table: a range is neither 0 nor 1")

    # Take the slope in vcp from every code and range swept in vcp; the short form reads one vcp alone
    for side, column, name in (("up", 3, "up"), ("dn", 4, "down")):
        slopes = []
        for code, high in sorted(set(map(tuple, table[:, 0:2]))):
            points = table[(table[:, 0] == code) & (table[:, 1] == high)]
            if len(set(points[:, 2])) < 2:
                continue
            gradient, offset = np.polyfit(points[:, 2], points[:, column], 1)
            slopes.append(gradient / (offset + gradient * reference))
        for high, prefix in ((0, ""), (1, "_high")):
            trims = np.array(PUMP_CODES, dtype=float)
            currents = np.array([codes[side, high][code] for code in PUMP_CODES])
            if np.any(currents <= 0):
                raise FitError(f"icp_{side} in range {high} is not positive at every code")
            a1, a0 = np.polyfit(trims, currents, 1)
            params[f"pump_{name}{prefix}_a0_ua"] = a0
            params[f"pump_{name}{prefix}_a1_ua"] = a1
            say(f"pump {side}, range {high}: {a0:.3f} + {a1:.4f} x trim uA")
        params[f"pump_{name}_slope_per_v"] = float(np.mean(slopes)) if slopes else 0.0
        say(f"pump {side}: " + (f"{100 * np.mean(slopes):+.2f} %/V in vcp" if slopes
                                else "no vcp sweep, so no slope in vcp"))
    params["pump_vcp_reference_v"] = reference_vcp(figures, table, codes, reference)

    # Check the code steps of each range against the unit current
    for high, prefix in ((0, ""), (1, "_high")):
        unit = 0.5 * (params[f"pump_up{prefix}_a1_ua"] + params[f"pump_down{prefix}_a1_ua"])
        expected = RANGE_UNITS[high] * figures["iu_ua"]
        if abs(unit / expected - 1) > 0.2:
            raise FitError(f"code step {unit:.3f} uA in range {high} against {expected:.3f} uA from iu_ua")
    if figures["reset_ps"] <= 0:
        raise FitError(f"reset_ps = {figures['reset_ps']} is not positive")
    params.update({"iu_ua": figures["iu_ua"], "mismatch_pct": figures["mismatch_pct"],
                   "reset_ps": figures["reset_ps"], "vpreset_v": figures["vpreset_v"]})
    if not VCTRL_LOW <= figures["vpreset_v"] <= VCTRL_HIGH:
        raise FitError(f"vpreset_v = {figures['vpreset_v']} V is outside {VCTRL_LOW} to {VCTRL_HIGH} V")
    return params


def fit_subsampler(figures):
    require(figures, SUBSAMPLER_FIGURES, "the subsampler bench")
    return {name: figures[name] for name in SUBSAMPLER_FIGURES}


def passives(rscale, cscale):
    for name, value in (("rscale", rscale), ("cscale", cscale)):
        if not (math.isfinite(value) and 0.5 <= value <= 2.0):
            raise FitError(f"{name} = {value} is not a corner scale")
    return {"rscale": rscale, "cscale": cscale, "r1_ohm": 4e3 * rscale, "c1_f": 80e-12 * cscale,
            "c2_f": 1.5e-12 * cscale, "r3_ohm": 8e3 * rscale, "c3_f": 0.5e-12 * cscale, "fref_mhz": 400.0}


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![A-Za-z_])(\d+(?:\.\d*)?|\.\d+)(?:e([-+]?\d+))?(meg|[tgkmunpf])?(?![A-Za-z_])", re.I)
FILTER_ELEMENTS = {"r1": "r1_ohm", "c1": "c1_f", "c2": "c2_f", "r3": "r3_ohm", "c3": "c3_f"}


def element_value(text, scales):
    """Value of a netlist element such as {1.5p*cscale}, with the corner's scales."""
    expression = text.strip().strip("{}'")

    def number(match):
        value = float(match.group(1)) * 10 ** int(match.group(2) or 0)
        return repr(value * SUFFIX[match.group(3).lower()] if match.group(3) else value)

    expression = NUMBER.sub(number, expression)
    if not re.fullmatch(r"[0-9.e+\-*/() a-z_]*", expression, re.I):
        raise FitError(f"element value {text} is not a plain expression")
    try:
        value = eval(expression, {"__builtins__": {}}, dict(scales))
    except (NameError, SyntaxError, ZeroDivisionError, TypeError) as error:
        raise FitError(f"element value {text}: {error}") from None
    if not (isinstance(value, float) and math.isfinite(value) and value > 0):
        raise FitError(f"element value {text} is not a positive number")
    return value


def filter_passives(netlist, rscale, cscale):
    """R1, C1, C2, R3 and C3 of the loopfilter subcircuit in a netlist, at the corner's scales."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise FitError(f"cannot read the netlist: {error}") from None
    found, inside = {}, False
    scales = {"rscale": rscale, "cscale": cscale, "wires": 1.0}
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "loopfilter"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0].lower() in FILTER_ELEMENTS:
            if len(words) < 4:
                raise FitError(f"netlist line '{line}' has no value")
            found[FILTER_ELEMENTS[words[0].lower()]] = element_value(words[3], scales)
    missing = sorted(set(FILTER_ELEMENTS.values()) - set(found))
    if missing:
        raise FitError(f"the netlist's loopfilter lacks {', '.join(missing)}")
    return found


def fit(ring_folder, pump_folder, subsampler_folder, rscale, cscale, netlist=None, lock_only=False):
    """Parameters from the bench folders. A loop-only fit (lock_only, no subsampler folder) is
    for runs without the logic, which read neither the subsampler nor bands far from 4.0 GHz."""
    if subsampler_folder is None and not lock_only:
        raise FitError("the model with the logic needs the subsampler bench")
    ring_figures = read_figures(Path(ring_folder) / "bench.log")
    ring_table = read_csv(Path(ring_folder) / "ring_tuning.csv", ("band", "vctrl", "f_ghz"))
    pump_figures = read_figures(Path(pump_folder) / "bench.log")
    pump_table = read_csv(Path(pump_folder) / "pump_table.csv", ("code", "range", "vcp", "i_up_ua", "i_dn_ua"))
    params = passives(rscale, cscale)
    if netlist is not None:
        params.update(filter_passives(netlist, rscale, cscale))
    params.update(fit_ring(ring_figures, ring_table, lock_only))
    params.update(fit_pump(pump_figures, pump_table))
    if subsampler_folder is not None:
        params.update(fit_subsampler(read_figures(Path(subsampler_folder) / "bench.log")))
    return params


def write_params(path, params):
    lines = [f"{name} = {value:.10g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    params = read_figures(path)
    if not params:
        raise FitError(f"{path}: no parameters")
    garbled = [name for name, value in params.items() if isinstance(value, str)]
    if garbled:
        raise FitError(f"{path}: {', '.join(garbled)} not a finite number")
    return params


def corner_scale(value, name):
    if value is not None:
        return value
    text = os.environ.get(name)
    if text is None:
        raise FitError(f"${name} is not set and no value was given")
    try:
        return float(text)
    except ValueError:
        raise FitError(f"${name} = {text} is not a number") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ring", required=True, help="ring bench folder (bench.log, ring_tuning.csv)")
    parser.add_argument("--pump", required=True, help="pump bench folder (bench.log, pump_table.csv)")
    parser.add_argument("--subsampler", help="subsampler bench folder (bench.log), left out with --lock-only")
    parser.add_argument("--lock-only", action="store_true",
                        help="a fit for runs without the logic: the ring bench's lock form and no subsampler")
    parser.add_argument("--rscale", type=float, help="default $SIGNOFF_RSCALE")
    parser.add_argument("--cscale", type=float, help="default $SIGNOFF_CSCALE")
    parser.add_argument("--netlist", help="netlist holding the loopfilter subcircuit, whose R and C the model takes")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()
    try:
        params = fit(args.ring, args.pump, args.subsampler, corner_scale(args.rscale, "SIGNOFF_RSCALE"),
                     corner_scale(args.cscale, "SIGNOFF_CSCALE"), args.netlist, args.lock_only)
    except FitError as error:
        sys.exit(f"fit: {error}")
    write_params(args.output, params)
    say(f"{len(params)} parameters written to {args.output}")


if __name__ == "__main__":
    main()
