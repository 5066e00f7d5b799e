#!/usr/bin/env python3
"""Ring tuning bench"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tuning  # noqa: E402

VCTRL_LOW, VCTRL_HIGH, VCTRL_MIDDLE = 0.15, 0.5, 0.3
TARGET_GHZ, LOW_GHZ, HIGH_GHZ = 4.0, 3.2, 4.8
BANDS = 32
FINE_STEP = 0.05
NEAR_STEP = 0.012
SHORT_STEP = 0.008
WINDOW = 0.02
AIM = 0.005
STEPS_PER_CYCLE = 50
SETTLED = 0.005
FOLLOWS = 0.02
OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"


def say(message):
    print(f"ring bench: {message}", flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"ring bench: ${name} is not set; run it through signoff")
    return value


def start_state(vdd):
    """.ic lines that hold the divider cell and the subsampler latches in a known state.

    The dynamic nodes of the TSPC cell have no DC path, so without them the operating point
    meets the flops half-switched and can fail to converge."""
    nodes = {"divided": 0, "modout": 0, "xdivider.b": 0}
    for flop in "abm":
        nodes[f"xdivider.{flop}n"] = vdd
        nodes[f"xdivider.{flop}y"] = vdd
    for flop in range(8):
        nodes[f"q{flop}"] = 0
        nodes[f"xsub.qb{flop}"] = vdd
    return [f".ic v({node})={value:g}" for node, value in nodes.items()]


def loads(root, vdd, band=0):
    """The ring's next stages as in the PLL, on their own supplies."""
    lines = [f".include {root}/spice/ring.spice", f".include {root}/spice/subsampler.spice", "",
             "* Supplies, split to read the ring and the buffer apart",
             "vdd vdd 0 {vdd}", "vbuf vbuf 0 {vdd}", "vaux vaux 0 {vdd}", "",
             "* Band code through the output resistance of a kit BUFx2",
             "* A transistor driver is not used because its static internal node aborts the transient at ff_cold.",
             f".param {' '.join(f'bit{bit}={band >> bit & 1}' for bit in range(5))}"]
    for bit in range(5):
        lines.append(f"vsel{bit} sel{bit} 0 dc {{bit{bit}*vdd}}")
        lines.append(f"rdrive{bit} sel{bit} band{bit} 1k")
    lines += ["", "xring vctrl band4 band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring",
              "xbuf ph0 ph2 ph4 ph6 clk_i clk_q vbuf 0 outbuf", "",
              "* Subsampler held off, as outside calibration and lock checks",
              "rfref fref 0 1k", "ren en 0 1k",
              "xsub ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fref en q0 q1 q2 q3 q4 q5 q6 q7 vaux 0 subsampler", "",
              "* First divider cell, dividing by two, with a kit inverter for the clock input of the next",
              "* The rest of the divider moved the ring frequency by 0.01% at tt and added 40% to the cost of a point.",
              "rmodin modin 0 1k",
              "xdivider clk_i modin vaux divided modout vaux 0 tspc23",
              "xnext 0 vaux divided divided_sensed INVx1_ASAP7_75t_R",
              "xstrobe 0 vaux clk_q clk_q_sensed INVx1_ASAP7_75t_R", "",
              *start_state(vdd)]
    return lines


def deck(header, netlist, root, vdd, points, first_guess_ghz, first_rise=3, periods=6, steps=STEPS_PER_CYCLE):
    """One session that simulates every (band, vctrl) point in turn."""
    lines = ["* ring tuning sweep", f".include {header}", f".include {netlist}",
             ".options method=trap chgtol=1e-16 rshunt=1e10 klu", *loads(root, vdd), "",
             "* Control voltage behind the last loop-filter section",
             f".param vctrl_set={VCTRL_LOW} settle=0.5n",
             "vset set 0 dc {vctrl_set}", "rfilter set vctrl {8k*rscale}", "cfilter vctrl 0 {0.5p*cscale}", "",
             "* Bypass the filter resistor while the ring starts",
             "* The varactor charge in oscillation differs from that at the operating point, and through",
             "* 8 kOhm it would leave vctrl 10 to 15 mV off its set value for several nanoseconds.",
             "sbypass set vctrl bypass 0 bypass_switch", ".model bypass_switch sw(vt=0.5 vh=0 ron=50 roff=1e12)",
             "vbypass bypass 0 pwl(0 1 {settle} 1 {settle+5p} 0)", "",
             "* Start the ring and hold vctrl at its set value in the operating point",
             "* Without v(vctrl) the operating point can settle with vctrl near 0 V at ss_hot.",
             ".ic v(ph0)=0 v(ph4)={vdd} v(vctrl)={vctrl_set}", "",
             ".control", f"set fest = {first_guess_ghz * 1e9:g}"]
    half = vdd / 2
    rises = range(first_rise, first_rise + 4)
    for index, (band, vctrl) in enumerate(points):
        lines.append(f"echo \"begin {index}\"")
        for bit in range(5):
            lines.append(f"alterparam bit{bit} = {band >> bit & 1}")
        lines += [f"alterparam vctrl_set = {vctrl}", "reset",

                  # A point far slower than the one before gets a second, three times longer run
                  "let tries = 0", "while tries < 2",
                  f"let tstop = {periods}/$fest", f"let tmax = 1/$fest/{steps}",
                  f"let tsettle = {first_rise - 1.4}/$fest", "alterparam settle = $&tsettle", "reset",
                  "tran $&tmax $&tstop 0 $&tmax",
                  *(f"let t{rise} = 0" for rise in rises),
                  *(f"meas tran t{rise} when v(ph0)={half} rise={rise}" for rise in rises),
                  f"let ta = t{rises[0]}", f"let tb = t{rises[-1]}",
                  "if tb > ta", "break", "end",
                  "let fslow = $fest/3", "set fest = \"$&fslow\"", "let tries = tries + 1", "end",
                  "let ci = 0", "let cq = 0", "let cj = 0",
                  f"meas tran ci when v(clk_i)={half} rise={rises[1]}", f"meas tran cq when v(clk_q)={half} rise={rises[1]}",
                  f"meas tran cj when v(clk_i)={half} rise={rises[2]}",
                  "let iring = 0", "let ibuf = 0", "let vmean = 0",
                  "if tb > ta",
                  "meas tran iring avg i(vdd) from=$&ta to=$&tb", "meas tran ibuf avg i(vbuf) from=$&ta to=$&tb",
                  "meas tran vmean avg v(vctrl) from=$&ta to=$&tb",
                  "let fnext = 0.9*3/(tb-ta)", "set fest = \"$&fnext\"", "end",
                  f"let first = t{rises[1]}-t{rises[0]}", f"let last = t{rises[3]}-t{rises[2]}",
                  "let tend = time[length(time)-1]",
                  f"echo \"point {index} {band} {vctrl} $&ta $&tb $&first $&last $&iring $&ibuf $&vmean $&ci $&cq $&cj $&tend $&tstop\"",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def control_deck(header, netlist, root, vdd, band, vctrl, frequency_ghz, step_mv=20.0):
    """vctrl held by an ideal source at the lock point, then ramped, to read its DC current and capacitance.

    The DC current is read at the operating point, with the ring held in one of its states, because
    the average over a few cycles carries about 20 nA of integration noise from the 90 uA that the
    varactors exchange with vctrl every cycle. The ramp adds C dV/dt, which is read from whole cycles."""
    period = 1 / (frequency_ghz * 1e9)
    ramp_start, ramp_stop = 10 * period, 21 * period
    slope = step_mv * 1e-3 / (ramp_stop - ramp_start)
    lines = ["* ring control input", f".include {header}", f".include {netlist}",
             ".options method=trap chgtol=1e-16 rshunt=1e10 klu", *loads(root, vdd, band), "",
             f"vcontrol vctrl 0 pwl(0 {vctrl:.5f} {ramp_start:.5e} {vctrl:.5f} {ramp_stop:.5e} "
             f"{vctrl + step_mv * 1e-3:.5f})",
             ".ic v(ph0)=0 v(ph4)={vdd}", "",
             ".control", f"tran {period / STEPS_PER_CYCLE:.4e} {ramp_stop:.5e} 0 {period / STEPS_PER_CYCLE:.4e}"]
    half = vdd / 2
    lines += [*(f"meas tran t{rise} when v(ph0)={half} rise={rise}" for rise in (3, 10, 12, 20)),
              "meas tran istill avg i(vcontrol) from=$&t3 to=$&t10",
              "meas tran iramp avg i(vcontrol) from=$&t12 to=$&t20",
              "let ihold = i(vcontrol)[0]",
              "let tend = time[length(time)-1]",
              f"echo \"control $&t3 $&t10 $&t12 $&t20 $&istill $&iramp {slope:.6e} $&ihold $&tend {ramp_stop:.5e}\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    path = folder / f"{name}.spice"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    (folder / f"{name}.log").write_text(done.stdout)

    # ngspice exits 1 after an aborted transient, which parse() finds and sweep() runs again
    aborted = re.search(r"(?i)simulation\(s\) aborted", done.stdout)
    if done.returncode and not (done.returncode == 1 and aborted):
        sys.exit(f"ring bench: ngspice exited {done.returncode} on {name}, see {folder / name}.log")
    return done.stdout


NUMBER = r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)"


def parse(log, points, name):
    """Results by point index, and the indices whose run aborted, was too short or was not yet periodic.

    A result is (f_ghz, ring current, buffer current, mean vctrl, clk_q lag in cycles)."""
    results, retry = {}, []
    for index, point in enumerate(points):
        found = re.search(rf"(?mi)^point {index} \S+ \S+ " + " ".join([NUMBER] * 12) + r"\s*$", log)
        if not found:
            sys.exit(f"ring bench: {name} point {index} {point}: no result line")
        start, stop, first, last, ring_current, buffer_current, vmean, clock, strobe, next_clock, end, length = \
            map(float, found.groups())
        if end < 0.999 * length or not 0 < start < stop or abs(first - last) > SETTLED * last:
            retry.append(index)
            continue
        if abs(next_clock - clock - last) > FOLLOWS * last:
            sys.exit(f"ring bench: {name} point {index} {point}: clk_i does not follow the ring")
        quadrature = ((strobe - clock) / last) % 1
        results[index] = (3e-9 / (stop - start), -ring_current, -buffer_current, vmean, quadrature)
    return results, retry


def parse_control(log, name):
    """DC current drawn from vctrl (A, positive out of the node into the ring), capacitance on it (F),
    and the current averaged over the cycles before the ramp (A, same sign)."""
    found = re.search(r"(?mi)^control " + " ".join([NUMBER] * 10) + r"\s*$", log)
    if not found or re.search(r"(?im)simulation\(s\) aborted|^\s*meas .* failed", log):
        sys.exit(f"ring bench: {name}: the control-input run failed or printed no result")
    first, second, third, fourth, still, ramp, slope, hold, end, length = map(float, found.groups())
    if end < 0.999 * length or not 0 < first < second < third < fourth or slope <= 0:
        sys.exit(f"ring bench: {name}: the control-input run stopped early or lost the ring")
    return -hold, (still - ramp) / slope, -still


def sweep(folder, name, header, netlist, root, vdd, points, first_guess_ghz):
    """Simulate points, then once more, longer and in finer steps, those that aborted or did not settle."""
    log = simulate(folder, name, deck(header, netlist, root, vdd, points, first_guess_ghz))
    results, retry = parse(log, points, name)
    if retry:
        again = [points[index] for index in retry]
        say(f"{name}: {len(retry)} points stopped early or had not settled, run again longer")
        slowest = min((value[0] for value in results.values()), default=first_guess_ghz)
        log = simulate(folder, f"{name}_again", deck(header, netlist, root, vdd, again, 0.7 * slowest, 10, 16,
                                                           2 * STEPS_PER_CYCLE))
        extra, still = parse(log, again, f"{name}_again")
        if still:
            sys.exit(f"ring bench: {name}: points {[again[index] for index in still]} aborted or never settled twice")
        results |= {retry[index]: value for index, value in extra.items()}
    return results


class Bench:
    """Simulated points of one corner, filed under their measured vctrl."""

    def __init__(self, folder, header, netlist, root, vdd):
        self.folder, self.header, self.netlist, self.root, self.vdd = folder, header, netlist, root, vdd
        self.points, self.details, self.settings, self.runs = [], {}, {}, 0

    def run(self, requested, guess_ghz):
        """Simulate points from fast to slow, the first one sized for guess_ghz.

        A point whose measured vctrl misses its set value by more than AIM is simulated once more
        with the set value moved by the miss, and both are kept."""
        requested = sorted({(band, round(vctrl, 4)) for band, vctrl in requested},
                           key=lambda point: (point[0], -point[1]))
        measured = self.simulate(requested, guess_ghz)
        again = [(band, vctrl - (point[1] - vctrl)) for (band, vctrl), point in zip(requested, measured)
                 if abs(point[1] - vctrl) > AIM]
        if again:
            say(f"{len(again)} points missed their vctrl by more than {1e3 * AIM:.0f} mV, "
                "run again with the miss added")
            measured += self.simulate(again, guess_ghz)
        return measured

    def simulate(self, requested, guess_ghz):
        self.runs += 1
        found = sweep(self.folder, f"run{self.runs}", self.header, self.netlist, self.root, self.vdd, requested,
                      guess_ghz)
        measured = tuning.measured_points(requested, {index: (value[0], value[3]) for index, value in found.items()})
        for index, point in enumerate(measured):
            self.details[point] = found[index]
            self.settings[point] = requested[index][1]
        self.points += measured
        tuning.write_table(self.folder / "ring_tuning.csv", self.points)
        return measured

    def middle(self):
        """Frequency by band at the point nearest the middle vctrl, within AIM of it."""
        found = {}
        for band, vctrl, frequency in sorted(self.points, key=lambda point: -abs(point[1] - VCTRL_MIDDLE)):
            if abs(vctrl - VCTRL_MIDDLE) <= AIM:
                found[band] = frequency
        return found

    def curve(self, band):
        return [(vctrl, frequency) for code, vctrl, frequency in self.points if code == band]

    def setting(self, band, vctrl):
        """Set value expected to give a measured vctrl, from the lag of the band's nearest point."""
        nearest = min((point for point in self.points if point[0] == band), key=lambda point: abs(point[1] - vctrl))
        return vctrl - (nearest[1] - self.settings[nearest])


def lock_settings(bench, band, target, offsets=(-NEAR_STEP, 0.0, NEAR_STEP)):
    """Set values for points spread around the target's vctrl in one band."""
    vctrl, _ = tuning.lock_point(bench.curve(band), target)
    return [(band, min(VCTRL_HIGH, max(VCTRL_LOW, bench.setting(band, vctrl + offset)))) for offset in offsets]


def report_power(bench, band, vdd):
    nearest = min((point for point in bench.points if point[0] == band), key=lambda point: abs(point[2] - TARGET_GHZ))
    frequency, ring_current, buffer_current, vmean, quadrature = bench.details[nearest]
    say(f"at {frequency:.3f} GHz (band {band}, vctrl {vmean:.4f} V) the ring draws {1e3 * ring_current * vdd:.3f} mW "
        f"and the buffer {1e3 * buffer_current * vdd:.3f} mW, clk_q follows clk_i by {360 * quadrature:.1f} degrees")
    print(f"ring_power_mw = {1e3 * ring_current * vdd:.4f}")


def full(bench, vdd):
    # Read the range ends and find the bands near 3.2 and 4.8 GHz
    bench.run([(0, VCTRL_HIGH), (0, VCTRL_MIDDLE), (BANDS // 2, VCTRL_MIDDLE), (BANDS - 1, VCTRL_MIDDLE),
               (BANDS - 1, VCTRL_LOW)], TARGET_GHZ)
    brackets = locate(bench, (HIGH_GHZ, LOW_GHZ))

    # Read both ends of every band from one beyond 4.8 GHz to one beyond 3.2 GHz
    # The bands are monotonic in the code, so once a band lies wholly outside 3.2 to 4.8 GHz
    # every band past it does too and needs no simulation.
    first, last = max(0, brackets[HIGH_GHZ][0] - 1), min(BANDS - 1, brackets[LOW_GHZ][1] + 1)
    while True:
        wanted = [(band, vctrl) for band in range(first, last + 1) for vctrl in (VCTRL_HIGH, VCTRL_LOW)
                  if all(abs(v - vctrl) > tuning.END_TOLERANCE for v, _ in bench.curve(band))]
        if wanted:
            say(f"{len(wanted)} points over bands {first} to {last}")
            bench.run(wanted, 0.9 * HIGH_GHZ)
        ranges = tuning.band_ranges([point for point in bench.points if first <= point[0] <= last],
                                    VCTRL_LOW, VCTRL_HIGH)
        wider = (first - 1 if first > 0 and min(ranges[first]) <= HIGH_GHZ else first,
                 last + 1 if last < BANDS - 1 and max(ranges[last]) >= LOW_GHZ else last)
        if wider == (first, last):
            break
        first, last = wider

    # Complete the bands read only during the search, so that every band of the table has both ends
    partial = [(band, vctrl) for band in sorted({point[0] for point in bench.points})
               for vctrl in (VCTRL_HIGH, VCTRL_LOW)
               if tuning.end_value(bench.curve(band), vctrl, tuning.END_TOLERANCE) is None]
    if partial:
        bench.run(partial, 0.9 * HIGH_GHZ)

    # Report the range before the band choice, which can fail on its own
    fmin = tuning.end_value(bench.curve(BANDS - 1), VCTRL_LOW, tuning.END_TOLERANCE)
    fmax = tuning.end_value(bench.curve(0), VCTRL_HIGH, tuning.END_TOLERANCE)
    if fmin is None or fmax is None:
        raise tuning.TuningError("the slowest or the fastest band lacks a point at its end of vctrl")
    overlap, pair = tuning.smallest_overlap(ranges, LOW_GHZ, HIGH_GHZ)
    print(f"fmin_ghz = {fmin:.4f}")
    print(f"fmax_ghz = {fmax:.4f}")
    print(f"overlap_pct = {overlap:.3f}")
    say(f"smallest overlap between bands {pair[0]} and {pair[1]}")
    used = tuning.used_bands(ranges, LOW_GHZ, HIGH_GHZ)
    steps = [100 * (max(ranges[band]) / max(ranges[band + 1]) - 1) for band in used if band + 1 in used]
    widths = [100 * (max(ranges[band]) / min(ranges[band]) - 1) for band in used]
    say(f"bands {used[0]} to {used[-1]} reach {LOW_GHZ} to {HIGH_GHZ} GHz, band step {min(steps):.2f} to "
        f"{max(steps):.2f}%, band range {min(widths):.2f} to {max(widths):.2f}%")

    # Sweep vctrl in the band chosen for the lock point, then closely around it
    band = tuning.choose_band(ranges, TARGET_GHZ)
    count = round((VCTRL_HIGH - VCTRL_LOW) / FINE_STEP)
    fine = [(band, VCTRL_LOW + FINE_STEP * step) for step in range(1, count)]
    fine = [point for point in fine if all(abs(v - point[1]) > AIM for v, _ in bench.curve(band))]
    say(f"band {band} holds {TARGET_GHZ} GHz, {len(fine)} more points")
    bench.run(fine, 0.9 * max(ranges[band]))
    bench.run(lock_settings(bench, band, TARGET_GHZ), 0.9 * max(ranges[band]))

    curve = bench.curve(band)
    vctrl, slope = tuning.local_gain(curve, TARGET_GHZ, WINDOW)
    up, down = tuning.reach(ranges[band], TARGET_GHZ)
    print(f"kv_ghz_per_v = {slope:.4f}")
    print(f"reach_up_pct = {up:.4f}")
    print(f"reach_down_pct = {down:.4f}")
    print(f"band_4g = {band}")
    print(f"vctrl_4g = {vctrl:.4f}")
    report_power(bench, band, vdd)


def locate(bench, targets):
    """Adjacent bands whose points at the middle vctrl enclose each target.

    The code is interpolated against the period between the points measured so far, and the three
    bands nearest the estimate are simulated, until every target is enclosed."""
    brackets = {}
    for attempt in range(4):
        samples = sorted(bench.middle().items())
        wanted = set()
        for target in targets:
            found = tuning.bracket(samples, target)
            if found:
                brackets[target] = found
                continue
            code = tuning.estimate_band(samples, target, BANDS)
            if code in (0, BANDS - 1) and dict(samples).get(int(code)) is not None:
                raise tuning.TuningError(f"no band reaches {target} GHz at vctrl {VCTRL_MIDDLE} V")
            lower = max(0, min(BANDS - 3, int(code - 0.5)))
            wanted |= {lower, lower + 1, lower + 2} - {band for band, _ in samples}
        if len(brackets) == len(targets):
            return brackets
        if not wanted:
            break
        bench.run([(code, VCTRL_MIDDLE) for code in wanted], 0.9 * max(targets))
    raise tuning.TuningError(f"the band search did not enclose {sorted(set(targets) - set(brackets))} GHz")


def short(bench, vdd):
    # Find the bands near each target from a few points at the middle vctrl
    bench.run([(0, VCTRL_MIDDLE), (BANDS // 2, VCTRL_MIDDLE), (BANDS - 1, VCTRL_MIDDLE)], TARGET_GHZ)
    targets = (TARGET_GHZ, LOW_GHZ, HIGH_GHZ)
    brackets = locate(bench, targets)
    say("bands enclosing " + ", ".join(f"{target} GHz: {pair}" for target, pair in brackets.items()))

    # Read both ends of the two 4.0 GHz candidates, and the end beyond 3.2 and 4.8 GHz in the band
    # that runs nearer each of them at the middle vctrl
    middle = bench.middle()
    chosen = {target: tuning.nearer_band(brackets[target], middle, target) for target in targets[1:]}
    ends = [(band, vctrl) for band in brackets[TARGET_GHZ] for vctrl in (VCTRL_LOW, VCTRL_HIGH)]
    ends += [(chosen[target], VCTRL_LOW if middle[chosen[target]] > target else VCTRL_HIGH) for target in targets[1:]]
    bench.run(ends, 0.9 * HIGH_GHZ)

    # Choose the 4.0 GHz band as the full form does
    candidates = {band: tuning.band_ranges([point for point in bench.points if point[0] == band],
                                           VCTRL_LOW, VCTRL_HIGH)[band] for band in brackets[TARGET_GHZ]}
    band = chosen[TARGET_GHZ] = tuning.choose_band(candidates, TARGET_GHZ)

    # Place one point at each first lock estimate and fill in both neighbours of the 4.0 GHz band
    # at the middle vctrl and at the end that runs nearer 4.0 GHz
    extra = [point for target in targets for point in lock_settings(bench, chosen[target], target, (0.0,))]
    for neighbour, near_end in ((band - 1, VCTRL_LOW), (band + 1, VCTRL_HIGH)):
        if 0 <= neighbour < BANDS:
            extra += [(neighbour, vctrl) for vctrl in (VCTRL_MIDDLE, near_end)
                      if all(abs(v - vctrl) > AIM for v, _ in bench.curve(neighbour))]
    bench.run(extra, 0.9 * HIGH_GHZ)

    # Add two points either side of each lock point
    # The first estimate comes from three points on a compressive curve and can be 15 mV off, so the
    # second pair is placed from the curve with that point in it.
    bench.run([point for target in targets for point in lock_settings(bench, chosen[target], target,
                                                                      (-SHORT_STEP, SHORT_STEP))], 0.9 * HIGH_GHZ)

    figures = {}
    for target, key in ((TARGET_GHZ, "4g"), (LOW_GHZ, "3g2"), (HIGH_GHZ, "4g8")):
        vctrl, slope = tuning.local_gain(bench.curve(chosen[target]), target, WINDOW)
        figures[key] = (chosen[target], vctrl, slope)
    up, down = tuning.reach(tuning.band_ranges([point for point in bench.points if point[0] == band],
                                               VCTRL_LOW, VCTRL_HIGH)[band], TARGET_GHZ)
    vctrl_4g = figures["4g"][1]

    # Read the DC current and capacitance on vctrl at the 4.0 GHz point
    name = "control"
    log = simulate(bench.folder, name, control_deck(bench.header, bench.netlist, bench.root, vdd, band, vctrl_4g,
                                                    TARGET_GHZ))
    leak, capacitance, average = parse_control(log, name)
    say(f"vctrl draws {leak * 1e9:.3f} nA with the ring held and {average * 1e9:.1f} nA averaged over 7 cycles")

    print(f"band_4g = {band}")
    print(f"vctrl_4g = {vctrl_4g:.4f}")
    print(f"kv_ghz_per_v = {figures['4g'][2]:.4f}")
    for key in ("3g2", "4g8"):
        print(f"band_{key} = {figures[key][0]}")
        print(f"vctrl_{key} = {figures[key][1]:.4f}")
        print(f"kv_{key}_ghz_per_v = {figures[key][2]:.4f}")
    print(f"reach_up_pct = {up:.4f}")
    print(f"reach_down_pct = {down:.4f}")
    print(f"vctrl_leak_na = {leak * 1e9:.3f}")
    print(f"cvar_ff = {capacitance * 1e15:.2f}")
    say("vctrl_leak_na is the DC current that the ring draws out of vctrl, positive when it would pull vctrl down")
    report_power(bench, band, vdd)


def resource_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="Ring tuning bench, run through signoff.")
    parser.add_argument("--short", action="store_true",
                        help="only the bands for 3.2, 4.0 and 4.8 GHz and the 4.0 GHz neighbours")
    arguments = parser.parse_args()

    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    root = Path.cwd().resolve()
    if not (root / "spice" / "ring.spice").exists():
        sys.exit("ring bench: start it from the project root")
    (folder / ".spiceinit").write_text(f"osdi {OSDI}\nset num_threads=1\n")
    say(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {vdd} V, {'short' if arguments.short else 'full'} form")

    bench = Bench(folder, header, netlist, root, vdd)
    (short if arguments.short else full)(bench, vdd)
    say(f"table of {len(bench.points)} points in {folder / 'ring_tuning.csv'}")
    print(f"cpu_s = {time.process_time() + resource_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except tuning.TuningError as error:
        sys.exit(f"ring bench: {error}")
