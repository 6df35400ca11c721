"""Tests of the trim search."""

import math

import numpy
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


def counted(gain_at):
    """A measurement that records the codes it was asked for."""
    asked = []

    def measure(code):
        asked.append(code)
        return gain_at(code)
    return measure, asked


def test_clean_part_known_answer():
    print("untrimmed part at 1000: code 8 kept, then 12, 10 and 9 dropped")
    code, gain, tried = trim.search(part(0.0), log=None)
    assert code == 8 and gain == pytest.approx(1000.0)
    assert sorted(tried) == [8, 9, 10, 12]


def test_accepts_numpy_gains():
    code, gain, _ = trim.search(lambda c: numpy.float32(part(0.03)(c)), log=None)
    assert code == 3 and isinstance(gain, float)


@pytest.mark.parametrize("bad_code", [8, 4, 3])
def test_nan_at_one_code_raises(bad_code):
    # the +3% part tries codes 8, 4, 2 and 3
    print("NaN at code %d" % bad_code)
    measure, asked = counted(lambda c: math.nan if c == bad_code else part(0.03)(c))
    with pytest.raises(trim.TrimError, match="not finite"):
        trim.search(measure, log=None)
    assert asked[-1] == bad_code


def test_nan_everywhere_raises_on_the_first_code():
    measure, asked = counted(lambda c: math.nan)
    with pytest.raises(trim.TrimError, match="not finite"):
        trim.search(measure, log=None)
    assert asked == [8]


@pytest.mark.parametrize("value", [math.inf, -math.inf])
def test_infinite_gain_raises(value):
    with pytest.raises(trim.TrimError, match="not finite"):
        trim.search(lambda c: value, log=None)


@pytest.mark.parametrize("value", [None, "1000.0", True, [1000.0], numpy.array([1000.0])])
def test_non_number_raises(value):
    print("measurement returns %r" % (value,))
    with pytest.raises(trim.TrimError, match="not a number"):
        trim.search(lambda c: value, log=None)


@pytest.mark.parametrize("value", [849.0, 1151.0])
def test_gain_outside_range_raises(value):
    # a garbled reading at code 8 only; the codes below would land
    gains = {code: 1000.0 + 5.0 * (code - 4) for code in range(16)}
    gains[8] = value
    with pytest.raises(trim.TrimError, match="outside 850 to 1150"):
        trim.search(gains.__getitem__, log=None)


def backwards(error):
    """The gain of part(error) with the trim wired backwards, falling as the code rises."""
    return lambda code: part(error)(15 - code)


def test_backwards_trim_raises(monkeypatch):
    # Code 8 reads 1000.0 and codes 12, 14 and 15 all read below it.
    gain_at = lambda code: 1000.0 * (1 - (code - 8) * STEP)

    # show that it would land without the trend check
    with monkeypatch.context() as patched:
        patched.setattr(trim, "check_trend", lambda code, gains: None)
        code, gain, tried = trim.search(gain_at, log=None)
        assert code == 8 and sorted(tried) == [8, 12, 14, 15]

    print("backwards trim, code 8 at 1000")
    measure, asked = counted(gain_at)
    with pytest.raises(trim.TrimError, match="does not raise the gain"):
        trim.search(measure, log=None)
    assert asked == [8, 12]


@pytest.mark.parametrize("error", [0.03, -0.03, 0.0])
def test_backwards_trim_raises_for_any_part(error):
    with pytest.raises(trim.TrimError, match="does not raise the gain"):
        trim.search(backwards(error), log=None)


def test_one_bit_wired_backwards_raises():
    # bit 0 lowers the gain by one step: the search meets it at codes 2 and 3
    gain_at = lambda code: part(0.03)(code - 2 * (code & 1))
    measure, asked = counted(gain_at)
    with pytest.raises(trim.TrimError, match="does not raise the gain"):
        trim.search(measure, log=None)
    assert asked == [8, 4, 2, 3]


def test_flat_trim_raises():
    with pytest.raises(trim.TrimError, match="does not raise the gain"):
        trim.search(lambda c: 1000.0, log=None)


@pytest.mark.parametrize("below, above, best", [(998.0, 1001.0, 4), (999.0, 1002.0, 3)])
def test_nearest_of_a_pair_in_both_orders(below, above, best):
    # code 3 reads `below`, code 4 reads `above`, and the rest step by 3 from them
    gains = {code: below + 3.0 * (code - 3) for code in range(16)}
    gains[4] = above
    gains.update({code: above + 3.0 * (code - 4) for code in range(5, 16)})
    print("code 3 at %.1f, code 4 at %.1f" % (below, above))
    code, gain, tried = trim.search(gains.__getitem__, log=None)
    assert sorted(tried) == [2, 3, 4, 8]
    assert code == best and gain == pytest.approx(gains[best])
