"""Threshold mismatch copy tests"""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "skew"))
import mismatch  # noqa: E402

CASES = ROOT / "tests" / "cases" / "skew"
CELLS = (CASES / "cells.spice").read_text()
RING = (CASES / "ring.spice").read_text()
OFFSET = re.compile(r"delvtrand=(\S+)")


def copies(seed, scale=1.0):
    return mismatch.mismatch_text(CELLS, RING, seed, scale, stage="stage", buffer="buffer")


# Every device carries its own offset
def test_every_device_carries_an_offset():
    text, offsets = copies(7)
    print(text)
    assert sorted(offsets) == ["xbuf.n1", "xbuf.n2", "xring.x0.n1", "xring.x0.n2", "xring.x0.n3",
                               "xring.xlast.n1", "xring.xlast.n2", "xring.xlast.n3"]
    device_lines = [line for line in text.splitlines() if line.lower().startswith("n")]
    assert len(device_lines) == 8
    assert all(len(OFFSET.findall(line)) == 1 for line in device_lines)
    assert not any("delvtrand" in line for line in text.splitlines() if not line.lower().startswith("n"))
    assert len({round(value, 12) for value in offsets.values()}) == 8


def test_copies_are_renamed_and_wired():
    text, _ = copies(7)
    headers = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert headers == ["stage_x0", "stage_xlast", "buffer_m", "ring_m"]
    assert "x0 ph3 ph1 ph0 ph2 vdd vss stage_x0" in text
    assert "xlast ph0 ph2 ph1 ph3 vdd vss stage_xlast" in text
    assert "C1 outp vss {0.15f*wires} m=1" in text
    assert "N2 outn inp vss vss nmos_slvt l=20n nfin=1 asej='1 * 0.92e-15' delvtrand=" in text


def test_offsets_are_fixed_by_seed():
    first, again, other = copies(3)[1], copies(3)[1], copies(4)[1]
    assert first == again
    assert all(first[path] != other[path] for path in first)


def test_scale_multiplies_every_offset():
    single, double, none = copies(5)[1], copies(5, 2.0)[1], copies(5, 0.0)[1]
    for path, value in single.items():
        assert double[path] == pytest.approx(2 * value, rel=1e-12)
        assert none[path] == 0.0


@pytest.mark.parametrize("nfin", [1, 4, 16])
def test_sigma_follows_fins(nfin):
    values = np.array([mismatch.offset(seed, "xring.x0.n1", nfin) for seed in range(4000)])
    expected = 0.015 / math.sqrt(nfin)
    print("nfin", nfin, "mean", values.mean(), "sigma", values.std(), "expected", expected)
    assert values.std() == pytest.approx(expected, rel=0.05)
    assert abs(values.mean()) < 4 * expected / math.sqrt(len(values))


# Netlists that cannot carry mismatch
@pytest.mark.parametrize("cell", ["nofins", "fixed", "passive", "open", "absent"])
def test_unusable_cell_fails(cell):
    with pytest.raises(mismatch.NetlistError):
        mismatch.mismatch_text(CELLS, RING, 1, stage="stage", buffer=cell)


def test_ring_without_stage_instances_fails():
    with pytest.raises(mismatch.NetlistError):
        mismatch.mismatch_text(CELLS, RING, 1, stage="stage", buffer="buffer", top="empty")


def test_device_with_fractional_fins_fails():
    cells = CELLS.replace("nfin=16", "nfin=2.5")
    with pytest.raises(mismatch.NetlistError):
        mismatch.mismatch_text(cells, RING, 1, stage="stage", buffer="buffer")
