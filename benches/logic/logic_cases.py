"""Logic bench: cases and their judges"""

import math
from dataclasses import dataclass, field

import numpy as np

import logic_log
from logic_log import BAND, CYCLE, FREF_HZ, HOLD, LogError, SAMPLED

# Register map of the logic
CTRL, NINT, NFRAC, BAND_REGISTER, TRIM_REGISTER, STATUS, CAL_GAIN, CAL_ZERO, CAL_SLOPE = range(9)
ENABLE, FRACTIONAL, PREDISTORTION, CALIBRATE = 0x01, 0x02, 0x04, 0x08
LOCKED, LOSS_OF_LOCK, BAND_DONE, CAL_DONE, CAL_FAIL, TIMED_OUT = 0x01, 0x02, 0x04, 0x08, 0x10, 0x20
STATE_READY, STATE_CAL_FAILED = 8, 9
RESET_CTRL = ENABLE | PREDISTORTION | CALIBRATE
RUN_CTRL = RESET_CTRL | FRACTIONAL

PERIOD_PS = 1e12 / FREF_HZ
READY_TIMEOUT = 1100000
FREQUENCY_PPM = 100.0
FREQUENCY_GATE = 1000
CAL_LIMIT_PCT = 2.0
HOP_RUNS = 16
HOP_FRACTION = 0x2000
HOP_SETTLE = 1200
HOP_RECORD = 800
HOP_LIMIT_NS = 120.0
# A hop that ends at 8.0 or 11.99 takes the gentle shaping, which follows the loop's own fast
# poles without its slow tail and never overshoots its end. It settles in 130 to 155 ns in the
# model, against about 800 ns with predistortion off, so 200 ns is allowed there.
EDGE_HOPS = {"hop_to_11_99": ((11, 0xDD70), (11, 0xFD70)), "hop_to_8_0": ((8, 0x2000), (8, 0x0000))}
EDGE_HOP_LIMIT_NS = 200.0
CROSS_LOW, CROSS_HIGH = 62259, 3277
CROSS_GAP = 200
CROSS_SETTLE = 1500
CROSS_MARGIN = 0.05
FORCED_RATIOS = (0.67, 1.0, 1.05, 1.17, 0.0)
FORCED_REACT = 3000
FORCED_WATCH = 24000
COUNT_WINDOW = 256
# The pump unit at 0.15 leaves the high range's top code well short of 10 MHz
FAIL_IU_SCALE = 0.15
PHASE_POSITIONS = 8
FDIV_OFFSETS = 9
VCTRL_LOW, VCTRL_HIGH = 0.15, 0.5


@dataclass
class Case:
    name: str
    about: str
    commands: list
    judge: object
    settings: dict = field(default_factory=dict)
    counts: bool = False
    needs_modulator_check: bool = False


@dataclass
class Loop:
    """What the judges need of the model's parameters."""
    band_frequency: object
    kv_hz_per_v: object
    lock_vctrl: object
    icp_a: object
    r1_ohm: float
    c1_f: float


# Scenario pieces

def setpoint(nint, nfrac):
    return [f"write {NINT} {nint}", f"write {NFRAC} {nfrac}"]


def ready_commands(timeout=READY_TIMEOUT):
    return [f"wait_ready {timeout} {CAL_FAIL}"]


def result_reads():
    return [f"read {address}" for address in (STATUS, BAND_REGISTER, TRIM_REGISTER, CAL_GAIN, CAL_ZERO)]


def frequency_gate():
    return ["mark gate", f"wait {FREQUENCY_GATE}", "mark gate_end"]


# Shared checks

def status_fields(value):
    return {"locked": value & LOCKED != 0, "loss_of_lock": value & LOSS_OF_LOCK != 0,
            "band_done": value & BAND_DONE != 0, "cal_done": value & CAL_DONE != 0,
            "cal_fail": value & CAL_FAIL != 0, "timed_out": value & TIMED_OUT != 0, "state": value >> 8 & 15}


def check_ready(log, problems, name="ready"):
    if name not in log.marks:
        found = [mark for mark in ("ready_status", "ready_timeout") if mark in log.marks]
        problems.append(f"never ready ({found[0] if found else 'no ready mark'})")
        return False
    return True


def check_assertions(log, problems, allowed=None):
    failures = [(cycle, text) for cycle, text in log.assertions if not (allowed and allowed(cycle, text))]
    if failures:
        problems.append(f"{len(failures)} model assertion failures, first at cycle {failures[0][0]}: "
                        f"{failures[0][1]}")


def check_status(value, problems, **expected):
    fields = status_fields(value)
    for name, wanted in expected.items():
        if fields[name] != wanted:
            problems.append(f"STATUS.{name} = {int(fields[name])}, expected {int(wanted)} (STATUS 0x{value:04x})")


def check_band(loop, band, n, problems):
    low, high = loop.band_frequency(band, VCTRL_LOW), loop.band_frequency(band, VCTRL_HIGH)
    low, high = min(low, high), max(low, high)
    target = n * FREF_HZ
    if not low <= target <= high:
        problems.append(f"band {band} spans {low / 1e9:.4f} to {high / 1e9:.4f} GHz, without "
                        f"{target / 1e9:.4f} GHz")


def check_frequency(log, n, problems, first_mark="gate", last_mark="gate_end"):
    first, last = log.mark(first_mark), log.mark(last_mark)
    if first is None or last is None:
        problems.append(f"no {first_mark} record in the log")
        return None
    frequency = logic_log.mean_frequency(log.rows_between(first, last + 1))
    error = (frequency / (n * FREF_HZ) - 1) * 1e6
    if abs(error) > FREQUENCY_PPM:
        problems.append(f"output {frequency / 1e9:.6f} GHz, {error:+.1f} ppm from N = {n:.6f}")
    return error


def check_order(log, problems):
    """Band search with the loop open, then the loop closed, then calibration, then ready."""
    rows = log.rows
    if len(rows) == 0:
        problems.append("no reference-edge rows to check the sequence")
        return
    if rows[0, HOLD] != 1:
        problems.append("the pump was not held from reset")
    closed = np.nonzero(rows[:, HOLD] == 0)[0]
    if len(closed) == 0:
        problems.append("the loop never closed")
        return
    close = int(closed[0])
    bands = rows[:close + 1, BAND]
    trials = int(np.count_nonzero(np.diff(bands)))
    if trials < 4:
        problems.append(f"only {trials} band changes before the loop closed, no band search")
    if np.any(rows[close:, HOLD] != 0):
        problems.append("the loop opened again after it closed")
    if np.any(np.diff(rows[close:, BAND]) != 0):
        problems.append("the band changed with the loop closed")
    if np.any(rows[:close, SAMPLED] != 0):
        problems.append("the subsampler ran before the loop closed")
    ready = log.mark("ready")
    calibrating = (rows[:, CYCLE] > rows[close, CYCLE]) & (rows[:, CYCLE] < (ready or 0)) & (rows[:, SAMPLED] != 0)
    if not np.any(calibrating):
        problems.append("the subsampler never ran between closing the loop and ready, no calibration")


def true_loop(loop, band, trim, n, iu_scale=1.0, high_range=0):
    """K = Icp Kv R1 / N and fz = 1 / (2 pi R1 C1) at the lock point, from the parameters."""
    vctrl = loop.lock_vctrl(band, n * FREF_HZ)
    gain = loop.icp_a(trim, vctrl, iu_scale, high_range) * loop.kv_hz_per_v(band, vctrl) * loop.r1_ohm / n
    return gain, 1 / (2 * math.pi * loop.r1_ohm * loop.c1_f)


def check_calibration(log, loop, n, problems, iu_scale=1.0):
    band = log.last_read(BAND_REGISTER) >> 8 & 31
    trim = log.last_read(TRIM_REGISTER) >> 8 & 31
    high_range = log.last_read(TRIM_REGISTER) >> 13 & 1
    gain_true, zero_true = true_loop(loop, band, trim, n, iu_scale, high_range)
    gain = log.last_read(CAL_GAIN) / 256 * 1e6
    zero = log.last_read(CAL_ZERO) / 16 * 1e3
    gain_error = (gain / gain_true - 1) * 100
    zero_error = (zero / zero_true - 1) * 100
    if abs(gain_error) > CAL_LIMIT_PCT:
        problems.append(f"fitted gain {gain / 1e6:.3f} MHz, {gain_error:+.2f}% from the true "
                        f"{gain_true / 1e6:.3f} MHz")
    if abs(zero_error) > CAL_LIMIT_PCT:
        problems.append(f"fitted zero {zero / 1e3:.1f} kHz, {zero_error:+.2f}% from the true "
                        f"{zero_true / 1e3:.1f} kHz")
    return (f"band {band}, trim {trim} in range {high_range}, gain {gain / 1e6:.3f} MHz ({gain_error:+.2f}%), "
            f"zero {zero / 1e3:.1f} kHz ({zero_error:+.2f}%)")


# Case 1: cold start to lock in integer mode

def cold_start(n):
    commands = ["release", "wait 8"] + (setpoint(n, 0) if n != 10 else []) + ready_commands()
    commands += frequency_gate() + result_reads()

    def judge(log, loop, context):
        problems = []
        if not check_ready(log, problems):
            return problems, ""
        check_order(log, problems)
        status = log.last_read(STATUS)
        check_status(status, problems, locked=True, band_done=True, cal_done=True, cal_fail=False)
        if status_fields(status)["state"] != STATE_READY:
            problems.append(f"sequencer state {status_fields(status)['state']}, not ready")
        band = log.last_read(BAND_REGISTER) >> 8 & 31
        check_band(loop, band, n, problems)
        error = check_frequency(log, n, problems)
        check_assertions(log, problems)
        return problems, f"ready at cycle {log.mark('ready')}, band {band}, output {error:+.2f} ppm" \
            if error is not None else ""

    return Case(f"cold_start_n{n}", f"cold start to ready at N = {n}, integer mode", commands, judge)


# Case 2: hop with predistortion over MASH start states

def hop(name="hop_predistortion", start=(10, 0), end=(10, HOP_FRACTION), limit_ns=HOP_LIMIT_NS):
    """Hops from start + (run + 1)/65536 to end, each from its own MASH start state. The start
    and the end are (NINT, NFRAC) pairs, and the logic calibrates at the start first, in
    fractional mode where the start has a fraction."""
    commands = ["release", "wait 8"] + ([f"write {CTRL} {RUN_CTRL}"] if start[1] else [])
    commands += setpoint(*start) + ready_commands() + [f"write {CTRL} {RUN_CTRL}"]
    for run in range(HOP_RUNS):
        commands += setpoint(start[0], start[1] + run + 1) + [f"wait {HOP_SETTLE}", f"mark hop{run}"]
        commands += setpoint(*end) + [f"wait {HOP_RECORD}"]
    end_n = end[0] + end[1] / 65536

    def judge(log, loop, context):
        problems = []
        if not context.get("modulator_check"):
            problems.append("the model was built without its modulator-input check")
        if not check_ready(log, problems):
            return problems, ""
        check_assertions(log, problems)
        target = end_n * FREF_HZ
        requests = [cycle for cycle, address, value in log.writes if address == NFRAC and value == end[1]
                    and cycle > log.mark("ready")]
        if len(requests) != HOP_RUNS:
            problems.append(f"{len(requests)} hop requests in the log, {HOP_RUNS} expected")
            return problems, ""
        readings = []
        for run, request in enumerate(requests):
            start_n = start[0] + (start[1] + run + 1) / 65536
            before = log.rows_between(request - 450, request - 50)
            offset = (logic_log.mean_frequency(before) / (start_n * FREF_HZ) - 1) * 1e6
            if abs(offset) > 10:
                problems.append(f"hop {run}: {offset:+.1f} ppm from the start set-point before the hop")
            rows = log.rows_between(request - logic_log.GATE_CYCLES, request + HOP_RECORD - 20)
            request_ps = log.rows_between(request, request + 1)[0, logic_log.TIME]
            readings.append(logic_log.gate_readings(rows, request_ps))
        try:
            mean_ns, single_ns = logic_log.mean_settling(readings, target)
        except LogError as error:
            problems.append(f"mean of {HOP_RUNS} hops: {error}")
            return problems, ""
        if mean_ns > limit_ns:
            problems.append(f"mean of {HOP_RUNS} hops settles in {mean_ns:.1f} ns, limit {limit_ns:.0f} ns")
        return problems, f"mean of {HOP_RUNS} hops settles in {mean_ns:.1f} ns, worst single {single_ns:.1f} ns"

    start_n = start[0] + start[1] / 65536
    return Case(name, f"hop {start_n:.4f} to {end_n:.4f} with predistortion, {HOP_RUNS} MASH start states", commands,
                judge, needs_modulator_check=True)


# Case 3: hop across an integer, NINT staged until NFRAC

def cross_integer():
    commands = ["release", "wait 8"] + ready_commands() + [f"write {CTRL} {RUN_CTRL}"]
    commands += setpoint(9, CROSS_LOW) + [f"wait {CROSS_SETTLE}", "mark cross_start"]
    commands += [f"write {NINT} 10", f"wait {CROSS_GAP}", f"write {NFRAC} {CROSS_HIGH}", f"wait {CROSS_SETTLE}",
                 "mark cross_up"]
    commands += [f"write {NINT} 9", f"wait {CROSS_GAP}", f"write {NFRAC} {CROSS_LOW}", f"wait {CROSS_SETTLE}",
                 "mark cross_down"]
    low_n, high_n = 9 + CROSS_LOW / 65536, 10 + CROSS_HIGH / 65536

    def judge(log, loop, context):
        problems = []
        if not check_ready(log, problems):
            return problems, ""
        check_assertions(log, problems)
        start, up, down = log.mark("cross_start"), log.mark("cross_up"), log.mark("cross_down")
        if None in (start, up, down):
            problems.append("the hop records are not all in the log")
            return problems, ""

        # Every reading between the two set-points
        rows = log.rows_between(start, down + 1)
        _, frequency = logic_log.gate_readings(rows, rows[0, logic_log.TIME])
        n_seen = frequency / FREF_HZ
        if n_seen.max() > high_n + CROSS_MARGIN or n_seen.min() < low_n - CROSS_MARGIN:
            problems.append(f"output reached N = {n_seen.min():.4f} to {n_seen.max():.4f}, outside "
                            f"{low_n - CROSS_MARGIN:.3f} to {high_n + CROSS_MARGIN:.3f}")

        # NINT alone leaves the set-point where it was
        nint_writes = [cycle for cycle, address, _ in log.writes if address == NINT and cycle >= start]
        for cycle, held_n in zip(nint_writes[:2], (low_n, high_n)):
            gap = log.rows_between(cycle + 2, cycle + CROSS_GAP - 2)
            error = (logic_log.mean_frequency(gap) / (held_n * FREF_HZ) - 1) * 1e6
            if abs(error) > FREQUENCY_PPM:
                problems.append(f"{error:+.0f} ppm from N = {held_n:.4f} after a NINT write alone")

        # Settled at each end
        for mark, n in ((up, high_n), (down, low_n)):
            rows = log.rows_between(mark - 400, mark)
            error = (logic_log.mean_frequency(rows) / (n * FREF_HZ) - 1) * 1e6
            if abs(error) > FREQUENCY_PPM:
                problems.append(f"{error:+.0f} ppm from N = {n:.4f} at the end of its hop")
        return problems, f"N seen {n_seen.min():.4f} to {n_seen.max():.4f}"

    return Case("hop_across_integer", "hop 9.95 to 10.05 and back, NINT written 200 cycles ahead of NFRAC",
                commands, judge)


# Case 4: calibration at lock phases and fdiv offsets

def calibration_offset(name, about, delay_ps):
    commands = ["log 0", "release", "wait 8"] + ready_commands() + result_reads()

    def judge(log, loop, context):
        problems = []
        if not check_ready(log, problems):
            return problems, ""
        check_status(log.last_read(STATUS), problems, locked=True, cal_done=True, cal_fail=False)
        summary = check_calibration(log, loop, 10, problems)
        check_assertions(log, problems)
        return problems, summary

    return Case(name, about, commands, judge, settings={"pfd_reference_delay_ps": delay_ps})


def lock_phases():
    step_ps = PERIOD_PS / 10 / 8
    return [calibration_offset(f"cal_lock_phase_{k}", f"calibration at N = 10, lock phase {k + 0.5:.1f}/8 of a "
                               f"phase step", (k + 0.5) * step_ps / PHASE_POSITIONS)
            for k in range(PHASE_POSITIONS)]


def fdiv_offsets():
    return [calibration_offset(f"cal_fdiv_offset_{k}", f"calibration at N = 10, fdiv {k + 0.5:.1f}/9 of a "
                               f"reference period after fref", (k + 0.5) * PERIOD_PS / FDIV_OFFSETS)
            for k in range(FDIV_OFFSETS)]


# Case 5: calibration at the ends of the range with the model's range checks

def calibration_range(label, nint, nfrac, fractional):
    n = nint + nfrac / 65536
    control = RUN_CTRL if fractional else RESET_CTRL
    commands = ["release", "wait 8", f"write {CTRL} {control}"] + setpoint(nint, nfrac) + ready_commands()
    commands += frequency_gate() + result_reads()

    def judge(log, loop, context):
        problems = []
        if not context.get("modulator_check"):
            problems.append("the model was built without its modulator-input check")
        if not check_ready(log, problems):
            return problems, ""
        check_status(log.last_read(STATUS), problems, locked=True, cal_done=True, cal_fail=False)
        closed = np.nonzero(log.rows[:, HOLD] == 0)[0]
        if len(closed) == 0 or not np.any(log.rows[closed, SAMPLED] != 0):
            problems.append("no calibration ran with the loop closed")
        else:
            moduli = log.rows[closed, logic_log.MODULUS]
            if moduli.min() < 5 or moduli.max() > 15:
                problems.append(f"modulus {moduli.min():.0f} to {moduli.max():.0f} with the loop closed")
        error = check_frequency(log, n, problems)
        check_assertions(log, problems)
        return problems, f"N = {n:.5f}, {'fractional' if fractional else 'integer'} mode, output " \
            f"{error:+.2f} ppm" if error is not None else ""

    return Case(f"cal_range_{label}", f"calibration at N = {n:.5f} with the modulus and modulator-input checks",
                commands, judge, needs_modulator_check=True)


# Case 6: lock detection on a forced divider output

def forced_divider(ratio):
    label = "stopped" if ratio == 0 else f"{ratio:.2f}".replace(".", "_")
    at_one = ratio == 1.0
    commands = ["release", "wait 8", f"write {CTRL} {ENABLE | PREDISTORTION}"] + ready_commands(100000)
    commands += [f"read {STATUS}", f"force_fdiv {ratio}", f"wait {FORCED_REACT}", f"read {STATUS}"]
    commands += [f"wait_status {LOSS_OF_LOCK if at_one else LOCKED} {FORCED_WATCH}", f"read {STATUS}"]

    def judge(log, loop, context):
        problems = []
        if not check_ready(log, problems):
            return problems, ""
        reads = log.reads_of(STATUS)
        if len(reads) != 3:
            problems.append(f"{len(reads)} STATUS reads, 3 expected")
            return problems, ""
        check_status(reads[0], problems, locked=True)
        if at_one:
            check_status(reads[1], problems, locked=True, loss_of_lock=False)
            check_status(reads[2], problems, locked=True, loss_of_lock=False)
            if "status" in log.marks:
                problems.append("loss of lock reported on a divider at the reference frequency")
        else:
            check_status(reads[1], problems, locked=False, loss_of_lock=True)
            if "status" in log.marks:
                problems.append(f"lock reported on a divider at {ratio:.2f} times the reference")
            check_status(reads[2], problems, locked=False)

        # Divider edges per window against the forced ratio
        times, counts = context["counts"]
        forced_row = log.rows_between(log.marks["force_fdiv"][-1][0], log.marks["force_fdiv"][-1][0] + 1)
        first = int(np.searchsorted(times, forced_row[0, logic_log.TIME] - 0.5)) + 16
        windows = (len(counts) - first - 1) // COUNT_WINDOW
        if windows < 8:
            problems.append(f"only {windows} count windows after the divider was forced")
            return problems, ""
        edges = logic_log.window_counts(counts, first, COUNT_WINDOW, windows)
        expected = ratio * COUNT_WINDOW
        worst = float(np.max(np.abs(edges - expected)))
        if worst > 1.5:
            problems.append(f"divider count {edges.min()} to {edges.max()} edges a window, "
                            f"{expected:.1f} expected")
        state = "lock kept" if at_one else "loss of lock, no relock"
        return problems, f"{state}, {edges.min()} to {edges.max()} edges in {COUNT_WINDOW} cycles " \
            f"({expected:.1f} expected)"

    about = "fdiv stopped" if ratio == 0 else f"fdiv at {ratio:.2f} times fref"
    return Case(f"divider_count_{label}", f"lock detection after lock with {about}", commands, judge, counts=True)


# Case 7: loss of lock and relock

def relock():
    commands = ["release", "wait 8"] + ready_commands() + [f"read {STATUS}", "mark disturb"] + setpoint(12, 0)
    commands += [f"wait_status {LOSS_OF_LOCK} 20000", "wait 64", f"read {STATUS}"]
    commands += ["wait 64"] + ready_commands() + frequency_gate() + result_reads()
    commands += [f"write {STATUS} {LOSS_OF_LOCK}", f"read {STATUS}"]

    def judge(log, loop, context):
        problems = []
        reads = log.reads_of(STATUS)
        ready_marks = log.marks.get("ready", [])
        if len(ready_marks) != 2 or len(reads) != 4:
            problems.append(f"{len(ready_marks)} ready marks and {len(reads)} STATUS reads, 2 and 4 expected")
            return problems, ""
        check_status(reads[0], problems, locked=True, loss_of_lock=False)
        if "status" not in log.marks:
            problems.append("no loss of lock after the set-point left the band")
        check_status(reads[1], problems, locked=False, loss_of_lock=True)
        if status_fields(reads[1])["state"] == STATE_READY:
            problems.append("still ready after the loss of lock")
        check_status(reads[2], problems, locked=True, loss_of_lock=True, cal_done=True, cal_fail=False)
        if status_fields(reads[2])["state"] != STATE_READY:
            problems.append(f"sequencer state {status_fields(reads[2])['state']} after relock, not ready")
        check_status(reads[3], problems, loss_of_lock=False)
        band = log.last_read(BAND_REGISTER) >> 8 & 31
        check_band(loop, band, 12, problems)
        error = check_frequency(log, 12, problems)

        # The pump has no compliance limit, so vctrl runs off between the write and the relock
        disturb = log.mark("disturb")
        lost = log.mark("status")
        rows = log.rows
        reopened = rows[(rows[:, CYCLE] > (lost or disturb) + 2) & (rows[:, HOLD] == 0)]
        closed_again = reopened[0, CYCLE] if len(reopened) else None

        def allowed(cycle, text):
            return (text.startswith("vctrl") or text.startswith("vcp")) and closed_again is not None \
                and disturb <= cycle <= closed_again

        check_assertions(log, problems, allowed)
        return problems, f"lost at cycle {lost}, ready again at cycle {ready_marks[-1][0]} in band {band}, " \
            f"output {error:+.2f} ppm" if error is not None else ""

    return Case("relock", "set-point write from 10 to 12 out of the band, loss of lock, relock and ready",
                commands, judge)


# Case 8: calibration failure with the pump DAC saturated

def calibration_failure():
    commands = ["release", "wait 8", f"wait_status {CAL_DONE | CAL_FAIL} {READY_TIMEOUT}", "wait 2000"]
    commands += [f"read {STATUS}", f"read {TRIM_REGISTER}"]

    def judge(log, loop, context):
        problems = []
        if "status" not in log.marks:
            problems.append("the calibration never ended")
            return problems, ""
        status = log.last_read(STATUS)
        check_status(status, problems, locked=True, cal_fail=True)
        state = status_fields(status)["state"]
        if state != STATE_CAL_FAILED:
            problems.append(f"sequencer state {state}, not the calibration failure state")
        if "ready" in log.marks:
            problems.append("ready reported after a failed calibration")
        trim = log.last_read(TRIM_REGISTER) >> 8 & 31
        high_range = log.last_read(TRIM_REGISTER) >> 13 & 1
        if trim != 31 or not high_range:
            problems.append(f"trim {trim} in range {high_range} in use, not the saturated 31 in the high range")
        check_assertions(log, problems)
        return problems, f"cal_fail set, trim {trim} in range {high_range}, state {state}"

    return Case("cal_fail", f"calibration with the pump unit current scaled by {FAIL_IU_SCALE}", commands,
                judge, settings={"iu_scale": FAIL_IU_SCALE})


# Case 9: register reset values and read-back

# Reset values: the interface fixes CTRL, NINT and NFRAC, the register block's map the others
RESET_VALUES = {CTRL: RESET_CTRL, NINT: 10, NFRAC: 0, BAND_REGISTER: 0x1010, TRIM_REGISTER: 0x1515,
                STATUS: 0x0000, CAL_GAIN: 0, CAL_ZERO: 0, CAL_SLOPE: 0}

# Writes and the value read back under a mask
READBACK = (
    [(CTRL, value, value & 0x3F, 0xFFFF) for value in (0x003F, 0x0000, 0xFFC0, 0x002A, 0x0015, RESET_CTRL)]
    + [(NINT, value, read, 0xFFFF) for value, read in ((8, 8), (12, 12), (11, 11), (9, 9), (0x00F0, 8),
                                                       (0x000F, 12), (0xFFFA, 10))]
    + [(NFRAC, value, value, 0xFFFF) for value in (0xA5A5, 0x5A5A, 0xFFFF, 0x0001, 0x8000, 0x0000)]
    + [(BAND_REGISTER, value, value & 0x1F, 0x00FF) for value in (0x001F, 0xFFE0, 0x0015, 0x000A, 0x0010)]
    + [(TRIM_REGISTER, value, value & 0x3F, 0x00FF) for value in (0x001F, 0xFFE0, 0x0035, 0x000A, 0x0015)]
    + [(CAL_GAIN, 0xFFFF, 0, 0xFFFF), (CAL_ZERO, 0xFFFF, 0, 0xFFFF), (CAL_SLOPE, 0xFFFF, 0, 0xFFFF), (STATUS, 0xFFFF, 0, LOSS_OF_LOCK | TIMED_OUT)]
)


def registers():
    commands = ["wait 4"] + [f"read {address}" for address in RESET_VALUES] + ["release", "wait 8"]
    for address, value, _, _ in READBACK:
        commands += [f"write {address} {value}", f"read {address}"]

    def judge(log, loop, context):
        problems = []
        expected = [(address, RESET_VALUES[address], 0xFFFF) for address in RESET_VALUES]
        expected += [(address, read, mask) for address, _, read, mask in READBACK]
        if len(log.reads) != len(expected):
            problems.append(f"{len(log.reads)} reads in the log, {len(expected)} expected")
            return problems, ""
        names = ("CTRL", "NINT", "NFRAC", "BAND", "TRIM", "STATUS", "CAL_GAIN", "CAL_ZERO", "CAL_SLOPE")
        for index, ((cycle, address, value), (wanted_address, wanted, mask)) in enumerate(zip(log.reads, expected)):
            label = "reset" if index < len(RESET_VALUES) else "read-back"
            if address != wanted_address:
                problems.append(f"read {index} of address {address}, expected {wanted_address}")
            elif value & mask != wanted & mask:
                problems.append(f"{names[address]} {label} 0x{value & mask:04x} under mask 0x{mask:04x}, "
                                f"expected 0x{wanted & mask:04x}")

            # The fields in use read the logic's band and trim outputs
            if address in (BAND_REGISTER, TRIM_REGISTER) and len(log.rows):
                row = log.rows[log.rows[:, CYCLE] == cycle + 1]
                column = BAND if address == BAND_REGISTER else logic_log.TRIM
                if len(row) and value >> 8 & 31 != int(row[0, column]):
                    problems.append(f"{names[address]} in use reads {value >> 8 & 31}, the logic drives "
                                    f"{int(row[0, column])}")
        check_assertions(log, problems)
        return problems, f"{len(expected)} reads, {len(READBACK)} writes"

    return Case("registers", "reset values and write and read-back of every register", commands, judge)


def all_cases():
    cases = [cold_start(n) for n in (8, 10, 12)] + [hop(), cross_integer()] + lock_phases() + fdiv_offsets()
    cases += [hop(name, start, end, EDGE_HOP_LIMIT_NS) for name, (start, end) in EDGE_HOPS.items()]
    cases += [calibration_range("n8_0", 8, 0, True), calibration_range("n11_99", 11, 0xFD70, True),
              calibration_range("n12", 12, 0, False)]
    cases += [forced_divider(ratio) for ratio in FORCED_RATIOS]
    cases += [relock(), calibration_failure(), registers()]
    return cases
