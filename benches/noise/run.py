#!/usr/bin/env python3
# Noise bench

import csv
import importlib.util
import math
import os
import pathlib
import re
import resource
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(HERE.parents[1] / "model"))
sys.path.insert(0, str(HERE.parent / "pump"))
sys.path.insert(0, str(HERE.parent / "ring"))
import fit  # noqa: E402
import noise  # noqa: E402
import pump_measure  # noqa: E402
import run_ring  # noqa: E402

FREF = 400e6
MODULUS = 10
FRACTIONAL_INTEGER, FRACTIONAL_CODE = 10, 0x2000
FRACTIONAL = FRACTIONAL_INTEGER + FRACTIONAL_CODE / 65536
BAND = (1e4, 2e8)
OFFSET = 1e6
MASH_ORDER = 3

# Kicks: 28 at 1 fC, seven on the positive output of each stage, and a linearity kick of 2 fC
# at the phase of the first, two cycles after it. A kick of 1 fC moves the later edges by up to
# 0.4 ps at tt, so the kicked and reference runs must share their breakpoints: breakpoints that
# differed moved the edges by 13 fs.
KICKS = 28
STAGE_NODES = ("ph0", "ph1", "ph2", "ph3")
PHASES = tuple(f"ph{index}" for index in range(8))
CHARGE = 1e-15
DOUBLE = 2
KICK_WIDTH = 4e-12
WARMUP_CYCLES = 5
# A kick's disturbance of the swing dies out within one cycle, so the shift is read from one cycle
# after it to a tenth of a cycle before the next, which may fall on an edge, and kicks lie at least
# 1.75 cycles apart.
SETTLE_CYCLES = 1.0
GUARD_CYCLES = 0.1
GAP_CYCLES = 1.75
TAIL_CYCLES = 1.5
STEPS_PER_CYCLE = 100
LINEARITY_LIMIT_PCT = 10
FREQUENCY_LIMIT = 0.01

# Device noise at 32 bias points over one cycle of ph0, read up to 1 GHz
BIAS_POINTS = 32
SWEEP = "dec 10 1e4 1e9"
WHITE_AT = 1e7
RING_NODES = 8
NOISE_OPTIONS = ".options sparse rshunt=1e10"

TRIMS = ("trim4", "trim3", "trim2", "trim1", "trim0")
SOURCES = ("ring", "pump", "filter")


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"noise bench: {text}", file=sys.stderr, flush=True)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_RSCALE", "SIGNOFF_CSCALE")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} unset; run it through signoff")
    return {name: os.environ[name] for name in names}


def bench_module(bench):
    spec = importlib.util.spec_from_file_location(f"{bench}_bench", HERE.parent / bench / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pump_run = bench_module("pump")
spur_run = bench_module("spur")
simulate = spur_run.simulate_together


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# Ring decks

def phase_loads(vdd, band):
    """The ring with the loads on its phase nodes: output buffer and the subsampler's isolation inverters.

    The flops behind the isolation inverters and the first divider cell are left out, because they
    load no phase node and would double the cost of every cycle. Without them the ring moves by about
    0.01% at tt.
    """
    lines = [f".include {ROOT / 'spice' / 'ring.spice'}", f"vdd vdd 0 {vdd}", f"vload vload 0 {vdd}",
             "* Band code through the output resistance of a kit BUFx2"]
    for bit in range(5):
        lines += [f"vsel{bit} sel{bit} 0 dc {(band >> bit & 1) * vdd}", f"rdrive{bit} sel{bit} band{bit} 1k"]
    lines += ["xring vctrl band4 band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring",
              "xbuf ph0 ph2 ph4 ph6 clk_i clk_q vload 0 outbuf"]
    for index in range(8):
        lines += [f"xiso{index} 0 vload ph{index} iso{index} INVx1_ASAP7_75t_R", f"ciso{index} iso{index} 0 {{0.15f*wires}}"]
    return lines


def ring_head(title, env, options):
    return [f"* {title}", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}", options]


def kick_sources(kicks, scale):
    """One triangular current source into each kicked node, scaled to zero in the reference run."""
    lines = []
    for node in sorted({target for _, target, _ in kicks}):
        points = ["0 0"]
        for moment, target, charge in kicks:
            if target == node:
                peak = scale * 2 * charge / KICK_WIDTH
                points += [f"{moment - KICK_WIDTH / 2:.6e} 0", f"{moment:.6e} {peak:.6e}",
                           f"{moment + KICK_WIDTH / 2:.6e} 0"]
        lines.append(f"ikick_{node} 0 {node} pwl({' '.join(points)})")
    return lines


def transient_deck(env, ring, kicks, stop, scale, name):
    """Free-running ring at the lock point of 4.0 GHz, with its kicks scaled by scale."""
    vdd = float(env["SIGNOFF_VDD"])
    step = 1 / (ring["frequency"] * STEPS_PER_CYCLE)
    lines = ring_head(f"noise bench, ring {name} run", env, f".options {run_ring.OPTIONS}")
    lines += phase_loads(vdd, ring["band"])
    lines += [f"vcontrol vctrl 0 dc {ring['vctrl']:.5f}", f".ic v(ph0)=0 v(ph4)={vdd}"]
    lines += kick_sources(kicks, scale)
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "option numdgt=12",
              f"tran {step:.4e} {stop:.5e} 0 {step:.4e}",
              f"wrdata {name}.txt " + " ".join(f"v({phase})" for phase in PHASES),
              "let stop_reached = time[length(time) - 1]", "print stop_reached", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_phases(path):
    columns = noise.read_columns(path, ["time"] + [f"v({phase})" for phase in PHASES])
    return columns["time"], {phase: columns[f"v({phase})"] for phase in PHASES}


def kick_plan(rises, period):
    """Kicks as (time, node, charge): the linearity pair first, then whichever kick can come soonest.

    Kick k goes to stage k mod 4 at phase k / KICKS of that node's cycle, where a node's rising
    edge follows ph0's by its index in eighths of a cycle.
    """
    anchor = rises[-1]
    pair = [(STAGE_NODES[0], 0.0, CHARGE), (STAGE_NODES[0], 0.0, DOUBLE * CHARGE)]
    waiting = [(STAGE_NODES[index % 4], index / KICKS, CHARGE) for index in range(1, KICKS)]

    def soonest(wanted, earliest):
        node, phase, _ = wanted
        offset = (STAGE_NODES.index(node) / 8 + phase) % 1.0
        return anchor + (math.ceil((earliest - anchor) / period - offset) + offset) * period

    kicks, earliest = [], anchor + period
    while pair or waiting:
        chosen = pair.pop(0) if pair else min(waiting, key=lambda wanted: soonest(wanted, earliest))
        if chosen in waiting:
            waiting.remove(chosen)
        moment = soonest(chosen, earliest)
        kicks.append((moment, chosen[0], chosen[2]))
        earliest = moment + GAP_CYCLES * period
    return kicks


def noise_deck(env, ring, biases, devices):
    """Noise current into ph0 at each bias point, with every phase node held at its value there."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = ring_head("noise bench, ring device noise at the cycle's bias points", env, NOISE_OPTIONS)
    lines += phase_loads(vdd, ring["band"])
    lines += [f"vcontrol vctrl 0 dc {ring['vctrl']:.5f}"]
    lines += [f"vforce_{phase} {phase} 0 dc {biases[0][phase]:.6f}" for phase in PHASES]
    lines += ["hsense sense 0 vforce_ph0 1", "vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k"]
    vectors = " ".join(["onoise_spectrum"] + [flicker_vector(device) for device in devices])
    # Give noise a summary count, because ngspice keeps each device's noise vectors only then
    lines += [".control", "set filetype=ascii"]
    for index, bias in enumerate(biases):
        lines += [f"alter vforce_{phase} dc = {bias[phase]:.6f}" for phase in PHASES]
        lines += [f"noise v(sense) vnoise_in {SWEEP} 1", "setplot noise1", f"write bias{index}.raw {vectors}",
                  "destroy all"]
    lines += ["echo ring noise done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def flicker_vector(device):
    return f"onoise_n.xring.x0.{device}_1overf"


def stage_devices(netlist):
    """Device names of the ring_stage subcircuit, in lower case."""
    inside, found = False, []
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "ring_stage"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0][0] in "nN":
            found.append(words[0].lower())
    if not found:
        raise BenchError("the netlist holds no ring_stage devices")
    return found


def bias_points(time, waves, rises, period):
    """Phase voltages at BIAS_POINTS equal steps over the last whole cycle of ph0."""
    start = rises[-2]
    return [{phase: float(np.interp(start + index / BIAS_POINTS * period, time, wave))
             for phase, wave in waves.items()} for index in range(BIAS_POINTS)]


def read_bias_noise(folder, devices):
    """White noise current into ph0 at each bias point, and each device's flicker, on the sweep's grid."""
    white, flicker, frequencies = [], {device: [] for device in devices}, None
    for index in range(BIAS_POINTS):
        vectors = noise.read_raw(folder / f"bias{index}.raw")
        missing = [name for name in ["frequency", "onoise_spectrum"] + [flicker_vector(d) for d in devices]
                   if name not in vectors]
        if missing:
            raise BenchError(f"bias point {index} lacks {', '.join(missing)}")
        if frequencies is None:
            frequencies = vectors["frequency"]
        elif not np.allclose(frequencies, vectors["frequency"]):
            raise BenchError(f"bias point {index} has another frequency grid")
        total = vectors["onoise_spectrum"] ** 2
        flickers = {device: vectors[flicker_vector(device)] ** 2 for device in devices}
        rest = total - sum(flickers.values())
        white.append(float(np.interp(math.log(WHITE_AT), np.log(frequencies), rest)))
        for device in devices:
            flicker[device].append(flickers[device])
    flicker = {device: np.array(rows) for device, rows in flicker.items() if np.any(np.array(rows) > 0)}
    if not flicker or np.any(np.array(white) <= 0):
        raise BenchError("the ring's device noise lacks its flicker or its white part")
    return frequencies, np.array(white), flicker


def ring_noise(env, folder, ring):
    """ISF from the kick runs and the ring's free-running phase noise S_phi."""
    say(f"ring at band {ring['band']}, vctrl {ring['vctrl']:.4f} V")
    period = 1 / ring["frequency"]

    # Warm-up alone, to place the kicks on the phase of the ring's own edges
    warmup_stop = (WARMUP_CYCLES + 1) * period
    simulate([(folder / "warmup", "warmup", transient_deck(env, ring, [], warmup_stop, 0.0, "warmup"), warmup_stop)])
    time, waves = read_phases(folder / "warmup" / "warmup.txt")
    warmup_edges = noise.phase_edges(time, waves, float(env["SIGNOFF_VDD"]) / 2)
    rises = warmup_edges[("ph0", True)]
    if len(rises) < 3:
        raise BenchError("the ring does not oscillate in the warm-up")
    warmup_period = float(np.mean(np.diff(rises[-3:])))
    kicks = kick_plan(rises, warmup_period)
    # Round the stop time as the deck prints it, so that the log's last time point can be checked
    stop = float(f"{kicks[-1][0] + TAIL_CYCLES * warmup_period:.5e}")
    say(f"{len(kicks)} kicks over {stop * 1e9:.2f} ns")

    # Reference and kicked runs with the same breakpoints
    simulate([(folder / name, name, transient_deck(env, ring, kicks, stop, scale, name), stop)
              for name, scale in (("reference", 0.0), ("kicked", 1.0))])
    time, waves = read_phases(folder / "reference" / "reference.txt")
    reference = noise.phase_edges(time, waves, float(env["SIGNOFF_VDD"]) / 2)
    kicked = noise.phase_edges(*read_phases(folder / "kicked" / "kicked.txt"), float(env["SIGNOFF_VDD"]) / 2)
    samples, period = noise.read_isf(reference, kicked, kicks, SETTLE_CYCLES * warmup_period, stop,
                                     GUARD_CYCLES * warmup_period)
    frequency = 1 / period
    if abs(frequency / ring["frequency"] - 1) > FREQUENCY_LIMIT:
        raise BenchError(f"the ring runs at {frequency / 1e9:.4f} GHz, not near {ring['frequency'] / 1e9:.4f} GHz")

    # Linearity: the double kick against the single one at the same phase
    single, double = samples[0], samples[1]
    linearity = 100 * (double["shift"] / (DOUBLE * single["shift"]) - 1)
    say(f"kick of {CHARGE * 1e15:.0f} fC at ph0's rising edge moves the edges {single['shift'] * 1e15:+.1f} fs,"
        f" one of {DOUBLE * CHARGE * 1e15:.0f} fC {double['shift'] * 1e15:+.1f} fs ({linearity:+.2f}% from linear)")
    if abs(linearity) > LINEARITY_LIMIT_PCT:
        raise BenchError(f"the ISF is {linearity:+.1f}% from linear at {CHARGE * 1e15:.0f} fC")
    singles = [sample for sample in samples if sample["charge"] == CHARGE]
    for sample in singles:
        say(f"{sample['node']} at phase {sample['phase']:.3f}: {sample['shift'] * 1e15:+8.2f} fs,"
            f" ISF {sample['isf'] * 1e-15:+.5f} rad/fC (spread {sample['spread'] * 1e15:.2f} fs)")
    isf = noise.periodic_grid([sample["phase"] for sample in singles], [sample["isf"] for sample in singles],
                              BIAS_POINTS)
    rms, mean = noise.isf_figures(isf)

    # Device noise at the bias points of the reference run's last cycle
    devices = stage_devices(env["SIGNOFF_NETLIST"])
    rises = reference[("ph0", True)]
    biases = bias_points(time, waves, rises, period)
    simulate([(folder / "device", "device", noise_deck(env, ring, biases, devices), None)])
    frequencies, white, flicker = read_bias_noise(folder / "device", devices)
    spectrum = noise.ring_phase_noise(isf, white, flicker, frequencies, RING_NODES)
    strongest = max(float(np.mean(values[:, 0])) for values in flicker.values())
    say(f"flicker into ph0 at {frequencies[0]:.0f} Hz, cycle mean: " + ", ".join(
        f"{device} {np.mean(values[:, 0]):.3g} A^2/Hz" for device, values in flicker.items()
        if np.mean(values[:, 0]) > 1e-3 * strongest))
    say(f"white noise into ph0 {np.min(white):.3g} to {np.max(white):.3g} A^2/Hz over the cycle")
    figures = {"isf_rms_rad_per_fc": rms * 1e-15, "isf_mean_rad_per_fc": mean * 1e-15,
               "isf_linearity_pct": linearity, "isf_ring_ghz": frequency / 1e9,
               "ring_white_share_pct": 100 * float(noise.ring_phase_noise(isf, white, {}, [OFFSET], RING_NODES)[0]
                                                    / noise.value_at(frequencies, spectrum, OFFSET))}
    return frequencies, spectrum, figures


# Pump and filter decks

def pump_deck(env, trim, pump_range, vcp):
    """Pump and bias with vcp held: static currents, then .noise with both currents on and both off."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = pump_run.deck_head("noise bench, pump and bias noise", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd)
    lines += [".options itl1=500 itl2=500 rshunt=1e12", ".options sparse"]
    for net in ("up", "upb", "dn", "dnb", "hold", "preset"):
        lines += pump_run.driver(net, "dc 0")
    lines += pump_run.driver("en", f"dc {vdd}")
    for index, bit in enumerate(TRIMS):
        lines += pump_run.driver(bit, f"dc {((trim >> (4 - index)) & 1) * vdd}")
    lines += pump_run.driver("range", f"dc {pump_range * vdd}")
    lines += ["xpump up upb dn dnb hold trim4 trim3 trim2 trim1 trim0 range ibias vcp vdda 0 chargepump",
              "xbias en preset vcp ibias vdda 0 bias",
              f"vforce vcp 0 dc {vcp:.5f}", "hsense sense 0 vforce 1",
              "vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k",
              ".control", "set filetype=ascii"]
    states = {"up": {"up": 1, "upb": 0, "dn": 0, "dnb": 1}, "down": {"up": 0, "upb": 1, "dn": 1, "dnb": 0},
              "on": {"up": 1, "upb": 0, "dn": 1, "dnb": 0}, "off": {"up": 0, "upb": 1, "dn": 0, "dnb": 1}}
    for name, levels in states.items():
        lines += [f"alter v{net}_in dc = {level * vdd}" for net, level in levels.items()]
        if name in ("up", "down"):
            lines += ["op", f"let current_{name} = i(vforce)", f"print current_{name}", "destroy all"]
        else:
            lines += [f"noise v(sense) vnoise_in {SWEEP}", "setplot noise1", f"write pump_{name}.raw onoise_spectrum",
                      "destroy all"]
    lines += ["echo pump noise done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_deck(env, cvar):
    """Loop filter with the varactor load on vctrl and vcp left open, as the pump leaves it."""
    lines = [f"* noise bench, loop filter noise", f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}", ".options sparse",
             "xfilter vcp vctrl 0 loopfilter", f"cvaractor vctrl 0 {cvar:.5e}",
             "* A DC path for vcp, far above the filter's impedance in the band",
             "rtie vcp 0 1e13",
             "vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k",
             ".control", "set filetype=ascii", f"noise v(vctrl) vnoise_in {SWEEP}", "setplot noise1",
             "write filter.raw onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


PRINTED = re.compile(r"(?m)^\s*current_(up|down)\s*=\s*(\S+)\s*$")


def pump_noise(env, folder, trim, pump_range, vcp, duty, cvar):
    """Pump current at the trim, its noise current weighted by the share of the cycle that it conducts,
    and the filter's open-loop noise voltage on vctrl."""
    simulate([(folder / "pump", "pump", pump_deck(env, trim, pump_range, vcp), None),
              (folder / "filter", "filter", filter_deck(env, cvar), None)])
    found = dict(PRINTED.findall((folder / "pump" / "pump.log").read_text()))
    if set(found) != {"up", "down"}:
        raise BenchError("the pump run printed no static currents")
    up, down = float(found["up"]), -float(found["down"])
    if not (up > 0 and down > 0):
        raise BenchError(f"pump currents of {up * 1e6:.2f} uA up and {down * 1e6:.2f} uA down")
    on, off = (noise.read_raw(folder / "pump" / f"pump_{name}.raw") for name in ("on", "off"))
    voltage = noise.read_raw(folder / "filter" / "filter.raw")
    frequencies = on["frequency"]
    for other in (off, voltage):
        if not np.allclose(other["frequency"], frequencies):
            raise BenchError("the pump and filter runs have other frequency grids")
    on_noise, off_noise = on["onoise_spectrum"] ** 2, off["onoise_spectrum"] ** 2
    current = noise.gated_noise(frequencies, on_noise, duty) + noise.gated_noise(frequencies, off_noise, 1 - duty)
    say(f"at trim {trim} in range {pump_range} and {vcp:.4f} V the pump gives {up * 1e6:.2f} uA up and"
        f" {down * 1e6:.2f} uA down;"
        f" noise current {noise.value_at(frequencies, on_noise, OFFSET):.3g} A^2/Hz at 1 MHz"
        f" while on, {duty * 100:.2f}% of the cycle")
    say(f"on-state floor {on_noise.min():.3g} A^2/Hz passes at {duty * 100:.2f}%, its flicker at"
        f" {duty ** 2 * 100:.4f}%; at {frequencies[0]:.0f} Hz the gated noise is {current[0]:.3g} A^2/Hz")
    return frequencies, (up + down) / 2, current, voltage["onoise_spectrum"] ** 2


# Budget

def budget(frequencies, ring, pump, filter_voltage, icp, kv, passives, cvar):
    """Output phase noise of each source in integer mode (N = 10) and fractional mode (N = 10.125)."""
    modes = {}
    for mode, modulus in (("integer", MODULUS), ("fractional", FRACTIONAL)):
        gain = noise.open_loop(frequencies, icp, kv, modulus, passives, cvar)
        spectra = {"ring": noise.ring_output(ring, gain),
                   "pump": noise.pump_output(pump, frequencies, icp, modulus, gain),
                   "filter": noise.vctrl_output(filter_voltage, frequencies, kv, gain)}
        if mode == "fractional":
            spectra["mash"] = noise.mash_output(frequencies, FREF, gain, MASH_ORDER)
        modes[mode] = {"modulus": modulus, "gain": gain, "spectra": spectra,
                       "total": sum(spectra.values()), "carrier": FREF * modulus}
    return modes


def fractional_figures(frequencies, fractional, mash_ps):
    """Fractional-mode jitter and shares with the bit-exact MASH in place of the white one."""
    if not math.isfinite(mash_ps) or mash_ps < 0:
        raise BenchError(f"the MASH jitter {mash_ps} ps is not a finite, non-negative figure")
    squares = {name: noise.jitter_ps(frequencies, spectrum, fractional["carrier"], *BAND) ** 2
               for name, spectrum in fractional["spectra"].items() if name != "mash"}
    squares["mash"] = mash_ps ** 2
    total = sum(squares.values())
    figures = {"jitter_frac_ps": math.sqrt(total)}
    figures.update({f"frac_share_{name}_pct": 100 * square / total for name, square in squares.items()})
    return figures


def write_spectra(path, frequencies, free_ring, modes):
    columns = {"ring_free": free_ring}
    for mode, found in modes.items():
        columns.update({f"{mode}_{name}": spectrum for name, spectrum in found["spectra"].items()})
        columns[f"{mode}_total"] = found["total"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + [f"{name}_dbc_hz" for name in columns])
        for index, frequency in enumerate(frequencies):
            writer.writerow([f"{frequency:.6e}"] + [f"{noise.ssb_dbc(values[index]):.3f}" for values in columns.values()])


def main():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    say(f"estimate at {env['SIGNOFF_CORNER']}: ISF from kicks and device noise from .noise, since ngspice has"
        " no periodic noise analysis and its devices are silent in transient; the reference is taken as noiseless")

    # Ring lock form and pump short form, with the trim rule of the loop bench, so both describe one loop
    loop = bench_module("loop")
    blocks = loop.measure_blocks(env, folder, loop_only=True)
    pump_figures = loop.figures((folder / "pump" / "bench.log").read_text())
    if "reset_ps" not in pump_figures:
        raise BenchError("the pump bench printed no reset_ps")
    trim, pump_range, needed = loop.trim_for(blocks["pump"], blocks["kv"], blocks["rscale"])
    if trim not in loop.TRIM_CODES:
        raise BenchError(f"trim code {trim} is out of range")
    say(f"trim {trim} in range {pump_range} for {needed * 1e6:.1f} uA with Kv {blocks['kv']:.4f} GHz/V")
    passives = fit.filter_passives(env["SIGNOFF_NETLIST"], float(env["SIGNOFF_RSCALE"]), float(env["SIGNOFF_CSCALE"]))
    duty = pump_figures["reset_ps"] * 1e-12 * FREF

    # Ring, pump and filter noise
    ring = {"band": blocks["band"], "vctrl": blocks["vctrl_4g"], "frequency": loop.TARGET_GHZ * 1e9}
    frequencies, free_ring, figures = ring_noise(env, folder, ring)
    pump_frequencies, icp, pump, filter_voltage = pump_noise(env, folder, trim, pump_range, blocks["vctrl_4g"], duty,
                                                             blocks["cvar"])
    if not np.allclose(frequencies, pump_frequencies):
        raise BenchError("the ring and pump runs have other frequency grids")

    # Loop at the trim, and the budget of each mode
    kv = blocks["kv"] * 1e9
    modes = budget(frequencies, free_ring, pump, filter_voltage, icp, kv, passives, blocks["cvar"])
    write_spectra(folder / "noise_spectrum.csv", frequencies, free_ring, modes)
    integer, fractional = modes["integer"], modes["fractional"]
    figures["jitter_ps"] = noise.jitter_ps(frequencies, integer["total"], integer["carrier"], *BAND)
    for name, share in noise.shares(frequencies, integer["spectra"], *BAND).items():
        figures[f"share_{name}_pct"] = share

    # Bit-exact MASH sequence of the logic, dither included, through the same loop
    say(f"bit-exact MASH at N = {FRACTIONAL} through the loop, {noise.MASH_RECORD} cycles")
    tone_dbc, tone_hz, mash_ps = noise.mash_figures(FRACTIONAL_CODE, FRACTIONAL_INTEGER, FREF, icp, kv, passives,
                                                    blocks["cvar"], *BAND)
    figures.update(fractional_figures(frequencies, fractional, mash_ps))
    figures.update({"mash_jitter_ps": mash_ps, "frac_tone_dbc": tone_dbc, "frac_tone_mhz": tone_hz / 1e6,
                    "jitter_frac_white_ps": noise.jitter_ps(frequencies, fractional["total"], fractional["carrier"],
                                                            *BAND),
                    "mash_white_jitter_ps": noise.jitter_ps(frequencies, fractional["spectra"]["mash"],
                                                            fractional["carrier"], *BAND)})
    largest = noise.largest_share({name: figures[f"share_{name}_pct"] for name in SOURCES})
    say(f"the {largest} gives the largest share in integer mode")
    figures["ring_pn_1mhz_dbc"] = float(noise.ssb_dbc(noise.value_at(frequencies, free_ring, OFFSET)))
    figures["pn_1mhz_dbc"] = float(noise.ssb_dbc(noise.value_at(frequencies, integer["total"], OFFSET)))
    figures["jitter_free_ring_ps"] = noise.jitter_ps(frequencies, free_ring, integer["carrier"], *BAND)
    figures["loop_bw_mhz"] = noise.closed_loop_bandwidth(frequencies, integer["gain"]) / 1e6
    figures.update({"trim": trim, "pump_range": pump_range, "icp_ua": icp * 1e6, "kv_ghz_per_v": blocks["kv"],
                    "pump_duty_pct": duty * 100})
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    # The loop bench's errors are RuntimeErrors as well
    except (RuntimeError, noise.NoiseError, fit.FitError, pump_measure.MeasureError, OSError, KeyError) as error:
        say(f"failed: {error}")
        sys.exit(1)
