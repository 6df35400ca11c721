"""Settled step gain from held samples of a chopped record."""

import math

import numpy

SAMPLE_PERIOD = 50e-9
CHOP_PERIOD = 1e-6
WINDOW = 5
SPREAD_LIMIT = 0.02
GAIN_RANGE = (850.0, 1150.0)


class MeasurementError(ValueError):
    """A record that cannot give a gain."""


def held_samples(time, value, first_edge, period=SAMPLE_PERIOD, guard=1e-9):
    """Return the held value just before each rising clock edge after first_edge."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise MeasurementError("record holds a value that is not finite")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasurementError("time is not monotonic")

    # sample where the hold phase ends
    count = int(math.floor((time[-1] - first_edge) / period + 1e-6))
    if count < 1:
        raise MeasurementError("record ends before the first held sample")
    edges = first_edge + period * numpy.arange(1, count + 1) - guard
    return numpy.interp(edges, time, value)


def chopped_levels(samples, per_half=10, window=WINDOW, high_first=True):
    """Average each of the last `window` positions of each half period over every period.

    Returns (high, low), two arrays of `window` position averages.
    """
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise MeasurementError("samples must be 1-D")
    if not numpy.all(numpy.isfinite(samples)):
        raise MeasurementError("a sample is not finite")
    if not 1 <= window <= per_half:
        raise MeasurementError("window does not fit in a half period")
    periods = samples.size // (2 * per_half)
    if periods < 1:
        raise MeasurementError(
            "short record: %d samples, one chop period needs %d" % (samples.size, 2 * per_half))

    # fold the record into periods
    folded = samples[: periods * 2 * per_half].reshape(periods, 2, per_half)
    first = folded[:, 0, per_half - window:].mean(axis=0)
    second = folded[:, 1, per_half - window:].mean(axis=0)
    return (first, second) if high_first else (second, first)


def _levels(high, low, least=1):
    """Both levels as arrays and their difference; refuse short, unfinite or swapped levels."""
    high = numpy.asarray(high, dtype=float)
    low = numpy.asarray(low, dtype=float)
    if high.size < least or low.size < least:
        raise MeasurementError("a level is missing" if least == 1 else
                               "a level has fewer than %d positions" % least)
    if not (numpy.all(numpy.isfinite(high)) and numpy.all(numpy.isfinite(low))):
        raise MeasurementError("a level is not finite")
    amplitude = high.mean() - low.mean()
    if amplitude <= 0:
        raise MeasurementError(
            "high level %.4g V is not above low level %.4g V in the expected phase"
            % (high.mean(), low.mean()))
    return high, low, amplitude


def step_gain(high, low, step, spread_limit=SPREAD_LIMIT, gain_range=GAIN_RANGE):
    """Gain from the two chopped levels; refuse a garbled measurement."""
    if not (math.isfinite(step) and step > 0):
        raise MeasurementError("input step must be positive and finite")
    high, low, amplitude = _levels(high, low)

    # flatness within each level
    for name, level in (("high", high), ("low", low)):
        spread = level.max() - level.min()
        if spread > spread_limit * amplitude:
            raise MeasurementError(
                "%s level spreads by %.2f%% of the step, more than %.2f%%"
                % (name, 100 * spread / amplitude, 100 * spread_limit))

    gain = amplitude / step
    if not gain_range[0] <= gain <= gain_range[1]:
        raise MeasurementError("gain %.1f lies outside %g to %g" % (gain, *gain_range))
    return gain


def plateau_spread(high, low):
    """Largest spread of the window positions of either level, in percent of the step."""
    high, low, amplitude = _levels(high, low, least=2)
    return 100.0 * max(numpy.ptp(high), numpy.ptp(low)) / amplitude


def record_gain(time, value, first_edge, step, per_half=10, window=WINDOW,
                high_first=True, gain_range=GAIN_RANGE):
    """Held samples, levels and gain of one record in one call."""
    samples = held_samples(time, value, first_edge)
    high, low = chopped_levels(samples, per_half, window, high_first)
    return step_gain(high, low, step, gain_range=gain_range)


def read_wrdata(path, columns=2):
    """Read an ngspice wrdata file of (time, value) pairs; the first pair is kept."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError("cannot read %s: %s" % (path, error)) from error
    if data.shape[0] < 2 or data.shape[1] < columns:
        raise MeasurementError("%s holds %d rows of %d columns" % (path, *data.shape))
    return data[:, 0], data[:, 1]
