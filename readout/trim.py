"""Gain trim search."""

TARGET = 1000.0
BITS = 4
STEP_FRACTION = 0.08 / 15


class TrimError(RuntimeError):
    """The trim cannot reach its target."""


def search(measure, target=TARGET, bits=BITS, step_fraction=STEP_FRACTION, log=print):
    """Binary-search the trim code from the top bit down.

    measure(code) returns the settled 60 dB gain at that code and raises on a bad
    measurement. Gain rises with code. Returns (code, gain, every measured gain).
    """
    gains = {}

    def trial(code):
        if code not in gains:
            gain = float(measure(code))
            gains[code] = gain
            if log:
                log("trim: code %2d gain %.2f" % (code, gain))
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
