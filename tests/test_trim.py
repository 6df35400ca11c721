"""Tests of the trim search."""

import pytest

from readout import trim
from readout.measure import MeasurementError

STEP = 0.08 / 15


def part(error):
    """Gain of a part with a planted error, code 8 at +0.27% of the span centre."""
    return lambda code: 1000.0 * (1 + error) * (1 + (code - 7.5) * STEP) / (1 + 0.5 * STEP)


@pytest.mark.parametrize("error", [0.03, -0.03, 0.0, 0.012, -0.021])
def test_lands_within_one_percent(error):
    print("planted error %+.1f%%" % (100 * error))
    code, gain, _ = trim.search(part(error), log=None)
    assert abs(gain / 1000.0 - 1) < 0.01
    assert abs(gain - 1000.0) <= STEP * 1000.0


def test_known_code_for_planted_errors():
    # +3% lands between codes 2 and 3 (997.1 and 1002.6), -3% near 14 (1001.0)
    assert trim.search(part(0.03), log=None)[0] == 3
    assert trim.search(part(-0.03), log=None)[0] == 14


def test_picks_nearest_not_last_below():
    # Codes 8, 4, 2 and 3 are tried; code 3 is the last at or below 1000 (998), and code 4
    # above it is nearer (1001), so a search that keeps the last code below returns 3.
    gains = {code: 989.0 + 3.0 * code for code in range(16)}
    code, gain, tried = trim.search(gains.__getitem__, log=None)
    assert sorted(tried) == [2, 3, 4, 8]
    assert code == 4 and gain == pytest.approx(1001.0)


def test_nearest_below_when_below_is_nearer():
    gains = {code: 990.0 + 3.0 * code for code in range(16)}
    code, gain, _ = trim.search(gains.__getitem__, log=None)
    assert code == 3 and gain == pytest.approx(999.0)


def test_unreachable_high_raises():
    with pytest.raises(trim.TrimError):
        trim.search(part(0.06), log=None)


def test_unreachable_low_raises():
    with pytest.raises(trim.TrimError):
        trim.search(part(-0.06), log=None)


def test_bad_measurement_propagates():
    def garbled(code):
        raise MeasurementError("a level is missing")
    with pytest.raises(MeasurementError):
        trim.search(garbled, log=None)
