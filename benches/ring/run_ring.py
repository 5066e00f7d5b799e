#!/usr/bin/env python3
"""Ring tuning bench"""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tuning  # noqa: E402

VCTRL_LOW, VCTRL_HIGH = 0.15, 0.5
TARGET_GHZ, LOW_GHZ, HIGH_GHZ = 4.0, 3.2, 4.8
FINE_STEP = 0.05
STEPS_PER_CYCLE = 50
SETTLED = 0.005
FOLLOWS = 0.02
OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"ring bench: ${name} is not set; run it through signoff")
    return value


def deck(header, netlist, root, vdd, points, first_guess_ghz, first_rise=3, periods=8, steps=STEPS_PER_CYCLE):
    """One session that simulates every (band, vctrl) point in turn."""
    lines = ["* ring tuning sweep", f".include {header}", f".include {netlist}", f".include {root}/spice/ring.spice",
             ".options method=trap chgtol=1e-16", "",
             "* Supplies, split to read the ring and the buffer apart",
             "vdd vdd 0 {vdd}", "vbuf vbuf 0 {vdd}", "vaux vaux 0 {vdd}", "",
             "* Band code through the output resistance of a kit BUFx2",
             "* A transistor driver is not used because its static internal node aborts the transient at ff_cold.",
             f".param {' '.join(f'bit{bit}=0' for bit in range(5))} vctrl_set={VCTRL_LOW}"]
    for bit in range(5):
        lines.append(f"vsel{bit} sel{bit} 0 dc {{bit{bit}*vdd}}")
        lines.append(f"rdrive{bit} sel{bit} band{bit} 1k")
    lines += ["", "* Control voltage behind the last loop-filter section",
              "vset set 0 dc {vctrl_set}", "rfilter set vctrl {8k*rscale}", "cfilter vctrl 0 {0.5p*cscale}", "",
              "xring vctrl band4 band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring",
              "xbuf ph0 ph2 ph4 ph6 clk_i clk_q vbuf 0 outbuf", "",
              "* Divider clock input and its dummy on the strobe", "cdivider clk_i 0 1f", "cdummy clk_q 0 1f", "",
              "* Subsampler isolation inverters, 2 fins with their wire loads",
              ".subckt isolation a y vdd vss", "N1 y a vss vss nmos_rvt l=20n nfin=2", "N2 y a vdd vdd pmos_rvt l=20n nfin=2",
              "C1 a vss {0.15f*wires}", "C2 y vss {0.15f*wires}", ".ends isolation"]
    for phase in range(8):
        lines.append(f"xisolate{phase} ph{phase} isolated{phase} vaux 0 isolation")
    lines += ["", "* Start the ring and hold vctrl at its set value in the operating point",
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
                  f"let tstop = {periods}/$fest", f"let tmax = 1/$fest/{steps}",
                  "tran $&tmax $&tstop 0 $&tmax",
                  *(f"let t{rise} = 0" for rise in rises),
                  *(f"meas tran t{rise} when v(ph0)={half} rise={rise}" for rise in rises),
                  f"let ta = t{rises[0]}", f"let tb = t{rises[-1]}",
                  "let ci = 0", "let cq = 0", "let cj = 0",
                  f"meas tran ci when v(clk_i)={half} rise={rises[1]}", f"meas tran cq when v(clk_q)={half} rise={rises[1]}",
                  f"meas tran cj when v(clk_i)={half} rise={rises[2]}",
                  "let iring = 0", "let ibuf = 0", "let vmean = 0",
                  "if tb > ta",
                  "meas tran iring avg i(vdd) from=$&ta to=$&tb", "meas tran ibuf avg i(vbuf) from=$&ta to=$&tb",
                  "meas tran vmean avg v(vctrl) from=$&ta to=$&tb",
                  "let fnext = 0.85*3/(tb-ta)", "set fest = \"$&fnext\"", "end",
                  f"let first = t{rises[1]}-t{rises[0]}", f"let last = t{rises[3]}-t{rises[2]}",
                  "let tend = time[length(time)-1]",
                  f"echo \"point {index} {band} {vctrl} $&ta $&tb $&first $&last $&iring $&ibuf $&vmean $&ci $&cq $&cj $&tend $&tstop\"",
                  "destroy all"]
    lines += [".endc", ".end"]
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


def parse(log, points, name):
    """Results by point index, and the indices whose run aborted, was too short or was not yet periodic."""
    results, retry = {}, []
    number = r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)"
    for index, point in enumerate(points):
        found = re.search(rf"(?mi)^point {index} \S+ \S+ " + " ".join([number] * 12) + r"\s*$", log)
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


def sweep(folder, name, header, netlist, root, vdd, points, first_guess_ghz):
    """Simulate points, then once more, longer and in finer steps, those that aborted or did not settle."""
    log = simulate(folder, name, deck(header, netlist, root, vdd, points, first_guess_ghz))
    results, retry = parse(log, points, name)
    if retry:
        again = [points[index] for index in retry]
        print(f"ring bench: {name}: {len(retry)} points stopped early or had not settled, run again longer", flush=True)
        slowest = min((value[0] for value in results.values()), default=first_guess_ghz)
        log = simulate(folder, f"{name}_again", deck(header, netlist, root, vdd, again, 0.7 * slowest, 10, 16,
                                                           2 * STEPS_PER_CYCLE))
        extra, still = parse(log, again, f"{name}_again")
        if still:
            sys.exit(f"ring bench: {name}: points {[again[index] for index in still]} aborted or never settled twice")
        results |= {retry[index]: value for index, value in extra.items()}
    return results


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    root = Path.cwd().resolve()
    if not (root / "spice" / "ring.spice").exists():
        sys.exit("ring bench: start it from the project root")
    (folder / ".spiceinit").write_text(f"osdi {OSDI}\nset num_threads=1\n")
    print(f"ring bench: corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {vdd} V", flush=True)

    # Sweep every band at both ends of vctrl
    # Each run is sized from the frequency of the one before, so the points go from fast to slow.
    coarse = [(band, vctrl) for band in range(32) for vctrl in (VCTRL_HIGH, VCTRL_LOW)]
    print(f"ring bench: {len(coarse)} points over 32 bands", flush=True)
    found = sweep(folder, "bands", header, netlist, root, vdd, coarse, 3.0)
    points = [(band, vctrl, found[index][0]) for index, (band, vctrl) in enumerate(coarse)]
    tuning.write_table(folder / "ring_tuning.csv", points)

    # Report the range before the band choice, which can fail on its own
    ranges = tuning.band_ranges(points, VCTRL_LOW, VCTRL_HIGH)
    fmin, fmax = tuning.frequency_limits(ranges)
    overlap, pair = tuning.smallest_overlap(ranges, LOW_GHZ, HIGH_GHZ)
    print(f"fmin_ghz = {fmin:.4f}")
    print(f"fmax_ghz = {fmax:.4f}")
    print(f"overlap_pct = {overlap:.3f}")
    print(f"ring bench: smallest overlap between bands {pair[0]} and {pair[1]}", flush=True)

    # Sweep vctrl finely in the band chosen for the lock point
    band = tuning.choose_band(ranges, TARGET_GHZ)
    steps = round((VCTRL_HIGH - VCTRL_LOW) / FINE_STEP)
    fine = [(band, round(VCTRL_LOW + FINE_STEP * step, 4)) for step in range(1, steps)]
    print(f"ring bench: band {band} holds {TARGET_GHZ} GHz, {len(fine)} more points", flush=True)
    extra = sweep(folder, "lock", header, netlist, root, vdd, fine, 0.8 * min(ranges[band]))
    points += [(code, vctrl, extra[index][0]) for index, (code, vctrl) in enumerate(fine)]
    tuning.write_table(folder / "ring_tuning.csv", points)

    figures = tuning.summarize(points, VCTRL_LOW, VCTRL_HIGH, TARGET_GHZ, LOW_GHZ, HIGH_GHZ)
    for name in ("kv_ghz_per_v", "reach_up_pct", "reach_down_pct"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"band_4g = {figures['band_4g']}")
    print(f"vctrl_4g = {figures['vctrl_4g']:.4f}")

    # Log supply power at the fine point nearest the lock point
    nearest = min(extra, key=lambda index: abs(extra[index][0] - TARGET_GHZ))
    frequency, ring_current, buffer_current, vmean, quadrature = extra[nearest]
    print(f"ring bench: at {frequency:.3f} GHz the ring draws {1e3 * ring_current * vdd:.3f} mW "
          f"and the buffer {1e3 * buffer_current * vdd:.3f} mW, vctrl settles at {vmean:.4f} V "
          f"for {fine[nearest][1]} V set, clk_q follows clk_i by {360 * quadrature:.1f} degrees")
    print(f"ring bench: table in {folder / 'ring_tuning.csv'}, CPU {time.process_time():.1f} s here "
          f"and {resource_seconds():.1f} s in ngspice")


def resource_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    try:
        main()
    except tuning.TuningError as error:
        sys.exit(f"ring bench: {error}")
