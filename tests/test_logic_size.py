"""Logic size bench tests"""

import importlib.util
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic_size"

spec = importlib.util.spec_from_file_location("logic_size_run", ROOT / "benches" / "logic_size" / "run.py")
size = importlib.util.module_from_spec(spec)
spec.loader.exec_module(size)

needs_yosys = pytest.mark.skipif(shutil.which("yosys") is None, reason="yosys is not on the path")


def netlist(name):
    return size.read_netlist((CASES / name).read_text())


def figure_lines(text):
    return [line for line in text.splitlines() if re.match(r"^\w+ = ", line)]


# Known answers

def test_two_instances_of_one_leaf():
    print("counting a top with two leaves of a 5-bit and a 3-bit register")
    figures, table = size.tally(netlist("two_leaves.json"), "top", "leaf")
    assert figures["logic_flops"] == 16
    assert figures["block_flops"] == 16
    assert table["top"]["below"] == 16
    assert table["leaf"]["instances"] == 2
    assert table["leaf"]["below"] // table["leaf"]["instances"] == 8
    assert figures["latches"] == 0


def test_memory_as_width_times_size():
    print("counting a 16 by 8 record, a 32 by 4 table and their registered read ports")
    figures, table = size.tally(netlist("memory.json"), "store", "store")
    assert figures["memory_bits"] == 16 * 8
    assert figures["rom_bits"] == 32 * 4
    assert figures["logic_flops"] == 16 * 8 + 8 + 4
    assert figures["latches"] == 2


def test_slang_instance_names():
    print("reading module names as read_slang and read_verilog write them")
    assert size.definition("bogle_calibration$bogle_digital.calibration") == "bogle_calibration"
    assert size.definition("$paramod\\bogle_mash\\WIDTH=16") == "bogle_mash"
    assert size.definition("bogle_digital") == "bogle_digital"


# Bad reports

@pytest.mark.parametrize("name", ["truncated.json", "garbled_width.json", "unknown_cell.json",
                                  "missing_module.json"])
def test_bad_report_fails(name):
    print(f"expecting {name} to stop the count")
    with pytest.raises(size.SizeError):
        size.tally(netlist(name), "top", "leaf")


def test_loose_memory_port_fails():
    print("expecting a memory read port outside a memory cell to stop the count")
    with pytest.raises(size.SizeError):
        size.tally(netlist("loose_memory.json"), "store", "store")


def test_missing_top_or_block_fails():
    print("expecting an absent top and an absent block to stop the count")
    with pytest.raises(size.SizeError):
        size.tally(netlist("two_leaves.json"), "bogle_digital", "leaf")
    with pytest.raises(size.SizeError):
        size.tally(netlist("two_leaves.json"), "top", "bogle_calibration")


# Sources

def write_tree(root, names):
    for name in names:
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("// placeholder\n")


def test_packages_come_first(tmp_path):
    print("ordering a tree with a new clock gate module")
    write_tree(tmp_path, ["rtl/gen/zeta_pkg.sv", "rtl/gen/alpha_pkg.sv", "rtl/bogle_calibration_pkg.sv",
                          "rtl/bogle_digital.sv", "rtl/bogle_calibration.sv", "rtl/bogle_clock_gate.sv"])
    names = [str(path.relative_to(tmp_path)) for path in size.find_sources(tmp_path)]
    assert names == ["rtl/gen/alpha_pkg.sv", "rtl/gen/zeta_pkg.sv", "rtl/bogle_calibration_pkg.sv",
                     "rtl/bogle_calibration.sv", "rtl/bogle_clock_gate.sv", "rtl/bogle_digital.sv"]


def test_missing_source_prints_no_figure(tmp_path, monkeypatch, capsys):
    print("running the bench on a tree without the calibration")
    write_tree(tmp_path, ["rtl/gen/alpha_pkg.sv", "rtl/bogle_calibration_pkg.sv", "rtl/bogle_digital.sv"])
    monkeypatch.setattr(size, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out"))
    assert size.main() != 0
    output = capsys.readouterr().out
    assert "missing sources" in output
    assert figure_lines(output) == []


# Yosys runs

@needs_yosys
def test_yosys_on_a_small_hierarchy(tmp_path):
    print("synthesising tiny.sv and counting its leaves, record and latch")
    path, seconds, _ = size.run_yosys([CASES / "tiny.sv"], "tiny_top", tmp_path)
    figures, table = size.tally(size.read_netlist(path.read_text()), "tiny_top", "tiny_leaf")
    assert figures["block_flops"] == 16
    assert table["tiny_leaf"]["instances"] == 2
    assert figures["memory_bits"] == 16 * 8
    assert table["tiny_store"]["flops"] == 16 * 8 + 8
    assert figures["logic_flops"] == 16 + 16 * 8 + 8
    assert figures["latches"] == 1
    assert seconds < 30


@needs_yosys
def test_yosys_error_fails(tmp_path):
    print("expecting a file that does not parse to stop Yosys and the count")
    with pytest.raises(size.SizeError, match="exited"):
        size.run_yosys([CASES / "broken.sv"], "broken_top", tmp_path)


@needs_yosys
def test_time_limit_stops_yosys(tmp_path):
    print("expecting a run over its time limit to be stopped")
    with pytest.raises(size.SizeError, match="took over"):
        size.run_yosys([CASES / "tiny.sv"], "tiny_top", tmp_path, limit_s=0.001)


def test_missing_yosys_fails(tmp_path, monkeypatch):
    print("expecting a path without yosys to stop the count")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(size.SizeError, match="not on the path"):
        size.run_yosys([CASES / "tiny.sv"], "tiny_top", tmp_path)
