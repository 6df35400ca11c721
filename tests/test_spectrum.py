"""Tests of the distortion measurement."""

import math

import numpy
import pytest

from readout import spectrum
from readout.measure import MeasurementError


def tone(second=0.0, third=0.0, cycles=4, per_cycle=20, phase=0.3):
    n = numpy.arange(cycles * per_cycle)
    x = 2 * math.pi * n / per_cycle
    return 0.4 * numpy.sin(x + phase) + second * numpy.sin(2 * x) + third * numpy.sin(3 * x + 1.0)


def test_known_harmonics():
    # 4 mV and 3 mV on 400 mV: 20 log10(5/400) = -38.06 dB
    print("tone with 1% second and 0.75% third")
    assert spectrum.thd_db(tone(0.004, 0.003), 4) == pytest.approx(-38.06, abs=0.01)


def test_factor_of_two_in_harmonic_moves_6_db():
    first = spectrum.thd_db(tone(0.004), 4)
    second = spectrum.thd_db(tone(0.008), 4)
    assert second - first == pytest.approx(6.02, abs=0.01)


def test_amplitude():
    assert spectrum.amplitude(tone(), 4) == pytest.approx(0.4, rel=1e-9)


def test_clean_tone_is_very_low():
    assert spectrum.thd_db(tone(), 4) < -200


def test_garbled_input_raises():
    samples = tone()
    samples[3] = math.nan
    with pytest.raises(MeasurementError):
        spectrum.thd_db(samples, 4)
    with pytest.raises(MeasurementError):
        spectrum.thd_db(numpy.zeros(5), 4)
