"""Tests of the gain-change reading on the model."""

import math
import pathlib

import numpy
import pytest

from readout import measure, model_bench, settle_model

ROOT = pathlib.Path(__file__).resolve().parent.parent
GRID = 50e-9


def record(offset_mv, tau, change=20e-6, boost_end=520e-6, stop=700e-6, step=0.4):
    """A chopped output of +/-step/2 on an offset decaying from offset_mv at `change`."""
    index = numpy.arange(int(round(stop / GRID)) + 1)
    time = index * GRID
    chopped = numpy.where((index // 10) % 2 == 0, step / 2, -step / 2)
    offset = numpy.where(time < change, 0.0, 1e-3 * offset_mv * numpy.exp(-(time - change) / tau))
    boost = numpy.where(time < boost_end, 1.8, 0.0)
    return time, chopped + offset, boost


def test_boost_count_of_the_product():
    assert settle_model.boost_cycles(str(ROOT / settle_model.CONTROLLER)) == 16384


def test_boost_count_must_be_single(tmp_path):
    path = tmp_path / "ctrl.sv"
    path.write_text("module x #(parameter int OTHER = 3) ();\nendmodule\n")
    with pytest.raises(model_bench.ModelError):
        settle_model.boost_cycles(str(path))


def test_crossings_both_directions():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    value = numpy.array([0.0, 2.0, 2.0, 0.0])
    assert settle_model.crossings(time, value, 1.0, rising=True) == pytest.approx([0.5])
    assert settle_model.crossings(time, value, 1.0, rising=False) == pytest.approx([2.5])


def test_offsets_cancel_the_chop():
    time, vout, _ = record(0.0, 1.0)
    at, means = settle_model.offsets(time, vout + 0.012)
    print("running offset of a chopped record with 12 mV added")
    assert means == pytest.approx(0.012, abs=1e-9)
    assert at[0] == pytest.approx(40 * GRID)


@pytest.mark.parametrize("sign", [1, -1])
def test_gain_change_known_settling(sign):
    tau = 100e-6
    time, vout, boost = record(sign * 100.0, tau)
    print("offset of %+g mV decaying with 100 us under a 500 us boost" % (sign * 100))
    boost_mv, later_mv, length, settle = settle_model.gain_change(time, vout, boost, 20e-6)
    # the window reads the mean of the last two chop periods
    window = 40 * GRID
    expected = 100 * tau / window * (math.exp(-(500e-6 - window) / tau) - math.exp(-500e-6 / tau))
    assert boost_mv == pytest.approx(sign * expected, rel=1e-3)
    assert abs(later_mv) < abs(boost_mv)
    assert length == pytest.approx(500e-6, abs=GRID)
    # the window mean crosses 5 mV a little after the point value does
    assert settle == pytest.approx(tau * math.log(20) + 1e-6, abs=1.5e-6)


def test_slower_settling_reads_longer():
    fast = settle_model.gain_change(*record(100.0, 50e-6), 20e-6)[3]
    slow = settle_model.gain_change(*record(100.0, 100e-6), 20e-6)[3]
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_gain_change_refuses_a_missing_boost():
    time, vout, boost = record(100.0, 100e-6)
    with pytest.raises(measure.MeasurementError):
        settle_model.gain_change(time, vout, numpy.zeros_like(boost), 20e-6)


def test_gain_change_refuses_a_short_record():
    time, vout, boost = record(100.0, 100e-6, stop=525e-6)
    with pytest.raises(measure.MeasurementError):
        settle_model.gain_change(time, vout, boost, 20e-6)


def test_gain_change_refuses_an_unsettled_record():
    time, vout, boost = record(100.0, 1e-3)
    with pytest.raises(measure.MeasurementError):
        settle_model.gain_change(time, vout, boost, 20e-6)


def test_reversals_within_a_clock_period():
    text = ("Error: time reversal (2.025e-05->2.022763344e-05) in Icarus Shim VPI!\n"
            "Note: Simulation executed from .control section\n")
    assert settle_model.reversals(text) == pytest.approx([2.2366e-8], rel=1e-3)
    assert settle_model.reversals("") == []


@pytest.mark.parametrize("line", [
    "Error: time reversal (2.025e-05->2.015e-05) in Icarus Shim VPI!",
    "Error: time reversal (2.025e-05->2.030e-05) in Icarus Shim VPI!",
    "Error: time reversal (2.025e-05->) in Icarus Shim VPI!",
])
def test_reversals_refuse_long_or_garbled_gaps(line):
    with pytest.raises(measure.MeasurementError):
        settle_model.reversals(line + "\n")


def test_record_reading(tmp_path):
    path = tmp_path / "settle.txt"
    with pytest.raises(measure.MeasurementError):
        settle_model.read_record(str(path))
    path.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(measure.MeasurementError):
        settle_model.read_record(str(path))
    rows = ["%g %g %g %g %g %g %g %g" % (t, 0.1, t, 1.8, t, 0, t, 0) for t in (0.0, 5e-8)]
    path.write_text("\n".join(rows) + "\n")
    time, vout, boost, gain0, gain1 = settle_model.read_record(str(path))
    assert list(boost) == [1.8, 1.8]
    path.write_text("\n".join(rows).replace("0.1", "nan", 1) + "\n")
    with pytest.raises(measure.MeasurementError):
        settle_model.read_record(str(path))


def test_gain_changes_in_time_order():
    time = numpy.arange(10.0)
    gain0 = numpy.array([0, 0, 1.8, 1.8, 1.8, 0, 0, 1.8, 1.8, 1.8])
    assert settle_model.gain_changes(time, gain0) == pytest.approx([1.5, 4.5, 6.5])
