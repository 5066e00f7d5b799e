#!/usr/bin/env python3
"""PFD, charge pump, loop filter and bias bench"""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pump_measure as measure  # noqa: E402

PERIOD = 2.5e-9
FIRST_EDGE = 1.0e-9
EDGE = 16e-12
PHASE_ERROR = 20e-12
CYCLES = 16
SWEEP = (0.15, 0.5, 0.05)
TARGET = 84e-6
START = 1e-9
START_STOP = 10e-9
BUFFER = "BUFx2_ASAP7_75t_R"
TRIMS = ("trim4", "trim3", "trim2", "trim1", "trim0")
# Range low and range high, and their nominal Icp in units of (10 + trim) x Iu
RANGES = (0, 1)
RANGE_SCALES = {0: 0.75, 1: 2.0}
ALLOWED_CODES = range(2, 30)
SHORT_CODES = (4, 13, 22)
SHORT_CYCLES = 5
VCP_NOMINAL = 0.35
# CPU seconds for the first case on source stepping, and for each later case
SOURCE_PROBE_CPU = 5
SOURCE_CASE_CPU = 3


def say(text):
    print(f"pump bench: {text}", file=sys.stderr, flush=True)


def driver(net, source):
    return [f"v{net}_in {net}_in 0 {source}", f"xdrive_{net} 0 vdd {net}_in {net} {BUFFER}"]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def clock_edges(vdd, offsets):
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(offsets):
        rise = FIRST_EDGE + cycle * PERIOD + offset
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return pwl(points)


def deck_head(title, header, netlist, vdd):
    # The kit buffers stall the transient at femtosecond steps with the default abstol of 1 pA.
    return [f"* {title}", f".include {header}", f".include {netlist}", "vdd vdd 0 {vdd}", "vsupply vdd vdda 0",
            ".options method=trap abstol=1e-11"]


def static_cases(codes, full):
    """Static cases as (name, input levels), levels in units of vdd."""
    cases = []

    def case(name, up, down, hold, code):
        levels = {"up": up, "upb": 1 - up, "dn": down, "dnb": 1 - down, "hold": hold}
        levels.update({bit: (code >> (4 - index)) & 1 for index, bit in enumerate(TRIMS)})
        cases.append((name, levels))

    for code in codes:
        case(f"up{code}", 1, 0, 0, code)
        case(f"down{code}", 0, 1, 0, code)
    if full:
        case("hold_up", 1, 0, 1, 13)
        case("hold_down", 0, 1, 1, 13)
    return cases


def static_deck(header, netlist, vdd, cases, vcp_sweep, stepping):
    """Static sweeps of the cases in range low and range high. stepping is "source" or "gmin", or
    "fresh" for gmin stepping with plain Newton first and every case started from nothing."""
    fresh = stepping == "fresh"
    lines = deck_head("pump static currents", header, netlist, vdd)
    # Raise the DC iteration limits and shunt every node with 1 TOhm, because the operating point
    # fails to converge at ff_cold otherwise. The shunts leak 0.7 pA a node.
    lines += [".options itl1=500 itl2=500 rshunt=1e12"]
    # Plain Newton fails on these cases, so the first passes skip it.
    if stepping == "source":
        lines += [".options noopiter gminsteps=-1"]
    elif stepping == "gmin":
        lines += [".options noopiter"]

    # Drive the inputs from static levels behind 1 kOhm, about a kit buffer's output resistance.
    # A static current needs only their levels, and kit buffers as drivers took a third of the
    # device evaluations of every operating point.
    levels = {net: 0 for net in ("up", "upb", "dn", "dnb", "hold", *TRIMS, "range", "preset")}
    levels["en"] = vdd
    for net, level in levels.items():
        lines += [f"v{net}_in {net}_in 0 dc {level}", f"r{net}_in {net}_in {net} 1k"]
    lines += [
        "xpump up upb dn dnb hold trim4 trim3 trim2 trim1 trim0 range ibias vcp vdda 0 chargepump",
        "xbias en preset vctrl ibias vdda 0 bias",
        "xfilter vcp vctrl 0 loopfilter",
        f"vforce vcp 0 {VCP_NOMINAL}",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
    ]
    for name, settings in cases:
        # Start every case of a second pass from nothing, so that none depends on the case before.
        if fresh:
            lines.append("reset")
        lines += [f"alter v{net}_in dc = {level * vdd}" for net, level in settings.items()]
        # Sweep range as the outer source, so that each case writes one file with both ranges
        lines += [f"{vcp_sweep} vrange_in 0 {vdd} {vdd}", f"wrdata {name}.txt i(vforce) v(range)", "destroy all"]
    lines += ["echo static sweeps done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def startup_deck(header, netlist, vdd):
    lines = deck_head("bias start-up", header, netlist, vdd)
    lines += driver("en", pwl([(0, 0), (START, 0), (START + EDGE, vdd)]))
    for net in ("up", "dn", "hold", "preset", "range"):
        lines += driver(net, "dc 0")
    for net in ("upb", "dnb"):
        lines += driver(net, f"dc {vdd}")
    for index, bit in enumerate(TRIMS):
        lines += driver(bit, f"dc {((13 >> (4 - index)) & 1) * vdd}")
    lines += [
        "xbias en preset vctrl bias_out vdda 0 bias",
        "vbias bias_out ibias 0",
        "xpump up upb dn dnb hold trim4 trim3 trim2 trim1 trim0 range ibias vcp vdda 0 chargepump",
        "xfilter vcp vctrl 0 loopfilter",
        "vforce vcp 0 0.35",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        # Power up from zero, because the DC solver cannot settle the disabled bias at ff_cold.
        f"tran 1p {START_STOP:.4e} 0 5p uic",
        "wrdata startup.txt i(vbias)",
        "let stop_reached = time[length(time) - 1]",
        "print stop_reached",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def divider_offsets(cycles):
    return ([0.0] * 6 + [PHASE_ERROR] * 5 + [-PHASE_ERROR] * 5)[:cycles]


def stop_time(cycles):
    # End a tenth of a period after the last window that a figure reads
    return FIRST_EDGE + (cycles - 1) * PERIOD + 0.6 * PERIOD


def transient_deck(header, netlist, vdd, cycles):
    lines = deck_head("pump transient", header, netlist, vdd)
    lines += driver("ref", clock_edges(vdd, [0.0] * cycles))
    lines += driver("fdiv", clock_edges(vdd, divider_offsets(cycles)))
    lines += driver("en", f"dc {vdd}")
    lines += driver("preset", pwl([(0, vdd), (0.3e-9, vdd), (0.3e-9 + EDGE, 0)]))
    lines += driver("hold", "dc 0")
    lines += driver("range", "dc 0")
    for index, bit in enumerate(TRIMS):
        lines += driver(bit, f"dc {((13 >> (4 - index)) & 1) * vdd}")
    lines += [
        "xpfd ref fdiv up upb dn dnb vdda 0 pfd",
        "xpump up upb dn dnb hold trim4 trim3 trim2 trim1 trim0 range ibias vcp vdda 0 chargepump",
        "vmeter vcp filter_in 0",
        "xfilter filter_in vctrl 0 loopfilter",
        "xbias en preset vctrl ibias vdda 0 bias",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 1p {stop_time(cycles):.4e} 0 2p",
        "wrdata wave.txt v(up) v(dn) i(vmeter) i(vsupply) v(vctrl)",
        "let stop_reached = time[length(time) - 1]",
        "print stop_reached",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, stop=None, checked=True, cpu_limit=None):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    def limit():
        resource.setrlimit(resource.RLIMIT_CPU, (cpu_limit, cpu_limit))

    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          preexec_fn=limit if cpu_limit else None)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise measure.MeasureError(f"ngspice exited with {done.returncode} on {name}")
    if checked:
        measure.check_log(log, stop)
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started


def unfinished(folder, cases, sweep, vdd):
    """Cases whose sweep file is missing, garbled or short in either range."""
    points = round((sweep[1] - sweep[0]) / sweep[2]) + 1
    return [(name, levels) for name, levels in cases
            if not measure.finished_sweep(folder / f"{name}.txt", points, vdd / 2)]


def static_sweeps(folder, header, netlist, vdd, cases, sweep):
    """Sweep every case down from the top of vcp, on source stepping where the first case shows that
    it works, then on gmin stepping, and sweep the cases that still fail once more upward."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for name, _ in cases:
        (folder / f"{name}.txt").unlink(missing_ok=True)
    # Start at the top of vcp, because at ff_cold a few cases find no operating point at 0.15 V.
    downward = f"dc vforce {sweep[1]} {sweep[0]} {-sweep[2]}"

    # Source stepping takes less than half the time of gmin stepping at tt and ss_hot. At ff_cold
    # it fails on every case and then spends tens of seconds in a transient operating point, so
    # the first case tries it alone under a CPU limit, and the others follow only if it worked.
    # Logs of these passes are left unchecked, because a case that fails is found by its file.
    def attempt(name, subset, stepping, cpu_limit=None):
        try:
            simulate(folder, name, static_deck(header, netlist, vdd, subset, downward, stepping), checked=False,
                     cpu_limit=cpu_limit)
        except measure.MeasureError as error:
            say(f"{name}: {error}")
        return unfinished(folder, subset, sweep, vdd)

    failed = attempt("static_probe", cases[:1], "source", SOURCE_PROBE_CPU) + cases[1:]
    if len(failed) < len(cases) and failed:
        failed = attempt("static_source", failed, "source", SOURCE_PROBE_CPU + SOURCE_CASE_CPU * len(failed))
    if failed:
        say(f"gmin stepping for {len(failed)} of {len(cases)} cases")
        failed = attempt("static", failed, "gmin")
    if failed:
        say(f"no operating point for {', '.join(name for name, _ in failed)}; sweeping them again upward")
        upward = f"dc vforce {sweep[0]} {sweep[1]} {sweep[2]}"
        simulate(folder, "static_again", static_deck(header, netlist, vdd, failed, upward, "fresh"))
        failed = unfinished(folder, failed, sweep, vdd)
        if failed:
            raise measure.MeasureError(f"no static sweep for {', '.join(name for name, _ in failed)}")
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started


def cycle_window(first, last):
    return (FIRST_EDGE + first * PERIOD - PERIOD / 2, FIRST_EDGE + last * PERIOD + PERIOD / 2)


def static_currents(folder, header, netlist, vdd, short):
    """Pump currents over the trim codes of both ranges, written to pump_table.csv, with their figures."""
    codes = SHORT_CODES if short else range(32)
    sweep = (VCP_NOMINAL, VCP_NOMINAL, 0.05) if short else SWEEP
    say(f"static sweeps at {os.environ['SIGNOFF_CORNER']}, {len(codes)} codes in both ranges")
    cpu = static_sweeps(folder, header, netlist, vdd, static_cases(codes, not short), sweep)
    figures, rows, mismatch, nominal = {}, [], {}, {}

    # up and down currents of each code and range over vcp
    for code in codes:
        sweeps_up = measure.read_range_sweeps(folder / f"up{code}.txt", vdd / 2)
        sweeps_down = measure.read_range_sweeps(folder / f"down{code}.txt", vdd / 2)
        for select in RANGES:
            sweep_up, sweep_down = sweeps_up[select], sweeps_down[select]
            if sweep_up["v-sweep"] != sweep_down["v-sweep"]:
                raise measure.MeasureError(f"up and down sweeps of code {code} in range {select} differ in vcp")
            sources = sweep_up["i(vforce)"]
            sinks = [-value for value in sweep_down["i(vforce)"]]
            rows += [(code, select, vcp, source, sink)
                     for vcp, source, sink in zip(sweep_up["v-sweep"], sources, sinks)]
            key = (code, select)
            if short or code in ALLOWED_CODES:
                mismatch[key] = measure.worst_mismatch(sweep_up["v-sweep"], sources, sinks, SWEEP[0], SWEEP[1])
            at_nominal = [(source, sink) for vcp, source, sink in zip(sweep_up["v-sweep"], sources, sinks)
                          if abs(vcp - VCP_NOMINAL) < 1e-6]
            if len(at_nominal) != 1:
                raise measure.MeasureError(f"code {code} in range {select} has no point at vcp {VCP_NOMINAL} V")
            nominal[key] = at_nominal[0]
            if key in mismatch:
                say(f"code {code} range {select}: {nominal[key][0] * 1e6:.2f} uA up, {nominal[key][1] * 1e6:.2f} uA"
                    f" down at {VCP_NOMINAL} V, worst mismatch {mismatch[key][0]:.2f}% at {mismatch[key][1]:.2f} V")
    measure.write_pump_table(folder / "pump_table.csv", rows)
    icp = {key: sum(currents) / 2 for key, currents in nominal.items()}

    # unit current from Icp = (10 + code) x Iu x the range's scale, over the codes judged
    judged = sorted(mismatch)
    unit, residual = measure.proportional_unit([code for code, _ in judged], [icp[key] for key in judged],
                                               scales=[RANGE_SCALES[select] for _, select in judged])
    figures["iu_ua"] = unit * 1e6
    figures["iu_fit_error_pct"] = residual
    judged_icp = {select: {code: icp[(code, other)] for code, other in judged if other == select} for select in RANGES}
    figures["range_high_over_low"] = measure.range_ratio(judged_icp[0], judged_icp[1])
    (worst_code, worst_range), (worst, worst_vcp) = measure.worst_of(mismatch)
    figures["mismatch_pct"] = worst
    figures["mismatch_code"] = worst_code
    figures["mismatch_range"] = worst_range
    figures["mismatch_vcp_v"] = worst_vcp

    for select in RANGES:
        for code in SHORT_CODES:
            figures[f"icp_up_code{code}_range{select}_ua"] = nominal[(code, select)][0] * 1e6
            figures[f"icp_dn_code{code}_range{select}_ua"] = nominal[(code, select)][1] * 1e6
    if short:
        return figures, cpu

    # DAC figures at vcp 0.35 V over all 32 codes, in range low where a figure names one range
    tables = {select: [icp[(code, select)] for code in range(32)] for select in RANGES}
    figures["icp_ua"] = tables[0][13] * 1e6
    figures["dac_slope_ua"] = measure.unit_current(tables[0]) * 1e6
    figures["icp_min_ua"] = tables[0][0] * 1e6
    figures["icp_max_ua"] = tables[1][31] * 1e6
    step, step_range, step_code = measure.largest_step_of(tables)
    figures["step_max_pct"] = step
    say(f"largest step {step:.2f}% from code {step_code} in range {step_range}")
    figures["trim_84"] = measure.nearest_code(tables[0], TARGET)
    leak = [abs(value) for name in ("hold_up", "hold_down")
            for sweep in measure.read_range_sweeps(folder / f"{name}.txt", vdd / 2).values()
            for value in sweep["i(vforce)"]]
    figures["hold_leak_na"] = max(leak) * 1e9
    return figures, cpu


def main():
    parser = argparse.ArgumentParser(description="PFD, charge pump, loop filter and bias bench")
    parser.add_argument("--short", action="store_true",
                        help="codes 4, 13 and 22 of both ranges at vcp 0.35 V and the reset pulse")
    short = parser.parse_args().short
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise measure.MeasureError(f"{', '.join(missing)} unset; run it through signoff")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")

    # static pump currents
    figures, cpu = static_currents(folder, header, netlist, vdd, short)
    say(f"static sweeps took {cpu:.1f} s")

    # PFD, pump and filter in transient
    cycles = SHORT_CYCLES if short else CYCLES
    say(f"transient over {cycles} reference cycles")
    cpu_transient = simulate(folder, "transient", transient_deck(header, netlist, vdd, cycles), stop_time(cycles))
    # The transient starts from its operating point, so its first vctrl sample is the preset
    wave = measure.read_table(folder / "wave.txt")
    figures["vpreset_v"] = wave["v(vctrl)"][0]
    moment = wave["time"]
    settled = cycle_window(2, 5)
    widths = measure.overlap_widths(moment, wave["v(up)"], wave["v(dn)"], vdd / 2)
    both = [min(up_level, down_level) for up_level, down_level in zip(wave["v(up)"], wave["v(dn)"])]
    starts = measure.crossings(moment, both, vdd / 2)
    zero_widths = [width for width, start in zip(widths, starts) if settled[0] <= start <= settled[1]]
    if not zero_widths:
        raise measure.MeasureError("no reset pulse in the settled cycles")
    figures["reset_ps"] = sum(zero_widths) / len(zero_widths) * 1e12
    # Skip the first cycle because the starve bias of the PFD is still settling from power-up.
    running = [width for width, start in zip(widths, starts) if start >= settled[0]]
    figures["reset_max_ps"] = max(running) * 1e12
    figures["reset_min_ps"] = min(running) * 1e12
    say(f"transient took {cpu_transient:.1f} s")
    cpu_startup = 0.0
    if not short:
        icp = figures["icp_ua"] * 1e-6
        lead = measure.mean_over(moment, wave["i(vmeter)"], *cycle_window(8, 10))
        lag = measure.mean_over(moment, wave["i(vmeter)"], *cycle_window(13, 15))
        still = measure.mean_over(moment, wave["i(vmeter)"], *settled)
        figures["kpd_ua"] = measure.phase_gain(lead, lag, PHASE_ERROR, PERIOD) * 1e6
        figures["icp_pulse_ua"] = (lead - lag) * PERIOD / (2 * PHASE_ERROR) * 1e6
        figures["offset_ps"] = still * PERIOD / icp * 1e12
        figures["power_uw"] = measure.mean_over(moment, wave["i(vsupply)"], *settled) * vdd * 1e6

        # bias start-up from en
        say("bias start-up")
        cpu_startup = simulate(folder, "startup", startup_deck(header, netlist, vdd), START_STOP)
        start = measure.read_table(folder / "startup.txt")
        # Average the last nanosecond because trapezoidal steps ring on this capacitive node.
        final = measure.mean_over(start["time"], start["i(vbias)"], START_STOP - 1e-9, START_STOP)
        if final <= 0:
            raise measure.MeasureError("the bias did not start")
        after = [(moment, current) for moment, current in zip(start["time"], start["i(vbias)"]) if moment >= START]
        rising = measure.crossings([moment for moment, _ in after], [current for _, current in after], 0.9 * final, rising=True)
        if not rising:
            raise measure.MeasureError("the bias current never reached 90% of its final value")
        figures["startup_ns"] = (rising[0] - START) * 1e9
        figures["ibias_ua"] = final * 1e6
        figures["ibias_disabled_na"] = abs(measure.mean_over(start["time"], start["i(vbias)"], START - 0.3e-9, START)) * 1e9
    figures["cpu_s"] = sum(usage.ru_utime + usage.ru_stime for usage in
                           (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, KeyError, OSError) as error:
        say(f"failed: {error}")
        sys.exit(1)
