import numpy as np
import pytest

from pepdbl.measure import MeasureError
from pepdbl.trim import SAVE, search
from test_measure import Sampling

FRF = 5.8e9
F_LO = 2.89e9
F_IF = 20e6


class FakeBench:
    """Answers each VIQ with a synthetic pair whose q phase error falls linearly with VIQ."""

    def __init__(self, error_at_middle, slope_deg_per_v, middle, gain=1.0):
        self.error, self.slope, self.middle, self.gain = error_at_middle, slope_deg_per_v, middle, gain
        self.runs = []

    def wave(self, name, body, save):
        assert save == SAVE
        viq = float(name.removeprefix("viq_"))
        self.runs.append(viq)
        error = np.radians(self.error + self.slope * (viq - self.middle))
        grid = Sampling()
        tone = lambda f, a, p=0.0: grid.tone(f, a, p).reshape(-1)[-2 * 10000:].reshape(2, 10000)
        return {"rfp": tone(FRF, 0.007), "rfn": tone(FRF, 0.007, np.pi),
                "ifip": tone(F_IF, 0.01), "ifin": tone(F_IF, 0.01, np.pi),
                "ifqp": tone(F_IF, 0.01 * self.gain, np.pi / 2 + error), "ifqn": tone(F_IF, 0.01 * self.gain, -np.pi / 2 + error),
                "vrefi": tone(2 * F_LO, 0.001), "vrefq": tone(2 * F_LO, 0.001)}


def figures(bench, vdd=1.2):
    found, notes = search(bench, FRF, vdd)
    return dict(found), notes


@pytest.mark.parametrize("error, slope", [(3.0, -10.0), (-3.0, -10.0), (2.0, 8.0)])
def test_search_finds_the_zero_in_four_runs(error, slope):
    bench = FakeBench(error, slope, 0.6)
    found, notes = figures(bench)
    assert len(bench.runs) == 4
    assert found["viq_trim_v"] == pytest.approx(0.6 - error / slope, abs=1e-3)
    assert found["iq_phase_untrimmed_deg"] == pytest.approx(error, abs=0.02)
    assert abs(found["iq_phase_trimmed_deg"]) < 0.02
    assert found["irr_trimmed_db"] > found["irr_untrimmed_db"] + 10


def test_search_keeps_the_gain_error():
    found, _ = figures(FakeBench(1.0, -10.0, 0.6, gain=10 ** (0.5 / 20)))
    assert found["iq_gain_trimmed_db"] == pytest.approx(0.5, abs=1e-3)
    assert found["iq_gain_untrimmed_db"] == pytest.approx(0.5, abs=1e-3)


def test_search_without_trim_range_fails():
    with pytest.raises(MeasureError, match="does not move"):
        figures(FakeBench(2.0, 0.0, 0.6))
