"""Reset test log reading tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "reset"))
import reset_log  # noqa: E402

CASES = ROOT / "tests" / "cases" / "reset"


def ports():
    return reset_log.read_ports((CASES / "ports.sv").read_text(), "small_top")


def checks(name, case="held"):
    return reset_log.read_checks((CASES / name).read_text(), case)


def summary(held, running):
    inputs, outputs = ports()
    records = checks(held, "held") + checks(running, "running")
    return reset_log.summarise(records, outputs, ["held", "running"], "read_data", 2 ** inputs["address"])


# known answers

def test_port_widths_from_the_header():
    inputs, outputs = ports()
    assert inputs == {"clock": 1, "address": 2}
    assert outputs == {"read_data": 16, "count": 4, "flag": 1}


def test_port_list_of_the_logic_top():
    inputs, outputs = reset_log.read_ports((ROOT / "rtl" / "bogle_digital.sv").read_text(), "bogle_digital")
    assert inputs["reg_address"] == 4
    assert outputs["reg_read_data"] == 16
    assert outputs["mod"] == 4
    assert outputs["high_range"] == 1
    assert sum(outputs.values()) == 36


def test_unknown_bits_summed_over_cases():
    result = summary("held.log", "running_full.log")
    assert result["unknown_bits"] == 4
    assert result["checked_pct"] == pytest.approx(100.0)


def test_port_left_out_of_one_case_is_not_checked():
    result = summary("held.log", "running.log")
    assert result["unknown_bits"] == 3
    assert result["checked_bits"] == 20
    assert result["checked_pct"] == pytest.approx(100.0 * 20 / 21)


def test_every_address_needed_for_the_read_port():
    inputs, outputs = ports()
    records = [r for r in checks("held.log") if r["address"] != 2]
    result = reset_log.summarise(records, outputs, ["held"], "read_data", 4)
    assert result["checked_bits"] == 5


def test_cases_in_either_order():
    inputs, outputs = ports()
    forward = checks("held.log", "held") + checks("running.log", "running")
    backward = checks("running.log", "running") + checks("held.log", "held")
    assert reset_log.summarise(forward, outputs, ["held", "running"], "read_data", 4) == \
        reset_log.summarise(backward, outputs, ["running", "held"], "read_data", 4)


# garbled or missing input must fail

@pytest.mark.parametrize("name", ["cut_line.log", "no_done.log", "text_in_number.log", "no_case.log",
                                  "empty.log", "too_many_unknown.log"])
def test_garbled_log_fails(name):
    with pytest.raises(ValueError):
        checks(name)


def test_log_of_another_case_fails():
    with pytest.raises(ValueError):
        checks("running.log", "held")


@pytest.mark.parametrize("name", ["wrong_width.log", "not_an_output.log"])
def test_check_against_the_port_list_fails(name):
    inputs, outputs = ports()
    with pytest.raises(ValueError):
        reset_log.summarise(checks(name), outputs, ["held"], "read_data", 4)


def test_same_check_twice_fails():
    inputs, outputs = ports()
    records = checks("held.log") + checks("held.log")
    with pytest.raises(ValueError):
        reset_log.summarise(records, outputs, ["held"], "read_data", 4)


def test_missing_module_fails():
    with pytest.raises(ValueError):
        reset_log.read_ports((CASES / "ports.sv").read_text(), "missing_top")


def test_port_list_without_outputs_fails():
    with pytest.raises(ValueError):
        reset_log.read_ports((CASES / "no_outputs.sv").read_text(), "empty_top")
