"""Skew bench band and vctrl search tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "skew"))
import run  # noqa: E402


class ModelRing:
    """Period linear in the band code and frequency linear in vctrl, standing in for the simulator."""

    def __init__(self, fastest=6.0, per_code=0.05, gain=1.5, lag=0.004, gains=None):
        self.fastest, self.per_code, self.gain, self.lag = fastest, per_code, gain, lag
        self.gains = gains or {}
        self.runs = []

    def frequency(self, band, vctrl):
        gain = self.gains.get(band, self.gain)
        return self.fastest / (1 + self.per_code * band) + gain * (vctrl - run.VCTRL_SEARCH)

    def point(self, name, band, vctrl, guess_ghz, margin, edges=run.SEARCH_EDGES, seed=None):
        self.runs.append((band, vctrl))
        measured = vctrl - self.lag
        return {"f_ghz": self.frequency(band, measured), "skew": 0.0, "spread": 0.0, "vctrl": measured,
                "cpu_s": 1.0}


@pytest.mark.parametrize("fastest, per_code", [(6.0, 0.05), (7.5, 0.04), (5.2, 0.03)])
def test_search_finds_target(fastest, per_code):
    ring = ModelRing(fastest, per_code)
    band, vctrl, found, points = run.search(ring)
    middle = {code: ring.frequency(code, run.VCTRL_SEARCH - ring.lag) for code in range(run.BANDS)}
    pair = [code for code in range(run.BANDS - 1) if middle[code] >= run.TARGET_GHZ >= middle[code + 1]]
    nearer = min(pair[0], pair[0] + 1, key=lambda code: abs(middle[code] - run.TARGET_GHZ))
    print("band", band, "vctrl", vctrl, "found", found, "runs", ring.runs)
    assert band == nearer
    assert found["f_ghz"] == pytest.approx(run.TARGET_GHZ, rel=run.ACCURACY)
    assert found["vctrl"] == pytest.approx(vctrl - ring.lag, abs=1e-12)
    assert len(ring.runs) <= 8


def test_search_takes_other_band_out_of_vctrl_range():
    # Band 5 runs at 4.84 GHz at the middle vctrl, nearer than band 6 at 4.65 GHz, but hardly tunes.
    ring = ModelRing(fastest=6.05, gains={5: 0.02})
    band, vctrl, found, _ = run.search(ring)
    print("band", band, "vctrl", vctrl, "runs", ring.runs)
    assert band == 6
    assert found["f_ghz"] == pytest.approx(run.TARGET_GHZ, rel=run.ACCURACY)
    assert run.VCTRL_LOW <= vctrl <= run.VCTRL_HIGH


@pytest.mark.parametrize("fastest", [4.2, 30.0])
def test_search_out_of_reach_fails(fastest):
    # Band 0 reaches 4.575 GHz at 0.5 V in the first, and band 31 runs above 4.8 GHz in the second
    with pytest.raises(run.BenchError):
        run.search(ModelRing(fastest=fastest))


def test_search_ends_at_the_fastest_band_below_the_target():
    # Band 0 runs 4.5 GHz at the search vctrl and reaches 4.8 GHz at 0.45 V, where band search leaves it
    ring = ModelRing(fastest=4.5)
    band, vctrl, found, _ = run.search(ring)
    print("band", band, "vctrl", vctrl, "runs", ring.runs)
    assert band == 0
    assert vctrl == pytest.approx(run.VCTRL_SEARCH + 0.3 / 1.5 + ring.lag, abs=2e-3)
    assert found["f_ghz"] == pytest.approx(run.TARGET_GHZ, rel=run.ACCURACY)


def test_expected_band_known():
    code = 10
    frequency = run.TARGET_GHZ * (1 + run.PERIOD_PER_CODE * 7) / (1 + run.PERIOD_PER_CODE * code)
    assert run.expected_band({code: frequency}) == pytest.approx(7, abs=1e-9)
    assert run.expected_band({4: 5.0, 6: 4.6}) == pytest.approx(4 + (1 / 4.8 - 1 / 5.0) / (1 / 4.6 - 1 / 5.0) * 2)


def test_enclosing_needs_adjacent_bands():
    assert run.enclosing({3: 5.0, 5: 4.6}) is None
    assert run.enclosing({3: 5.0, 4: 4.81, 5: 4.6}) == (4, 5)
    assert run.enclosing({3: 4.7, 4: 4.9}) is None


def test_run_covers_the_strobe_after_the_last_edge():
    # clk_q rises about 3.42 periods into a run timed to clk_i edge 4, and 2.42 for edge 3
    period = 1 / 4.8e9
    for edges in (run.SKEW_EDGES, run.SEARCH_EDGES):
        step, stop = run.timing(4.8, 0.02, edges)
        print(edges, step, stop)
        assert step == pytest.approx(period / 102)
        assert stop > (edges[1] - 0.58) * period / 0.98
        assert stop < (edges[1] - 0.3) * period / 0.98
