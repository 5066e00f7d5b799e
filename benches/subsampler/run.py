#!/usr/bin/env python3
"""Subsampler testbench"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sampler_measure as measure  # noqa: E402

TARGET = 4.0e9
REF = 2.5e-9
SWEEP = 16
SWEEP_CYCLES = 3
HOLD = 2
EDGE = 15e-12
HOLD_VCTRL = 0.5e-9
START = 0.7e-9
PROBE_EDGE = 2.1e-9
PROBE_STOP = 2.3e-9
SLOW_EXTRA = 1.2e-9
DECISION_EDGE = 0.6e-9
RESOLUTION = 0.5e-12
SHORT_RESOLUTION = 3e-12
READ = 0.4e-9
DECISION_SHARE = 0.42
GUESS_SPAN = 8e-12
TIME_STEP = 4e-12
VCTRL_LOW, VCTRL_MID, VCTRL_HIGH = 0.15, 0.325, 0.5
BAND_ENDS = (0, 31)
SEARCH_LIMIT = 6
WINDOW = (-10e-12, 150e-12)

ROOT = Path.cwd()
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")

PHASES = [f"v(ph{bit})" for bit in range(8)]
OUTPUTS = [f"v(q{bit})" for bit in range(8)]
VECTORS = PHASES + OUTPUTS + ["v(fref)", "v(en)", "i(vsub)"]
RING_VECTORS = PHASES + ["v(fref)"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"subsampler bench: ${name} is not set; run it through signoff")
    return value


WORK = Path(environment("SIGNOFF_DIR"))
HEADER = Path(environment("SIGNOFF_HEADER"))
NETLIST = Path(environment("SIGNOFF_NETLIST"))
CORNER = environment("SIGNOFF_CORNER")
VDD = float(environment("SIGNOFF_VDD"))


def pwl_clock(rises, highs):
    """Source of a clock that rises at each time in rises and stays high for the matching time in highs."""
    if not rises:
        return "dc 0"
    if len(highs) != len(rises):
        raise ValueError("a clock needs one high time for every rising edge")
    points = [(0.0, 0.0)]
    for rise, high in zip(rises, highs):
        for time, level in ((rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                            (rise + high - EDGE / 2, VDD), (rise + high + EDGE / 2, 0.0)):
            points.append((time, level))
    return "pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


def pwl_enable(falls):
    if not falls:
        return f"dc {VDD}"
    points = [(0.0, VDD)]
    for fall in falls:
        points += [(fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    return "pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


def ring_lines(prefix, band, vctrl, supply):
    """Ring with its loop loads, band bits behind the output resistance of a kit BUFx2."""
    phases = " ".join(f"{prefix}ph{bit}" for bit in range(8))
    lines = []
    for bit in range(5):
        lines += [f"v{prefix}band{bit} {prefix}drive{bit} 0 dc {((band >> bit) & 1) * VDD:g}",
                  f"r{prefix}band{bit} {prefix}drive{bit} {prefix}band{bit} 1k"]
    lines += [f"v{prefix}set {prefix}set 0 dc {vctrl}",
              f"r{prefix}filter {prefix}set {prefix}vctrl {{8k*rscale}}",
              f"s{prefix}start {prefix}set {prefix}vctrl start 0 start_switch",
              f"c{prefix}filter {prefix}vctrl 0 {{0.5p*cscale}}",
              f"x{prefix}ring {prefix}vctrl " + " ".join(f"{prefix}band{bit}" for bit in (4, 3, 2, 1, 0))
              + f" {phases} {supply} 0 ring",
              f"x{prefix}buf {prefix}ph0 {prefix}ph2 {prefix}ph4 {prefix}ph6 {prefix}clk_i {prefix}clk_q {supply} 0 outbuf",
              f"x{prefix}divider 0 {supply} {prefix}clk_i {prefix}divider_in INVx1_ASAP7_75t_R",
              f"x{prefix}dummy 0 {supply} {prefix}clk_q {prefix}dummy_in INVx1_ASAP7_75t_R"]
    return lines


def vectors(flops, replica):
    return (VECTORS if flops else RING_VECTORS) + (["v(rph0)"] if replica else [])


def deck(name, band, vctrl, rises, enable_falls, stop, flops=True, clear=False, replica=False, highs=None,
         source_stepping=True):
    lines = [f"* subsampler {name}",
             f".include {HEADER}",
             f".include {NETLIST}",
             f".include {ROOT / 'spice' / 'ring.spice'}",
             f".include {ROOT / 'spice' / 'subsampler.spice'}",
             ".options method=trap",
             "* The kit cells carry milliohm parasitic resistors, and with the default abstol",
             "* every time point takes over ten Newton iterations.",
             ".options abstol=1e-10",
             "* A 10 GOhm shunt on every node lets the ring's operating point converge. It draws 70 pA a node.",
             ".options rshunt=1e10",
             "* Plain Newton always meets a singular matrix on the devices' thermal nodes, so the",
             "* operating point skips it.",
             ".options noopiter",
             *(["* Source stepping reaches the same point in a third of the iterations of gmin stepping.",
                ".options gminsteps=-1"] if source_stepping else []),
             "",
             "vdd vdd 0 {vdd}",
             "vsub vdd vdd_sub 0",
             "",
             "* The ring's varactors take charge from vctrl as the ring starts, which leaves vctrl 8 mV",
             "* low for some 20 ns behind 8 kOhm. A switch holds vctrl at its set value until the ring runs.",
             f"vstart start 0 pwl(0 1 {HOLD_VCTRL:g} 1 {HOLD_VCTRL + 20e-12:g} 0)",
             ".model start_switch sw(vt=0.5 vh=0 ron=10 roff=1e12)",
             "",
             "* ring, kit inverters standing in for the divider input and its dummy on the strobe"]
    lines += ring_lines("", band, vctrl, "vdd")

    # Replica ring with an unclocked subsampler, the undisturbed phase that kickback is taken against
    if replica:
        lines += ["", *ring_lines("r", band, vctrl, "vdd"),
                  "xreplica " + " ".join(f"rph{bit}" for bit in range(8)) + " 0 0 "
                  + " ".join(f"rq{bit}" for bit in range(8)) + " vdd 0 subsampler"]
    lines.append("")

    # reference and enable through kit buffers
    lines += [f"vref ref_source 0 {pwl_clock(rises, highs or [REF / 2] * len(rises))}",
              "xrefbuffer 0 vdd ref_source fref BUFx2_ASAP7_75t_R",
              f"venable enable_source 0 {pwl_enable(enable_falls)}",
              "xenablebuffer 0 vdd enable_source en BUFx2_ASAP7_75t_R",
              ""]
    # The ring search leaves out the flops, which load only the isolation inverters. The clock gates
    # stay, so the reference buffer drives the same load in every run.
    if flops:
        lines.append("xdut " + " ".join(f"ph{bit}" for bit in range(8)) + " fref en "
                     + " ".join(f"q{bit}" for bit in range(8)) + " vdd_sub 0 subsampler")
        lines += [f"xload{bit} 0 vdd q{bit} load{bit} INVx1_ASAP7_75t_R" for bit in range(8)]
    else:
        lines += [f"xiso{bit} 0 vdd_sub ph{bit} iso{bit} INVx1_ASAP7_75t_R" for bit in range(8)]
        lines += [f"xgate{pair} 0 vdd_sub en fref clock{pair} AND2x2_ASAP7_75t_R" for pair in range(4)]

    # Single-edge runs start with every q low, so the first decision moves the bits that read high.
    start = ["v(ph0)=0", f"v(ph4)={VDD}", f"v(vctrl)={vctrl}"]
    if replica:
        start += ["v(rph0)=0", f"v(rph4)={VDD}", f"v(rvctrl)={vctrl}"]
    if clear:
        start += [f"v(q{bit})=0" for bit in range(8)] + [f"v(xdut.qb{bit})={VDD}" for bit in range(8)]
    lines += ["", ".ic " + " ".join(start),
              f".tran {TIME_STEP:g} {stop:.6e} 0 {TIME_STEP:g}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              "run",
              f"wrdata {name}.txt " + " ".join(vectors(flops, replica)),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(name, band, vctrl, rises, enable_falls, stop, flops=True, clear=False, replica=False, highs=None):
    path = WORK / f"{name}.sp"
    before = cpu_seconds()

    # Source stepping fails at ff_cold on latches that no .ic holds (the flops of an uncleared run
    # and the replica's), so those runs take gmin stepping. Any other run that fails after source
    # stepping is run again with gmin stepping.
    held = (not flops or clear) and not replica
    for source_stepping in ((True, False) if held else (False,)):
        path.write_text(deck(name, band, vctrl, rises, enable_falls, stop, flops, clear, replica, highs,
                             source_stepping))
        with open(WORK / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=WORK, stdout=log,
                                    stderr=subprocess.STDOUT)
        text = (WORK / f"{name}.log").read_text(errors="replace")

        # ngspice can exit 0 after an aborted transient, so read the log and the last time point.
        # A singular matrix warning alone is not a failure, because the stepping recovers the ring's
        # operating point from it, and a run that stays singular stops short.
        problems = [line for line in text.splitlines()
                    if re.search(r"aborted|error|too small", line, re.IGNORECASE)]
        if not (result.returncode or problems) or not source_stepping:
            break
        print(f"{name}: ngspice failed after source stepping {problems[:1]}, run again with gmin stepping",
              flush=True)
    seconds = cpu_seconds() - before
    if result.returncode or problems:
        sys.exit(f"{name}: ngspice failed (exit {result.returncode}) {problems[:3]}")
    table = measure.load_table(WORK / f"{name}.txt", vectors(flops, replica))
    if table["time"][-1] < stop - TIME_STEP:
        sys.exit(f"{name}: run ended at {table['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    print(f"{name}: {stop * 1e9:.1f} ns simulated in {seconds:.1f} s of CPU", flush=True)
    return table


def cpu_seconds():
    return sum(usage.ru_utime + usage.ru_stime for usage in
               (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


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


class Ring:
    """The ring at one band and vctrl.

    Without a known reference buffer delay the run ends with one late reference edge, which
    gives that delay. The buffer's load is the same in every run, so later runs take it over."""

    def __init__(self, band, vctrl, slow=False, flops=False, delay=None):
        self.band, self.vctrl = band, vctrl
        name = f"ring_band{band}_{vctrl * 1e3:.0f}mv{'_flops' if flops else ''}"
        extra = SLOW_EXTRA if slow else 0.0
        source_rise = PROBE_EDGE + extra
        if delay is None:
            table = simulate(name, band, vctrl, [source_rise], [], PROBE_STOP + extra, flops=flops)
        else:
            table = simulate(name, band, vctrl, [], [], source_rise + TIME_STEP, flops=flops)
        rises = pair_crossings(table, 0)
        self.period = measure.ring_period(rises, START, source_rise)
        self.frequency = 1 / self.period
        self.crossing = rises[(rises > START) & (rises < source_rise)][0]
        self.delay = reference_edges(table, 1, name)[0] - source_rise if delay is None else delay
        print(f"{name}: {self.frequency / 1e9:.4f} GHz, reference buffer delay "
              f"{self.delay * 1e12:.2f} ps{' (measured)' if delay is None else ''}", flush=True)

    def crossing_after(self, time):
        """A rising crossing of phase 0 through phase 4 at or after time, from the probe's period.

        Before the probe's first measured crossing the period is carried backwards, which holds
        once the ring has run for about two cycles."""
        return measure.crossing_after(self.crossing, self.period, time)


# Find a band and vctrl that put the ring near 4.0 GHz
def find_ring(short):
    first = Ring(BAND_ENDS[0], VCTRL_MID, slow=True)
    rings = {first.band: first}
    for band in BAND_ENDS[1:]:
        rings[band] = Ring(band, VCTRL_MID, slow=True, delay=first.delay)
    for _ in range(SEARCH_LIMIT):
        band = measure.next_band({code: ring.frequency for code, ring in rings.items()}, TARGET)
        if band in rings:
            break
        rings[band] = Ring(band, VCTRL_MID, delay=first.delay)
    ring = min(rings.values(), key=lambda item: abs(item.frequency - TARGET))
    if short:
        return ring

    # Move vctrl along the band's slope, then measure there
    other = VCTRL_HIGH if (ring.frequency < TARGET) else VCTRL_LOW
    second = Ring(ring.band, other, delay=first.delay)
    slope = (second.frequency - ring.frequency) / (other - ring.vctrl)
    if slope <= 0:
        sys.exit(f"ring: frequency falls with vctrl in band {ring.band}")
    vctrl = float(np.clip(ring.vctrl + (TARGET - ring.frequency) / slope, VCTRL_LOW, VCTRL_HIGH))
    print(f"ring: band {ring.band}, slope {slope / 1e9:.3f} GHz/V, vctrl {vctrl:.4f} V", flush=True)

    # The flops' load on the isolation inverters moves the ring by about 0.02%, which adds up
    # to some 4 ps over the sweep, so the ring that places the sweep carries them.
    return Ring(ring.band, round(vctrl, 4), flops=True, delay=first.delay)


# One reference edge at an offset from a phase 0 crossing
def probe(ring, offset, name, replica=False):
    port = ring.crossing_after(DECISION_EDGE)
    table = simulate(name, ring.band, ring.vctrl, [port + offset - ring.delay], [],
                     port + offset + READ + 0.05e-9, clear=True, replica=replica)
    edge = reference_edges(table, 1, name)[0]
    nearest = pair_crossings(table, 0)
    actual = edge - nearest[np.argmin(np.abs(nearest - edge))]
    word = words(table, [edge])[0]
    delays = measure.clock_to_q(table["time"], [table[output] for output in OUTPUTS], [edge], VDD, REF / 2)

    # phase 0 has just risen through phase 4, so after the decision q0 is low and q4 high
    late = {0: not word & 1, 4: bool(word >> 4 & 1)}
    print(f"{name}: offset {actual * 1e12:.2f} ps, word {measure.word_text(word)}, bit 0 "
          f"{'after' if late[0] else 'before'}, bit 4 {'after' if late[4] else 'before'}, "
          f"{len(delays)} outputs moved", flush=True)
    kick = None
    if replica:
        kick = (measure.peak_disturbance(table["time"], table["v(ph0)"], table["v(rph0)"], [edge], WINDOW),
                measure.edge_shift(table["time"], table["v(ph0)"], table["v(rph0)"], VDD / 2, edge,
                                   table["time"][-1]))
        print(f"{name}: ph0 differs from the replica by up to {kick[0] * 1e3:.3f} mV, its edges move "
              f"up to {kick[1] * 1e15:.1f} fs", flush=True)
    return actual, late, delays, kick


# Bisect the decision points of flops 0 and 4
def decision(ring, resolution, replica):
    step = ring.period / 8
    bounds = {0: [None, None], 4: [None, None]}
    runs = 0
    moved = []
    kicks = []

    def record(offset, late):
        for bit, after in late.items():
            low, high = bounds[bit]
            if after and (high is None or offset < high):
                bounds[bit][1] = offset
            if not after and (low is None or offset > low):
                bounds[bit][0] = offset

    # An edge at offset x samples the phases at x plus the sampling delay, so the flops
    # switch at a negative offset. The two brackets lie well clear of it, time the outputs
    # and, beside a replica ring, give the kickback.
    for offset in (-2 * step, 0.0):
        actual, late, delays, kick = probe(ring, offset, f"decision{runs}", replica)
        runs += 1
        moved += list(delays)
        kicks.append(kick)
        record(actual, late)
    if any(low is None or high is None for low, high in bounds.values()):
        sys.exit(f"decision: a flop does not switch between {-2 * step * 1e12:.2f} and 0 ps")
    if not moved:
        sys.exit("decision: no output moved after a bracketing edge")

    # The sampling instant lies 0.40 to 0.45 of the output delay after the edge at every corner, so
    # the next two runs go either side of the offset that this gives. A guess that misses still
    # narrows a bracket. The median leaves out a flop that lands next to its own crossing in these
    # runs and takes up to three times as long.
    delay = float(np.median(moved))
    guess = -DECISION_SHARE * delay
    guesses = [guess - GUESS_SPAN / 2, guess + GUESS_SPAN / 2]
    while runs < 10:
        try:
            offset = measure.next_decision_offset(bounds, resolution, guesses)
        except measure.MeasureError as error:
            sys.exit(f"decision: {error}")
        if offset is None:
            break
        actual, late, _, _ = probe(ring, offset, f"decision{runs}")
        runs += 1
        record(actual, late)

    centres = [(low + high) / 2 for low, high in bounds.values()]
    offset = -float(np.mean(centres))
    aperture = max(max(high for _, high in bounds.values()) + offset,
                   -offset - min(low for low, _ in bounds.values()))
    print("decision: " + ", ".join(f"flop {bit} between {low * 1e12:.2f} and {high * 1e12:.2f} ps"
                                   for bit, (low, high) in bounds.items()), flush=True)
    figures = {"offset_ps": offset * 1e12, "aperture_ps": aperture * 1e12,
               "decision_delay_ps": delay * 1e12}
    if replica:
        figures["kickback_mv"] = max(kick[0] for kick in kicks) * 1e3
        figures["kickback_shift_fs"] = max(kick[1] for kick in kicks) * 1e15
    return offset, figures


# Step the reference edge through one ring period, then hold with en low
def sweep(ring, offset, name="sweep"):
    # The sweep edges come SWEEP_CYCLES ring periods plus one sixteenth apart, about 3.3 times the
    # reference rate, which shortens the run and still leaves the flops 380 ps to decide and as long
    # to precharge, 1.4 times the slowest decision next to a crossing. The held edges follow at the
    # reference period, so the power figures are those at 400 MHz.
    spacing = SWEEP_CYCLES * ring.period + ring.period / SWEEP
    reference = 10 * ring.period + ring.period / SWEEP
    ports, highs, enable_fall = measure.sweep_schedule(ring.crossing_after(START + spacing), ring.period, offset,
                                                       SWEEP, SWEEP_CYCLES, reference, HOLD)
    stop = ports[-1] + READ + 0.1e-9
    table = simulate(name, ring.band, ring.vctrl, [port - ring.delay for port in ports],
                     [enable_fall], stop, highs=list(highs))

    edges = reference_edges(table, len(ports), name)
    sampled = edges[1:SWEEP + 1]
    held = edges[SWEEP + 1:]

    # where each sampling instant falls in the ring cycle
    rises = pair_crossings(table, 0)
    positions = measure.cycle_positions(rises, sampled + offset)
    every = np.concatenate([pair_crossings(table, bit) for bit in range(8)])
    margin = min(np.min(np.abs(every - edge - offset)) for edge in sampled)
    during = rises[(rises > sampled[0]) & (rises < sampled[-1])]
    period_during = float(np.mean(np.diff(during)))
    print(f"{name}: ring at {1e-9 / period_during:.4f} GHz, nearest phase crossing "
          f"{margin * 1e12:.2f} ps from a sampling instant", flush=True)

    # codes against an ideal sampler shifted by the measured offset
    read = words(table, sampled)
    right = []
    for index, (got, edge) in enumerate(zip(read, sampled)):
        want = measure.ideal_word(table["time"], [table[name] for name in PHASES], edge + offset)
        good = got == want and measure.is_thermometer(got)
        right.append(good)
        print(f"step {index:2d}: {positions[index] * 16:5.2f} sixteenths, read {measure.word_text(got)} "
              f"expected {measure.word_text(want)} {'pass' if good else 'FAIL'}", flush=True)
    codes_ok = measure.distinct_right(positions, right, SWEEP)
    covered = measure.distinct_right(positions, [True] * len(positions), SWEEP)

    # hold with en low
    kept = words(table, held)
    hold = all(word == read[-1] for word in kept)
    print(f"hold: {measure.word_text(read[-1])} before, "
          + " ".join(measure.word_text(word) for word in kept) + " on gated edges", flush=True)

    # power over one reference period with en high and one with en low
    power_on = measure.average_power(table["time"], table["i(vsub)"], VDD, sampled[-1], held[0])
    power_off = measure.average_power(table["time"], table["i(vsub)"], VDD, held[0], held[-1])

    # clock to q
    delays = measure.clock_to_q(table["time"], [table[name] for name in OUTPUTS], sampled, VDD, spacing / 2)
    if len(delays) == 0:
        sys.exit("sweep: no output changed after a reference edge")
    print(f"clock to q: {len(delays)} changes, {np.min(delays) * 1e12:.2f} to "
          f"{np.max(delays) * 1e12:.2f} ps", flush=True)

    return covered, period_during, rises, {"codes_ok": codes_ok, "hold_ok": int(hold), "power_uw": power_on * 1e6,
            "power_off_uw": power_off * 1e6, "clk_to_q_ps": float(np.max(delays)) * 1e12,
            "sampling_margin_ps": margin * 1e12}


def main():
    parser = argparse.ArgumentParser(description="Subsampler testbench")
    parser.add_argument("--short", action="store_true", help="decision delay and offset only")
    short = parser.parse_args().short
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / ".spiceinit").write_text(f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n"
                                     "set num_threads=1\n")
    print(f"subsampler bench{' (short)' if short else ''} at {CORNER}, vdd {VDD:g} V in {WORK}", flush=True)
    try:
        ring = find_ring(short)
        offset, figures = decision(ring, SHORT_RESOLUTION if short else RESOLUTION, not short)
        if not short:
            covered, period, rises, found = sweep(ring, offset)
            runs = 1

            # The ring drifts by a few hundredths of a percent as its floating band nodes settle, and
            # over the 48 cycles of the sweep that can crowd two steps into one sixteenth. Run again
            # at the sweep's own period.
            if covered < SWEEP:
                print(f"sweep: steps cover {covered} sixteenths, run again at {1e-9 / period:.4f} GHz", flush=True)
                ring.crossing = rises[rises >= START + SWEEP_CYCLES * period][0]
                ring.period = period
                covered, period, rises, found = sweep(ring, offset, "sweep_again")
                runs = 2
            figures |= found
            figures["sweep_runs"] = runs
    except measure.MeasureError as error:
        sys.exit(f"measurement failed: {error}")
    figures["ring_ghz"] = ring.frequency / 1e9
    figures["ring_band"] = ring.band
    figures["ring_vctrl_v"] = ring.vctrl
    figures["cpu_s"] = cpu_seconds()

    for name, value in figures.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
