# Analog area estimate
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "area"
sys.path.insert(0, str(ROOT / "tools"))

import area_estimate  # noqa: E402

PARAMETERS = {"cscale": 1.0, "rscale": 1.0}


def test_known_blocks():
    print("tallying the known top")
    rows = area_estimate.blocks("top", area_estimate.subcircuits([CASES / "known.spice"]), PARAMETERS)
    tallies = {instance: total for instance, _, total in rows}
    chain, filter_ = tallies["xchain"], tallies["xfilter"]
    assert chain["devices"] == 6
    assert chain["fins"] == 14
    assert chain["farad"] == 0.0
    assert filter_["farad"] == pytest.approx(81.5e-12)
    assert filter_["ohm"] == pytest.approx(4e3)
    # 81.5 pF at 10 fF/um2 and 4 kOhm at 2 um2 each
    assert area_estimate.area_um2(filter_) == pytest.approx(8150 + 8)
    # two inverters, each 5 + 4 + 4 fin pitches of two poly pitches, doubled for wiring
    assert area_estimate.area_um2(chain) == pytest.approx(2 * 2 * 13 * 0.027 * 2 * 0.054)


def test_scaled_capacitor():
    rows = area_estimate.blocks("top", area_estimate.subcircuits([CASES / "known.spice"]),
                                {"cscale": 1.2, "rscale": 0.8})
    tallies = {instance: total for instance, _, total in rows}
    assert tallies["xfilter"]["farad"] == pytest.approx(80e-12 * 1.2 + 1.5e-12)
    assert tallies["xfilter"]["ohm"] == pytest.approx(3.2e3)


@pytest.mark.parametrize("name", ["missing.spice", "no_fins.spice", "garbled.spice"])
def test_bad_netlist_fails(name):
    with pytest.raises(area_estimate.AreaError):
        area_estimate.blocks("top", area_estimate.subcircuits([CASES / name]), PARAMETERS)


def test_missing_top_fails():
    with pytest.raises(area_estimate.AreaError):
        area_estimate.blocks("pll", area_estimate.subcircuits([CASES / "known.spice"]), PARAMETERS)
