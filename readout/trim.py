"""Gain trim search."""

import math
import numbers

from readout.measure import GAIN_RANGE

TARGET = 1000.0
BITS = 4
STEP_FRACTION = 0.08 / 15


class TrimError(RuntimeError):
    """The trim cannot reach its target."""


def checked_gain(code, gain, gain_range=GAIN_RANGE):
    """The measured gain as a float; refuse a gain that is not a finite number in range."""
    if isinstance(gain, bool) or not isinstance(gain, numbers.Real):
        raise TrimError("code %d measures %r, which is not a number" % (code, gain))
    gain = float(gain)
    if not math.isfinite(gain):
        raise TrimError("code %d measures a gain of %r, which is not finite" % (code, gain))
    if not gain_range[0] <= gain <= gain_range[1]:
        raise TrimError("code %d measures %.1f, outside %g to %g" % (code, gain, *gain_range))
    return gain


def check_trend(code, gains):
    """Refuse a gain that does not rise with the code against any code measured before it."""
    for other in gains:
        if other == code:
            continue
        low, high = sorted((other, code))
        if gains[high] <= gains[low]:
            raise TrimError(
                "gain %.2f at code %d is not above %.2f at code %d: the trim does not raise the gain"
                % (gains[high], high, gains[low], low))


def search(measure, target=TARGET, bits=BITS, step_fraction=STEP_FRACTION, gain_range=GAIN_RANGE,
           log=print):
    """Binary-search the trim code from the top bit down.

    measure(code) returns the settled 60 dB gain at that code and raises on a bad
    measurement. A gain that is not a finite number within gain_range, or that does not
    rise with the code against every code measured before it, raises TrimError at once.
    Returns (code, gain, every measured gain).
    """
    gains = {}

    def trial(code):
        if code not in gains:
            gain = checked_gain(code, measure(code), gain_range)
            gains[code] = gain
            if log:
                log("trim: code %2d gain %.2f" % (code, gain))
            check_trend(code, gains)
        return gains[code]

    # keep each bit whose gain is still at or below target
    code = 0
    for bit in reversed(range(bits)):
        candidate = code | (1 << bit)
        if trial(candidate) <= target:
            code = candidate
    trial(code)

    # pick the nearest of the codes measured
    best = min(gains, key=lambda c: (abs(gains[c] - target), c))
    error = abs(gains[best] - target)
    if error > step_fraction * target:
        raise TrimError(
            "best code %d gives %.2f, %.2f%% from %g, more than one step"
            % (best, gains[best], 100 * error / target, target))
    return best, gains[best], gains
