#!/usr/bin/env python3
# Reference spur bench

from concurrent.futures import ThreadPoolExecutor
import importlib.util
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "pump"))
sys.path.insert(0, str(HERE.parent / "ring"))
import pump_measure  # noqa: E402
import run_ring  # noqa: E402
import spur_measure as measure  # noqa: E402

FREF = 400e6
PERIOD = 1 / FREF
FIRST_EDGE = 1e-9
EDGE = 20e-12
BUFFER = "BUFx2_ASAP7_75t_R"
TRIMS = ("trim4", "trim3", "trim2", "trim1", "trim0")

# Pump table: the codes, ranges and vcp of the pump bench's short form, read here by a static
# run because the short form's transient costs 40 CPU seconds that this bench does not need
TABLE_CODES = (4, 13, 22)
TABLE_RANGES = (0, 1)
TABLE_VCP = 0.35

# Reset pulse for the first estimate of the offset only; the probes correct it
RESET_GUESS = 32e-12

# Run length, record and spectrum
# The ripple decays towards its periodic form with R1 C2 and R3 C3 (about 6 ns at tt, 8.5 ns
# with the +20% spread), so ten cycles are left to it before the four that are read.
CYCLES = 14
READ_CYCLES = 4
PROBE_CYCLES = 4
CYCLE_START = -0.2e-9
POINTS = 1000
HARMONICS = 5
STEP = "1p"
MAX_STEP = "2p"

# Two short probes find the static offset, and two runs either side of it are interpolated to
# zero net current. The switching charge of the pump moves the balance by about 30 ps from the
# static estimate at tt. A run 1 ps off the balance had not settled after 14 cycles, because
# its net current sets up a slow offset across R1, so the runs stay within 0.1 ps of it.
BRACKET = 0.2e-12
MOST_WEIGHT = 10

# A cycle repeats the one before within 10% of its swing, or within 5 nV (about -160 dBc at
# 400 MHz). With the ripple settling in about 8.5 ns at ss_hot, 10% a cycle leaves the last
# cycle within about 3 dB of its settled value.
STEADY_SHARE = 0.10
STEADY_FLOOR = 5e-9

RECORD = ("v(vctrl)", "v(up)", "v(dn)", "i(vmeter)", "i(vbiasmeter)", "i(vsupplymeter)")

# Supply path
# The ring is timed at the lock vctrl with its supply and those of its loads moved 10 mV either
# side of the corner's. The decoupling and the package inductance resonate at 159 MHz, so the
# decoupling sets the impedance at 400 MHz. Any inductance above 0.5 nH keeps it within 0.40 to
# 0.58 ohm, but 0.16 nH would resonate at 400 MHz.
SUPPLY_STEP = 0.01
SUPPLY_GUESS = (4.0, 0.05)
DECOUPLING = 1e-9
PACKAGE = 1e-9
SPUR_LIMIT_DBC = -35.0

# The spur netlist holds no mmd_ext, so the divider is bounded rather than run. A current that
# never flows back into the supply has a 400 MHz amplitude of at most twice its mean, taken at the
# highest power that the mmd bench reads over the corners at 4.0 GHz and modulus 10.
DIVIDER_POWER = 31.2e-6


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"spur bench: {text}", file=sys.stderr, flush=True)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_RSCALE",
             "SIGNOFF_CSCALE")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} unset; run it through signoff")
    return {name: os.environ[name] for name in names}


def loop_bench():
    # Take the trim rule and the block bench runner from the loop bench, so both choose alike
    spec = importlib.util.spec_from_file_location("loop_bench", HERE.parent / "loop" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.6e} {level:.4f}" for moment, level in points) + ")"


def clock(vdd, delay, cycles):
    points = [(0.0, 0.0)]
    for cycle in range(cycles + 1):
        rise = FIRST_EDGE + cycle * PERIOD + delay
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return pwl(points)


def stop_time(cycles):
    return FIRST_EDGE + cycles * PERIOD


def static_levels(vdd, levels):
    # Register outputs behind 1 kOhm, about a kit buffer's output resistance
    lines = []
    for name, level in levels.items():
        lines += [f"v{name}_src {name}_src 0 {level * vdd}", f"r{name} {name}_src {name} 1k"]
    return lines


def trim_levels(trim):
    return {bit: (trim >> (4 - index)) & 1 for index, bit in enumerate(TRIMS)}


def head(title, env):
    return [f"* {title}", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
            f"vdd vdd 0 {env['SIGNOFF_VDD']}"]


def current_deck(env, settings, vcp):
    """Static up and down currents at each (trim code, range) of settings, with vcp held, written to
    up<code>_range<range>.txt and down<code>_range<range>.txt."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = head("spur bench pump currents", env)
    lines += [".options method=trap abstol=1e-11 itl1=500 itl2=500 rshunt=1e12"]
    first, first_range = settings[0]
    lines += static_levels(vdd, {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "hold": 0, "en": 1, "preset": 0,
                                 **trim_levels(first), "range": first_range})
    lines += ["xpump up upb dn dnb hold trim4 trim3 trim2 trim1 trim0 range ibias vcp vdd 0 chargepump",
              "xbias en preset vctrl ibias vdd 0 bias",
              "xfilter vcp vctrl 0 loopfilter",
              f"vforce vcp 0 {vcp:.5f}",
              ".control", "set wr_vecnames", "set wr_singlescale"]
    cases = (("up", {"up": 1, "upb": 0, "dn": 0, "dnb": 1}), ("down", {"up": 0, "upb": 1, "dn": 1, "dnb": 0}))
    for code, select in settings:
        for name, levels in cases:
            levels = {**levels, **trim_levels(code), "range": select}
            lines += [f"alter v{net}_src dc = {level * vdd}" for net, level in levels.items()]
            lines += [f"dc vforce {vcp:.5f} {vcp:.5f} 0.01", f"wrdata {name}{code}_range{select}.txt i(vforce)",
                      "destroy all"]
    lines += ["echo pump currents done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ripple_deck(env, settings, delay, cycles=CYCLES):
    """PFD, pump, filter and bias in lock, with the ring's varactor load on vctrl."""
    vdd = float(env["SIGNOFF_VDD"])
    vctrl = settings["vctrl"]
    lines = head(f"spur bench, fdiv {delay * 1e12:+.3f} ps after the reference", env)

    # Reference and divider edges through kit buffers
    lines += [f"vref_in ref_in 0 {clock(vdd, 0.0, cycles)}", f"xbref 0 vdd ref_in ref {BUFFER}",
              f"vfdiv_in fdiv_in 0 {clock(vdd, delay, cycles)}", f"xbfdiv 0 vdd fdiv_in fdiv {BUFFER}"]
    lines += static_levels(vdd, {"hold": 0, "en": 1, "preset": 0, **trim_levels(settings["trim"]),
                                 "range": settings["range"]})

    # Blocks, with meters on their supply, on the pump output and on the bias cell's preset switch
    lines += ["vsupplymeter vdd supply 0",
              "xpfd ref fdiv up upb dn dnb supply 0 pfd",
              "xpump up upb dn dnb hold trim4 trim3 trim2 trim1 trim0 range ibias vcp supply 0 chargepump",
              "vmeter vcp filter_in 0",
              "xfilter filter_in vctrl 0 loopfilter",
              "vbiasmeter vctrl vctrl_bias 0",
              "xbias en preset vctrl_bias ibias supply 0 bias"]

    # Ring load: varactor capacitance and DC current at the lock point, measured in this run
    lines += [f"cvaractor vctrl 0 {settings['cvar']:.5e}", f"ivaractor vctrl 0 dc {settings['draw']:.5e}"]

    # Filter charged to the lock point; the .ic nodes are held in the operating point only
    # A shunt of 10 GOhm on every node lets the run through a reference edge at ss_hot where it
    # otherwise stops with its time step too small; it draws 23 pA from vctrl.
    lines += [f".ic v(filter_in)={vctrl:.5f} v(xfilter.zero)={vctrl:.5f} v(vctrl)={vctrl:.5f}",
              ".options method=trap abstol=1e-11 rshunt=1e10",
              ".control", "set wr_vecnames", "set wr_singlescale",
              f"tran {STEP} {stop_time(cycles):.5e} 0 {MAX_STEP}",
              "wrdata ripple.txt " + " ".join(RECORD),
              "let stop_reached = time[length(time) - 1]",
              "print stop_reached",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate_together(runs):
    """ngspice runs of (folder, name, deck, stop time), all started at once, each checked."""
    started = []
    for folder, name, text, stop in runs:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")
        (folder / f"{name}.sp").write_text(text)
        log = open(folder / f"{name}.log", "w")
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        started.append((folder, name, stop, process, log))
    for folder, name, stop, process, log in started:
        process.wait()
        log.close()
    for folder, name, stop, process, _ in started:
        path = folder / f"{name}.log"
        if process.returncode != 0:
            raise BenchError(f"ngspice exited with {process.returncode} on {name}, see {path}")
        try:
            pump_measure.check_log(path.read_text(), stop)
        except pump_measure.MeasureError as error:
            raise BenchError(f"{name}: {error}, see {path}") from None


def simulate(folder, name, text, stop=None):
    simulate_together([(folder, name, text, stop)])


def pump_currents(env, folder, name, settings, vcp):
    """Up and down currents of each (code, range) of settings at vcp, as {(code, range): (up, down)}."""
    simulate(folder, name, current_deck(env, settings, vcp))
    found = {}
    for code, select in settings:
        try:
            up = pump_measure.read_table(folder / f"up{code}_range{select}.txt")["i(vforce)"][0]
            down = -pump_measure.read_table(folder / f"down{code}_range{select}.txt")["i(vforce)"][0]
        except (pump_measure.MeasureError, KeyError, IndexError) as error:
            raise BenchError(f"static pump currents of code {code} in range {select}: {error}") from None
        found[(code, select)] = (up, down)
    return found


def first_offset(up, down, reset, draw):
    """fdiv delay that balances the charge of one cycle on the static currents.

    The up pulse lasts the reset pulse plus the delay, the down pulse the reset pulse, and the
    ring draws its DC current all cycle long.
    """
    return (draw * PERIOD + (down - up) * reset) / up


def net_current(record, start, stop, draw):
    """Mean current into the filter's capacitors: the pump's, less the bias cell's and the ring's."""
    pump = measure.mean_between(record["time"], record["i(vmeter)"], start, stop)
    bias = measure.mean_between(record["time"], record["i(vbiasmeter)"], start, stop)
    return pump - bias - draw, pump, bias


def balanced_offset(offset, net, up):
    """Offset at which the up current's longer or shorter pulse cancels a net current."""
    return offset - net * PERIOD / up


def probe(env, folder, settings, offset):
    # Net current over the last two cycles of a short run
    simulate(folder, "ripple", ripple_deck(env, settings, offset, PROBE_CYCLES), stop_time(PROBE_CYCLES))
    record = measure.read_record(folder / "ripple.txt", RECORD)
    stop = FIRST_EDGE + CYCLE_START + PROBE_CYCLES * PERIOD
    return net_current(record, stop - 2 * PERIOD, stop, settings["draw"])[0]


def read_run(folder, settings, vdd):
    """Drift, ripple harmonics, mean currents and reset pulse of one run's last cycles."""
    record = measure.read_record(folder / "ripple.txt", RECORD)
    time = record["time"]
    first = FIRST_EDGE + CYCLE_START + (CYCLES - READ_CYCLES) * PERIOD
    samples = measure.cycle_samples(time, record["v(vctrl)"], first, PERIOD, READ_CYCLES, POINTS)
    slope = measure.drift(samples)
    cycles = measure.detrended(samples, slope)
    change = measure.check_steady(cycles[-2], cycles[-1], STEADY_SHARE, STEADY_FLOOR)
    net, pump, bias = net_current(record, first, first + READ_CYCLES * PERIOD, settings["draw"])
    widths = pump_measure.overlap_widths(list(time), list(record["v(up)"]), list(record["v(dn)"]), vdd / 2)
    starts = pump_measure.crossings(list(time), [min(a, b) for a, b in zip(record["v(up)"], record["v(dn)"])],
                                    vdd / 2)
    resets = [width for width, moment in zip(widths, starts) if moment >= first]
    if len(resets) < READ_CYCLES:
        raise BenchError(f"{folder.name}: {len(resets)} reset pulses in the {READ_CYCLES} cycles read")
    supply = measure.fourier(time, record["i(vsupplymeter)"], first, PERIOD, READ_CYCLES, 1)
    return {"slope": slope, "net": net, "cycle": cycles[-1], "change": change, "pump": pump, "bias": bias,
            "reset": float(np.mean(resets)), "harmonics": measure.harmonics(cycles[-1], HARMONICS),
            "supply": abs(supply)}


def block_figures(env, folder, loop):
    """Ring lock point of this corner, from the ring bench's lock form run here."""
    say(f"ring lock form at {env['SIGNOFF_CORNER']}")
    ring = loop.block_benches(folder, {"ring": [sys.executable, "benches/ring/run_ring.py", "--lock"]})["ring"]
    for name in ("band_4g", "vctrl_4g", "kv_ghz_per_v", "cvar_ff", "vctrl_leak_na"):
        if name not in ring:
            raise BenchError(f"the ring bench printed no {name}")
    if not ring["kv_ghz_per_v"] > 0:
        raise BenchError(f"Kv of {ring['kv_ghz_per_v']} GHz/V")
    return ring


def moved_header(env, path, vdd):
    """Copy of the corner's header with its supply parameter set to vdd."""
    text = pathlib.Path(env["SIGNOFF_HEADER"]).read_text()
    pattern = re.compile(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$")
    if len(pattern.findall(text)) != 1:
        raise BenchError(f"the header {env['SIGNOFF_HEADER']} does not set vdd in one .param line")
    path.write_text(pattern.sub(f".param vdd={vdd:.4f}", text))
    return path


def supply_sensitivity(env, folder, ring):
    """Ring frequency against its supply at the lock band and vctrl, in Hz/V."""
    vdd = float(env["SIGNOFF_VDD"])
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {run_ring.OSDI}\nset num_threads=1\n")
    point = (int(ring["band_4g"]), ring["vctrl_4g"])
    supplies = (vdd - SUPPLY_STEP, vdd, vdd + SUPPLY_STEP)

    # Time the ring at each supply, two runs at a time
    def timed(index):
        header = moved_header(env, folder / f"header{index}.spice", supplies[index])
        found = run_ring.sweep(folder, f"supply{index}", str(header), env["SIGNOFF_NETLIST"], pathlib.Path.cwd(),
                               supplies[index], [point], [SUPPLY_GUESS])
        if 0 not in found:
            raise BenchError(f"the ring gave no frequency at {supplies[index]:.3f} V")
        frequency, _, _, vmean, _ = found[0]
        say(f"ring at {supplies[index]:.3f} V, band {point[0]}: {frequency:.5f} GHz with vctrl {vmean:.4f} V")
        return supplies[index], frequency * 1e9, vmean

    with ThreadPoolExecutor(max_workers=2) as pool:
        points = list(pool.map(timed, range(len(supplies))))
    return measure.supply_gain(points, ring["kv_ghz_per_v"] * 1e9, ring["vctrl_4g"])


def supply_figures(kvdd, pump_supply, vdd):
    """Reference spur through the shared supply, from the blocks' 400 MHz current and the supply impedance."""
    divider = 2 * DIVIDER_POWER / vdd
    current = pump_supply + divider
    impedance = abs(measure.supply_impedance(FREF, DECOUPLING, PACKAGE))
    ripple = current * impedance
    level = measure.sideband_dbc(ripple, kvdd, FREF)
    limit = measure.ripple_limit(SPUR_LIMIT_DBC, kvdd, FREF)
    say(f"400 MHz supply current {pump_supply * 1e6:.2f} uA from the PFD, pump and bias and at most"
        f" {divider * 1e6:.1f} uA from the divider, {impedance:.3f} ohm, {ripple * 1e6:.2f} uV of ripple:"
        f" {level:.2f} dBc at {kvdd / 1e9:.3f} GHz/V, where {limit * 1e3:.2f} mV would reach {SPUR_LIMIT_DBC:.0f} dBc")
    return {"supply_spur_dbc": level, "supply_ripple_limit_mv": limit * 1e3, "kvdd_ghz_per_v": kvdd / 1e9,
            "supply_current_ua": current * 1e6, "pump_supply_ua": pump_supply * 1e6, "divider_supply_ua": divider * 1e6,
            "supply_ohm": impedance, "supply_ripple_uv": ripple * 1e6}


def spur(env, folder, loop, ring, kvdd):
    """Figures of the spur runs at the trim that the loop uses."""
    vdd = float(env["SIGNOFF_VDD"])
    kv = ring["kv_ghz_per_v"] * 1e9
    vctrl = ring["vctrl_4g"]

    # Pump table as the pump bench's short form reads it, and the trim the loop bench chooses from it
    points = [(code, select) for select in TABLE_RANGES for code in TABLE_CODES]
    table = pump_currents(env, folder, "table", points, TABLE_VCP)
    pump_measure.write_pump_table(folder / "pump_table.csv",
                                  [(code, select, TABLE_VCP, up, down) for (code, select), (up, down) in table.items()])
    trim, pump_range, needed = loop.trim_for(loop.read_pump_table(folder / "pump_table.csv", vctrl),
                                             ring["kv_ghz_per_v"], float(env["SIGNOFF_RSCALE"]))
    say(f"trim {trim} in range {pump_range} for {needed * 1e6:.1f} uA with Kv {ring['kv_ghz_per_v']:.4f} GHz/V"
        f" and rscale {env['SIGNOFF_RSCALE']}")
    if trim not in range(32):
        raise BenchError(f"trim code {trim} is out of range")

    # Static currents at the trim and the lock point, and the first estimate of the offset
    up, down = pump_currents(env, folder, "currents", [(trim, pump_range)], vctrl)[(trim, pump_range)]
    mismatch, _ = pump_measure.worst_mismatch([vctrl], [up], [down], vctrl, vctrl)
    draw = ring["vctrl_leak_na"] * 1e-9
    estimate = first_offset(up, down, RESET_GUESS, draw)
    say(f"at {vctrl:.4f} V the pump gives {up * 1e6:.3f} uA up and {down * 1e6:.3f} uA down ({mismatch:.3f}%),"
        f" the ring draws {draw * 1e9:.3f} nA, so fdiv starts {estimate * 1e12:+.3f} ps after the reference")

    # Probes at the estimate and at the balance it gives, then one run either side of their balance
    settings = {"vctrl": vctrl, "trim": trim, "range": pump_range, "cvar": ring["cvar_ff"] * 1e-15, "draw": draw}
    first = (estimate, probe(env, folder / "probe", settings, estimate))
    second = balanced_offset(*first, up)
    probes = sorted([first, (second, probe(env, folder / "probe2", settings, second))])
    for offset, net in probes:
        say(f"probe at {offset * 1e12:+.3f} ps: net current {net * 1e9:+.2f} nA into the filter")
    centre = measure.blend(probes[0][0], probes[1][0], measure.balance(*zip(*probes)))
    say(f"the balance lies near {centre * 1e12:+.3f} ps")
    offsets = (centre - BRACKET / 2, centre + BRACKET / 2)
    names = ("early", "late")
    simulate_together([(folder / name, "ripple", ripple_deck(env, settings, offset), stop_time(CYCLES))
                       for name, offset in zip(names, offsets)])
    runs = [read_run(folder / name, settings, vdd) for name in names]
    for name, offset, result in zip(names, offsets, runs):
        say(f"{name} run, fdiv {offset * 1e12:+.3f} ps: net {result['net'] * 1e9:+.3f} nA, drift"
            f" {result['slope'] * 1e9:+.3f} nV a cycle, ripple {np.ptp(result['cycle']) * 1e6:.4f} uV peak to peak,"
            f" {result['change'] * 1e9:.2f} nV from the cycle before")

    # Ripple at zero net current
    weight = measure.balance(offsets, [run["net"] for run in runs])
    if abs(weight - 0.5) > MOST_WEIGHT:
        raise BenchError(f"the balance lies {weight:.1f} run spacings from the earlier run, too far to interpolate")
    amplitudes = measure.blend(runs[0]["harmonics"], runs[1]["harmonics"], weight)
    ripple = measure.blend(runs[0]["cycle"], runs[1]["cycle"], weight)
    found = measure.spurs(amplitudes, kv, FREF)
    harmonic, level = measure.worst(found)
    for index, value in found.items():
        say(f"harmonic {index}: {abs(amplitudes[index - 1]) * 1e9:.3f} nV, sideband {value:.2f} dBc")

    figures = {"ref_spur_dbc": level, "ref_spur_harmonic": harmonic}
    figures.update(supply_figures(kvdd, measure.blend(runs[0]["supply"], runs[1]["supply"], weight), vdd))
    figures.update({f"spur_h{index}_dbc": value for index, value in found.items()})
    figures["ripple_uv"] = float(np.ptp(ripple)) * 1e6
    figures["cycle_change_nv"] = max(run["change"] for run in runs) * 1e9
    figures["mismatch_pct"] = mismatch
    figures["reset_ps"] = measure.blend(runs[0]["reset"], runs[1]["reset"], weight) * 1e12
    figures["offset_ps"] = measure.blend(*offsets, weight) * 1e12
    figures["offset_estimate_ps"] = estimate * 1e12
    figures["vctrl_dc_na"] = (draw + measure.blend(runs[0]["bias"], runs[1]["bias"], weight)) * 1e9
    figures["drift_nv"] = measure.blend(runs[0]["slope"], runs[1]["slope"], weight) * 1e9
    figures["kv_ghz_per_v"] = ring["kv_ghz_per_v"]
    figures["cvar_ff"] = ring["cvar_ff"]
    figures["vctrl_v"] = vctrl
    figures["trim"] = trim
    figures["pump_range"] = pump_range
    return figures


def main():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    loop = loop_bench()
    ring = block_figures(env, folder, loop)
    say(f"ring at {env['SIGNOFF_VDD']} V and {SUPPLY_STEP * 1e3:.0f} mV either side")
    kvdd = supply_sensitivity(env, folder / "supply", ring)
    say(f"the ring moves {kvdd / 1e9:.4f} GHz/V with its supply, {kvdd / (ring['kv_ghz_per_v'] * 1e9):.2f} times Kv")
    figures = spur(env, folder, loop, ring, kvdd)
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    # The loop bench's errors are RuntimeErrors as well
    except (RuntimeError, measure.SpurError, pump_measure.MeasureError, OSError, KeyError) as error:
        say(f"failed: {error}")
        sys.exit(1)
