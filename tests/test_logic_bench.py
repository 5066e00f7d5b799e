"""Tests of the logic bench's log reading and case judging"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "logic"))

import logic_cases as cases  # noqa: E402
import logic_log  # noqa: E402
from logic_log import LogError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "logic"
PERIOD = 2500.0


# A loop with known figures: band 12 spans 3.8 to 4.2 GHz, each code 4% lower
def band_frequency(band, vctrl):
    return (3.8e9 + 0.4e9 * (vctrl - 0.15) / 0.35) * 0.96 ** (band - 12)


def lock_vctrl(band, frequency):
    return 0.15 + (frequency / 0.96 ** (band - 12) - 3.8e9) / 0.4e9 * 0.35


LOOP = cases.Loop(band_frequency, lambda band, vctrl: 0.4e9 / 0.35 * 0.96 ** (band - 12), lock_vctrl,
                  lambda trim, vctrl, scale, high: (38.7 + 3.24 * trim) * 1e-6 * scale * (8 / 3 if high else 1),
                  4e3, 80e-12)


class Record:
    """Model log text built cycle by cycle."""

    def __init__(self):
        self.lines = []
        self.cycle = 0
        self.phase = 0.0
        self.hold, self.band, self.trim, self.sampled, self.modulus = 1, 16, 21, 0, 15
        self.n = 10.0
        self.violations = 0

    def run(self, cycles, rate=None, **state):
        for name, value in state.items():
            setattr(self, name, value)
        for _ in range(cycles):
            self.cycle += 1
            self.phase += self.n if rate is None else rate(self.cycle)
            self.lines.append(f"R {self.cycle} {self.cycle * PERIOD:.6f} {self.phase:.12f} 0.3 0.3 {self.band} "
                              f"{self.trim} {self.hold} {self.modulus} {self.sampled} 15")

    def mark(self, name):
        self.lines.append(f"M {name} {self.cycle} {self.cycle * PERIOD:.6f}")

    def read(self, address, value):
        self.lines.append(f"D {self.cycle} {address} {value}")

    def write(self, address, value):
        self.lines.append(f"W {self.cycle} {address} {value}")

    def assertion(self, text):
        self.violations += 1
        self.lines.append(f"A {self.cycle} {text}")

    def text(self):
        return "\n".join(self.lines + [f"E {self.cycle} {self.cycle * PERIOD:.6f} {self.violations} 100"]) + "\n"

    def log(self):
        return logic_log.parse_log(self.text())


def judge(case, record, context=None):
    problems, _ = case.judge(record.log(), LOOP, context or {"modulator_check": True})
    return problems


def calibrated(gain_error=0.0, zero_error=0.0, band=12, trim=15, n=10):
    gain, zero = cases.true_loop(LOOP, band, trim, n)
    return round(gain * (1 + gain_error) / 1e6 * 256), round(zero * (1 + zero_error) / 1e3 * 16)


def cold_record(n=10, band=12, status=0x080D, frequency_error=0.0, sample_early=False, gain_error=0.0):
    record = Record()
    record.n = 15.0
    for trial in range(6):
        record.run(100, band=16 + trial % 3, sampled=1 if sample_early and trial == 5 else 0)
    record.run(400, band=band, n=n, modulus=n)
    record.run(500, hold=0, sampled=0)
    record.run(600, sampled=1)
    record.run(100, sampled=0)
    record.mark("ready")
    record.mark("gate")
    record.run(1000, rate=lambda cycle: n * (1 + frequency_error))
    record.mark("gate_end")
    gain, zero = calibrated(gain_error, band=band, n=n)
    for address, value in ((5, status), (3, band << 8 | 16), (4, 15 << 8 | 10), (6, gain), (7, zero)):
        record.read(address, value)
    return record


# Log reading

def test_known_log_reads():
    log = cold_record().log()
    assert log.mark("ready") == 2200
    assert log.last_read(cases.STATUS) == 0x080D
    assert log.rows.shape == (3200, logic_log.ROW_COLUMNS)
    assert logic_log.mean_frequency(log.rows_between(2200, 3201)) == pytest.approx(4e9, rel=1e-12)


@pytest.mark.parametrize("change", ["no_end", "bad_row", "unknown_line", "count_mismatch", "text_value",
                                    "after_end"])
def test_garbled_log_fails(change):
    text = cold_record().text()
    if change == "no_end":
        text = text.rsplit("E ", 1)[0]
    elif change == "bad_row":
        text = text.replace("R 10 ", "R 10 25000.0\nR 10x ", 1)
    elif change == "unknown_line":
        text = text.replace("M gate ", "Q gate ", 1)
    elif change == "count_mismatch":
        text = text.replace(" 0 100\n", " 3 100\n")
    elif change == "text_value":
        text = text.replace(" 0.3 0.3 ", " 0.3 nan ", 1)
    elif change == "after_end":
        text += "D 3300 5 2061\n"
    with pytest.raises(LogError):
        logic_log.parse_log(text)


def test_missing_log_fails(tmp_path):
    with pytest.raises(LogError):
        logic_log.read_log(tmp_path / "none.log")


def test_missing_rows_fail():
    with pytest.raises(LogError):
        cold_record().log().rows_between(3200, 3400)


def test_counts_read_and_garbled():
    times, counts = logic_log.parse_counts("C 2500.0 1\nC 5000.0 2\n")
    assert list(counts) == [1, 2] and times[1] == 5000.0
    for text in ("", "C 2500.0\n", "C 2500.0 x\n", "X 2500.0 1\n"):
        with pytest.raises(LogError):
            logic_log.parse_counts(text)


def test_window_counts_wrap():
    counts = (np.arange(0, 2000) * 300 + 65000) % 65536
    assert list(logic_log.window_counts(counts, 0, 256, 3)) == [300 * 256 % 65536] * 3


# Case 1: cold start

def test_cold_start_passes():
    assert judge(cases.cold_start(10), cold_record()) == []


@pytest.mark.parametrize("record, words", [
    (cold_record(frequency_error=200e-6), "ppm"),
    (cold_record(status=0x081D), "cal_fail"),
    (cold_record(status=0x0805), "cal_done"),
    (cold_record(status=0x060D), "state"),
    (cold_record(band=15), "band 15"),
    (cold_record(sample_early=True), "subsampler ran before"),
])
def test_cold_start_fails(record, words):
    problems = judge(cases.cold_start(10), record)
    assert any(words in problem for problem in problems), problems


def test_cold_start_fails_on_assertion():
    record = cold_record()
    record.assertion("modulus 16 outside the divider's 4 to 15")
    problems = judge(cases.cold_start(10), record)
    assert any("assertion" in problem for problem in problems)


def test_cold_start_fails_without_ready():
    record = cold_record()
    record.lines = [line.replace("M ready", "M ready_timeout") for line in record.lines]
    assert any("never ready" in problem for problem in judge(cases.cold_start(10), record))


def test_cold_start_fails_with_loop_open_again():
    record = cold_record()
    parts = record.lines[2999].split()
    parts[8] = "1"
    record.lines[2999] = " ".join(parts)
    assert any("opened again" in problem for problem in judge(cases.cold_start(10), record))


# Case 4: calibration against the true loop

def test_calibration_passes_and_fails():
    case = cases.lock_phases()[0]
    assert judge(case, cold_record(gain_error=0.015)) == []
    assert any("fitted gain" in problem for problem in judge(case, cold_record(gain_error=0.03)))
    assert any("fitted gain" in problem for problem in judge(case, cold_record(gain_error=-0.03)))
    record = cold_record()
    gain, zero = calibrated(zero_error=0.025)
    record.read(7, zero)
    assert any("fitted zero" in problem for problem in judge(case, record))


def test_true_loop_known_answer():
    gain, zero = cases.true_loop(LOOP, 12, 10, 10)
    assert gain == pytest.approx(71.1e-6 * 0.4e9 / 0.35 * 4e3 / 10, rel=1e-9)
    assert zero == pytest.approx(1 / (2 * math.pi * 4e3 * 80e-12), rel=1e-9)
    gain, _ = cases.true_loop(LOOP, 12, 10, 10, high_range=1)
    assert gain == pytest.approx(71.1e-6 * 8 / 3 * 0.4e9 / 0.35 * 4e3 / 10, rel=1e-9)


# Case 2: hop settling

def hop_record(tau_ns, begin=(10, 0), end=(10, cases.HOP_FRACTION)):
    record = Record()
    record.run(100, hold=0, band=12)
    record.mark("ready")
    record.write(cases.CTRL, cases.RUN_CTRL)
    target = end[0] + end[1] / 65536
    for run in range(cases.HOP_RUNS):
        start = begin[0] + (begin[1] + run + 1) / 65536
        record.write(cases.NINT, begin[0])
        record.write(cases.NFRAC, begin[1] + run + 1)
        record.run(cases.HOP_SETTLE, rate=lambda cycle: start)
        record.mark(f"hop{run}")
        record.write(cases.NINT, end[0])
        record.write(cases.NFRAC, end[1])
        first = record.cycle
        record.run(cases.HOP_RECORD, rate=lambda cycle: target + (start - target) *
                   math.exp(-(cycle - first) * PERIOD / 1e3 / tau_ns))
    return record


def test_hop_passes_and_fails():
    # 100 ppm of a 1.25% step is reached after tau ln(125)
    assert judge(cases.hop(), hop_record(15.0)) == []
    problems = judge(cases.hop(), hop_record(30.0))
    assert any("settles in" in problem for problem in problems), problems


@pytest.mark.parametrize("name", list(cases.EDGE_HOPS))
def test_edge_hop_passes_and_fails(name):
    # Down to 8.0 or up to 11.99 by 0.125: tau 25 ns reaches 100 ppm in about 120 ns, 50 ns in 240 ns
    begin, end = cases.EDGE_HOPS[name]
    case = cases.hop(name, begin, end, cases.EDGE_HOP_LIMIT_NS)
    assert judge(case, hop_record(25.0, begin, end)) == []
    problems = judge(case, hop_record(50.0, begin, end))
    assert any("settles in" in problem for problem in problems), problems
    problems = judge(case, hop_record(25.0, begin, end), {"modulator_check": False})
    assert any("modulator-input check" in problem for problem in problems), problems


# Case 3: hop across an integer

def cross_record(early_nint=False):
    record = Record()
    record.run(100, hold=0, band=12)
    record.mark("ready")
    low, high = 9 + cases.CROSS_LOW / 65536, 10 + cases.CROSS_HIGH / 65536
    record.run(cases.CROSS_SETTLE, rate=lambda cycle: low)
    record.mark("cross_start")
    for old, new, nint in ((low, high, 10), (high, low, 9)):
        record.write(cases.NINT, nint)
        wrong = new + (1 if new < old else -1) if early_nint else old
        record.run(cases.CROSS_GAP, rate=lambda cycle: old + 0.02 * (wrong - old))
        record.write(cases.NFRAC, 1)
        record.run(cases.CROSS_SETTLE, rate=lambda cycle: new)
        record.mark("cross_up" if nint == 10 else "cross_down")
    return record


def test_cross_integer_passes_and_fails():
    assert judge(cases.cross_integer(), cross_record()) == []
    problems = judge(cases.cross_integer(), cross_record(early_nint=True))
    assert any("NINT write alone" in problem for problem in problems), problems


# Case 6: lock detection on a forced divider

def forced_record(ratio, statuses, locked_later=False):
    record = Record()
    record.run(200, hold=0, band=12)
    record.mark("ready")
    record.read(cases.STATUS, statuses[0])
    record.lines.append(f"M force_fdiv {record.cycle + 1} {ratio:.6f}")
    record.run(cases.FORCED_REACT)
    record.read(cases.STATUS, statuses[1])
    record.run(3000)
    record.mark("status" if locked_later else "status_timeout")
    record.read(cases.STATUS, statuses[2])
    return record


def counts_of(record, ratio, start=200):
    times = np.arange(1, record.cycle + 1) * PERIOD
    edges = np.where(np.arange(record.cycle) < start, np.arange(record.cycle),
                     start + np.floor((np.arange(record.cycle) - start) * ratio))
    return times, edges.astype(np.int64) % 65536


def test_forced_divider_passes_and_fails():
    record = forced_record(1.05, (0x0801, 0x0302, 0x0602))
    context = {"counts": counts_of(record, 1.05)}
    assert judge(cases.forced_divider(1.05), record, context) == []

    # A count sampled in fref aliases 1.17 to 0.83
    record = forced_record(1.17, (0x0801, 0x0302, 0x0602))
    problems = judge(cases.forced_divider(1.17), record, {"counts": counts_of(record, 0.83)})
    assert any("divider count" in problem for problem in problems), problems

    record = forced_record(0.67, (0x0801, 0x0302, 0x0602), locked_later=True)
    problems = judge(cases.forced_divider(0.67), record, {"counts": counts_of(record, 0.67)})
    assert any("lock reported" in problem for problem in problems), problems

    record = forced_record(1.0, (0x0801, 0x0802, 0x0801))
    problems = judge(cases.forced_divider(1.0), record, {"counts": counts_of(record, 1.0)})
    assert any("loss_of_lock" in problem for problem in problems), problems


# Case 8: calibration failure

def failure_record(status, trim=31, high_range=1):
    record = Record()
    record.run(300, hold=0, band=12)
    record.mark("status")
    record.read(cases.STATUS, status)
    record.read(cases.TRIM_REGISTER, high_range << 13 | trim << 8 | 21)
    return record


def test_calibration_failure_passes_and_fails():
    assert judge(cases.calibration_failure(), failure_record(0x0919)) == []
    assert any("cal_fail" in problem for problem in judge(cases.calibration_failure(), failure_record(0x080D)))
    assert any("trim 20" in problem for problem in judge(cases.calibration_failure(), failure_record(0x0919, 20)))
    assert any("range 0" in problem
               for problem in judge(cases.calibration_failure(), failure_record(0x0919, 31, high_range=0)))


# Case 9: registers

def register_record(change=None):
    record = Record()
    record.run(4)
    for address in cases.RESET_VALUES:
        record.read(address, cases.RESET_VALUES[address])
    record.run(10)
    for address, value, read, _ in cases.READBACK:
        record.write(address, value)
        record.run(2)
        if address in (cases.BAND_REGISTER, cases.TRIM_REGISTER):
            read |= (16 if address == cases.BAND_REGISTER else 21) << 8
        record.read(address, read)
    record.run(2)
    if change:
        record.lines = [line.replace(*change, 1) if line.startswith("D ") else line for line in record.lines]
    return record


def test_registers_pass_and_fail():
    assert judge(cases.registers(), register_record()) == []

    # NFRAC reads 0x5A5B after 0x5A5A was written
    problems = judge(cases.registers(), register_record((f" 2 {0x5A5A}", f" 2 {0x5A5B}")))
    assert any("NFRAC" in problem for problem in problems), problems

    # CAL_SLOPE reads back the value written to it
    problems = judge(cases.registers(), register_record((f" 8 0", f" 8 {0xFFFF}")))
    assert any("CAL_SLOPE" in problem for problem in problems), problems

    # CTRL resets with calibrate clear
    problems = judge(cases.registers(), register_record((f" 0 {cases.RESET_CTRL}", " 0 5")))
    assert any("CTRL reset" in problem for problem in problems), problems


# Known misses

def bench_script():
    # Loaded under its own name, since other benches have a run.py as well
    import importlib.util
    path = Path(__file__).resolve().parents[1] / "benches" / "logic" / "run.py"
    spec = importlib.util.spec_from_file_location("logic_bench_run", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_misses_need_a_reason(tmp_path):
    run = bench_script()
    path = tmp_path / "misses.txt"
    path.write_text("# title\ncold_start_n8 the reason\n")
    assert run.read_misses(path) == {"cold_start_n8": "the reason"}
    path.write_text("cold_start_n8\n")
    with pytest.raises(run.BenchError):
        run.read_misses(path)
    with pytest.raises(run.BenchError):
        run.read_misses(tmp_path / "none.txt")
