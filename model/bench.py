#!/usr/bin/env python3
"""Model bench: the real-number model of BOGLE around its logic"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FREF_HZ = 400e6
PERIOD_PS = 1e12 / FREF_HZ
BANDS = 32
GATE_CYCLES = 16
HOP_PPM = 100.0
HOP_RUNS = 16
HOP_FRACTION = 0x2000
HOP_SETTLE = 1200
HOP_RECORD = 800
STEP_PS = 10.0
RESPONSE_CYCLES = 2048
RESPONSE_LEAD = 2048
READY_TIMEOUT = 1100000
SPUR_FRACTIONS = (0x0100, 0x0400, 0x1000, 0x2000)
SPUR_CYCLES = 4096
SPUR_SETTLE = 1024
# The pump unit at 0.15 leaves the high range's top code well short of 10 MHz at every corner
FAIL_IU_SCALE = 0.15
# A good part calibrates with its ring gain or its pump unit moved this far from the fitted value
ROBUSTNESS = {"ring_low": {"ring_gain": 0.6}, "ring_high": {"ring_gain": 1.6},
              "pump_low": {"iu_scale": 0.7}, "pump_high": {"iu_scale": 1.3}}
LOCK_CYCLES = 256
# A 1.25% hop toward the middle of the range at N = 8 and 12, and downward at N = 10
EXCURSION_HOPS = {8: (8, 0x199A), 10: (9, 0xE000), 12: (11, 0xD99A)}
UNREAD_SUBSAMPLER = {"offset_ps": 0.0, "decision_delay_ps": 1.0}
MODEL_SOURCES = ("bogle_model_config.sv", "bogle_model_filter.sv", "bogle_model_ring.sv",
                 "bogle_model_pump.sv", "bogle_model_divider.sv", "bogle_model_subsampler.sv",
                 "bogle_model.sv")

# Register map of the logic
CTRL, NINT, NFRAC, BAND, TRIM, STATUS, CAL_GAIN, CAL_ZERO, CAL_SLOPE = range(9)
TABLES_PACKAGE = "bogle_calibration_tables_pkg.sv"
CTRL_ENABLE, CTRL_FRACTIONAL, CTRL_PREDISTORTION, CTRL_CALIBRATE = 0x01, 0x02, 0x04, 0x08
CTRL_BAND_OVERRIDE, CTRL_TRIM_OVERRIDE = 0x10, 0x20
STATUS_LOCKED, STATUS_CAL_DONE, STATUS_CAL_FAIL = 0x01, 0x08, 0x10


class BenchError(RuntimeError):
    pass


class ModelStopped(BenchError):
    """The model itself stopped or wrote a log that cannot be read."""


def say(text):
    print(f"model bench: {text}", file=sys.stderr, flush=True)


# Model configuration from the fitted parameters

def filter_modes(params):
    """Modal form of the loop filter: nodes C1 top, vcp and vctrl, time in ps."""
    r1, c1, c2 = params["r1_ohm"], params["c1_f"], params["c2_f"]
    r3, c3 = params["r3_ohm"], params["c3_f"] + params["cvar_ff"] * 1e-15
    a = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
                  [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2)],
                  [0.0, 1 / (r3 * c3), -1 / (r3 * c3)]])
    values, vectors = np.linalg.eig(a)
    if np.max(np.abs(values.imag)) > 0:
        raise BenchError("the loop filter has complex modes")
    values, vectors = values.real, vectors.real
    order = np.argsort(-values)
    values, vectors = values[order], vectors[:, order]

    # The network has no path to ground, so one mode integrates exactly
    values[np.abs(values) < 1e-9 * np.max(np.abs(values))] = 0.0
    inverse = np.linalg.inv(vectors)
    pump = inverse @ np.array([0.0, 1 / c2, 0.0])
    leak = inverse @ np.array([0.0, 0.0, 1 / c3])
    config = {}
    for mode in range(3):
        config[f"filter_lambda{mode}"] = values[mode] * 1e-12
        config[f"filter_pump_gain{mode}"] = pump[mode] * 1e-18
        config[f"filter_leak_gain{mode}"] = leak[mode] * 1e-21
        for node in range(3):
            config[f"filter_to_node{node}_{mode}"] = vectors[node, mode]
            config[f"filter_from_node{mode}_{node}"] = inverse[mode, node]
    return config


def measured_bands(params):
    bands = {}
    for code in range(BANDS):
        if f"ring_band{code}_c0" in params:
            bands[code] = [params[f"ring_band{code}_c{power}"] for power in range(4)]
    if len(bands) < 2:
        raise BenchError("the parameters hold fewer than two band curves")
    return bands


def band_curves(params):
    """Curves of all 32 bands. Measured bands are used as fitted. A band between two measured
    bands has 1/f^2 linear in the band code (the band capacitance), and a band beyond them
    the frequency ratio per code of the two outermost measured bands on that side."""
    measured = measured_bands(params)
    codes = sorted(measured)
    grid = np.linspace(0.1, 0.55, 10)
    center = params["ring_center_v"]
    curves = {}
    for code in range(BANDS):
        if code in measured:
            curves[code] = measured[code]
            continue
        if code < codes[0] or code > codes[-1]:
            pair = codes[:2] if code < codes[0] else codes[-2:]
            near = pair[0] if code < codes[0] else pair[1]
            values = [np.polyval(measured[band][::-1], grid - center) for band in pair]
            ratio = (values[1] / values[0]) ** (1 / (pair[1] - pair[0]))
            frequency = np.polyval(measured[near][::-1], grid - center) * ratio ** (code - near)
        else:
            low = max(band for band in codes if band < code)
            high = min(band for band in codes if band > code)
            inverse = [1 / np.polyval(measured[band][::-1], grid - center) ** 2 for band in (low, high)]
            share = (code - low) / (high - low)
            frequency = 1 / np.sqrt(inverse[0] + share * (inverse[1] - inverse[0]))
        curves[code] = list(np.polyfit(grid - center, frequency, 3)[::-1])
    return curves


def pump_ua(params, trim, vcp, scale=1.0, high_range=0):
    """Up and down currents (uA) at a trim code, pump range and vcp."""
    prefix = "_high" if high_range else ""
    up = (params[f"pump_up{prefix}_a0_ua"] + params[f"pump_up{prefix}_a1_ua"] * trim) * \
        (1 + params["pump_up_slope_per_v"] * (vcp - params["pump_vcp_reference_v"]))
    down = (params[f"pump_down{prefix}_a0_ua"] + params[f"pump_down{prefix}_a1_ua"] * trim) * \
        (1 + params["pump_down_slope_per_v"] * (vcp - params["pump_vcp_reference_v"]))
    return up * scale, down * scale


def scaled_gain(coefficients, gain, at):
    """Tuning curve whose slope is gain times the given one, with the frequency at vctrl
    at (about the curve's centre) unchanged."""
    fixed = float(np.polyval(coefficients[::-1], at))
    scaled = [gain * value for value in coefficients]
    scaled[0] += (1 - gain) * fixed
    return scaled


def model_config(params, ring_gain=1.0, **settings):
    """Model settings from the fitted parameters. ring_gain scales every band's slope about
    the search vctrl, so band search keeps its band and the lock point moves."""
    config = {name: params[name] for name in ("reset_ps", "decision_delay_ps", "offset_ps", "vpreset_v", "fref_mhz",
                                               "ring_center_v", "pump_vcp_reference_v")}

    # The ring bench prints the current drawn out of vctrl; the model takes the current into it
    config["vctrl_inflow_na"] = -params["vctrl_leak_na"]
    for side in ("up", "down"):
        for name in ("a0_ua", "a1_ua", "high_a0_ua", "high_a1_ua", "slope_per_v"):
            config[f"pump_{side}_{name}"] = params[f"pump_{side}_{name}"]
    config.update(filter_modes(params))
    search = params["vpreset_v"] - params["ring_center_v"]
    for code, coefficients in band_curves(params).items():
        for power, value in enumerate(scaled_gain(coefficients, ring_gain, search)):
            config[f"ring_band{code}_c{power}"] = value
    config.update(settings)
    return config


def write_config(path, config):
    Path(path).write_text("".join(f"{name} = {value:.17g}\n" for name, value in config.items()))


# Build and run

def logic_sources(choice=None):
    """The real logic once rtl/bogle_digital.sv exists, else the stand-in top."""
    choice = choice or os.environ.get("BOGLE_MODEL_LOGIC", "auto")
    real = (ROOT / "rtl" / "bogle_digital.sv").exists() if choice == "auto" else choice == "real"
    packages = package_order(sorted((ROOT / "rtl").glob("**/*_pkg.sv")))
    if real:
        modules = sorted(path for path in (ROOT / "rtl").glob("*.sv") if not path.name.endswith("_pkg.sv"))
        return "real", packages + modules
    return "stand-in", [ROOT / "rtl" / "bogle_mash.sv", ROOT / "model" / "bogle_digital_stand_in.sv"]


def package_order(paths):
    """Packages ahead of every package that refers to them."""
    names = {path: path.stem for path in paths}
    texts = {path: path.read_text() for path in paths}
    ordered = []
    while len(ordered) < len(paths):
        ready = [path for path in paths if path not in ordered and
                 not any(f"{names[other]}::" in texts[path] for other in paths
                         if other not in ordered and other != path)]
        if not ready:
            raise BenchError("the packages in rtl/ refer to each other in a circle")
        ordered.append(ready[0])
    return ordered


def corner_tables(params, folder):
    """Calibration tables for the varactor load and capacitor scale fitted at the corner."""
    sys.path.insert(0, str(ROOT / "rtl" / "gen"))
    import calibration_tables
    c3 = (params["c3_f"] + params["cvar_ff"] * 1e-15) / params["c1_f"]
    cscale = params["c1_f"] / calibration_tables.C1_F
    path = Path(folder).resolve() / "tables" / TABLES_PACKAGE
    path.parent.mkdir(parents=True, exist_ok=True)
    say(f"calibration tables for {params['cvar_ff']:.1f} fF of varactor and C1 of {params['c1_f'] * 1e12:.2f} pF, "
        f"C3 over C1 {c3:.5f}")
    calibration_tables.write_package(path, c3, params["cvar_ff"] * 1e-15, cscale)
    return path


def build(folder, logic=None, tables=None):
    folder = Path(folder).resolve()
    kind, sources = logic_sources(logic)
    if tables is not None:
        sources = [tables if path.name == TABLES_PACKAGE else path for path in sources]
    binary = folder / "obj" / "Vbogle_model"
    defines = []
    if kind == "real":
        text = (ROOT / "rtl" / "bogle_digital.sv").read_text()
        if re.search(r"logic\s+\[19:0\]\s+modulator_input", text) and re.search(r"logic\s+mash_enable", text):
            defines = ["-DBOGLE_MODULATOR_VISIBLE"]
    # An undriven reset has no edge in two-state simulation, so X-to-0 is taken as one
    command = ["verilator", "--binary", "--timing", "-O3", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "--x-initial-edge", "--timescale", "1ps/1fs", "--top-module", "bogle_model",
               "-Mdir", str(folder / "obj"), "-CFLAGS", "-O1"] + defines
    command += [str(path) for path in sources] + [str(ROOT / "model" / name) for name in MODEL_SOURCES]
    say(f"building the model with the {kind} logic")
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not binary.exists():
        raise BenchError(f"the model did not build, see {folder / 'build.log'}")
    return kind, binary


@dataclass
class ModelRun:
    name: str
    cycles: np.ndarray = None
    errors: dict = field(default_factory=dict)
    marks: dict = field(default_factory=dict)
    reads: list = field(default_factory=list)
    writes: list = field(default_factory=list)
    assertions: list = field(default_factory=list)
    divider_edges: list = field(default_factory=list)
    inflow_na: float = None
    info: dict = field(default_factory=dict)
    end_cycle: int = None
    seconds: float = 0.0

    def read(self, address):
        values = [value for cycle, where, value in self.reads if where == address]
        if not values:
            raise BenchError(f"{self.name}: register {address} was not read")
        return values[-1]

    def rows(self, first, last):
        """Reference-edge rows with first <= cycle < last."""
        cycle = self.cycles[:, 0]
        chosen = self.cycles[(cycle >= first) & (cycle < last)]
        if len(chosen) != last - first:
            raise BenchError(f"{self.name}: cycles {first} to {last} are not all in the log")
        return chosen


def parse_log(path, name):
    """Read a model log. Each line starts with its kind:

    R cycle time_ps phase vctrl vcp band trim hold modulus sub_en q   at every reference edge
    P cycle error_ps                                                   at every PFD reset
    M name cycle time_ps, W cycle address value, D cycle address value  marks, writes, reads
    A cycle text, F time_ps, I name value, E cycle time_ps failures pairs"""
    run = ModelRun(name)
    rows = []
    ended = False
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        parts = line.split()
        if not parts:
            continue
        try:
            if parts[0] == "R":
                rows.append([float(value) for value in parts[1:12]])
            elif parts[0] == "P":
                run.errors[int(parts[1])] = float(parts[2])
            elif parts[0] == "M":
                run.marks.setdefault(parts[1], []).append((int(parts[2]), float(parts[3])))
            elif parts[0] == "D":
                run.reads.append((int(parts[1]), int(parts[2]), int(parts[3])))
            elif parts[0] == "W":
                run.writes.append((int(parts[1]), int(parts[2]), int(parts[3])))
            elif parts[0] == "A":
                run.assertions.append(" ".join(parts[2:]))
            elif parts[0] == "F":
                run.divider_edges.append(float(parts[1]))
            elif parts[0] == "I":
                run.info[parts[1]] = float(parts[2])
                if parts[1] == "inflow_na":
                    run.inflow_na = float(parts[2])
            elif parts[0] == "E":
                run.end_cycle = int(parts[1])
                ended = True
            else:
                raise ValueError(parts[0])
        except (ValueError, IndexError):
            raise ModelStopped(f"{path}, line {number}: unreadable: {line[:60]}") from None
    if not ended:
        raise ModelStopped(f"{path}: the model run did not end")
    run.cycles = np.array(rows) if rows else np.zeros((0, 11))
    return run


def run_model(binary, config, scenario, folder, name):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    write_config(folder / f"{name}.config", config)
    (folder / f"{name}.scenario").write_text("\n".join(scenario + ["end"]) + "\n")
    log = folder / f"{name}.log"
    if log.exists():
        log.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run([str(binary), f"+config={folder / (name + '.config')}",
                             f"+scenario={folder / (name + '.scenario')}", f"+log={log}"],
                            capture_output=True, text=True, cwd=folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelStopped(f"{name}: the model stopped with status {result.returncode}, see {folder / (name + '.out')}")
    run = parse_log(log, name)
    run.seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    say(f"{name}: {run.end_cycle} reference cycles in {run.seconds:.1f} s of CPU, "
        f"{len(run.assertions)} assertion failures")
    return run


# Measurements

def output_delay_ps(rows, modulus):
    """Delay of the output clock against the ideal one, at each reference edge (ps)."""
    return rows[:, 1] - rows[:, 2] / (modulus * FREF_HZ * 1e-12)


def loop_response(delay_ps, step_ps, frequencies_hz):
    """Closed-loop response from a reference delay step at the first sample.

    delay_ps holds the output delay at the reference edges from the last edge before the step
    on. The step response is differenced into an impulse response and transformed."""
    delay_ps = np.asarray(delay_ps, dtype=float)
    if delay_ps.ndim != 1 or len(delay_ps) < 64 or not np.all(np.isfinite(delay_ps)):
        raise BenchError("the step response needs 64 finite samples or more")
    if step_ps == 0:
        raise BenchError("the step is zero")
    impulse = np.diff(delay_ps) / step_ps
    if abs(np.sum(impulse) - 1) > 0.02 or np.max(np.abs(impulse[-16:])) > 1e-3:
        raise BenchError(f"the step response has not settled (final {np.sum(impulse):.4f} of the step)")
    cycles = np.arange(len(impulse))
    omega = 2 * np.pi * np.asarray(frequencies_hz)[:, None] / FREF_HZ
    return np.exp(-1j * omega * cycles[None, :]) @ impulse


def bandwidth_peaking(frequencies_hz, response):
    """-3 dB frequency (MHz) and peaking (dB) of a closed-loop response."""
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    magnitude = 20 * np.log10(np.abs(response))
    if len(frequencies_hz) < 8 or np.any(np.diff(frequencies_hz) <= 0):
        raise BenchError("the frequency grid must rise")
    if abs(magnitude[0]) > 0.5:
        raise BenchError(f"the response reads {magnitude[0]:.2f} dB at the lowest frequency, not 0 dB")
    peak = int(np.argmax(magnitude))
    below = np.nonzero(magnitude[peak:] < -10 * np.log10(2))[0]
    if len(below) == 0:
        raise BenchError("the response does not fall 3 dB within the grid")
    index = peak + below[0]
    low, high = magnitude[index - 1], magnitude[index]
    share = (-10 * np.log10(2) - low) / (high - low)
    bandwidth = math.exp(math.log(frequencies_hz[index - 1]) +
                         share * (math.log(frequencies_hz[index]) - math.log(frequencies_hz[index - 1])))
    return bandwidth / 1e6, max(0.0, float(magnitude[peak]))


def gate_readings(times_ps, phases, request_ps):
    """Frequency (Hz) over sliding gates of 16 reference cycles, at each gate's centre (ns
    from the request)."""
    times_ps, phases = np.asarray(times_ps, dtype=float), np.asarray(phases, dtype=float)
    if len(times_ps) != len(phases) or len(times_ps) <= GATE_CYCLES:
        raise BenchError("gate readings need more than 16 reference edges")
    if np.any(np.diff(times_ps) <= 0):
        raise BenchError("reference edge times must rise")
    span = times_ps[GATE_CYCLES:] - times_ps[:-GATE_CYCLES]
    frequency = (phases[GATE_CYCLES:] - phases[:-GATE_CYCLES]) / span * 1e12
    centre = 0.5 * (times_ps[GATE_CYCLES:] + times_ps[:-GATE_CYCLES]) - request_ps
    return centre / 1e3, frequency


def settling_ns(centre_ns, frequency_hz, target_hz, limit_ppm=HOP_PPM, strict=True):
    """Time from the request to the centre of the last reading outside the limit.

    A strict reading fails when the record ends less than eight readings after it. A single
    run carries the MASH noise, so its last reading outside may fall anywhere."""
    error = np.abs(np.asarray(frequency_hz) / target_hz - 1) * 1e6
    outside = np.nonzero(error > limit_ppm)[0]
    if len(outside) == 0:
        raise BenchError("no reading is outside the limit, so the hop is not in the record")
    last = outside[-1]
    if strict and last >= len(error) - 8:
        raise BenchError(f"still {error[-1]:.0f} ppm off at the end of the record")
    return float(centre_ns[last])


def hop_figures(runs, target_hz):
    """Settling of the mean over runs and of the worst single run.

    runs holds (centre_ns, frequency_hz) pairs on one common gate grid."""
    if len(runs) == 0:
        raise BenchError("no hop runs")
    centre = runs[0][0]
    for other, _ in runs[1:]:
        if len(other) != len(centre) or np.max(np.abs(other - centre)) > 0.01:
            raise BenchError("the hop runs do not share one gate grid")
    mean = np.mean([frequency for _, frequency in runs], axis=0)
    singles = [settling_ns(centre, frequency, target_hz, strict=False) for _, frequency in runs]
    return settling_ns(centre, mean, target_hz), max(singles), mean


FLAT_TOP = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)


def phase_spectrum(delay_ps, carrier_hz):
    """Amplitude of each tone of the output phase (rad), and its frequency (Hz)."""
    delay_ps = np.asarray(delay_ps, dtype=float)
    if len(delay_ps) < 256 or not np.all(np.isfinite(delay_ps)):
        raise BenchError("a spectrum needs 256 finite samples or more")
    count = len(delay_ps)
    index = np.arange(count)
    trend = np.polyfit(index, delay_ps, 1)
    phase = 2 * np.pi * carrier_hz * (delay_ps - np.polyval(trend, index)) * 1e-12
    angle = 2 * np.pi * index / count
    window = sum((-1) ** k * value * np.cos(k * angle) for k, value in enumerate(FLAT_TOP))
    amplitude = 2 * np.abs(np.fft.rfft(phase * window)) / np.sum(window)
    return np.fft.rfftfreq(count, 1 / FREF_HZ), amplitude


def worst_spur(delay_ps, carrier_hz, lowest_bin=6):
    """Largest sideband (dBc) and its offset (Hz), above the window's reach around DC."""
    frequency, amplitude = phase_spectrum(delay_ps, carrier_hz)
    index = lowest_bin + int(np.argmax(amplitude[lowest_bin:]))
    return 20 * math.log10(max(amplitude[index], 1e-30) / 2), float(frequency[index])


def vctrl_span(run, first, last):
    """Lowest and highest vctrl at the reference edges with first <= cycle < last."""
    vctrl = run.rows(first, last)[:, 3]
    return float(vctrl.min()), float(vctrl.max())


def excursion_commands(modulus, control):
    """Lock at the target, then the 1.25% hop of that modulus with predistortion on.

    Fractional mode goes on first with predistortion off, so that at N = 12 the set-point
    moves to 11.99 without passing through the filter, and predistortion follows."""
    nint, nfrac = EXCURSION_HOPS[modulus]
    fractional = (control | CTRL_FRACTIONAL) & ~CTRL_PREDISTORTION
    return [f"wait {LOCK_CYCLES}", "mark lock", f"wait {LOCK_CYCLES}", f"write {CTRL} {fractional}",
            f"wait {LOCK_CYCLES}", f"write {CTRL} {fractional | CTRL_PREDISTORTION}", "wait 16", "mark excursion"] \
        + setpoint_commands(nint, nfrac) + [f"wait {HOP_SETTLE}", "mark excursion_end"]


def excursion_figures(run, modulus, hop_windows=()):
    """Band, lock vctrl and the vctrl extremes of calibration and hops at one modulus.

    The lock vctrl is the mean over LOCK_CYCLES from the lock mark; each hop window is a pair of
    cycles (request, end). The calibration extremes come from the model's own tracking while the
    subsampler runs, since the log is off during calibration."""
    for name in ("lock", "excursion", "excursion_end"):
        if name not in run.marks:
            raise BenchError(f"{run.name}: no {name} mark in the log")
    lock = run.marks["lock"][-1][0]
    windows = [(run.marks["excursion"][-1][0], run.marks["excursion_end"][-1][0])] + list(hop_windows)
    spans = [vctrl_span(run, first, last) for first, last in windows]
    for name in ("calibration_low_v", "calibration_high_v"):
        if name not in run.info:
            raise BenchError(f"{run.name}: the model wrote no {name}")
    if run.info["calibration_low_v"] > run.info["calibration_high_v"]:
        raise BenchError(f"{run.name}: the model saw no calibration step after acquisition")
    suffix = f"n{modulus}"
    found = {f"band_{suffix}": status_of(run)["band"],
             f"vctrl_lock_{suffix}": float(np.mean(run.rows(lock, lock + LOCK_CYCLES)[:, 3])),
             f"vctrl_cal_low_{suffix}": run.info["calibration_low_v"],
             f"vctrl_cal_high_{suffix}": run.info["calibration_high_v"],
             f"vctrl_hop_low_{suffix}": min(low for low, _ in spans),
             f"vctrl_hop_high_{suffix}": max(high for _, high in spans)}
    say(f"N = {modulus}: band {found['band_' + suffix]}, lock at {found['vctrl_lock_' + suffix]:.4f} V, "
        f"calibration {found['vctrl_cal_low_' + suffix]:.4f} to {found['vctrl_cal_high_' + suffix]:.4f} V, "
        f"hops {found['vctrl_hop_low_' + suffix]:.4f} to {found['vctrl_hop_high_' + suffix]:.4f} V")
    return found


# Scenarios

def true_loop(params, trim, modulus=10.0, secant=None, high_range=0):
    """K = Icp Kv R1 / N (Hz) and fz (Hz) of the fitted blocks at a trim, with Kv the slope at
    the lock point, or the mean slope between the lock points of the two moduli in secant."""
    band = int(params["band_4g"])
    coefficients = band_curves(params)[band]
    vctrl = fit.lock_vctrl(coefficients, modulus * FREF_HZ / 1e9)
    kv = fit.slope(coefficients, vctrl) * 1e9
    if secant is not None:
        low, high = (fit.lock_vctrl(coefficients, n * FREF_HZ / 1e9) for n in secant)
        kv = (secant[1] - secant[0]) * FREF_HZ / (high - low)
    up, down = pump_ua(params, trim, vctrl, high_range=high_range)
    icp = 0.5 * (up + down) * 1e-6
    return icp * kv * params["r1_ohm"] / modulus, 1 / (2 * math.pi * params["r1_ohm"] * params["c1_f"]), vctrl


def start_commands(kind, params, control, trim=None, modulus=10):
    """Reset release, then the overrides that the stand-in needs in place of band search
    and calibration."""
    commands = ["log 0", "release", "wait 8"]
    if kind == "stand-in":
        control |= CTRL_BAND_OVERRIDE | CTRL_TRIM_OVERRIDE
        band = int(params[{8: "band_3g2", 12: "band_4g8"}.get(modulus, "band_4g")])
        commands += [f"write {BAND} {band}", f"write {TRIM} {13 if trim is None else trim}"]
    commands.append(f"write {CTRL} {control}")
    return commands


def setpoint_commands(nint, nfrac):
    return [f"write {NINT} {nint}", f"write {NFRAC} {nfrac}"]


def status_commands():
    return [f"read {address}" for address in (STATUS, BAND, TRIM, CAL_GAIN, CAL_ZERO, CAL_SLOPE)]


def response_commands():
    return [f"wait {RESPONSE_LEAD}", f"step {STEP_PS}", f"wait {RESPONSE_CYCLES}"]


def measure_response(run, modulus=10):
    """Bandwidth and peaking from the logged step."""
    marks = run.marks.get("step")
    if not marks:
        raise BenchError(f"{run.name}: no step in the log")
    first = marks[-1][0]
    before = output_delay_ps(run.rows(first - 201, first), modulus)
    if abs(before[-1] - before[0]) > 0.02 * abs(marks[-1][1]):
        raise BenchError(f"{run.name}: the output moved {before[-1] - before[0]:.3f} ps in the 200 cycles "
                         "before the step")
    rows = run.rows(first - 1, first + RESPONSE_CYCLES - 1)
    frequencies = np.geomspace(0.2e6, 100e6, 600)
    response = loop_response(output_delay_ps(rows, modulus), marks[-1][1], frequencies)
    return bandwidth_peaking(frequencies, response)


def hop_commands(predistortion, control):
    control = (control | CTRL_FRACTIONAL) & ~CTRL_PREDISTORTION
    if predistortion:
        control |= CTRL_PREDISTORTION
    commands = [f"write {CTRL} {control}"]

    # Start each hop from its own MASH state: the start set-point is 10 + (run + 1) / 65536
    for run in range(HOP_RUNS):
        commands += setpoint_commands(10, run + 1) + [f"wait {HOP_SETTLE}", f"mark hop{run}"]
        commands += setpoint_commands(10, HOP_FRACTION) + [f"wait {HOP_RECORD}"]
    return commands


def measure_hops(run, label):
    target = (10 + HOP_FRACTION / 65536) * FREF_HZ
    requests = [cycle for cycle, address, value in run.writes if address == NFRAC and value == HOP_FRACTION]
    if len(requests) != HOP_RUNS:
        raise BenchError(f"{run.name}: {len(requests)} hop requests in the log, {HOP_RUNS} expected")
    readings = []
    for request in requests:
        starts = [(cycle, value) for cycle, address, value in run.writes if address == NFRAC and cycle < request]
        start_n = 10 + starts[-1][1] / 65536 if starts else 10.0
        rows = run.rows(request - GATE_CYCLES, request + HOP_RECORD - 20)
        before = run.rows(request - 450, request - 50)
        offset = (before[-1, 2] - before[0, 2]) / (before[-1, 1] - before[0, 1]) * 1e12 / (start_n * FREF_HZ) - 1
        if abs(offset) > 10e-6:
            raise BenchError(f"{run.name}: {offset * 1e6:.1f} ppm off the start set-point before the hop")
        reference_time = run.rows(request, request + 1)[0, 1]
        readings.append(gate_readings(rows[:, 1], rows[:, 2], reference_time))
    mean_ns, single_ns, _ = hop_figures(readings, target)
    say(f"{label}: mean of {HOP_RUNS} runs settles in {mean_ns:.1f} ns, worst single run {single_ns:.1f} ns")
    return mean_ns, single_ns


def spur_commands(control):
    # Start each record from integer mode, which clears the modulator, as a part entering
    # fractional mode does; a history of hops leaves the accumulators at an arbitrary seed that
    # breaks up the pattern and hides its tones
    commands = []
    for fraction in SPUR_FRACTIONS:
        commands += [f"write {CTRL} {control & ~CTRL_FRACTIONAL}"] + setpoint_commands(10, fraction)
        commands += [f"wait {SPUR_SETTLE}", f"write {CTRL} {control | CTRL_FRACTIONAL | CTRL_PREDISTORTION}",
                     f"wait {SPUR_SETTLE}", f"mark spur{fraction}", f"wait {SPUR_CYCLES}"]
    return commands


def measure_spurs(run):
    worst = None
    for fraction in SPUR_FRACTIONS:
        marks = run.marks.get(f"spur{fraction}")
        if not marks:
            raise BenchError(f"{run.name}: no spur record for fraction {fraction}")
        first = marks[-1][0]
        modulus = 10 + fraction / 65536
        rows = run.rows(first, first + SPUR_CYCLES)
        level, offset = worst_spur(output_delay_ps(rows, modulus), modulus * FREF_HZ)
        say(f"N = {modulus:.6f}: largest sideband {level:.1f} dBc at {offset / 1e6:.3f} MHz")
        if worst is None or level > worst[0]:
            worst = (level, modulus, offset)
    return worst


def status_of(run):
    """Register fields at the end of a run; BAND and TRIM read the code in use in [12:8], and
    TRIM the pump range in use in [13]."""
    return {"status": run.read(STATUS), "band": run.read(BAND) >> 8 & 31, "trim": run.read(TRIM) >> 8 & 31,
            "high_range": run.read(TRIM) >> 13 & 1,
            "gain": run.read(CAL_GAIN), "zero": run.read(CAL_ZERO),
            "slope": run.read(CAL_SLOPE) - (run.read(CAL_SLOPE) >> 15 << 16)}


def check_assertions(run):
    if run.assertions:
        raise BenchError(f"{run.name}: {len(run.assertions)} assertion failures, first: {run.assertions[0]}")


SCENARIO_NAMES = ("main", "untrimmed", "n8", "n12", "cal_fail", "creep")
SCENARIO_JOBS = int(os.environ.get("BOGLE_SCENARIO_JOBS", "4"))


def model_bench(params_path, folder, robustness=False):
    """Run every scenario and return the model bench's figures and the problems met. A
    scenario that fails leaves its figures out and adds its problem."""
    params = fit.read_params(params_path)
    folder = Path(folder)
    kind, binary = build(folder, tables=corner_tables(params, folder))
    control = CTRL_ENABLE | CTRL_PREDISTORTION | CTRL_CALIBRATE
    config = model_config(params)
    ready = [f"wait_ready {READY_TIMEOUT} {STATUS_CAL_FAIL}", "log 1"]
    figures = {"logic_stand_in": 1 if kind == "stand-in" else 0}
    problems = []
    say(f"DC current into vctrl {-params['vctrl_leak_na']:.3f} nA (the ring draws {params['vctrl_leak_na']:.3f} nA)")

    def ready_run(name, commands, settings=None):
        # A calibration that reports failure leaves the loop locked at the trim it reached, so the
        # run goes on and its figures are those of that trim.
        run = run_model(binary, settings or config, commands, folder, name)
        check_assertions(run)
        status = status_of(run)["status"] if run.reads else 0
        failed = bool(status & STATUS_CAL_FAIL and status & STATUS_LOCKED)
        figures[f"cal_failed_{name}"] = int(failed)
        if failed:
            say(f"{name}: calibration reported failure (STATUS 0x{status:04x}), figures at the trim it left")
        elif "ready" not in run.marks:
            raise BenchError(f"{name}: the logic never reported ready (STATUS 0x{status:04x})")
        return run

    # Lock and calibrate at N = 10, then the response, hops and spurs
    def main_run():
        run = ready_run("main", start_commands(kind, params, control) + ready + status_commands()
                        + response_commands() + hop_commands(True, control) + hop_commands(False, control)
                        + spur_commands(control) + setpoint_commands(10, 0) + excursion_commands(10, control))
        status = status_of(run)
        requests = [cycle for cycle, address, value in run.writes if address == NFRAC and value == HOP_FRACTION]
        figures.update(excursion_figures(run, 10, [(request, request + HOP_RECORD)
                                                   for request in requests[:HOP_RUNS]]))

        # Take Kv in the band that band search chose, which can be a neighbour of band_4g
        in_use = dict(params, band_4g=status["band"])
        gain, zero, _ = true_loop(in_use, status["trim"], high_range=status["high_range"])
        step_gain, _, _ = true_loop(in_use, status["trim"], secant=(10 - 1 / 32, 10 + 1 / 32),
                                    high_range=status["high_range"])
        figures.update({"trim": status["trim"], "trim_n10": status["trim"], "range_n10": status["high_range"],
                        "gain_true_mhz": gain / 1e6,
                        "gain_true_step_mhz": step_gain / 1e6, "zero_true_khz": zero / 1e3,
                        "gain_fitted_mhz": status["gain"] / 256, "zero_fitted_khz": status["zero"] / 16})
        figures.update(calibration_errors(status, gain, zero, 10))

        # Gain at the hop's midpoint, from the fitted gain and slope and from the blocks
        midpoint = HOP_FRACTION / 2 / 65536
        true_midpoint, _, _ = true_loop(in_use, status["trim"], modulus=10 + midpoint, high_range=status["high_range"])
        fitted_midpoint = (status["gain"] + status["slope"] * midpoint) / 256
        figures.update({"gain_mid_true_mhz": true_midpoint / 1e6, "gain_mid_fitted_mhz": fitted_midpoint,
                        "gain_mid_error_pct": (fitted_midpoint * 1e6 / true_midpoint - 1) * 100,
                        "gain_slope_fitted_mhz": status["slope"] / 256})
        say(f"midpoint gain at N = {10 + midpoint:.4f}: fitted {fitted_midpoint:.3f} MHz, true "
            f"{true_midpoint / 1e6:.3f} MHz ({figures['gain_mid_error_pct']:+.2f}%), fitted slope "
            f"{status['slope'] / 256:.2f} MHz per unit of N")
        figures["bw_mhz"], figures["peaking_db"] = measure_response(run)
        figures["hop_ns"], figures["hop_single_ns"] = measure_hops_slice(run, 0, "predistortion on")
        figures["hop_nopd_ns"], _ = measure_hops_slice(run, 1, "predistortion off")
        level, modulus, offset = measure_spurs(run)
        figures.update({"frac_spur_dbc": level, "frac_spur_n": modulus, "frac_spur_offset_mhz": offset / 1e6})

    # Untrimmed: the same loop with calibration off
    def untrimmed_run():
        run = ready_run("untrimmed", start_commands(kind, params, control & ~CTRL_CALIBRATE) + ready
                        + status_commands() + response_commands())
        figures["bw_untrimmed_mhz"], figures["peaking_untrimmed_db"] = measure_response(run)
        figures["trim_untrimmed"] = status_of(run)["trim"]

    # Trim chosen at N = 8 and 12
    def trim_run(modulus):
        run = ready_run(f"n{modulus}", start_commands(kind, params, control, modulus=modulus)
                        + setpoint_commands(modulus, 0) + ready + status_commands()
                        + excursion_commands(modulus, control))
        status = status_of(run)
        figures[f"trim_n{modulus}"] = status["trim"]
        figures[f"range_n{modulus}"] = status["high_range"]
        figures.update(excursion_figures(run, modulus))
        gain, zero, _ = true_loop(dict(params, band_4g=status["band"]), status["trim"], modulus=modulus,
                                  high_range=status["high_range"])
        figures.update(calibration_errors(status, gain, zero, modulus))

    def trim_run_8():
        trim_run(8)

    def trim_run_12():
        trim_run(12)

    # Pump DAC too weak for 10 MHz at trim 31
    def failure_run():
        run = run_model(binary, model_config(params, iu_scale=FAIL_IU_SCALE), start_commands(kind, params, control)
                        + [f"wait_status {STATUS_CAL_DONE | STATUS_CAL_FAIL} {READY_TIMEOUT}"] + status_commands(),
                        folder, "cal_fail")
        check_assertions(run)
        figures["cal_fail_flagged"] = 1 if status_of(run)["status"] & STATUS_CAL_FAIL else 0

    def creep():
        figures.update(creep_run(binary, params, folder, figures.get("trim"), high_range=figures.get("range_n10", 0)))

    # Run the scenarios a few at a time; creep takes its trim from the main run, so it follows it
    def chain(*steps):
        for step in steps:
            try:
                step()
            except ModelStopped:
                raise
            except BenchError as error:
                say(f"FAILED {error}")
                problems.append(str(error))

    # A good part with its ring gain or pump unit moved, at N = 10
    def robustness_run(name):
        run = ready_run(name, start_commands(kind, params, control) + ready + status_commands() + response_commands(),
                        model_config(params, **ROBUSTNESS[name]))
        status = status_of(run)
        bandwidth, peaking = measure_response(run)
        figures.update({f"{name}_bw_mhz": bandwidth, f"{name}_peaking_db": peaking, f"{name}_trim": status["trim"],
                        f"{name}_range": status["high_range"]})
        say(f"{name}: trim {status['trim']} in range {status['high_range']}, {bandwidth:.2f} MHz, {peaking:.2f} dB")

    chains = [(main_run, creep), (trim_run_8,), (trim_run_12,), (failure_run, untrimmed_run)]
    if robustness:
        chains += [(lambda name=name: robustness_run(name),) for name in ROBUSTNESS]
    with ThreadPoolExecutor(max_workers=SCENARIO_JOBS) as pool:
        for done in [pool.submit(chain, *steps) for steps in chains]:
            done.result()
    summaries = [excursion_extremes, calibration_worst] + ([robustness_figures] if robustness else [])
    for summary in summaries:
        try:
            figures.update(summary(figures))
        except BenchError as error:
            say(f"FAILED {error}")
            problems.append(str(error))
    return figures, problems


def calibration_errors(status, gain_hz, zero_hz, modulus):
    """Fitted against true gain and zero at one N, in percent."""
    if gain_hz <= 0 or zero_hz <= 0:
        raise BenchError(f"N = {modulus}: the true loop has gain {gain_hz} Hz and zero {zero_hz} Hz")
    found = {f"gain_error_n{modulus}_pct": (status["gain"] / 256 * 1e6 / gain_hz - 1) * 100,
             f"zero_error_n{modulus}_pct": (status["zero"] / 16 * 1e3 / zero_hz - 1) * 100}
    say(f"N = {modulus}: fitted gain {status['gain'] / 256:.3f} MHz against {gain_hz / 1e6:.3f} MHz "
        f"({found[f'gain_error_n{modulus}_pct']:+.2f}%), zero {status['zero'] / 16:.1f} kHz against "
        f"{zero_hz / 1e3:.1f} kHz ({found[f'zero_error_n{modulus}_pct']:+.2f}%)")
    return found


def calibration_worst(figures):
    """Largest fitted-against-true error of gain and of zero over N = 8, 10 and 12."""
    worst = {}
    for kind in ("gain", "zero"):
        names = [f"{kind}_error_n{modulus}_pct" for modulus in EXCURSION_HOPS]
        missing = [name for name in names if name not in figures]
        if missing:
            raise BenchError(f"no {', '.join(missing)}, so the worst {kind} error is not printed")
        worst[f"{kind}_error_pct"] = max(abs(figures[name]) for name in names)
    return worst


def excursion_extremes(figures):
    """Lowest and highest vctrl of lock, calibration and hops over N = 8, 10 and 12."""
    names = [f"vctrl_{kind}_n{modulus}" for modulus in EXCURSION_HOPS
             for kind in ("lock", "cal_low", "cal_high", "hop_low", "hop_high")]
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)}, so the vctrl extremes are not printed")
    values = [figures[name] for name in names]
    return {"vctrl_low_v": min(values), "vctrl_high_v": max(values)}


def robustness_figures(figures):
    """Worst bandwidth and peaking of the robustness cases and how many reported failure; a
    case without figures fails them all."""
    missing = [name for name in ROBUSTNESS if f"{name}_bw_mhz" not in figures]
    if missing:
        raise BenchError(f"robustness cases {', '.join(missing)} have no figures")
    bandwidths = [figures[f"{name}_bw_mhz"] for name in ROBUSTNESS]
    return {"robust_bw_low_mhz": min(bandwidths), "robust_bw_high_mhz": max(bandwidths),
            "robust_peaking_db": max(figures[f"{name}_peaking_db"] for name in ROBUSTNESS),
            "robust_cal_failures": sum(figures[f"cal_failed_{name}"] for name in ROBUSTNESS)}


def measure_hops_slice(run, index, label):
    """Hops of the index-th hop sequence in the run."""
    requests = [cycle for cycle, address, value in run.writes if address == NFRAC and value == HOP_FRACTION]
    chosen = requests[index * HOP_RUNS:(index + 1) * HOP_RUNS]
    first, last = chosen[0] - HOP_SETTLE, chosen[-1]
    writes = [entry for entry in run.writes if first <= entry[0] <= last]
    view = ModelRun(run.name, cycles=run.cycles, writes=writes)
    return measure_hops(view, label)


# Runs without the logic

def bypass_config(params, band, trim, modulus, vctrl, error_ps=0.0, hold=0, steady=True, high_range=0, **settings):
    """A run without the logic. With the pump held, or steady false, every node starts at
    vctrl. Otherwise the filter starts in its periodic steady state for the given PFD error,
    with the mean vctrl at the given value."""
    config = model_config(params, bypass_logic=1, bypass_band=band, bypass_trim=trim, bypass_modulus=modulus,
                          bypass_high_range=high_range, bypass_hold=hold, initial_vctrl=vctrl,
                          initial_error_ps=error_ps, **settings)
    if steady and not hold:
        nodes = periodic_state(params, config, trim, vctrl, error_ps, high_range=high_range)
        config["initial_c1"], config["initial_vcp"], config["initial_vctrl"] = nodes
    return config


def periodic_state(params, config, trim, mean_vctrl, error_ps, samples=2500, high_range=0):
    """Node voltages at a reference edge in the periodic steady state of a locked loop.

    The pump pulses of one cycle and the DC current into vctrl must carry no net charge. The
    state of the integrating mode is then free, and is set to give the mean vctrl asked for."""
    lambdas = np.array([config[f"filter_lambda{mode}"] for mode in range(3)])
    pump_gain = np.array([config[f"filter_pump_gain{mode}"] for mode in range(3)])
    leak_gain = np.array([config[f"filter_leak_gain{mode}"] for mode in range(3)])
    to_node = np.array([[config[f"filter_to_node{node}_{mode}"] for mode in range(3)] for node in range(3)])
    up, down = pump_ua(params, trim, mean_vctrl, config.get("iu_scale", 1.0), high_range)
    reset = params["reset_ps"]
    inflow = config["vctrl_inflow_na"]

    # Pump current over one cycle from the reference edge, in constant pieces
    if error_ps >= 0:
        pieces = [(error_ps, up), (reset, up - down), (PERIOD_PS - error_ps - reset, 0.0)]
    else:
        pieces = [(reset, up - down), (PERIOD_PS + error_ps - reset, 0.0), (-error_ps, -down)]
    if min(length for length, _ in pieces) < 0:
        raise BenchError(f"a PFD error of {error_ps} ps leaves no room for the reset pulse")
    charge = sum(length * current for length, current in pieces) * 1e-6 + inflow * 1e-9 * PERIOD_PS
    if abs(charge) > 1e-12 * PERIOD_PS:
        raise BenchError(f"the pump and the current into vctrl leave {charge:.3g} uA ps a cycle")

    def ramp(h):
        small = np.abs(lambdas * h) < 1e-9
        safe = np.where(small, 1.0, lambdas)
        return np.where(small, h, np.expm1(lambdas * h) / safe)

    # Propagate a zero start over the cycle, sampling the modes for their means
    def propagate(start):
        state = np.array(start, dtype=float)
        trace = []
        for length, current in pieces:
            drive = pump_gain * current + leak_gain * inflow
            for h in (np.arange(max(int(samples * length / PERIOD_PS), 1)) + 0.5) * length / \
                    max(int(samples * length / PERIOD_PS), 1):
                trace.append((np.exp(lambdas * h) * state + ramp(h) * drive, length / max(
                    int(samples * length / PERIOD_PS), 1)))
            state = np.exp(lambdas * length) * state + ramp(length) * drive
        mean = sum(value * weight for value, weight in trace) / PERIOD_PS
        return state, mean

    end, _ = propagate(np.zeros(3))
    start = np.zeros(3)
    moving = lambdas != 0
    start[moving] = end[moving] / (1 - np.exp(lambdas[moving] * PERIOD_PS))
    _, mean = propagate(start)
    integrating = int(np.argmin(np.abs(lambdas)))
    start[integrating] += (mean_vctrl - to_node[2] @ mean) / to_node[2, integrating]

    # Run back to time zero, a cycle before the first reference edge, through the first cycle's
    # input, which lacks the pulse tail of an earlier edge
    first = [(PERIOD_PS, 0.0)] if error_ps >= 0 else [(PERIOD_PS + error_ps, 0.0), (-error_ps, -down)]
    for length, current in reversed(first):
        drive = pump_gain * current + leak_gain * inflow
        start = np.exp(-lambdas * length) * (start - ramp(length) * drive)
    return tuple(float(value) for value in to_node @ start)


def static_leak_na(params, trim, vcp, error_ps, high_range=0):
    """DC current into vctrl that holds a static PFD error: it cancels the pump's net charge."""
    up, down = pump_ua(params, trim, vcp, high_range=high_range)
    reset = params["reset_ps"]
    charge = up * (max(error_ps, 0) + reset) - down * (max(-error_ps, 0) + reset)
    return -charge / PERIOD_PS * 1e3


def step_response(params, trim, pre_error_ps, offset_ppm, step_ps, cycles, folder, band=None, modulus=10,
                  binary=None, high_range=0):
    """PFD phase error (ps) at each reference cycle around a reference phase step.

    The loop starts without the logic, at the transistor run's own pre-step phase error and
    frequency offset, with a DC current into vctrl that holds that error. The first value is
    the error of the last cycle before the step, then one value for each of cycles cycles."""
    folder = Path(folder)

    # Build without the real logic, which this run bypasses
    if binary is None:
        _, binary = build(folder, "stand-in")

    # Nothing reads the subsampler's word without the logic, so a loop-only fit that has no
    # subsampler figures samples at the reference edge
    params = dict(UNREAD_SUBSAMPLER, **params)
    band = int(params["band_4g"]) if band is None else band
    coefficients = band_curves(params)[band]
    vctrl = fit.lock_vctrl(coefficients, modulus * FREF_HZ / 1e9 * (1 + offset_ppm * 1e-6))
    leak = static_leak_na(params, trim, vctrl, pre_error_ps, high_range)
    config = bypass_config(params, band, trim, modulus, vctrl, pre_error_ps, vctrl_inflow_na=leak,
                           high_range=high_range)
    lead = 4
    run = run_model(binary, config, [f"wait {lead - 1}", f"step {step_ps}", f"wait {cycles + 2}"], folder,
                    f"step_{trim}")
    first = run.marks["step"][-1][0]
    errors = [run.errors.get(cycle) for cycle in range(first - 1, first + cycles)]
    if any(value is None for value in errors):
        raise BenchError("the step run has a cycle without a PFD error")
    return errors


def creep_run(binary, params, folder, trim=None, error_ps=50.0, high_range=0):
    """The first transistor loop's start: 4.0 GHz, 50 ps of phase error, the measured current
    into vctrl, at the calibrated trim (trim 6, the first loop's, when there is none)."""
    trim = 6 if trim is None else trim
    band = int(params["band_4g"])
    vctrl = fit.lock_vctrl(band_curves(params)[band], 4.0)
    run = run_model(binary, bypass_config(params, band, trim, 10, vctrl, error_ps, steady=False,
                                          high_range=high_range),
                    ["wait 400"], folder, "creep")
    errors = np.array([run.errors[cycle] for cycle in range(1, 400)])
    rows = run.rows(1, 400)
    at = int(np.argmin(np.abs(rows[:, 1] - 250e3)))
    creep = np.polyfit(np.arange(at - 10, at + 10), errors[at - 10:at + 10], 1)[0]
    gate = run.rows(at - 8, at + 9)
    ppm = ((gate[-1, 2] - gate[0, 2]) / (gate[-1, 1] - gate[0, 1]) * 1e12 / 4e9 - 1) * 1e6
    say(f"creep from {error_ps:.0f} ps at trim {trim}, {run.inflow_na:.2f} nA into vctrl: error {errors[at]:.2f} ps "
        f"at 250 ns, moving {creep:.3f} ps a cycle, {ppm:.1f} ppm")
    return {"creep_error_ps": float(errors[at]), "creep_ps_per_cycle": float(creep), "creep_ppm": float(ppm)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="?", help="parameter file written by model/fit.py")
    parser.add_argument("folder", help="work folder")
    parser.add_argument("--robustness", action="store_true",
                        help="also calibrate with the ring gain and the pump unit moved from their fitted values")
    args = parser.parse_args()
    start = time.process_time()
    if not args.params:
        parser.error("the parameter file is needed")
    try:
        figures, problems = model_bench(args.params, args.folder, args.robustness)
    except (BenchError, fit.FitError) as error:
        sys.exit(f"model bench: {error}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = time.process_time() - start + children.ru_utime + children.ru_stime
    figures["failed_scenarios"] = len(problems)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")

    # A scenario whose checks failed leaves its own figures out, so their rows fail as not
    # measured, while the other scenarios' figures stand; the bench fails only when none ran.
    for problem in problems:
        say(f"scenario failed: {problem}")
    if len(problems) >= len(SCENARIO_NAMES) + (len(ROBUSTNESS) if args.robustness else 0):
        sys.exit("model bench: every scenario failed")


if __name__ == "__main__":
    main()
