"""Tests of the held-sample gain measurement."""

import math

import numpy
import pytest

from readout import measure
from readout.measure import MeasurementError

STEP = 0.4e-3


def chopped_record(gain=1000.0, periods=4, offset=0.01, delay_samples=0, noise=0.0, seed=1):
    """Held samples of an ideal chopped output, high half first."""
    per_half = 10
    pattern = numpy.concatenate([numpy.full(per_half, 0.5), numpy.full(per_half, -0.5)])
    samples = numpy.tile(pattern, periods) * gain * STEP + offset
    samples = numpy.roll(samples, delay_samples)
    if noise:
        samples = samples + numpy.random.default_rng(seed).normal(0, noise, samples.size)
    return samples


def test_clean_record_known_gain():
    print("clean record at gain 987")
    high, low = measure.chopped_levels(chopped_record(gain=987.0))
    assert measure.step_gain(high, low, STEP) == pytest.approx(987.0, rel=1e-9)


def test_factor_of_two_in_step_is_seen():
    high, low = measure.chopped_levels(chopped_record(gain=1000.0))
    with pytest.raises(MeasurementError):
        measure.step_gain(high, low, STEP / 2)


def test_swapped_phases_raise():
    samples = chopped_record()
    high, low = measure.chopped_levels(samples, high_first=False)
    with pytest.raises(MeasurementError, match="not above"):
        measure.step_gain(high, low, STEP)


def test_half_period_late_raises():
    high, low = measure.chopped_levels(chopped_record(delay_samples=10))
    with pytest.raises(MeasurementError):
        measure.step_gain(high, low, STEP)


def test_window_on_an_edge_raises():
    # a 7-sample delay puts the edge between window positions 2 and 3
    high, low = measure.chopped_levels(chopped_record(delay_samples=7))
    with pytest.raises(MeasurementError, match="spreads"):
        measure.step_gain(high, low, STEP)


def test_not_finite_raises():
    samples = chopped_record()
    samples[7] = math.nan
    with pytest.raises(MeasurementError):
        measure.chopped_levels(samples)


def test_missing_level_raises():
    with pytest.raises(MeasurementError, match="missing"):
        measure.step_gain(numpy.array([0.2] * 5), numpy.array([]), STEP)


def test_short_record_raises():
    with pytest.raises(MeasurementError, match="short"):
        measure.chopped_levels(chopped_record()[:15])


def test_gain_out_of_range_raises():
    high, low = measure.chopped_levels(chopped_record(gain=700.0))
    with pytest.raises(MeasurementError, match="outside"):
        measure.step_gain(high, low, STEP)


def test_noisy_samples_average_over_periods():
    # 30 mV rms a sample on a 400 mV step, averaged over 2000 periods
    print("noisy record, 2000 periods")
    samples = chopped_record(gain=1003.0, periods=2000, noise=0.03)
    high, low = measure.chopped_levels(samples)
    assert measure.step_gain(high, low, STEP) == pytest.approx(1003.0, rel=0.003)


def test_held_samples_pick_the_value_before_each_edge():
    time = numpy.linspace(0, 500e-9, 5001)
    value = numpy.floor(time / 50e-9)
    samples = measure.held_samples(time, value, first_edge=0.0)
    assert list(samples[:3]) == pytest.approx([0.0, 1.0, 2.0])
    assert samples.size == 10


def test_held_samples_refuse_garbled_time():
    with pytest.raises(MeasurementError):
        measure.held_samples([0.0, 2e-7, 1e-7], [0.0, 1.0, 2.0], first_edge=0.0)


def test_unreadable_file_raises(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time value\nnot numbers\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(str(path))
    with pytest.raises(MeasurementError):
        measure.read_wrdata(str(tmp_path / "absent.txt"))


def test_plateau_spread_known_answer():
    print("plateau of 0.4 V with a 0.2 mV creep on the high level")
    high = numpy.array([0.2, 0.20005, 0.2001, 0.20015, 0.2002])
    low = numpy.full(5, -0.2)
    assert measure.plateau_spread(high, low) == pytest.approx(0.05, rel=1e-2)


def test_plateau_spread_takes_the_worse_level_in_both_orders():
    flat = numpy.full(5, 0.2)
    creeping = 0.2 + numpy.array([0, 1e-4, 2e-4, 3e-4, 4e-4])
    assert measure.plateau_spread(creeping, -flat) == pytest.approx(0.1, rel=1e-2)
    assert measure.plateau_spread(flat, -creeping) == pytest.approx(0.1, rel=1e-2)
    assert measure.plateau_spread(creeping, -creeping * 2) > measure.plateau_spread(creeping, -flat)


def test_plateau_spread_refuses_garbled_input():
    level = numpy.full(5, 0.2)
    with pytest.raises(MeasurementError):
        measure.plateau_spread(-level, level)
    with pytest.raises(MeasurementError):
        measure.plateau_spread(level[:1], -level)
    with pytest.raises(MeasurementError):
        measure.plateau_spread(numpy.array([0.2, math.nan, 0.2]), -level)
