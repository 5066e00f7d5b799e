#!/usr/bin/env python3
"""Ring tuning bench"""

import argparse
from concurrent.futures import ThreadPoolExecutor
import collections
import math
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

# Band search holds vctrl at the bias cell's preset and keeps the nearer of the two bands that enclose
# the target there, so the bench chooses its bands the same way
VCTRL_SEARCH = 0.25
TARGET_GHZ, LOW_GHZ, HIGH_GHZ = 4.0, 3.2, 4.8
BANDS = 32
PERIOD_PER_CODE = 0.0425
LOCK_STEP = 0.008
LOCK_ROUNDS = 3
WINDOW = 0.02
AIM = 0.005
SETTLED = 0.005
FOLLOWS = 0.02
OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"

# Time steps and timed edges
# Trapezoidal integration reads the ring slow by about the square of the step, 0.05 to 0.07% at 100
# steps a period and 0.22% at 50 against a converged run. A chgtol of 1e-16 rejects a third of the time
# points and costs more than a finer step of the same accuracy, so the default is kept.
# One period is timed, from rise 2 to rise 3 of ph0. Its settling is judged against the period between
# the falls before it, which is already within 0.03% of the later periods, where a second timed period
# would add a third to the cost of a point and move the frequency by less than 0.01%.
STEPS_PER_CYCLE = 100
FIRST_RISE, LAST_RISE = 2, 3
RETRY_RISES = (5, 6)
PERIODS = LAST_RISE - FIRST_RISE
RELEASE, DECAY = 0.5, 0.5
HOLD_SIEMENS = 0.02
MARGIN_LIMIT = 0.25
COARSE = 1.1
CPU_PER_POINT, CPU_PER_RUN = 60, 60

# The full form's long runs go in two decks side by side, so the bench's wall time is about halved
# where cores are free (the planted faults run two corners at a time); the short and lock forms run
# inside other benches and keep one deck a run
FULL_JOBS, SPLIT_POINTS = 2, 8

# Operating point by source stepping
# Newton alone does not converge from the start values, and dynamic gmin stepping takes about 190
# iterations, a seventh of a point, where source stepping takes 70 and finds the same solution. A
# point whose operating point fails is run again with the default gmin stepping.
OPTIONS = "method=trap rshunt=1e10 klu"

# Convergence tolerances of the points
# An abstol of 100 pA and a vntol of 10 uV take 3 to 5% fewer Newton iterations a point and move the
# timed edges by less than 1e-5 of a period. The control run keeps the defaults, because it reads a DC
# current of a fraction of a nanoampere.
TOLERANCES = "abstol=1e-10 vntol=1e-5"
SWEEP_OPTIONS = f"{OPTIONS} gminsteps=-1 {TOLERANCES}"

# Readings of a point: timed rises, options, and a parabola for a band without points
# The short form keeps two timed periods, the default tolerances and the line between bands, because the
# model bench fits its tuning curves to that table. With one timed period no ring figure moved by more
# than 0.05%, but the model's hop at tt moved from 107.5 to 167.5 ns and its trim at N = 8 by 3 codes.
Reading = collections.namedtuple("Reading", "rises tolerances parabola")
ONE_PERIOD = Reading((FIRST_RISE, LAST_RISE), TOLERANCES, True)
TWO_PERIODS = Reading((FIRST_RISE, FIRST_RISE + 2), "", False)

# Control-input run: cycles held, ramp in periods, and cycles timed on the ramp
CONTROL_STILL, CONTROL_RAMP, CONTROL_RAMPED = (2, 6), (6, 12), (8, 12)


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


def timing(guess_ghz, margin, rises=(FIRST_RISE, LAST_RISE), steps=STEPS_PER_CYCLE):
    """Maximum step, stop time, release time and release decay (s) for a point expected at guess_ghz.

    The step is sized for the fastest ring that the margin allows. Rising edge k of ph0 comes about
    k - 0.92 periods after the start and of clk_i about k - 0.84, and the stop time allows a ring slower
    by half the margin. Guesses have come within a third of their margin, and a run that stops short
    is run again twice as long."""
    period = 1e-9 / guess_ghz
    return (period / (steps * (1 + margin)), (rises[1] - 0.7) * period / (1 - margin / 2), RELEASE * period,
            DECAY * period)


def deck(header, netlist, root, vdd, points, guesses, rises=(FIRST_RISE, LAST_RISE), steps=STEPS_PER_CYCLE,
         options=SWEEP_OPTIONS):
    """One session that simulates every (band, vctrl) point in turn, each with its (f_ghz, margin) guess."""
    lines = ["* ring tuning sweep", f".include {header}", f".include {netlist}",
             f".options {options}", *loads(root, vdd), "",
             "* Control voltage behind the last loop-filter section",
             f".param vctrl_set={VCTRL_LOW} release=0.1n decay=0.1n",
             "vset set 0 dc {vctrl_set}", "rfilter set vctrl {8k*rscale}", "cfilter vctrl 0 {0.5p*cscale}", "",
             "* Hold vctrl while the ring starts, then let go over about two periods",
             "* A hold that opens at once keeps the varactor ripple of that instant as an offset, up to 40 mV",
             "* where the varactor current does not cancel between the two sides of the stages.",
             f"bhold set vctrl i = v(set, vctrl) * {HOLD_SIEMENS:g} * exp(-max(time - {{release}}, 0) / {{decay}})", "",
             "* Start the ring and hold vctrl at its set value in the operating point",
             "* Without v(vctrl) the operating point can settle with vctrl near 0 V at ss_hot.",
             ".ic v(ph0)=0 v(ph4)={vdd} v(vctrl)={vctrl_set}", "",
             ".control"]
    half = vdd / 2
    timed = range(rises[0], rises[1] + 1)
    falls = (rises[0] - 1, rises[0])
    for index, ((band, vctrl), (guess_ghz, margin)) in enumerate(zip(points, guesses)):
        step, stop, release, decay = timing(guess_ghz, margin, rises, steps)
        lines.append(f"echo \"begin {index}\"")
        for bit in range(5):
            lines.append(f"alterparam bit{bit} = {band >> bit & 1}")
        lines += [f"alterparam vctrl_set = {vctrl}", f"alterparam release = {release:.4e}",
                  f"alterparam decay = {decay:.4e}", "reset",

                  # A ring slower than its guess gets a second, twice longer run
                  f"let tstop = {stop:.4e}", "let tries = 0", "while tries < 2",
                  f"tran {step:.4e} $&tstop 0 {step:.4e}",
                  *(f"let t{rise} = 0" for rise in timed),
                  *(f"let s{fall} = 0" for fall in falls), "let cj = 0",
                  *(f"meas tran t{rise} when v(ph0)={half} rise={rise}" for rise in timed),
                  *(f"meas tran s{fall} when v(ph0)={half} fall={fall}" for fall in falls),
                  f"meas tran cj when v(clk_i)={half} rise={rises[0] + 1}",
                  f"let ta = t{rises[0]}", f"let tb = t{rises[1]}",
                  "if tb > ta & cj > ta", "break", "end",
                  "let tstop = 2 * tstop", "let tries = tries + 1", "end",
                  "let ci = 0", "let cq = 0",
                  f"meas tran ci when v(clk_i)={half} rise={rises[0]}",
                  f"meas tran cq when v(clk_q)={half} rise={rises[0]}",
                  "let iring = 0", "let ibuf = 0", "let vmean = 0",
                  "if tb > ta",
                  "meas tran iring avg i(vdd) from=$&ta to=$&tb", "meas tran ibuf avg i(vbuf) from=$&ta to=$&tb",
                  "meas tran vmean avg v(vctrl) from=$&ta to=$&tb", "end",
                  f"let first = s{falls[1]}-s{falls[0]}", f"let last = t{rises[1]}-t{rises[1] - 1}",
                  "let tend = time[length(time)-1]",
                  f"echo \"point {index} {band} {vctrl} $&ta $&tb $&first $&last $&iring $&ibuf $&vmean $&ci $&cq $&cj $&tend $&tstop\"",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def control_deck(header, netlist, root, vdd, band, vctrl, frequency_ghz, step_mv=20.0):
    """vctrl held by an ideal source at the lock point, then ramped, to read its DC current and capacitance.

    The DC current is read at the operating point, with the ring held in one of its states, because
    the average over a few cycles carries about 20 nA of integration noise from the 90 uA that the
    varactors exchange with vctrl every cycle. The ramp adds C dV/dt, which is read from whole cycles.
    The run stops soon after the last timed rise, which comes about 0.94 periods before the end of the
    ramp."""
    period = 1 / (frequency_ghz * 1e9)
    ramp_start, ramp_stop = CONTROL_RAMP[0] * period, CONTROL_RAMP[1] * period
    stop = (CONTROL_RAMPED[1] - 0.7) * period
    slope = step_mv * 1e-3 / (ramp_stop - ramp_start)
    still, ramped = CONTROL_STILL, CONTROL_RAMPED
    lines = ["* ring control input", f".include {header}", f".include {netlist}",
             f".options {OPTIONS}", *loads(root, vdd, band), "",
             f"vcontrol vctrl 0 pwl(0 {vctrl:.5f} {ramp_start:.5e} {vctrl:.5f} {ramp_stop:.5e} "
             f"{vctrl + step_mv * 1e-3:.5f})",
             ".ic v(ph0)=0 v(ph4)={vdd}", "",
             ".control", f"tran {period / STEPS_PER_CYCLE:.4e} {stop:.5e} 0 {period / STEPS_PER_CYCLE:.4e}"]
    half = vdd / 2
    rises = (*still, *ramped)
    lines += [*(f"meas tran t{rise} when v(ph0)={half} rise={rise}" for rise in rises),
              f"meas tran istill avg i(vcontrol) from=$&t{still[0]} to=$&t{still[1]}",
              f"meas tran iramp avg i(vcontrol) from=$&t{ramped[0]} to=$&t{ramped[1]}",
              "let ihold = i(vcontrol)[0]",
              "let tend = time[length(time)-1]",
              "echo \"control " + " ".join(f"$&t{rise}" for rise in rises)
              + f" $&istill $&iramp {slope:.6e} $&ihold $&tend {stop:.5e}\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, points=1):
    """Run one deck under a CPU limit of its own, so that a stuck run stops the bench instead of hanging it."""
    path = folder / f"{name}.spice"
    path.write_text(text)
    limit = CPU_PER_RUN + CPU_PER_POINT * points

    def limited():
        resource.setrlimit(resource.RLIMIT_CPU, (limit, limit + 5))

    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, preexec_fn=limited, timeout=8 * limit)
    except subprocess.TimeoutExpired as expired:
        (folder / f"{name}.log").write_text(expired.stdout or "")
        sys.exit(f"ring bench: {name} ran past {8 * limit} s, see {folder / name}.log")
    (folder / f"{name}.log").write_text(done.stdout)
    if done.returncode < 0:
        sys.exit(f"ring bench: ngspice stopped by signal {-done.returncode} on {name} (CPU limit {limit} s), "
                 f"see {folder / name}.log")

    # ngspice exits 1 after an aborted transient, which parse() finds and sweep() runs again
    aborted = re.search(r"(?i)simulation\(s\) aborted", done.stdout)
    if done.returncode and not (done.returncode == 1 and aborted):
        sys.exit(f"ring bench: ngspice exited {done.returncode} on {name}, see {folder / name}.log")
    return done.stdout


NUMBER = r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)"


def parse(log, points, name, periods=PERIODS):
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
        results[index] = (periods * 1e-9 / (stop - start), -ring_current, -buffer_current, vmean, quadrature)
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


def sweep(folder, name, header, netlist, root, vdd, points, guesses, reading=ONE_PERIOD, jobs=1):
    """Simulate points, then once more those that aborted, had not settled or ran much faster than guessed.

    A point that had not settled or aborted is run again later in the transient and in finer steps. A
    point that ran faster than its guess allowed had too few steps a period, so it is run again with its
    measured frequency as the guess."""
    periods = reading.rises[1] - reading.rises[0]
    options = f"{OPTIONS} gminsteps=-1 {reading.tolerances}".strip()

    # Split a long run into decks that run side by side; every point has its own reset, so its
    # result does not depend on the deck it is in
    parts = jobs if jobs > 1 and len(points) >= SPLIT_POINTS else 1
    bounds = [len(points) * part // parts for part in range(parts + 1)]
    names = [name] if parts == 1 else [f"{name}{chr(ord('a') + part)}" for part in range(parts)]

    def part_run(part):
        chosen = slice(bounds[part], bounds[part + 1])
        log = simulate(folder, names[part], deck(header, netlist, root, vdd, points[chosen], guesses[chosen],
                                                 reading.rises, options=options), len(points[chosen]))
        return parse(log, points[chosen], names[part], periods)

    with ThreadPoolExecutor(max_workers=parts) as pool:
        found = list(pool.map(part_run, range(parts)))
    results, retry = {}, []
    for start, (part_results, part_retry) in zip(bounds, found):
        results |= {start + index: value for index, value in part_results.items()}
        retry += [start + index for index in part_retry]
    coarse = [index for index, value in results.items()
              if value[0] > COARSE * guesses[index][0] * (1 + guesses[index][1])]
    if retry:
        say(f"{name}: {len(retry)} points stopped early or had not settled, run again later and in finer steps")
        again = [points[index] for index in retry]
        log = simulate(folder, f"{name}_again", deck(header, netlist, root, vdd, again,
                                                     [(guesses[index][0], MARGIN_LIMIT) for index in retry],
                                                     (RETRY_RISES[0], RETRY_RISES[0] + periods), 2 * STEPS_PER_CYCLE,
                                                     f"{OPTIONS} {reading.tolerances}".strip()), len(again))
        extra, still = parse(log, again, f"{name}_again", periods)
        if still:
            sys.exit(f"ring bench: {name}: points {[again[index] for index in still]} aborted or never settled twice")
        results |= {retry[index]: value for index, value in extra.items()}
    if coarse:
        say(f"{name}: {len(coarse)} points ran faster than their guess allowed, run again in finer steps")
        again = [points[index] for index in coarse]
        log = simulate(folder, f"{name}_finer", deck(header, netlist, root, vdd, again,
                                                     [(results[index][0], 0.05) for index in coarse], reading.rises,
                                                     options=options), len(again))
        extra, still = parse(log, again, f"{name}_finer", periods)
        if still:
            sys.exit(f"ring bench: {name}: points {[again[index] for index in still]} did not settle when run again")
        results |= {coarse[index]: value for index, value in extra.items()}
    return results


def generic_guess(band, vctrl):
    """Frequency of a typical ring, for points with no measured neighbour; corners spread it by about 25%."""
    return 6.4 / (1 + PERIOD_PER_CODE * band) * (1 + 0.25 * (vctrl - VCTRL_MIDDLE))


def shape_estimate(band, frequency, target):
    """Band code, fractional, expected to run at target from one band's frequency and the typical bank.

    The corners move every band alike, so the period against the code keeps its shape."""
    return min(BANDS - 1.0, max(0.0, ((1 + PERIOD_PER_CODE * band) * frequency / target - 1) / PERIOD_PER_CODE))


class Bench:
    """Simulated points of one corner, filed under their measured vctrl."""

    def __init__(self, folder, header, netlist, root, vdd, reading=ONE_PERIOD):
        self.folder, self.header, self.netlist, self.root, self.vdd = folder, header, netlist, root, vdd
        self.reading, self.jobs = reading, 1
        self.points, self.details, self.settings, self.runs = [], {}, {}, 0

    def run(self, requested):
        """Simulate points, each sized from the points measured before it.

        A point whose measured vctrl misses its set value by more than AIM is simulated once more
        with the set value moved by the miss, and both are kept. The second point is never run again,
        and no figure needs it, because every figure is read from the points nearest its vctrl."""
        requested = sorted({(band, round(vctrl, 4)) for band, vctrl in requested},
                           key=lambda point: (point[0], -point[1]))
        if not requested:
            return []
        measured = self.simulate(requested)
        again = [(band, round(vctrl - (point[1] - vctrl), 4)) for (band, vctrl), point in zip(requested, measured)
                 if abs(point[1] - vctrl) > AIM]
        if again:
            say(f"{len(again)} points missed their vctrl by more than {1e3 * AIM:.0f} mV, "
                "run once more with the miss added")
            measured += self.simulate(again)
        return measured

    def simulate(self, requested):
        self.runs += 1
        name, before = f"run{self.runs}", resource_seconds()
        guesses = [self.predict(band, vctrl) for band, vctrl in requested]
        found = sweep(self.folder, name, self.header, self.netlist, self.root, self.vdd, requested, guesses,
                      self.reading, self.jobs)
        say(f"{name}: {len(requested)} points in {resource_seconds() - before:.1f} CPU s")
        measured = tuning.measured_points(requested, {index: (value[0], value[3]) for index, value in found.items()})
        for index, point in enumerate(measured):
            self.details[point] = found[index]
            self.settings[point] = requested[index][1]
        self.points += measured
        tuning.write_table(self.folder / "ring_tuning.csv", self.points)
        return measured

    def predict(self, band, vctrl):
        """Expected frequency (GHz) of a point and its relative uncertainty.

        The band's own points give it where there are any. Otherwise the period is interpolated in
        the code between the nearest bands that have points, since it is close to linear in the code.
        Between the outer two of three bands a parabola follows the bow of the bank, which brings the
        guesses from bands 0, 16 and 31 within 2% where a line misses by up to 6%."""
        own = tuning.estimate_at(self.curve(band), vctrl)
        if own:
            return own[0], min(MARGIN_LIMIT, own[1])
        known = {code: tuning.estimate_at(self.curve(code), vctrl) for code in {point[0] for point in self.points}}
        if not known:
            return generic_guess(band, vctrl), MARGIN_LIMIT
        three = sorted(known, key=lambda code: (abs(code - band), code))[:3]
        if self.reading.parabola and len(three) == 3 and min(three) < band < max(three):
            period = sum(1 / known[code][0] * math.prod((band - other) / (code - other) for other in three
                                                        if other != code) for code in three)
            distance = min(abs(band - code) for code in three)
            if period > 0:
                return 1 / period, min(MARGIN_LIMIT, max(known[code][1] for code in three) + 0.003 * distance)
        nearest = three[:2]
        if len(nearest) == 1:
            code = nearest[0]
            frequency = known[code][0] * generic_guess(band, vctrl) / generic_guess(code, vctrl)
            return frequency, min(MARGIN_LIMIT, known[code][1] + 0.01 * abs(code - band))
        (first, (f1, u1)), (second, (f2, u2)) = [(code, known[code]) for code in nearest]
        period = 1 / f1 + (1 / f2 - 1 / f1) * (band - first) / (second - first)
        distance = min(abs(band - first), abs(band - second))
        outside = not min(first, second) < band < max(first, second)
        uncertainty = max(u1, u2) + (0.02 if outside else 0.01) * distance
        if period <= 0:
            return generic_guess(band, vctrl), MARGIN_LIMIT
        return 1 / period, min(MARGIN_LIMIT, uncertainty)

    def at_search(self):
        """Frequency by band at the search vctrl, from the points nearest it."""
        found = {}
        for band in {point[0] for point in self.points}:
            value = tuning.value_near(self.curve(band), VCTRL_SEARCH, tuning.LAG_LIMIT)
            if value is not None:
                found[band] = value
        return found

    def curve(self, band):
        return [(vctrl, frequency) for code, vctrl, frequency in self.points if code == band]

    def setting(self, band, vctrl):
        """Set value expected to give a measured vctrl, from the lag of the band's nearest point."""
        nearest = min((point for point in self.points if point[0] == band), key=lambda point: abs(point[1] - vctrl))
        return vctrl - (nearest[1] - self.settings[nearest])


def lock_settings(bench, band, target, offsets, first=False):
    """Set values for points spread around the target's vctrl in one band."""
    vctrl = (tuning.first_estimate if first else lambda *args: tuning.lock_point(*args)[0])(bench.curve(band), target)
    return [(band, min(VCTRL_HIGH, max(VCTRL_LOW, bench.setting(band, vctrl + offset)))) for offset in offsets]


def lock_points(bench, chosen, extra=()):
    """Three points or more within WINDOW of each target's lock point, in its chosen band.

    chosen maps each target to its band. One point goes at the first estimate, which can come from
    the ends of a compressive curve and lie 15 mV off (30 mV with a one-sided varactor). Each later
    round finds the lock point on the curve with the new points in it and adds what is missing of
    LOCK_STEP below it, LOCK_STEP above it and the lock point itself. Points in extra go with the
    first round."""
    bench.run([point for target, band in chosen.items() for point in lock_settings(bench, band, target, (0.0,), True)]
              + list(extra))
    for _ in range(LOCK_ROUNDS):
        wanted = []
        for target, band in chosen.items():
            vctrl, _ = tuning.lock_point(bench.curve(band), target)
            missing = 3 - len(window_points(bench, band, target))
            offsets = [offset for offset in (-LOCK_STEP, LOCK_STEP, 0.0)
                       if tuning.value_near(bench.curve(band), vctrl + offset, LOCK_STEP / 2) is None]
            wanted += lock_settings(bench, band, target, offsets[:max(0, missing)])
        if not wanted:
            return
        bench.run(wanted)


def window_points(bench, band, target):
    vctrl, _ = tuning.lock_point(bench.curve(band), target)
    return [point for point in bench.curve(band) if abs(point[0] - vctrl) <= WINDOW]


def report_power(bench, band, vdd):
    nearest = min((point for point in bench.points if point[0] == band), key=lambda point: abs(point[2] - TARGET_GHZ))
    frequency, ring_current, buffer_current, vmean, quadrature = bench.details[nearest]
    say(f"at {frequency:.3f} GHz (band {band}, vctrl {vmean:.4f} V) the ring draws {1e3 * ring_current * vdd:.3f} mW "
        f"and the buffer {1e3 * buffer_current * vdd:.3f} mW, clk_q follows clk_i by {360 * quadrature:.1f} degrees")
    print(f"ring_power_mw = {1e3 * ring_current * vdd:.4f}")


def full(bench, vdd):
    # Read both ends of bands 0, 16 and 31, which give the range and the first band estimates
    # Band 16 goes first, so that the others are sized from it and not from the wide corner spread.
    bench.run([(BANDS // 2, VCTRL_LOW), (BANDS // 2, VCTRL_HIGH)])
    bench.run([(band, vctrl) for band in (0, BANDS - 1) for vctrl in (VCTRL_LOW, VCTRL_HIGH)])

    # Read both ends of every band from the last one wholly above 4.8 GHz to the first one wholly below
    # 3.2 GHz, first as estimated from the period against the code, then widened until it holds
    # The bands are monotonic in the code, so every band past those lies outside as well.
    first, last = edge_bands(bench)
    while True:
        wanted = [(band, vctrl) for band in range(first, last + 1) for vctrl in (VCTRL_HIGH, VCTRL_LOW)
                  if tuning.end_value(bench.curve(band), vctrl, tuning.END_TOLERANCE) is None]
        if wanted:
            say(f"{len(wanted)} points over bands {first} to {last}")
            bench.run(wanted)
        ranges = tuning.band_ranges([point for point in bench.points if first <= point[0] <= last],
                                    VCTRL_LOW, VCTRL_HIGH)
        wider = (first - 1 if first > 0 and min(ranges[first]) <= HIGH_GHZ else first,
                 last + 1 if last < BANDS - 1 and max(ranges[last]) >= LOW_GHZ else last)
        if wider == (first, last):
            break
        first, last = wider

    # Report the range before the band choice, which can fail on its own
    fmin = tuning.end_value(bench.curve(BANDS - 1), VCTRL_LOW, tuning.END_TOLERANCE)
    fmax = tuning.end_value(bench.curve(0), VCTRL_HIGH, tuning.END_TOLERANCE)
    if fmin is None or fmax is None:
        raise tuning.TuningError("the slowest or the fastest band lacks a point at its end of vctrl")
    print(f"fmin_ghz = {fmin:.4f}")
    print(f"fmax_ghz = {fmax:.4f}")
    overlap, pair = tuning.smallest_overlap(ranges, LOW_GHZ, HIGH_GHZ)
    print(f"overlap_pct = {overlap:.3f}")
    say(f"smallest overlap between bands {pair[0]} and {pair[1]}")
    used = tuning.used_bands(ranges, LOW_GHZ, HIGH_GHZ)
    steps = [100 * (max(ranges[band]) / max(ranges[band + 1]) - 1) for band in used if band + 1 in used]
    widths = [100 * (max(ranges[band]) / min(ranges[band]) - 1) for band in used]
    say(f"bands {used[0]} to {used[-1]} reach {LOW_GHZ} to {HIGH_GHZ} GHz, band step {min(steps):.2f} to "
        f"{max(steps):.2f}%, band range {min(widths):.2f} to {max(widths):.2f}%")

    # Place the lock points in the band chosen for 4.0 GHz
    # A gap at 4.0 GHz leaves no lock point, and the overlap printed above already fails for it.
    if not any(min(pair) <= TARGET_GHZ <= max(pair) for pair in ranges.values()):
        if overlap >= 0 and fmin <= TARGET_GHZ <= fmax:
            raise tuning.TuningError(f"no band reaches {TARGET_GHZ} GHz")
        say(f"no band reaches {TARGET_GHZ} GHz, so the figures of its lock point are not printed")
        return
    holding = [code for code, pair in ranges.items() if min(pair) <= TARGET_GHZ <= max(pair)]
    bench.run([(code, VCTRL_SEARCH) for code in holding])
    band = tuning.nearer_band(locate(bench, (TARGET_GHZ,))[TARGET_GHZ], bench.at_search(), TARGET_GHZ)
    say(f"band {band} holds {TARGET_GHZ} GHz")
    lock_points(bench, {TARGET_GHZ: band})
    vctrl, slope = tuning.local_gain(bench.curve(band), TARGET_GHZ, WINDOW)
    up, down = tuning.reach(ranges[band], TARGET_GHZ)
    print(f"kv_ghz_per_v = {slope:.4f}")
    print(f"reach_up_pct = {up:.4f}")
    print(f"reach_down_pct = {down:.4f}")
    print(f"band_4g = {band}")
    print(f"vctrl_4g = {vctrl:.4f}")
    report_power(bench, band, vdd)


def edge_bands(bench):
    """Estimated last band wholly above HIGH_GHZ and first band wholly below LOW_GHZ."""
    slow = [(band, tuning.end_value(bench.curve(band), VCTRL_LOW, tuning.END_TOLERANCE)) for band in (0, 16, 31)]
    fast = [(band, tuning.end_value(bench.curve(band), VCTRL_HIGH, tuning.END_TOLERANCE)) for band in (0, 16, 31)]
    if any(value is None for _, value in slow + fast):
        raise tuning.TuningError("bands 0, 16 and 31 lack a point at an end of vctrl")
    first = math.floor(tuning.estimate_band(slow, HIGH_GHZ, BANDS))
    last = math.ceil(tuning.estimate_band(fast, LOW_GHZ, BANDS))
    return first, max(first, last)


def locate(bench, targets):
    """Adjacent bands whose points at the search vctrl enclose each target.

    The code is interpolated against the period between the points measured so far, or follows the
    typical bank from a single band, and the two bands either side of the estimate are simulated,
    until every target is enclosed. A target beyond band 0 or band 31 at the search vctrl gets that
    band alone, as band search would end there."""
    brackets = {}
    for attempt in range(6):
        samples = sorted(bench.at_search().items())
        wanted = set()
        for target in targets:
            found = tuning.bracket(samples, target)
            if found:
                brackets[target] = found
                continue
            if len(samples) > 1:
                code = tuning.estimate_band(samples, target, BANDS)
            else:
                code = shape_estimate(*samples[0], target)
            measured = dict(samples)
            if code in (0, BANDS - 1) and measured.get(int(code)) is not None:
                say(f"band {int(code)} is the nearest to {target} GHz at vctrl {VCTRL_SEARCH} V")
                brackets[target] = (int(code),)
                continue
            lower = max(0, min(BANDS - 2, math.floor(code)))
            wanted |= {lower, lower + 1} - {band for band, _ in samples}
        if len(brackets) == len(targets):
            return brackets
        if not wanted:
            break
        bench.run([(code, VCTRL_SEARCH) for code in wanted])
    raise tuning.TuningError(f"the band search did not enclose {sorted(set(targets) - set(brackets))} GHz")


def search(bench, targets):
    """The band for each target, the nearer of the two that enclose it at the search vctrl, with both
    ends of the 4.0 GHz band and the end of each other band beyond its target read.

    Bands 0 and 31 are read only for 3.2 and 4.8 GHz, because band 16 alone places 4.0 GHz within a code."""
    bench.run([(BANDS // 2, VCTRL_SEARCH)])
    if len(targets) > 1:
        bench.run([(0, VCTRL_SEARCH), (BANDS - 1, VCTRL_SEARCH)])
    brackets = locate(bench, targets)
    say("bands enclosing " + ", ".join(f"{target} GHz: {pair}" for target, pair in brackets.items()))
    at_search = bench.at_search()
    chosen = {target: tuning.nearer_band(brackets[target], at_search, target) for target in targets}
    ends = [(chosen[TARGET_GHZ], vctrl) for vctrl in (VCTRL_LOW, VCTRL_HIGH)]
    ends += [(chosen[target], VCTRL_LOW if at_search[chosen[target]] > target else VCTRL_HIGH)
             for target in targets[1:]]
    bench.run([point for point in ends if tuning.end_value(bench.curve(point[0]), point[1], tuning.END_TOLERANCE)
               is None])
    return chosen


def band_range(bench, band):
    return tuning.band_ranges([point for point in bench.points if point[0] == band], VCTRL_LOW, VCTRL_HIGH)[band]


def control(bench, vdd, band, vctrl_4g):
    # Read the DC current and capacitance on vctrl at the 4.0 GHz point
    name, before = "control", resource_seconds()
    log = simulate(bench.folder, name, control_deck(bench.header, bench.netlist, bench.root, vdd, band, vctrl_4g,
                                                    TARGET_GHZ), 5)
    leak, capacitance, average = parse_control(log, name)
    say(f"control: {resource_seconds() - before:.1f} CPU s")
    say(f"vctrl draws {leak * 1e9:.3f} nA with the ring held and {average * 1e9:.1f} nA averaged over "
        f"{CONTROL_STILL[1] - CONTROL_STILL[0]} cycles")
    return leak, capacitance


def print_lock(bench, vdd, band, vctrl_4g, slope, leak, capacitance):
    up, down = tuning.reach(band_range(bench, band), TARGET_GHZ)
    print(f"band_4g = {band}")
    print(f"vctrl_4g = {vctrl_4g:.4f}")
    print(f"kv_ghz_per_v = {slope:.4f}")
    print(f"reach_up_pct = {up:.4f}")
    print(f"reach_down_pct = {down:.4f}")
    print(f"vctrl_leak_na = {leak * 1e9:.3f}")
    print(f"cvar_ff = {capacitance * 1e15:.2f}")
    say("vctrl_leak_na is the DC current that the ring draws out of vctrl, positive when it would pull vctrl down")
    report_power(bench, band, vdd)


def short(bench, vdd):
    # Find the bands for 3.2, 4.0 and 4.8 GHz and read the ends that bound them
    targets = (TARGET_GHZ, LOW_GHZ, HIGH_GHZ)
    chosen = search(bench, targets)
    band = chosen[TARGET_GHZ]

    # Read both neighbours of the 4.0 GHz band at the search vctrl and at the end that runs nearer 4.0 GHz,
    # then the lock points of every target
    extra = []
    for neighbour, near_end in ((band - 1, VCTRL_LOW), (band + 1, VCTRL_HIGH)):
        if 0 <= neighbour < BANDS:
            extra += [(neighbour, vctrl) for vctrl in (VCTRL_SEARCH, near_end)
                      if tuning.value_near(bench.curve(neighbour), vctrl, AIM) is None]
    lock_points(bench, chosen, extra)

    figures = {}
    for target, key in ((TARGET_GHZ, "4g"), (LOW_GHZ, "3g2"), (HIGH_GHZ, "4g8")):
        vctrl, slope = tuning.local_gain(bench.curve(chosen[target]), target, WINDOW)
        figures[key] = (chosen[target], vctrl, slope)
    leak, capacitance = control(bench, vdd, band, figures["4g"][1])
    for key in ("3g2", "4g8"):
        print(f"band_{key} = {figures[key][0]}")
        print(f"vctrl_{key} = {figures[key][1]:.4f}")
        print(f"kv_{key}_ghz_per_v = {figures[key][2]:.4f}")
    print_lock(bench, vdd, band, figures["4g"][1], figures["4g"][2], leak, capacitance)


def lock(bench, vdd):
    # Find the band for 4.0 GHz, read both ends of it and its neighbour, then the lock points
    chosen = search(bench, (TARGET_GHZ,))
    band = chosen[TARGET_GHZ]
    lock_points(bench, chosen)
    vctrl, slope = tuning.local_gain(bench.curve(band), TARGET_GHZ, WINDOW)
    leak, capacitance = control(bench, vdd, band, vctrl)
    print_lock(bench, vdd, band, vctrl, slope, leak, capacitance)


def resource_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="Ring tuning bench, run through signoff.")
    form = parser.add_mutually_exclusive_group()
    form.add_argument("--short", action="store_true",
                      help="only the bands for 3.2, 4.0 and 4.8 GHz and the 4.0 GHz neighbours")
    form.add_argument("--lock", action="store_true", help="only the band and lock point for 4.0 GHz")
    arguments = parser.parse_args()

    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    root = Path.cwd().resolve()
    if not (root / "spice" / "ring.spice").exists():
        sys.exit("ring bench: start it from the project root")
    (folder / ".spiceinit").write_text(f"osdi {OSDI}\nset num_threads=1\n")
    name = "short" if arguments.short else "lock" if arguments.lock else "full"
    say(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {vdd} V, {name} form")

    bench = Bench(folder, header, netlist, root, vdd, TWO_PERIODS if arguments.short else ONE_PERIOD)
    if name == "full":
        bench.jobs = FULL_JOBS
    {"short": short, "lock": lock, "full": full}[name](bench, vdd)
    say(f"table of {len(bench.points)} points in {bench.runs} runs in {folder / 'ring_tuning.csv'}")
    print(f"cpu_s = {time.process_time() + resource_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except tuning.TuningError as error:
        sys.exit(f"ring bench: {error}")
