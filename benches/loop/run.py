#!/usr/bin/env python3
# Loop bench

import contextlib
import csv
import importlib.util
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "ring"))
import measure  # noqa: E402
import tuning  # noqa: E402

ROOT = pathlib.Path.cwd()
FREF = 400e6
PERIOD = 1 / FREF
NINT = 10
TARGET_GHZ = 4.0
START_PPM = 1500
LEAST_START_PPM = 1000
PHASE_ERROR = 50e-12
STEP = 150e-12
STEP_CYCLES = 10
BEFORE_STEP = 3
LOCK_CYCLES = 20
FIT_SPAN = 0.020
FIT_POINTS = 3
TABLE_SPAN = 0.060
# Run lengths in R1 C1 of the corner; lock is judged over the last LOCK_CYCLES
# The settling run is checked every CHECK_CYCLES and ends early once LOCKED_CHECKS checks in a row
# meet the lock criteria and settle. Checks 20 cycles apart span 60 cycles, over which a drift of
# 1 ppm a cycle moves 60 ppm, beyond the 40 ppm under which the checks need not shrink.
SETTLE_TIME_CONSTANTS = 2
CHECK_CYCLES = 20
LOCKED_CHECKS = 4
FULL_TIME_CONSTANTS = 3
R1, C1 = 4e3, 80e-12
NOMINAL_GAIN = 84e-6 * 1.2e9 * 4e3 / 10
TRIM_CODES = range(32)
# Range low serves every code up to this one; a loop that needs more takes range high
HIGHEST_LOW_CODE = 29
# The model's robustness cases (ring gain and pump unit moved) run at the typical corner
ROBUSTNESS_CORNERS = ("tt",)
TERMINAL = "/dev/tty"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# Trapezoidal integration on transistors: at 5 ps steps gear slows the ring by about 0.5%.
# Gear in the settling run, whose ring is a phase integrator, with a reltol of 1e-4.
OPTIONS = os.environ.get("BOGLE_SPICE_OPTIONS", "method=trap klu minbreak=1e-12")
SETTLE_OPTIONS = os.environ.get("BOGLE_SETTLE_OPTIONS", "method=gear klu reltol=1e-4")

# Lead-in: one reference pulse while the logic leaves reset, then the aligned edges
RESET_RELEASE = 1e-9
BIAS_ENABLE = 0.1e-9
FIRST_PULSE = 1.5e-9
EARLIEST_ALIGNED = 4.6e-9
EARLIEST_WITHOUT_PULSE = 2.0e-9
SETTLED_RING = (0.25e-9, 0.75e-9)
PROBE_MV = 1.0
PROBES = 3
PROBE_CYCLES = 2
PROBE_FROM = 0.5e-9
# Lead-in of a run started with uic, after which the ring has settled
UIC_LEAD_IN = 20e-9
EDGE = 20e-12
RING_STEP = 5e-12

# Ring run behind the stand-in: vctrl held at each level from the ring bench's 4.0 GHz point
# The levels bracket that point and the 0.2% that the decks' step takes off the ring. Each
# level lasts long enough for two whole divider cycles after it settles.
RING_LEVELS = (-0.005, 0.005, 0.015)
RING_LEAD = 1e-9
RING_SEGMENT = 8.2e-9
RING_SETTLE = 0.4e-9
# Maximum steps and options of the settling run, tried in turn where the step collapses
# At 50 ps the stand-in ring's edges lie within 0.2 ps of a 20 ps run after 100 ns. The step
# collapses at one setting and not at another, and merging breakpoints closer than 2 ps,
# which once carried every corner, made it collapse at ff_cold at 20 and 30 ps.
SETTLE_STEPS = ((50e-12, ""), (20e-12, "minbreak=2e-12"), (12e-12, "minbreak=2e-12"))

# Blocks that the settling run replaces, and the levels above the leaves
STAND_INS = ("ring", "outbuf", "mmd", "subsampler")
HIERARCHY = {"ring": "spice/ring.spice", "mmd": "spice/mmd.spice", "subsampler": "spice/subsampler.spice"}

# Transistor blocks of the settling run whose state starts the transistor run
STATE_BLOCKS = {"xpfd": "pfd", "xcp": "chargepump", "xbias": "bias"}
STATE_NETS = ("up", "upb", "dn", "dnb", "ibias")
TERMINALS = {"n": 4, "m": 4, "r": 2, "c": 2}


class BenchError(RuntimeError):
    pass


class StepCollapsed(BenchError):
    pass


class NoOperatingPoint(BenchError):
    pass


def say(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def tell(text):
    # Phases go to the terminal too, because signoff keeps a bench's output in its log until it ends
    say(text)
    if sys.stderr.isatty():
        return
    try:
        with open(TERMINAL, "a") as terminal:
            terminal.write(f"loop: {text}\n")
    except OSError:
        pass


@contextlib.contextmanager
def phase(name):
    # Report a phase as it starts, and its time as it ends
    tell(f"{name} begins")
    wall, cpu = time.time(), cpu_seconds()
    try:
        yield
    except BaseException:
        tell(f"{name} failed after {time.time() - wall:.0f} s")
        raise
    tell(f"{name} took {time.time() - wall:.0f} s, {cpu_seconds() - cpu:.0f} CPU s")


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_RSCALE",
             "SIGNOFF_CSCALE")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff, {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


# Block benches

def block_benches(work, commands, at_once=None):
    # Run the block benches, BOGLE_BLOCK_JOBS (two) at a time, each in its own folder
    at_once = at_once or int(os.environ.get("BOGLE_BLOCK_JOBS", "2"))
    found, waiting, running = {}, list(commands.items()), []
    while waiting or running:
        while waiting and len(running) < at_once:
            name, command = waiting.pop(0)
            folder = work / name
            folder.mkdir(parents=True, exist_ok=True)
            say(f"{name} bench: {' '.join(command[1:])} in {folder}")
            log = open(folder / "bench.log", "w")
            process = subprocess.Popen(command, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)), stdout=log,
                                       stderr=subprocess.STDOUT, text=True)
            running.append((name, process, log, folder))

        # Take whichever bench ends first, so that the next one starts at once
        while all(process.poll() is None for _, process, _, _ in running):
            time.sleep(0.5)
        ended = next(entry for entry in running if entry[1].poll() is not None)
        running.remove(ended)
        name, process, log, folder = ended
        log.close()
        if process.returncode != 0:
            raise BenchError(f"the {name} bench failed (exit {process.returncode}), see {folder}/bench.log")
        found[name] = figures((folder / "bench.log").read_text())
    return found


def read_pump_table(path, vcp):
    """Pump current at each measured code of each range, at the table's vcp nearest to vcp, as
    {range: [(code, up uA, down uA), ...]} for range low (0) and range high (1)."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    columns = ("code", "range", "vcp", "i_up_ua", "i_dn_ua")
    if not rows or any(column not in rows[0] for column in columns):
        raise BenchError(f"{path}: expected the columns {', '.join(columns)}")
    nearest = {0: {}, 1: {}}
    for number, row in enumerate(rows, start=2):
        try:
            code, select = int(row["code"]), int(row["range"])
            level, up, down = float(row["vcp"]), float(row["i_up_ua"]), float(row["i_dn_ua"])
        except (TypeError, ValueError):
            raise BenchError(f"{path}, line {number}: not a code, a range, a voltage and two currents") from None
        if select not in nearest:
            raise BenchError(f"{path}, line {number}: range {select} is neither 0 nor 1")
        if not all(math.isfinite(value) for value in (level, up, down)) or up <= 0 or down <= 0:
            raise BenchError(f"{path}, line {number}: currents must be positive numbers")
        if code not in nearest[select] or abs(level - vcp) < abs(nearest[select][code][0] - vcp):
            nearest[select][code] = (level, up, down)
    for select, codes in nearest.items():
        if len(codes) < 2:
            raise BenchError(f"{path}: range {select} of the pump table needs two codes or more")
    return {select: [(code, up, down) for code, (_, up, down) in sorted(codes.items())]
            for select, codes in nearest.items()}


def trim_for(pump_table, kv_ghz, rscale, modulus=NINT):
    """Trim code and range that give the nominal loop gain K = Icp Kv R1 / N, and the current it needs.

    The nominal 10 MHz loop has 84 uA, 1.2 GHz/V, 4 kOhm and N = 10. The pump current is
    taken as the mean of up and down, and is interpolated along a line through the measured
    codes of a range. Range low is taken unless its code would lie above HIGHEST_LOW_CODE.
    The code is not clamped, so that a code out of range shows.
    """
    if kv_ghz <= 0 or rscale <= 0:
        raise BenchError(f"Kv {kv_ghz} GHz/V and rscale {rscale} must be positive")
    needed = NOMINAL_GAIN * modulus / (kv_ghz * 1e9 * R1 * rscale)
    for select in (0, 1):
        codes = np.array([code for code, _, _ in pump_table[select]], dtype=float)
        currents = np.array([(up + down) / 2 for _, up, down in pump_table[select]]) * 1e-6
        slope, offset = np.polyfit(codes, currents, 1)
        if slope <= 0:
            raise BenchError(f"the pump current of range {select} does not rise with the trim code")
        code = int(round((needed - offset) / slope))
        if select == 1 or code <= HIGHEST_LOW_CODE:
            return code, select, needed


def band_slopes(ranges, band, kv_4g):
    """Kv at 3.2, 4.0 and 4.8 GHz, by modulus, from the band ends of a full ring sweep.

    Away from 4.0 GHz only the band ends are simulated, so Kv there is the band's mean slope
    scaled by the ratio of local to mean slope found at 4.0 GHz.
    """
    mean_4g = (ranges[band][1] - ranges[band][0]) / 0.35
    slopes = {}
    for frequency, modulus in ((3.2, 8), (4.0, 10), (4.8, 12)):
        if modulus == NINT:
            slopes[modulus] = kv_4g
        else:
            chosen = tuning.choose_band(ranges, frequency)
            slopes[modulus] = (ranges[chosen][1] - ranges[chosen][0]) / 0.35 * kv_4g / mean_4g
    return slopes


def lock_curve(table, band, vctrl_4g):
    """Quadratic (or straight line) fit of the band's tuning points within FIT_SPAN of vctrl_4g."""
    points = sorted((vctrl, frequency) for code, vctrl, frequency in table
                    if code == band and abs(vctrl - vctrl_4g) <= FIT_SPAN + 1e-9)
    if len(points) < FIT_POINTS:
        raise BenchError(f"band {band} has {len(points)} tuning points within {FIT_SPAN * 1e3:.0f} mV of"
                         f" {vctrl_4g:.4f} V, the settling run's ring needs {FIT_POINTS}")
    vctrl, frequency = np.array(points).T
    coefficients = np.polyfit(vctrl, frequency, min(2, len(points) - 1))
    worst = float(np.max(np.abs(np.polyval(coefficients, vctrl) / frequency - 1)) * 1e6)
    return coefficients, worst, (float(vctrl.min()), float(vctrl.max()))


def solve_vctrl(coefficients, goal_ghz, guess, kv_ghz):
    # Newton steps along the fitted curve toward the goal frequency
    vctrl = guess
    for _ in range(20):
        error = np.polyval(coefficients, vctrl) - goal_ghz
        slope = np.polyval(np.polyder(coefficients), vctrl) if len(coefficients) > 1 else kv_ghz
        if slope <= 0:
            raise BenchError("the fitted tuning curve does not rise with vctrl")
        vctrl -= error / slope
    return float(vctrl)


def start_vctrl(coefficients, vctrl_4g, kv_ghz):
    """vctrl that leaves the fitted ring START_PPM below 4.0 GHz, and the predicted offset in ppm."""
    vctrl = solve_vctrl(coefficients, TARGET_GHZ * (1 - START_PPM * 1e-6), vctrl_4g, kv_ghz)
    offset = (np.polyval(coefficients, vctrl) / TARGET_GHZ - 1) * 1e6
    return vctrl, float(offset)


def decks_curve(levels, kv_ghz):
    """Quadratic through the ring run's levels, the vctrl at which it gives 4.0 GHz, and its slope there.

    Every level must lie within FIT_SPAN of that vctrl, so that the stand-in is fitted where the
    loop runs.
    """
    if len(levels) < FIT_POINTS:
        raise BenchError(f"the ring run gave {len(levels)} levels, the settling run's ring needs {FIT_POINTS}")
    vctrl = np.array([level.vctrl for level in levels])
    frequency = np.array([level.frequency for level in levels]) / 1e9
    coefficients = np.polyfit(vctrl, frequency, 2)
    lock = solve_vctrl(coefficients, TARGET_GHZ, float(np.mean(vctrl)), kv_ghz)
    far = [value for value in vctrl if abs(value - lock) > FIT_SPAN + 1e-9]
    if far:
        raise BenchError(f"the ring run puts 4.0 GHz at {lock:.4f} V, more than {FIT_SPAN * 1e3:.0f} mV from its"
                         " levels at " + ", ".join(f"{value:.4f}" for value in far) + " V")
    slope = float(np.polyval(np.polyder(coefficients), lock))
    return coefficients, lock, slope


def ring_form(loop_only):
    """The ring bench's lock form for the loop, where the ring bench has one, else its short form."""
    if loop_only and '"--lock"' in (ROOT / "benches" / "ring" / "run_ring.py").read_text():
        return "--lock"
    return "--short"


def measure_blocks(env, work, loop_only=False):
    # Short forms of the block benches of this corner
    # The loop and its model comparison run without the logic, so they need neither the
    # subsampler nor the ring bands for 3.2 and 4.8 GHz.
    commands = {"ring": [sys.executable, "benches/ring/run_ring.py", ring_form(loop_only)],
                "pump": [sys.executable, "benches/pump/run.py", "--short"]}
    if not loop_only:
        commands["subsampler"] = [sys.executable, "benches/subsampler/run.py", "--short"]
    ring = block_benches(work, commands)["ring"]
    for name in ("band_4g", "vctrl_4g", "kv_ghz_per_v", "cvar_ff", "vctrl_leak_na"):
        if name not in ring:
            raise BenchError(f"the ring bench printed no {name}")
    try:
        table = tuning.read_table(work / "ring" / "ring_tuning.csv")
    except (OSError, tuning.TuningError) as error:
        raise BenchError(f"ring table: {error}") from None
    pump_table = read_pump_table(work / "pump" / "pump_table.csv", ring["vctrl_4g"])
    for select, rows in pump_table.items():
        say(f"pump table, range {select}: "
            + ", ".join(f"code {code} up {up:.2f} uA down {down:.2f} uA" for code, up, down in rows))
    return {"band": int(ring["band_4g"]), "vctrl_4g": ring["vctrl_4g"], "kv": ring["kv_ghz_per_v"],
            "cvar": ring["cvar_ff"] * 1e-15, "leak": ring["vctrl_leak_na"] * 1e-9, "table": table, "pump": pump_table,
            "rscale": float(env["SIGNOFF_RSCALE"])}


def preset(env, work, library, blocks):
    # Band and trim for the nominal loop gain
    trim, pump_range, needed = trim_for(blocks["pump"], blocks["kv"], blocks["rscale"])
    say(f"trim {trim} in range {pump_range} for {needed * 1e6:.1f} uA: K = {NOMINAL_GAIN / 1e6:.2f} MHz"
        f" with Kv {blocks['kv']:.3f} GHz/V"
        f" and R1 {R1 * blocks['rscale'] / 1e3:.2f} kOhm")
    if trim not in TRIM_CODES:
        raise BenchError(f"trim code {trim} is out of range")
    settings = {"band": blocks["band"], "trim": trim, "range": pump_range, "cvar": blocks["cvar"],
                "leak": blocks["leak"]}

    # Ring bench's curve against the decks' own at constant vctrl
    bench, worst, span = lock_curve(blocks["table"], blocks["band"], blocks["vctrl_4g"])
    say(f"band {blocks['band']} in the ring bench fitted from {span[0]:.4f} to {span[1]:.4f} V,"
        f" worst error {worst:.0f} ppm")
    levels = ring_run(env, work, library, settings, blocks["vctrl_4g"])
    fit, lock, slope = decks_curve(levels, blocks["kv"])
    offsets = {name: float((np.polyval(curve, blocks["vctrl_4g"]) / TARGET_GHZ - 1) * 1e6)
               for name, curve in (("bench", bench), ("decks", fit))}
    say(f"at {blocks['vctrl_4g']:.4f} V the ring runs {offsets['bench']:+.0f} ppm from 4.0 GHz in the ring bench"
        f" and {offsets['decks']:+.0f} ppm in the loop decks, which put 4.0 GHz at {lock:.4f} V"
        f" with Kv {slope:.3f} GHz/V")

    # Preset off 4.0 GHz on purpose, never retuned
    vctrl, offset = start_vctrl(fit, lock, slope)
    say(f"preset {vctrl:.4f} V, predicted start offset {offset:+.0f} ppm")
    if abs(offset) < LEAST_START_PPM:
        raise BenchError(f"the preset is only {offset:+.0f} ppm from 4.0 GHz")
    say(f"varactor load on vctrl {blocks['cvar'] * 1e15:.0f} fF, DC current out of vctrl {blocks['leak'] * 1e9:.2f} nA")
    return dict(settings, vctrl=vctrl, offset_ppm=offset, fit=fit, kv=slope, vctrl_4g=lock, ring_offsets=offsets)


# Decks

def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def internal_nodes(text, subcircuit):
    """Nodes of a subcircuit that are not its ports, in the order of first use.

    Only transistors, resistors and capacitors are read, which is all the blocks of the
    transistor run's start state hold.
    """
    lines, body, found = [], None, []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == subcircuit:
            body = set(word.lower() for word in words[2:])
            continue
        if body is None:
            continue
        if keyword.startswith(".ends"):
            break
        count = TERMINALS.get(keyword[0])
        if count is None or keyword.startswith("."):
            raise BenchError(f"subcircuit {subcircuit}: cannot read the start state through '{line.strip()}'")
        if len(words) < count + 2:
            raise BenchError(f"subcircuit {subcircuit}: '{line.strip()}' has too few terminals")
        for node in (word.lower() for word in words[1:count + 1]):
            if node not in body and node != "0" and node not in found:
                found.append(node)
    if body is None:
        raise BenchError(f"the netlist holds no subcircuit {subcircuit}")
    if not found:
        raise BenchError(f"subcircuit {subcircuit} has no internal node")
    return found


def state_nodes(netlist):
    # Nodes of the PFD, pump and bias, by their names in the loop deck
    text = pathlib.Path(netlist).read_text()
    nodes = [f"xpll.{net}" for net in STATE_NETS]
    for instance, subcircuit in STATE_BLOCKS.items():
        nodes += [f"xpll.{instance}.{node}" for node in internal_nodes(text, subcircuit)]
    return nodes


def node_lines(keyword, values, per_line=8):
    items = [f"v({node})={value:.6g}" for node, value in values.items()]
    return [f"{keyword} " + " ".join(items[index:index + per_line]) for index in range(0, len(items), per_line)]


def ring_model(coefficients, vctrl_4g):
    # Tabulate the fitted curve for d_osc, which interpolates between the points
    vctrl = np.round(np.arange(vctrl_4g - TABLE_SPAN, vctrl_4g + TABLE_SPAN + 1e-9, 0.002), 6)
    frequency = np.polyval(coefficients, vctrl) * 1e9
    return (".model bhv_ring d_osc cntl_array=[" + " ".join(f"{value:.6f}" for value in vctrl) + "]\n"
            "+ freq_array=[" + " ".join(f"{value:.6e}" for value in frequency) + "]\n"
            "+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12")


def counter_states(path):
    # Down counter of the stand-in divider, reloaded with mod - 1 at 0
    lines = ["* stand-in divider: count, fdiv, mod[3:0] -> next count"]
    for count in range(15):
        level = "1s" if count <= 3 else "0s"
        for modulus in range(16):
            following = max(modulus, 4) - 1 if count == 0 else count - 1
            pattern = " ".join(str(bit) for bit in bits(modulus, 4))
            lines.append(f"{count} {level} {pattern} -> {following}")
    path.write_text("\n".join(lines) + "\n")


def divider_start(vdd):
    # Known state of every divider flop, taken from the divider bench
    nodes = {"fdiv": 0, "xpll.xmmd.clk2": 0, "xpll.xmmd.modin1": vdd, "xpll.xmmd.xext.fdivn": vdd,
             "xpll.xmmd.xext.rclk": 0, "xpll.xmmd.xext.ext": 0, "xpll.xmmd.xext.extn": vdd}
    for bit in range(3):
        nodes[f"xpll.xmmd.p{bit}"] = 0
        nodes[f"xpll.xmmd.xext.p{bit}n"] = vdd
    for cell in range(3):
        nodes[f"xpll.xmmd.fout{cell}"] = 0
        nodes[f"xpll.xmmd.modout{cell}"] = 0
        nodes[f"xpll.xmmd.xcell{cell}.b"] = 0
        for flop in "abm":
            nodes[f"xpll.xmmd.xcell{cell}.{flop}n"] = vdd
            nodes[f"xpll.xmmd.xcell{cell}.{flop}y"] = vdd
    return nodes


def reference_source(vdd, pulses):
    points = [(0.0, 0.0)]
    for rise, width in pulses:
        fall = rise + width
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise BenchError("reference edges overlap")
    return "vref fref_src 0 pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def deck(env, work, library, settings, run):
    """Loop deck for one run: kind is settle, probe_settle, ring, check, probe_check or full."""
    vdd = float(env["SIGNOFF_VDD"])
    stand_in = run["kind"] in ("settle", "probe_settle")
    netlist = work / "cells_kept.spice" if stand_in else env["SIGNOFF_NETLIST"]
    lines = [f"* BOGLE loop, {run['kind']} run at {env['SIGNOFF_CORNER']}", f".include {env['SIGNOFF_HEADER']}",
             f".include {netlist}"]

    # Stand-ins or the levels above the leaves
    for block in ("ring", "outbuf", "mmd", "subsampler"):
        if stand_in:
            lines.append(f".include {ROOT / 'tests' / 'behavioural' / (block + '.spice')}")
        elif block in HIERARCHY:
            lines.append(f".include {ROOT / HIERARCHY[block]}")
    if stand_in:
        lines += [f".param ring_cvar={settings['cvar']:.5e} ring_leak={settings['leak']:.5e}",
                  f".include {ROOT / 'tests' / 'behavioural' / 'models.spice'}",
                  ring_model(settings["fit"], settings["vctrl_4g"]),
                  ".model bhv_counter d_state clk_delay=1e-12 reset_delay=1e-12"
                  f" state_file=\"{work / 'counter.states'}\" reset_state=0"]
    lines.append(f".include {ROOT / 'spice/pll.spice'}")

    # Supplies: analog blocks alone on vdd
    lines += [f"vdd vdd 0 {vdd}", f"vddio vddio 0 {vdd}"]

    # Reference through a kit buffer
    lines += [reference_source(vdd, run["pulses"]), "xbref 0 vddio fref_src fref BUFx2_ASAP7_75t_R"]

    # Register outputs behind 1 kOhm: band, trim, range, enables
    static = {f"band{index}": bit for index, bit in zip(range(4, -1, -1), bits(settings["band"], 5))}
    static.update({f"trim{index}": bit for index, bit in zip(range(4, -1, -1), bits(settings["trim"], 5))})
    static["range"] = settings["range"]
    static["preset"] = 0
    for name, bit in static.items():
        lines += [f"v{name} {name}_src 0 {vdd * bit}", f"r{name} {name}_src {name} 1k"]

    # Bias enabled in the operating point, or just after the start of a run from uic
    uic = stand_in or run.get("uic", False)
    if uic:
        lines.append(f"vbias_en bias_en_src 0 pwl(0 0 {BIAS_ENABLE:.4e} 0 {BIAS_ENABLE + EDGE:.4e} {vdd})")
    else:
        lines.append(f"vbias_en bias_en_src 0 {vdd}")
    lines.append("rbias_en bias_en_src bias_en 1k")
    release = run["release"]
    if release < run["stop"]:
        lines.append(f"vhold hold_src 0 pwl(0 {vdd} {release:.4e} {vdd} {release + EDGE:.4e} 0)")
    else:
        lines.append(f"vhold hold_src 0 {vdd}")
    lines.append("xbhold 0 vddio hold_src hold BUFx2_ASAP7_75t_R")

    # Logic in Verilator, behind kit buffers both ways
    # In the settling run the stand-in divider reads mod[3:0] as digital signals and the
    # stand-in subsampler has no outputs, so those buffers are left out.
    lines += [f"vrst rst_src 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + EDGE:.4e} {vdd})", "vstep step_src 0 0"]
    if stand_in:
        sensed = ["step_src", "rst_src"] + ["step_src"] * 8 + ["fdiv", "fref"]
        driven = ["sub_en_l", "spare_l", "mod3", "mod2", "mod1", "mod0"]
        lines += ["rsub_en sub_en 0 1meg"]
    else:
        lines.append("xbfdiv 0 vddio fdiv fdiv_buf BUFx2_ASAP7_75t_R")
        for index in range(8):
            lines.append(f"xbq{index} 0 vddio q{index} q{index}_buf BUFx2_ASAP7_75t_R")
        sensed = ["step_src", "rst_src"] + [f"q{index}_buf" for index in range(7, -1, -1)] + ["fdiv_buf", "fref"]
        driven = ["sub_en_l", "spare_l", "mod3_l", "mod2_l", "mod1_l", "mod0_l"]
        for name in ("sub_en", "mod3", "mod2", "mod1", "mod0"):
            lines.append(f"xb{name} 0 vddio {name}_l {name} BUFx2_ASAP7_75t_R")
    inputs = list(dict.fromkeys(sensed))
    analog = [name for name in driven if not (stand_in and name.startswith("mod"))]
    outputs = ["d_" + name if name in analog else name for name in driven]
    lines += ["rspare spare_l 0 1meg",
              f"alogic_in [{' '.join(inputs)}] [{' '.join('d_' + name for name in inputs)}] to_logic",
              f"alogic [{' '.join('d_' + name for name in sensed)}] [{' '.join(outputs)}] logic",
              f"alogic_out [{' '.join('d_' + name for name in analog)}] [{' '.join(analog)}] from_logic",
              f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
              f".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p",
              f".model logic d_cosim simulation=\"{library}\" delay=2p"]

    # Loop
    lines += ["xpll fref fdiv mod3 mod2 mod1 mod0 band4 band3 band2 band1 band0",
              "+ trim4 trim3 trim2 trim1 trim0 range hold bias_en preset sub_en",
              "+ q0 q1 q2 q3 q4 q5 q6 q7 clk_i clk_q vctrl vdd 0 pll",
              "cload_q clk_q 0 1f"]
    if run.get("force"):
        lines.append("vforce vctrl 0 pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in run["force"]) + ")")
    if stand_in:
        # The stand-in ring clock is digital, so a bridge copies it for the record
        lines += ["arecord [clk_i] [clk_record] from_logic", "rrecord clk_record 0 1meg"]

    # Start state: the filter's charge, and the PFD's reset starve bias at its divider ratio
    # The filter nodes take .ic, not .nodeset, because with the pump held vcp has no DC path and
    # only a held value keeps the charge of C1 and C2.
    start = {"vctrl": run["vctrl"], "xpll.vcp": run["vcp"], "xpll.xfilter.zero": run["zero"]}
    if run.get("force"):
        del start["vctrl"]
    if uic:
        start["xpll.xpfd.starve_bias"] = 0.28 * vdd
    if not stand_in:
        for phase in range(8):
            start[f"xpll.ph{phase}"] = vdd if (-phase / 8) % 1 < 0.5 else 0
        start.update(divider_start(vdd))
    lines += node_lines(".ic", start)

    # Transistor runs solve an operating point with the .ic nodes held, guided by the PFD, pump
    # and bias state at the end of the settling run. The settling run starts from the .ic values
    # with every other node at 0 V, and so does a transistor run whose operating point fails.
    # A 10 GOhm shunt on every node (70 pA a node) eases both starts.
    if not uic and run.get("state"):
        lines += node_lines(".nodeset", run["state"])
    step = run.get("step", RING_STEP)
    options = " ".join(filter(None, (SETTLE_OPTIONS if stand_in else OPTIONS, run.get("options"), "rshunt=1e10")))
    lines += [f".options {options}", f".tran {step:.1e} {run['stop']:.5e} 0 {step:.1e}" + (" uic" if uic else ""),
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]

    # A paused run gets its run, record and quit commands through the pipe
    if not run.get("paused"):
        lines += ["run", *records(run["kind"], netlist), "quit"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def records(kind, netlist):
    clock = "clk_record" if kind in ("settle", "probe_settle") else "clk_i"
    found = [f"wrdata loop.dat v(fref) v(fdiv) v({clock}) v(vctrl) v(xpll.vcp) v(xpll.xfilter.zero) i(vdd)"]
    if kind == "settle":
        found.append(state_record(netlist))
    return found


def state_record(netlist):
    return "wrdata state.dat " + " ".join(f"v({node})" for node in state_nodes(netlist))


def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if re.search(r"timestep too small", log, re.I):
        raise StepCollapsed(f"the time step collapsed in {name}, see {folder / (name + '.log')}")
    if " uic" not in text and not re.search(r"Reference value", log):
        raise NoOperatingPoint(f"no operating point in {name}, see {folder / (name + '.log')}")
    if result.returncode != 0 or re.search(r"aborted|Error:", log, re.I):
        raise BenchError(f"ngspice failed in {name}, see {folder / (name + '.log')}")
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    say(f"{folder.name}/{name} took {seconds:.0f} CPU s")
    return log


def paused_simulate(folder, name, text, pauses, recorded, done, closing):
    """One ngspice run in pipe mode that pauses at each time of pauses and writes its record.

    The run ends at the first pause at which done() holds, or at the last pause, and then
    writes the closing records too. It returns the time of the pause at which it ended.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")
    (folder / f"{name}.sp").write_text(text)
    marker, record = folder / f"{name}.paused", folder / "loop.dat"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ended, reached = None, -1.0
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE, stdout=log,
                                   stderr=subprocess.STDOUT, text=True)

        def send(commands):
            try:
                process.stdin.write("\n".join(commands) + "\n")
                process.stdin.flush()
            except BrokenPipeError:
                pass

        try:
            for index, moment in enumerate(pauses):
                # Run on to the pause and write the record
                marker.unlink(missing_ok=True)
                resume = ["delete all", f"stop when time > {moment:.6e}", "resume"]
                send((resume if index else [f"stop when time > {moment:.6e}", "run"]) + recorded
                     + [f"shell touch {marker.name}"])
                while not marker.exists() and process.poll() is None:
                    time.sleep(0.2)

                # A run that stopped short of the pause has failed
                reached = last_time(record) if marker.exists() else -1.0
                if reached < moment * (1 - 1e-9):
                    break
                if done() or index == len(pauses) - 1:
                    ended = moment
                    break
            send((closing if ended is not None else []) + ["quit"])
            process.wait(timeout=600)
        except subprocess.TimeoutExpired:
            ended = None
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (folder / f"{name}.log").read_text()
    if re.search(r"timestep too small", text, re.I):
        raise StepCollapsed(f"the time step collapsed in {name} at {reached * 1e9:.1f} ns, see"
                            f" {folder / (name + '.log')}")
    if ended is None or process.returncode != 0 or re.search(r"aborted|Error:", text, re.I):
        raise BenchError(f"ngspice failed in {name}, see {folder / (name + '.log')}")
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    say(f"{folder.name}/{name} took {seconds:.0f} CPU s, to {ended * 1e9:.1f} ns")
    return ended


def last_time(path):
    try:
        with open(path, "rb") as handle:
            handle.seek(max(0, path.stat().st_size - 4096))
            return float(handle.read().split(b"\n")[-2].split()[0])
    except (OSError, IndexError, ValueError):
        return -1.0


def settling_simulate(env, work, library, settings, run, name="loop", pauses=None, done=None):
    """Settling run at the first step and options of SETTLE_STEPS that carry it through.

    In some PFD resets the step collapses to 1e-23 s, at one setting and not at the next, so a
    collapsed run is simulated again from the start at the next. With pauses, the run pauses
    at each to ask done() whether it can end there.
    """
    for step, options in SETTLE_STEPS:
        attempt = dict(run, step=step, options=options)
        try:
            if pauses is None:
                simulate(work / "settle", name, deck(env, work, library, settings, attempt))
                return run["stop"]
            text = deck(env, work, library, settings, dict(attempt, paused=True))
            netlist = work / "cells_kept.spice"
            return paused_simulate(work / "settle", name, text, pauses, records("settle", netlist)[:1], done,
                                   [state_record(netlist)])
        except StepCollapsed as error:
            say(f"{error} at {step * 1e12:.0f} ps steps {options}".rstrip())
    raise BenchError("the settling run's time step collapsed at every step of "
                     + ", ".join(f"{step * 1e12:.0f} ps {options}".rstrip() for step, options in SETTLE_STEPS))


def names_in(folder):
    with open(folder / "loop.dat") as handle:
        header = handle.readline().split()
    clock = "v(clk_record)" if "v(clk_record)" in [name.lower() for name in header] else "v(clk_i)"
    return ["fref", "fdiv", clock, "vctrl", "xpll.vcp", "xpll.xfilter.zero", "i(vdd)"]


def lead_in(env, work, library, settings, kind, start, target, delay=None, cycles=1):
    """Reference edge times that line fdiv up with fref, from a probe with the pump held.

    The probe runs the same deck with the reference idle, so it gives the divider's first
    edges and the ring frequency over `cycles` more divider cycles. Without a known delay it
    sends one reference pulse as well, which gives the kit buffer's delay on fref. The run
    proper then adds a reference edge half a cycle ahead of the aligned ones; it clears the PFD
    state that divider edges left behind while the reference was idle, so that the first
    aligned edge pairs with its own divider edge.
    """
    vdd = float(env["SIGNOFF_VDD"])
    folder = work / kind
    earliest = (EARLIEST_ALIGNED if delay is None else EARLIEST_WITHOUT_PULSE) + (UIC_LEAD_IN if start.get("uic") else 0)
    pulses = [(FIRST_PULSE, PERIOD / 2)] if delay is None else []
    run = dict(start, kind=f"probe_{kind}", pulses=pulses, release=1.0, stop=earliest + cycles * PERIOD + 0.4e-9)
    if kind == "settle":
        settling_simulate(env, work, library, settings, run, "probe")
    else:
        simulate(folder, "probe", deck(env, work, library, settings, run))
    t, signals = record_signals(folder, vdd)
    if delay is None:
        edges = measure.crossings(t, signals["fref"], vdd / 2, "rise")
        if edges.size != 1:
            raise BenchError(f"the probe's reference gave {edges.size} edges, not 1")
        delay = float(edges[0] - FIRST_PULSE)
    divider = measure.crossings(t, signals["fdiv"], vdd / 2, "rise")
    later = divider[divider > earliest]
    if later.size == 0:
        raise BenchError(f"the divider gave no edge between {earliest * 1e9:.1f} and {t[-1] * 1e9:.1f} ns in the probe")
    say(f"{kind} probe: reference buffer {delay * 1e12:.1f} ps, divider edges at "
        + " ".join(f"{edge * 1e9:.4f}" for edge in divider) + " ns")
    window = t >= earliest
    ring = measure.ring_probe(t, signals["fdiv"], signals["clock"], signals["vctrl"], vdd,
                              max(PROBE_FROM, earliest - 2 * PERIOD), target, settings["kv"] * 1e9, NINT, FREF,
                              least=cycles)
    say(f"{kind} probe: ring {ring.frequency / 1e9:.6f} GHz over {ring.cycles} divider cycles at vctrl"
        f" {ring.vctrl:.5f} V, {ring.offset_ppm:+.0f} ppm from 4.0 GHz at {target:.5f} V")
    return float(later[0]), delay, float(np.mean(signals["vctrl"][window])), ring


def ring_schedule(start, count):
    # Level changes after the start and every RING_SEGMENT, and the windows read at each level
    bounds = [start + index * RING_SEGMENT for index in range(count + 1)]
    windows = [(bounds[0], bounds[1])]
    windows += [(first + RING_SETTLE, second) for first, second in zip(bounds[1:], bounds[2:])]
    return bounds, windows


def ring_run(env, work, library, settings, center):
    """Transistor ring at constant vctrl levels around center, in the loop deck with its time step and method.

    The pump is held, the reference idle and vctrl driven from a source. Where the operating
    point fails, the run starts from uic with a longer lead-in.
    """
    vdd = float(env["SIGNOFF_VDD"])
    folder = work / "ring_levels"
    levels = [center + offset for offset in RING_LEVELS]
    for uic in (False, True):
        bounds, windows = ring_schedule(RING_LEAD + (UIC_LEAD_IN if uic else 0.0), len(levels))
        force = [(0.0, levels[0])]
        for moment, before, after in zip(bounds[1:-1], levels, levels[1:]):
            force += [(moment - EDGE / 2, before), (moment + EDGE / 2, after)]
        run = {"kind": "ring", "vctrl": levels[0], "vcp": levels[0], "zero": levels[0], "pulses": [], "release": 1.0,
               "stop": bounds[-1], "force": force, "uic": uic}
        try:
            simulate(folder, "loop", deck(env, work, library, settings, run))
            break
        except NoOperatingPoint as error:
            if uic:
                raise
            say(f"{error}; the ring run starts from uic with a {UIC_LEAD_IN * 1e9:.0f} ns longer lead-in")

    # Frequency over whole divider cycles at each level
    t, signals = record_signals(folder, vdd)
    found = measure.ring_levels(t, signals["fdiv"], signals["clock"], signals["vctrl"], vdd, windows, NINT, FREF)
    for level in found:
        say(f"ring run: {level.frequency / 1e9:.6f} GHz at {level.vctrl:.5f} V over {level.cycles} divider cycles,"
            f" {(level.frequency / (NINT * FREF) - 1) * 1e6:+.0f} ppm from 4.0 GHz")
    return found


def running_start(env, work, library, settings, kind, start, target):
    """Start values that put vctrl at target once the transistor ring runs.

    As the ring starts, the varactors take charge from vctrl, which drops by about 10 mV within
    a cycle and then creeps back through R3 for nanoseconds. A short run from target measures
    the drop, and vctrl starts that much higher, so that the ring runs at target from its first
    cycles, as it does in the chip, where the preset holds vctrl while the ring runs.
    """
    vdd = float(env["SIGNOFF_VDD"])
    folder = work / kind
    run = dict(start, vctrl=target, kind=f"start_{kind}", pulses=[], release=1.0, stop=SETTLED_RING[1] + 0.05e-9)
    simulate(folder, "start", deck(env, work, library, settings, run))
    t, signals = record_signals(folder, vdd)
    window = (t >= SETTLED_RING[0]) & (t <= SETTLED_RING[1])
    drop = float(np.mean(signals["vctrl"][window]) - target)
    say(f"{kind}: vctrl drops {drop * 1e3:+.2f} mV as the ring starts, so it starts at {(target - drop):.5f} V")
    return dict(start, vctrl=target - drop)


def lined_up_start(env, work, library, settings, kind, start, target, delay=None, check=False):
    """Lead-in probes, with vctrl's start moved until it runs within PROBE_MV of target.

    The drop that running_start measures over the first cycles is not the whole of it, so each
    probe reads vctrl again over its last cycle, and the start is moved by 1.5 times what is
    left. Part of a move flows on into C2 through R3 within that lead-in, so a move of exactly
    what is left leaves a third to a half of it.

    With check, a single probe also reads the ring frequency over PROBE_CYCLES divider cycles,
    and the start is moved once. The probe retunes nothing: the settling run's stand-in was
    fitted to the transistor ring in these decks, so the ring must start near 4.0 GHz, and
    measure.probe_check judges how near.
    """
    if check:
        divider_edge, found_delay, running, ring = lead_in(env, work, library, settings, kind, start, target, delay,
                                                           PROBE_CYCLES)
        left = running - target
        say(f"{kind}: vctrl runs at {running:.5f} V in the probe's last cycle, {left * 1e3:+.2f} mV from {target:.5f} V")
        return divider_edge, found_delay, dict(start, vctrl=start["vctrl"] - 1.5 * left), ring
    for attempt in range(PROBES):
        divider_edge, found_delay, running, _ = lead_in(env, work, library, settings, kind, start, target, delay)
        left = running - target
        say(f"{kind}: vctrl runs at {running:.5f} V in the probe's last cycle, {left * 1e3:+.2f} mV from {target:.5f} V")
        if abs(left) <= PROBE_MV * 1e-3 or attempt == PROBES - 1:
            return divider_edge, found_delay, start, None
        start = dict(start, vctrl=start["vctrl"] - 1.5 * left)


def transistor_start(env, work, library, settings, kind, start, target, delay=None, check=False):
    """Start values and lead-in of a transistor run, from an operating point where one is found.

    Where the operating point fails, the run starts from the .ic values with uic instead,
    and its lead-in is UIC_LEAD_IN longer, so that the ring has settled before the first
    aligned reference edge.
    """
    for uic in (False, True):
        try:
            begun = running_start(env, work, library, settings, kind, dict(start, uic=uic), target)
            return lined_up_start(env, work, library, settings, kind, begun, target, delay, check)
        except NoOperatingPoint as error:
            if uic:
                raise
            say(f"{error}; the run starts from uic with a {UIC_LEAD_IN * 1e9:.0f} ns longer lead-in")


def record_signals(folder, vdd):
    t, columns = measure.load(folder / "loop.dat", names_in(folder))
    names = ["fref", "fdiv", "clock", "vctrl", "vcp", "zero", "supply"]
    return t, dict(zip(names, columns))


def aligned_pulses(divider_edge, delay, error, cycles, step_at=None, lead_pulse=True):
    # First aligned edge leaves the divider `error` late, after a short clearing pulse
    first = divider_edge - error - delay
    pulses = ([(FIRST_PULSE, PERIOD / 2)] if lead_pulse else []) + [(first - PERIOD / 2, PERIOD / 4)]
    for cycle in range(cycles + 1):
        shift = STEP if step_at is not None and cycle >= step_at else 0.0
        pulses.append((first + cycle * PERIOD + shift, PERIOD / 2))
    return pulses, first


# Runs

def settle(env, work, library, settings, transistors):
    """Loop from the preset with a 50 ps phase error until the lock window at the end.

    The run on transistors lasts FULL_TIME_CONSTANTS times R1 C1 of the corner, so that the
    slow tail of the pole-zero pair is seen to its end, and is locked if its last LOCK_CYCLES
    meet the lock criteria. The settling run is judged every CHECK_CYCLES reference cycles and
    ends once the last LOCKED_CHECKS checks show it settled (measure.held), or after
    SETTLE_TIME_CONSTANTS times R1 C1. It is locked only if it ended that way.
    """
    vdd = float(env["SIGNOFF_VDD"])
    kind = "full" if transistors else "settle"
    tail_constant = R1 * float(env["SIGNOFF_RSCALE"]) * C1 * float(env["SIGNOFF_CSCALE"])
    span = (FULL_TIME_CONSTANTS if transistors else SETTLE_TIME_CONSTANTS) * tail_constant
    start = {"vctrl": settings["vctrl"], "vcp": settings["vctrl"], "zero": settings["vctrl"]}
    if transistors:
        divider_edge, delay, start, _ = transistor_start(env, work, library, settings, kind, start, settings["vctrl"])
    else:
        divider_edge, delay, _, _ = lead_in(env, work, library, settings, kind, start, settings["vctrl"])
    cycles = int(math.ceil(span / PERIOD))
    pulses, first = aligned_pulses(divider_edge, delay, PHASE_ERROR, cycles)
    stop = pulses[-1][0] + delay + 0.6 * PERIOD
    say(f"{kind} run: {'' if transistors else 'at most '}{cycles} reference cycles ({span * 1e9:.0f} ns,"
        f" {span / tail_constant:.0f} x R1 C1)"
        f" from {first * 1e9:.3f} ns, to {stop * 1e9:.0f} ns")
    run = dict(start, kind=kind, pulses=pulses, release=first - PERIOD / 4, stop=stop)
    checks = []
    if transistors:
        simulate(work / kind, "loop", deck(env, work, library, settings, run))
    else:
        reached = []

        def done():
            # Start the checks again where a collapsed run starts again from the beginning
            moment = last_time(work / kind / "loop.dat")
            if reached and moment < reached[-1]:
                checks.clear()
            reached.append(moment)
            checks.append(settled(work / kind, vdd, first))
            return measure.held(checks, LOCKED_CHECKS)

        stop = settling_simulate(env, work, library, settings, run, pauses=check_times(first, delay, cycles, stop),
                                 done=done)

    t, signals = record_signals(work / kind, vdd)
    result = measure.lock(t, signals["fref"], signals["fdiv"], signals["clock"], vdd, FREF, NINT, LOCK_CYCLES)
    verdict = result.locked if transistors else int(measure.held(checks, LOCKED_CHECKS))
    history = measure.tail(t, signals["fref"], signals["fdiv"], signals["clock"], vdd, first - PERIOD / 4, FREF,
                           NINT, LOCK_CYCLES)
    power = measure.power(t, signals["supply"], vdd, result.start, result.stop)

    # Phase error along the tail, one reading every 50 cycles
    for index in range(0, history.times.size, 50):
        window = history.errors_ps[index:index + 20]
        moment = float(np.interp(history.times[index], t, signals["vctrl"]))
        say(f"{kind}: at {history.times[index] * 1e9:7.1f} ns PFD phase error {np.mean(window):+8.2f} ps"
            f" (spread {np.ptp(window):6.2f} ps over 20 cycles), vctrl {moment:.5f} V")
    moment = result.stop - PERIOD / 4
    end = {"vctrl": float(np.interp(moment, t, signals["vctrl"])), "vcp": float(np.interp(moment, t, signals["vcp"])),
           "zero": float(np.interp(moment, t, signals["zero"])), "error": float(np.mean(result.phase_errors_ps)) * 1e-12}

    # PFD, pump and bias state a quarter cycle ahead of the last reference edge, with the PFD idle
    if not transistors:
        nodes = state_nodes(work / "cells_kept.spice")
        times, columns = measure.load(work / kind / "state.dat", nodes)
        end["state"] = {node: float(np.interp(moment, times, column)) for node, column in zip(nodes, columns)}
    say(f"{kind}: lock window {result.start * 1e9:.1f} to {result.stop * 1e9:.1f} ns, {result.freq_error_ppm:+.2f} ppm,"
        f" {result.phase_wander_ps:.3f} ps, mean PFD phase error {end['error'] * 1e12:+.2f} ps")
    return {"lock": result, "locked": verdict, "history": history, "end": end, "power": power,
            "run_ns": (stop - first) * 1e9, "first": first, "delay": delay}


def check_times(first, delay, cycles, stop):
    # Pauses of the settling run, CHECK_CYCLES apart once a lock window fits, and its end
    return [first + cycle * PERIOD + delay + 0.6 * PERIOD
            for cycle in range(LOCK_CYCLES + CHECK_CYCLES, cycles, CHECK_CYCLES)] + [stop]


def settled(folder, vdd, first):
    # Lock criteria over the last LOCK_CYCLES of a paused settling run, None where they cannot be read
    t, signals = record_signals(folder, vdd)
    try:
        result = measure.lock(t, signals["fref"], signals["fdiv"], signals["clock"], vdd, FREF, NINT, LOCK_CYCLES)
    except measure.MeasureError as error:
        say(f"settle: at {t[-1] * 1e9:.1f} ns {error}")
        return None
    say(f"settle: at {t[-1] * 1e9:.1f} ns ({(t[-1] - first) / PERIOD:.0f} cycles) {result.freq_error_ppm:+.2f} ppm,"
        f" {result.phase_wander_ps:.3f} ps over the last {LOCK_CYCLES} cycles, "
        + ("locked" if result.locked else "not locked"))
    return result


def check(env, work, library, settings, end, delay):
    """Every block on transistors, started in lock, with a reference phase step at a known edge.

    The reference buffer's delay is the settling run's, which has the same buffer and source.
    """
    vdd = float(env["SIGNOFF_VDD"])
    start = {"vctrl": end["vctrl"], "vcp": end["vcp"], "zero": end["zero"], "state": end["state"]}
    divider_edge, delay, start, probe = transistor_start(env, work, library, settings, "check", start, end["vctrl"],
                                                         delay, check=True)
    probe_ok = measure.probe_check(probe)
    say(f"check probe: ring {probe.offset_ppm:+.0f} ppm from 4.0 GHz at the settling run's last vctrl,"
        f" {'within' if probe_ok else 'beyond'} {measure.PROBE_PPM:.0f} ppm")
    pulses, first = aligned_pulses(divider_edge, delay, end["error"], BEFORE_STEP + STEP_CYCLES, BEFORE_STEP,
                                   lead_pulse=False)
    step_time = first + (BEFORE_STEP - 0.5) * PERIOD + delay
    stop = pulses[-1][0] + delay + 0.6 * PERIOD
    say(f"check run: from {first * 1e9:.3f} ns, {STEP * 1e12:.0f} ps reference step at edge {BEFORE_STEP}"
        f" ({step_time * 1e9 + PERIOD * 0.5e9:.3f} ns), to {stop * 1e9:.2f} ns")
    run = dict(start, kind="check", pulses=pulses, release=first - PERIOD / 4, stop=stop)
    simulate(work / "check", "loop", deck(env, work, library, settings, run))

    t, signals = record_signals(work / "check", vdd)
    result = measure.step_check(t, signals["fref"], signals["fdiv"], signals["clock"], signals["vctrl"], vdd,
                                step_time, STEP * 1e12, FREF, NINT, STEP_CYCLES, BEFORE_STEP - 1)
    power = measure.power(t, signals["supply"], vdd, result.start, result.stop)
    say(f"check: pre-step PFD phase error {result.pre_error_ps:+.2f} ps (trend {result.pre_slope_ps:+.3f} ps a cycle),"
        f" ring {result.freq_offset_ppm:+.0f} ppm from 4.0 GHz")
    say("check: change of PFD phase error from the step on (ps): "
        + " ".join(f"{value:+.2f}" for value in result.changes_ps))
    say(f"check: pulled back {result.pulled_ps:+.2f} ps net of the trend, ring edges per divider cycle"
        f" {result.ring_counts}, vctrl moved {result.vctrl_change_mv:+.3f} mV against its trend")
    return result, power, probe, probe_ok, bool(start.get("uic"))


# Model

def fit_model(env, work, loop_only=False):
    # Fit the model to this run's block benches
    script = ROOT / "model" / "fit.py"
    if not script.is_file():
        raise BenchError("model/fit.py is missing, so the model cannot be fitted")
    params = work / "model.params"
    command = [sys.executable, str(script), "--ring", str(work / "ring"), "--pump", str(work / "pump"),
               "--rscale", env["SIGNOFF_RSCALE"], "--cscale", env["SIGNOFF_CSCALE"], "--netlist",
               env["SIGNOFF_NETLIST"], "--output", str(params)]
    command += ["--lock-only"] if loop_only else ["--subsampler", str(work / "subsampler")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (work / "fit.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not params.is_file():
        raise BenchError(f"model/fit.py failed (exit {result.returncode}), see {work / 'fit.log'}")
    return params


def load_model():
    """The model bench as a module, or a failure that names what is missing."""
    path = ROOT / "model" / "bench.py"
    if not path.is_file():
        raise BenchError("model/bench.py is missing, so no model response is compared")
    sys.path.insert(0, str(path.parent))
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name in ("step_response", "fit"):
        if not hasattr(module, name):
            raise BenchError(f"model/bench.py has no {name}")
    return module


def model_error(env, work, settings, step):
    """Model against the transistor run on the change of PFD phase error after the step.

    The model starts from the transistor run's own pre-step phase error and ring frequency.
    Its first value is the last cycle before the step, which is its own pre-step value.
    """
    params_path = fit_model(env, work, loop_only=True)
    model = load_model()
    try:
        params = model.fit.read_params(params_path)
        response = model.step_response(params, settings["trim"], step.pre_error_ps, step.freq_offset_ppm,
                                       STEP * 1e12, STEP_CYCLES + 1, work / "model", band=settings["band"],
                                       modulus=NINT, high_range=settings["range"])
    except Exception as error:
        raise BenchError(f"the model's step response failed: {error}") from None
    response = np.asarray(response, dtype=float)
    if response.shape != (STEP_CYCLES + 2,):
        raise BenchError(f"the model gave {response.size} values, not {STEP_CYCLES + 2}")
    changes = response[1:] - response[0]
    say("model: change of PFD phase error from the step on (ps): " + " ".join(f"{value:+.2f}" for value in changes))
    return measure.model_error_pct(step.changes_ps, changes)


# Modes

def logic_library(work):
    folder = work / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    build = subprocess.run(["bash", str(ROOT / "benches/loop/build_logic.sh"), str(folder)], cwd=ROOT,
                           capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    library = build.stdout.strip().splitlines()[-1] if build.stdout.strip() else ""
    if build.returncode != 0 or not pathlib.Path(library).is_file():
        raise BenchError(f"the logic did not build, see {folder / 'build.log'}")
    say(f"logic built: {library}")
    return library


def stand_in_netlist(env, work):
    # Drop the transistor twins of the stand-ins from the netlist
    kept, skipping = [], False
    for line in pathlib.Path(env["SIGNOFF_NETLIST"]).read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and words[1] in STAND_INS:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words[:1] == [".ends"]:
            skipping = False
    (work / "cells_kept.spice").write_text("\n".join(kept) + "\n")
    counter_states(work / "counter.states")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def run_trim(env, work):
    # Trim codes for N = 8, 10 and 12 from the full ring sweep and the pump table
    ring = block_benches(work, {"ring": [sys.executable, "benches/ring/run_ring.py"],
                                "pump": [sys.executable, "benches/pump/run.py", "--short"]})["ring"]
    pump = read_pump_table(work / "pump" / "pump_table.csv", ring["vctrl_4g"])
    try:
        table = tuning.read_table(work / "ring" / "ring_tuning.csv")
        ranges = tuning.band_ranges(table, 0.15, 0.5)
    except (OSError, tuning.TuningError) as error:
        raise BenchError(f"ring table: {error}") from None
    slopes = band_slopes(ranges, int(ring["band_4g"]), ring["kv_ghz_per_v"])
    rscale = float(env["SIGNOFF_RSCALE"])
    for modulus, kv in slopes.items():
        code, select, needed = trim_for(pump, kv, rscale, modulus)
        say(f"N = {modulus}: Kv {kv:.3f} GHz/V, {needed * 1e6:.1f} uA, code {code} in range {select}")
        print(f"trim_n{modulus} = {code}")
        print(f"range_n{modulus} = {select}")
    print(f"kv_ghz_per_v = {ring['kv_ghz_per_v']:.4f}")


def run_model(env, work):
    # The model is built after the fit, because the calibration's tables take the varactor load
    # that the fit measures at the corner
    script = ROOT / "model" / "bench.py"
    if not script.is_file():
        raise BenchError("model/bench.py is missing, so no model figure is printed")
    (work / "model").mkdir(parents=True, exist_ok=True)
    with phase("block benches"):
        measure_blocks(env, work)

    # Fit, then the model figures
    with phase("fit"):
        params = fit_model(env, work)
    extra = ["--robustness"] if env["SIGNOFF_CORNER"] in ROBUSTNESS_CORNERS else []
    with phase("model runs"):
        result = subprocess.run([sys.executable, str(script), str(params), str(work / "model")] + extra,
                                cwd=ROOT, capture_output=True, text=True)
    (work / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model/bench.py failed (exit {result.returncode}), see {work / 'model.log'}")
    # The model's own cpu_s is counted in this bench's
    for line in result.stdout.splitlines():
        if figures(line) and "cpu_s" not in figures(line):
            print(line)


def run_loop(env, work, settings, library):
    # Settling run on the stand-in ring and divider
    with phase("settling run"):
        stand_in_netlist(env, work)
        settled = settle(env, work, library, settings, transistors=False)
    lock = settled["lock"]
    say(f"settling run: {settled['run_ns']:.0f} ns long, lock criteria met from"
        f" {settled['history'].lock_time * 1e9:.0f} ns to the end" if math.isfinite(settled["history"].lock_time)
        else f"settling run: {settled['run_ns']:.0f} ns long, not locked at the end")

    # Transistor run from the settled state
    with phase("transistor run"):
        step, power, probe, probe_ok, from_uic = check(env, work, library, settings, settled["end"],
                                                       settled["delay"])
    locked = int(settled["locked"] and step.locked and probe_ok)

    say("locked: settling run, transistor run and its probe together; freq_error_ppm and phase_wander_ps:"
        " settling run; power_mw: transistor run")
    print(f"settle_locked = {settled['locked']}")
    print(f"settle_run_ns = {settled['run_ns']:.1f}")
    if math.isfinite(settled["history"].lock_time):
        print(f"settle_lock_ns = {(settled['history'].lock_time - settled['first']) * 1e9:.1f}")
    print(f"settle_error_ps = {settled['end']['error'] * 1e12:.3f}")
    print(f"ring_offset_bench_ppm = {settings['ring_offsets']['bench']:.0f}")
    print(f"ring_offset_decks_ppm = {settings['ring_offsets']['decks']:.0f}")
    print(f"start_offset_ppm = {settings['offset_ppm']:.0f}")
    print(f"band = {settings['band']}")
    print(f"trim = {settings['trim']}")
    print(f"pump_range = {settings['range']}")
    print(f"check_count_ok = {step.count_ok}")
    print(f"check_sign_ok = {step.sign_ok}")
    print(f"check_offset_ok = {step.offset_ok}")
    print(f"check_pre_error_ps = {step.pre_error_ps:.3f}")
    print(f"check_pre_slope_ps = {step.pre_slope_ps:.3f}")
    print(f"check_from_uic = {int(from_uic)}")
    print(f"check_probe_offset_ppm = {probe.offset_ppm:.1f}")
    print(f"check_probe_ok = {probe_ok}")
    print(f"check_offset_ppm = {step.freq_offset_ppm:.1f}")
    print(f"check_pulled_ps = {step.pulled_ps:.3f}")
    print(f"check_last_change_ps = {step.changes_ps[-1]:.3f}")
    print(f"locked = {locked}")
    print(f"freq_error_ppm = {lock.freq_error_ppm:.2f}")
    print(f"phase_wander_ps = {lock.phase_wander_ps:.3f}")
    print(f"power_mw = {power:.4f}")
    sys.stdout.flush()

    # Model against the transistor run
    with phase("model comparison"):
        error = model_error(env, work, settings, step)
    print(f"model_error_pct = {error:.2f}")


def run_full(env, work, settings, library):
    # Every block on transistors from the preset to the end of the tail
    with phase("whole transistor run"):
        full = settle(env, work, library, settings, transistors=True)
    lock = full["lock"]
    say("figures below come from the whole transistor run")
    print(f"full_run_ns = {full['run_ns']:.1f}")
    print(f"ring_offset_bench_ppm = {settings['ring_offsets']['bench']:.0f}")
    print(f"ring_offset_decks_ppm = {settings['ring_offsets']['decks']:.0f}")
    print(f"start_offset_ppm = {settings['offset_ppm']:.0f}")
    print(f"band = {settings['band']}")
    print(f"trim = {settings['trim']}")
    print(f"pump_range = {settings['range']}")
    print(f"locked = {lock.locked}")
    print(f"freq_error_ppm = {lock.freq_error_ppm:.2f}")
    print(f"phase_wander_ps = {lock.phase_wander_ps:.3f}")
    print(f"full_error_ps = {full['end']['error'] * 1e12:.3f}")
    print(f"power_mw = {full['power']:.4f}")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("BOGLE_LOOP", "loop")
    if mode not in ("loop", "full", "trim", "model") or len(sys.argv) > 2:
        raise BenchError(f"usage: run.py [loop|full|trim|model], not {' '.join(sys.argv[1:]) or mode}")
    env = environment()
    work = pathlib.Path(env["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    tell(f"{mode} bench at {env['SIGNOFF_CORNER']} in {work}")
    begun = time.time()

    if mode == "trim":
        run_trim(env, work)
    elif mode == "model":
        run_model(env, work)
    else:
        with phase("block benches"):
            blocks = measure_blocks(env, work, loop_only=mode == "loop")
        with phase("logic build"):
            library = logic_library(work)
        with phase("ring run and stand-in fit"):
            settings = preset(env, work, library, blocks)
        if mode == "loop":
            run_loop(env, work, settings, library)
        else:
            run_full(env, work, settings, library)
    tell(f"{mode} bench at {env['SIGNOFF_CORNER']} ended after {time.time() - begun:.0f} s,"
         f" {cpu_seconds():.0f} CPU s")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, tuning.TuningError) as error:
        sys.exit(f"loop: {error}")
