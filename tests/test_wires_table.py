# Wire-load table of the datasheet
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wires_table"
sys.path.insert(0, str(ROOT / "tools"))

import wires_table  # noqa: E402


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


def rows():
    specs = wires_table.limits(CASES / "limits.toml")
    lines = wires_table.table(specs, wires_table.values(CASES / "nominal.csv"),
                              wires_table.values(CASES / "doubled.csv"))
    return {(cells(line)[0], cells(line)[4]): cells(line) for line in lines[2:]}


def test_margins_on_a_known_table():
    print("reading the known table")
    table = rows()
    assert table[("skew", "tt")][5:] == ["1.7", "1.3", "2.1", "0.9", "+0.4"]
    assert table[("skew", "ss_hot")][5:] == ["2.5", "0.5", "3.4", "-0.4", "+0.9"]
    assert table[("overlap", "tt")][5:] == ["4.4", "1.4", "2.5", "-0.5", "-1.9"]


def test_two_sided_limit_takes_the_nearer_side_both_ways():
    table = rows()
    # 9.2 sits near the lower limit and 10.6 near the upper; at ff_cold the other way round
    assert table[("bandwidth", "tt")][6] == "0.2"
    assert table[("bandwidth", "tt")][8] == "0.4"
    assert table[("bandwidth", "ff_cold")][6] == "0.1"
    assert table[("bandwidth", "ff_cold")][8] == "0.5"


def test_sources_and_rows_without_a_limit():
    table = rows()
    assert table[("skew", "tt")][1] == "schematic"
    assert table[("bandwidth", "tt")][1] == "model"
    assert table[("jitter", "tt")][1] == "estimate"
    assert table[("jitter", "tt")][7] == "not run"
    assert table[("hop_single (stretch)", "tt")][2] == "printed"
    assert table[("hop_single (stretch)", "tt")][6] == ""


def test_row_that_no_run_measured_is_listed():
    table = rows()
    assert table[("route_violations", "tt")][1:] == ["flow", "<= 0", "", "tt", "not run", "", "not run", "", ""]


@pytest.mark.parametrize("name", ["garbled_value.csv", "wrong_header.csv", "twice.csv", "short_line.csv",
                                  "missing.csv"])
def test_bad_values_file_fails(name):
    with pytest.raises(wires_table.TableError):
        wires_table.values(CASES / name)


def test_row_in_no_configuration_fails():
    specs = wires_table.limits(CASES / "limits.toml")
    with pytest.raises(wires_table.TableError):
        wires_table.table(specs, wires_table.values(CASES / "unknown_row.csv"),
                          wires_table.values(CASES / "doubled.csv"))


def test_datasheet_block_is_replaced(tmp_path):
    sheet = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet.md", sheet)
    command = [sys.executable, str(ROOT / "tools" / "wires_table.py"), "--nominal", str(CASES / "nominal.csv"),
               "--doubled", str(CASES / "doubled.csv"), "--nominal-run", "run A", "--doubled-run", "run B",
               "--config", str(CASES / "limits.toml"), "--datasheet", str(sheet)]
    subprocess.run(command, check=True)
    text = sheet.read_text()
    assert "old table" not in text
    assert text.startswith("# Datasheet\n\nText before.")
    assert text.rstrip().endswith("Text after.")
    assert "from run A, doubled wire loads from run B" in text
    assert "| skew | schematic | <= 3 | ps | ss_hot | 2.5 | 0.5 | 3.4 | -0.4 | +0.9 |" in text


def test_datasheet_without_markers_fails(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# Datasheet\n\nNo table here.\n")
    command = [sys.executable, str(ROOT / "tools" / "wires_table.py"), "--nominal", str(CASES / "nominal.csv"),
               "--doubled", str(CASES / "doubled.csv"), "--nominal-run", "a", "--doubled-run", "b",
               "--config", str(CASES / "limits.toml"), "--datasheet", str(sheet)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "markers" in result.stderr


def test_rows_left_out_of_values_are_read_from_the_logs():
    # values.csv drops the skew row because ss_hot gave no figure; the log of tt holds two lines
    specs = wires_table.limits(CASES / "limits.toml")
    doubled = wires_table.logged(CASES / "logs", specs, wires_table.values(CASES / "doubled_partial.csv"))
    lines = wires_table.table(specs, wires_table.values(CASES / "nominal.csv"), doubled)
    table = {(cells(line)[0], cells(line)[4]): cells(line) for line in lines[2:]}
    assert table[("skew", "tt")][5:] == ["1.7", "1.3", "1.9", "1.1", "+0.2"]
    assert table[("skew", "ss_hot")][5:] == ["2.5", "0.5", "failed", "", ""]
    # jitter is judged at tt alone, so the ss_hot log is left out, and the row is in values.csv
    assert ("jitter", "ss_hot") not in doubled
    assert ("overlap", "tt") in doubled and doubled[("overlap", "tt")] == 2.5


def test_garbled_log_figure_fails():
    specs = wires_table.limits(CASES / "limits.toml")
    with pytest.raises(wires_table.TableError):
        wires_table.logged(CASES / "garbled", specs, wires_table.values(CASES / "doubled_partial.csv"))
