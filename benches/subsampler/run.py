#!/usr/bin/env python3
"""Subsampler testbench"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sampler_measure as measure  # noqa: E402

RING = 250e-12
STEP = RING / 8
REF = 2.5e-9
SWEEP = 16
HOLD = 2
EDGE = 15e-12
PHASE_START = 50e-12
SETTLE = 0.3e-9
PROBE = 0.35e-9
RESOLUTION = 0.5e-12
READ = 0.4e-9
TIME_STEP = 2e-12
WINDOW = (-10e-12, 150e-12)

ROOT = Path.cwd()
WORK = Path(os.environ["SIGNOFF_DIR"])
HEADER = Path(os.environ["SIGNOFF_HEADER"])
NETLIST = Path(os.environ["SIGNOFF_NETLIST"])
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")

PHASES = [f"v(ph{bit})" for bit in range(8)]
OUTPUTS = [f"v(q{bit})" for bit in range(8)]
VECTORS = PHASES + OUTPUTS + ["v(fref)", "v(en)", "v(replica0)", "i(vsub)"]


def supply():
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", HEADER.read_text(), re.MULTILINE)
    if not match:
        sys.exit(f"no vdd parameter in {HEADER}")
    return float(match.group(1))


VDD = supply()


def pwl_clock(rises, high):
    """Points of a clock that rises at each time in rises and stays high for high seconds."""
    points = [(0.0, 0.0)]
    for rise in rises:
        for time, level in ((rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                            (rise + high - EDGE / 2, VDD), (rise + high + EDGE / 2, 0.0)):
            points.append((time, level))
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def pwl_enable(falls):
    points = [(0.0, VDD)]
    for fall in falls:
        points += [(fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def deck(name, rises, enable_falls, stop):
    lines = [f"* subsampler {name}",
             f".include {HEADER}",
             f".include {NETLIST}",
             f".include {ROOT / 'spice' / 'subsampler.spice'}",
             ".options method=trap",
             "* The kit cells carry milliohm parasitic resistors, and with the default abstol",
             "* every time point takes over ten Newton iterations.",
             ".options abstol=1e-10",
             "",
             "vdd vdd 0 {vdd}",
             "vsub vdd vdd_sub 0",
             ""]

    # ring phases, each from an inverting kit driver
    for bit in range(8):
        delay = PHASE_START + bit * STEP - EDGE / 2
        lines.append(f"vphase{bit} source{bit} 0 pulse({{vdd}} 0 {delay:.6e} {EDGE:g} {EDGE:g} "
                     f"{RING / 2 - EDGE:.6e} {RING:.6e})")
        lines.append(f"xdriver{bit} 0 vdd source{bit} ph{bit} INVx1_ASAP7_75t_R")
        lines.append(f"cph{bit} ph{bit} 0 {{0.5f*wires}}")

    # reference and enable
    lines += ["",
              f"vref ref_source 0 pwl({pwl_clock(rises, REF / 2)})",
              "xrefbuffer 0 vdd ref_source fref BUFx2_ASAP7_75t_R",
              f"venable enable_source 0 pwl({pwl_enable(enable_falls)})",
              "xenablebuffer 0 vdd enable_source en BUFx2_ASAP7_75t_R",
              ""]

    lines.append("xdut " + " ".join(f"ph{bit}" for bit in range(8)) + " fref en "
                 + " ".join(f"q{bit}" for bit in range(8)) + " vdd_sub 0 subsampler")

    # Replica of phases 0 and 4 with the same isolation and flop loads, never clocked.
    # Its phase 0 is the undisturbed waveform that the kickback is taken against.
    for bit in (0, 4):
        lines += [f"xreplicadriver{bit} 0 vdd source{bit} replica{bit} INVx1_ASAP7_75t_R",
                  f"creplica{bit} replica{bit} 0 {{0.5f*wires}}",
                  f"xreplicaiso{bit} 0 vdd replica{bit} replicaiso{bit} INVx1_ASAP7_75t_R"]
    lines += ["xreplicaflop0 replicaiso0 replicaiso4 0 replicaq0 replicaqb0 vdd 0 saff",
              "xreplicaflop4 replicaiso4 replicaiso0 0 replicaq4 replicaqb4 vdd 0 saff"]

    # A kit inverter stands in for the D pin of the synchroniser flop on each output.
    for bit in range(8):
        lines.append(f"xload{bit} 0 vdd q{bit} load{bit} INVx1_ASAP7_75t_R")

    lines += ["",
              f".tran {TIME_STEP:g} {stop:.6e} 0 {TIME_STEP:g}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              "run",
              f"wrdata {name}.txt " + " ".join(VECTORS),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(name, rises, enable_falls, stop):
    path = WORK / f"{name}.sp"
    path.write_text(deck(name, rises, enable_falls, stop))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(WORK / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=WORK, stdout=log,
                                stderr=subprocess.STDOUT)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = (WORK / f"{name}.log").read_text(errors="replace")

    # ngspice can exit 0 after an aborted transient, so read the log and the last time point
    problems = [line for line in text.splitlines()
                if re.search(r"aborted|error|singular|too small", line, re.IGNORECASE)]
    if result.returncode or problems:
        sys.exit(f"{name}: ngspice failed (exit {result.returncode}) {problems[:3]}")
    table = measure.load_table(WORK / f"{name}.txt", VECTORS)
    if table["time"][-1] < stop - TIME_STEP:
        sys.exit(f"{name}: run ended at {table['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    print(f"{name}: {stop * 1e9:.1f} ns simulated in {seconds:.1f} s of CPU", flush=True)
    return table


def pair_crossings(table, bit):
    """Times at which phase bit rises through phase bit+4."""
    difference = table[PHASES[bit]] - table[PHASES[(bit + 4) % 8]]
    return measure.crossings(table["time"], difference, 0.0, rising=True)


def reference_edges(table, count, name):
    edges = measure.crossings(table["time"], table["v(fref)"], VDD / 2, rising=True)
    if len(edges) != count:
        sys.exit(f"{name}: {len(edges)} reference edges, expected {count}")
    return edges


def words(table, edges):
    return [measure.read_word(table["time"], [table[name] for name in OUTPUTS], edge + READ, VDD)
            for edge in edges]


def kickback(table, rises):
    """Peak difference between phase 0 and its replica after rising and falling reference edges."""
    falls = measure.crossings(table["time"], table["v(fref)"], VDD / 2, rising=False)
    falls = falls[(falls > rises[0]) & (falls < rises[-1] + REF)]
    events = np.concatenate([rises, falls])
    events = events[events + WINDOW[1] < table["time"][-1]]
    return measure.peak_disturbance(table["time"], table["v(ph0)"], table["v(replica0)"], events,
                                    WINDOW)


# Find the buffer delay and where phase 0 crosses phase 4
def calibrate():
    source_rise = 0.6e-9
    table = simulate("calibrate", [source_rise], [], 0.9e-9)
    delay = reference_edges(table, 1, "calibrate")[0] - source_rise
    crossing = pair_crossings(table, 0)
    crossing = crossing[crossing > PROBE][0] - RING
    print(f"reference buffer delay {delay * 1e12:.2f} ps, phase 0 crosses phase 4 at "
          f"{crossing * 1e12:.2f} ps", flush=True)
    return delay, crossing


# One reference edge at an offset from a phase 0 crossing
def probe(delay, crossing, offset, name):
    port = crossing
    while port < PROBE:
        port += RING
    table = simulate(name, [port + offset - delay], [], port + offset + READ + 0.1e-9)
    edge = reference_edges(table, 1, name)[0]
    nearest = pair_crossings(table, 0)
    actual = edge - nearest[np.argmin(np.abs(nearest - edge))]
    word = words(table, [edge])[0]
    peak = kickback(table, [edge])

    # phase 0 has just risen through phase 4, so after the decision q0 is low and q4 high
    late = {0: not word & 1, 4: bool(word >> 4 & 1)}
    print(f"{name}: offset {actual * 1e12:.2f} ps, word {measure.word_text(word)}, bit 0 "
          f"{'after' if late[0] else 'before'}, bit 4 {'after' if late[4] else 'before'}, "
          f"kickback {peak * 1e3:.3f} mV", flush=True)
    return actual, late, peak


# Bisect the decision points of flops 0 and 4
def decision(delay, crossing):
    bounds = {0: [None, None], 4: [None, None]}
    peak = 0.0
    runs = 0

    def record(offset, late):
        for bit, after in late.items():
            low, high = bounds[bit]
            if after and (high is None or offset < high):
                bounds[bit][1] = offset
            if not after and (low is None or offset > low):
                bounds[bit][0] = offset

    # An edge at offset x samples the phases at x plus the sampling delay, so the flops
    # switch at a negative offset.
    for offset in (-2 * STEP, 0.0):
        actual, late, disturbance = probe(delay, crossing, offset, f"decision{runs}")
        runs += 1
        peak = max(peak, disturbance)
        record(actual, late)
    if any(low is None or high is None for low, high in bounds.values()):
        sys.exit(f"decision: a flop does not switch between {-2 * STEP * 1e12:.2f} and 0 ps")

    while runs < 10:
        bit = max(bounds, key=lambda key: bounds[key][1] - bounds[key][0])
        low, high = bounds[bit]
        if high - low <= RESOLUTION:
            break
        actual, late, disturbance = probe(delay, crossing, (low + high) / 2, f"decision{runs}")
        runs += 1
        peak = max(peak, disturbance)
        record(actual, late)

    centres = [(low + high) / 2 for low, high in bounds.values()]
    sampling = -float(np.mean(centres))
    aperture = max(max(high for _, high in bounds.values()) + sampling,
                   -sampling - min(low for low, _ in bounds.values()))
    print("decision: " + ", ".join(f"flop {bit} between {low * 1e12:.2f} and {high * 1e12:.2f} ps"
                                   for bit, (low, high) in bounds.items()), flush=True)
    return sampling, aperture, peak


# Step the reference edge through one ring period, then hold with en low
def sweep(delay, crossing, sampling):
    period = REF + STEP / 2
    first = crossing - sampling + STEP / 4
    while first < SETTLE + period:
        first += RING
    ports = [first + (index - 1) * period for index in range(SWEEP + HOLD + 1)]
    enable_fall = ports[SWEEP] + 0.75 * REF
    stop = ports[-1] + READ + 0.1e-9
    table = simulate("sweep", [port - delay for port in ports], [enable_fall], stop)

    edges = reference_edges(table, len(ports), "sweep")
    sampled = edges[1:SWEEP + 1]
    held = edges[SWEEP + 1:]

    # margin of every sampling instant to the nearest phase crossing
    every = np.concatenate([pair_crossings(table, bit) for bit in range(8)])
    margin = min(np.min(np.abs(every - edge - sampling)) for edge in sampled)
    print(f"sweep: nearest phase crossing {margin * 1e12:.2f} ps from a sampling instant",
          flush=True)

    # codes against an ideal sampler delayed by the measured sampling delay
    read = words(table, sampled)
    good = 0
    for step, (got, edge) in enumerate(zip(read, sampled)):
        want = measure.ideal_word(table["time"], [table[name] for name in PHASES], edge + sampling)
        right = got == want and measure.is_thermometer(got)
        good += int(right)
        print(f"step {step:2d}: read {measure.word_text(got)} expected {measure.word_text(want)} "
              f"{'pass' if right else 'FAIL'}", flush=True)

    # hold with en low
    kept = words(table, held)
    hold = all(word == read[-1] for word in kept)
    print(f"hold: {measure.word_text(read[-1])} before, "
          + " ".join(measure.word_text(word) for word in kept) + " on gated edges", flush=True)

    peak = kickback(table, sampled)
    shift = measure.edge_shift(table["time"], table["v(ph0)"], table["v(replica0)"], VDD / 2,
                               sampled[0], sampled[-1] + REF / 2)
    print(f"sweep: kickback {peak * 1e3:.3f} mV, phase 0 edges move up to {shift * 1e15:.1f} fs",
          flush=True)

    # power with en high and low
    power_on = measure.average_power(table["time"], table["i(vsub)"], VDD, sampled[0], sampled[-1])
    power_off = measure.average_power(table["time"], table["i(vsub)"], VDD, held[0], held[-1])

    # clock to q
    delays = measure.clock_to_q(table["time"], [table[name] for name in OUTPUTS], sampled, VDD,
                                REF / 2)
    if len(delays) == 0:
        sys.exit("sweep: no output changed after a reference edge")
    print(f"clock to q: {len(delays)} changes, {np.min(delays) * 1e12:.2f} to "
          f"{np.max(delays) * 1e12:.2f} ps", flush=True)

    return {"codes_ok": good, "hold_ok": int(hold), "kickback": peak,
            "power_uw": power_on * 1e6, "power_off_uw": power_off * 1e6,
            "clk_to_q_ps": float(np.max(delays)) * 1e12}


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / ".spiceinit").write_text(f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n"
                                     "set num_threads=1\n")
    print(f"subsampler bench at vdd {VDD:g} V in {WORK}", flush=True)
    try:
        delay, crossing = calibrate()
        sampling, aperture, peak = decision(delay, crossing)
        figures = sweep(delay, crossing, sampling)
    except measure.MeasureError as error:
        sys.exit(f"measurement failed: {error}")
    figures["sampling_delay_ps"] = sampling * 1e12
    figures["aperture_ps"] = aperture * 1e12
    figures["kickback_mv"] = max(figures["kickback"], peak) * 1e3

    for name in ("codes_ok", "hold_ok", "sampling_delay_ps", "aperture_ps", "kickback_mv",
                 "power_uw", "power_off_uw", "clk_to_q_ps"):
        value = figures[name]
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
