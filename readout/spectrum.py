"""Harmonic distortion of coherently sampled held samples."""

import numpy

from readout.measure import MeasurementError


def thd_db(samples, cycles, harmonics=None):
    """THD in dB of a record holding exactly `cycles` periods of one tone."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise MeasurementError("record too short for a spectrum")
    if not numpy.all(numpy.isfinite(samples)):
        raise MeasurementError("a sample is not finite")
    if cycles < 1 or samples.size < 4 * cycles:
        raise MeasurementError("need at least 4 samples a period")

    # rectangular window, tone on bin `cycles`
    spectrum = numpy.abs(numpy.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise MeasurementError("no tone at bin %d" % cycles)
    top = (spectrum.size - 1) // cycles
    orders = range(2, (harmonics or top) + 1)
    power = sum(spectrum[k * cycles] ** 2 for k in orders if k * cycles < spectrum.size)
    if power <= 0:
        return -300.0
    return 10 * numpy.log10(power / fundamental ** 2)


def amplitude(samples, cycles):
    """Peak amplitude of the tone on bin `cycles`."""
    samples = numpy.asarray(samples, dtype=float)
    return 2 * numpy.abs(numpy.fft.rfft(samples)[cycles]) / samples.size
