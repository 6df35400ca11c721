"""Gain change on the model under readout_ctrl."""

import os
import re
import subprocess
import sys

import numpy

from readout import measure, model_bench, trim_bench

SETTLE_DECK = "model/settle.sp"
CONTROLLER = "rtl/readout_ctrl.sv"
COSIM_TOP = "model/ctrl_cosim.sv"
# residual offset that the boost must reach, and the margin of the boost count over that time
RESIDUAL_MV = 5.0
BOOST_MARGIN = 1.25
# offset as the mean of two chop periods of the output, read every 50 ns
OFFSET_WINDOW = 40
AFTER_BOOST = 10e-6
NORMAL_TIME = 600e-6
# d_cosim cannot take back a time step, so when ngspice rejects one after Icarus has run ahead, the
# shim reports the gap. Icarus's state stays valid while the gap is short of a clock period,
# because the requests change only at the two gain changes.
REVERSAL = r"Error: time reversal \(([-+.0-9eE]+)->([-+.0-9eE]+)\) in Icarus Shim VPI!$"
CLOCK_PERIOD = 50e-9


def boost_cycles(path=CONTROLLER):
    """The product's boost count, the default of readout_ctrl's BOOST_CYCLES."""
    with open(path) as handle:
        found = re.findall(r"parameter\s+int\s+BOOST_CYCLES\s*=\s*(\d+)", handle.read())
    if len(found) != 1:
        raise model_bench.ModelError("%s has no single BOOST_CYCLES default" % path)
    return int(found[0])


def crossings(time, value, level, rising):
    """Times where value crosses level in the given direction, by linear interpolation."""
    above = value > level
    index = numpy.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def gain_changes(time, gain0):
    """Times of the gain changes, read on gain0, which every change between 00 and 11 moves."""
    level = gain0.max() / 2
    return numpy.sort(numpy.concatenate([crossings(time, gain0, level, rising) for rising in (True, False)]))


def offsets(time, vout, window=OFFSET_WINDOW):
    """Running output offset: (end time, mean of the last `window` points of the 50 ns grid)."""
    samples = measure.held_samples(time, vout, 0.0, guard=0.0)
    if samples.size < window:
        raise measure.MeasurementError("record holds %d points, fewer than %d" % (samples.size, window))
    ends = measure.SAMPLE_PERIOD * numpy.arange(1, samples.size + 1)
    means = numpy.convolve(samples, numpy.ones(window) / window, mode="valid")
    return ends[window - 1:], means


def gain_change(time, vout, boost, change, limit_mv=RESIDUAL_MV, after=AFTER_BOOST, stop=None):
    """Read one gain change at time `change` under boost.

    Returns (offset at the end of boost in mV, offset `after` later in mV, boost length from the
    change in s, time from the change until the offset stays within limit_mv, in s). The settling is read up to
    `stop` (the next change) and must end before it.
    """
    half = boost.max() / 2
    if numpy.interp(change + 1e-6, time, boost) < half:
        raise measure.MeasurementError("boost is not high 1 us after the gain change at %.1f us" % (change * 1e6))
    ends = crossings(time, boost, half, rising=False)
    ends = ends[ends > change]
    if ends.size == 0:
        raise measure.MeasurementError("boost does not end after the gain change at %.1f us" % (change * 1e6))
    end = ends[0]
    stop = time[-1] if stop is None else stop
    if end + after > stop:
        raise measure.MeasurementError("the record stops %.1f us after boost ends, short of %.1f us"
                                       % ((stop - end) * 1e6, after * 1e6))

    at, mean = offsets(time, vout)
    millivolts = 1e3 * mean
    boost_mv = numpy.interp(end, at, millivolts)
    later_mv = numpy.interp(end + after, at, millivolts)

    # last window after the change still outside the limit
    span = (at > change) & (at <= stop)
    outside = numpy.flatnonzero(span & (numpy.abs(millivolts) > limit_mv))
    if outside.size == 0:
        raise measure.MeasurementError("the offset never leaves %g mV after the change at %.1f us"
                                       % (limit_mv, change * 1e6))
    last = outside[-1]
    if last + 1 >= at.size or not span[last + 1]:
        raise measure.MeasurementError("the offset is still beyond %g mV when the record stops, %.1f us after the change"
                                       % (limit_mv, (stop - change) * 1e6))
    return boost_mv, later_mv, end - change, at[last + 1] - change


def compile_controller(folder):
    """readout_ctrl with its co-simulation wrapper, as folder/ctrl.vvp."""
    target = os.path.join(folder, "ctrl.vvp")
    if os.path.exists(target):
        os.remove(target)
    result = subprocess.run(["iverilog", "-g2012", "-s", "ctrl_cosim", "-o", target,
                             os.path.abspath(COSIM_TOP), os.path.abspath(CONTROLLER)],
                            capture_output=True, text=True, check=False)
    if result.returncode != 0 or not os.path.isfile(target):
        raise model_bench.ModelError("iverilog failed on readout_ctrl: %s" % result.stderr.strip()[-400:])
    return target


def run_settle(folder, params, view, osdi, cycles):
    """One record of gain 00 to 11 and back, each under readout_ctrl's boost; returns the record."""
    os.makedirs(folder, exist_ok=True)
    model_bench.write_parameters(params, view, os.path.join(folder, "model_params.spice"))
    compile_controller(folder)

    # up inside the reset boost, which it restarts, then each boost and 600 us of normal mode, where
    # a boost that ends early still settles within the record
    length = cycles * measure.SAMPLE_PERIOD
    up = 20e-6
    down = up + length + NORMAL_TIME
    stop = down + length + NORMAL_TIME
    body = model_bench.model_body(SETTLE_DECK, osdi, tup="%.6gu" % (up * 1e6), tdown="%.6gu" % (down * 1e6))
    body, count = re.subn(r"^tran 50n \S+$", "tran 50n %.6gu" % (stop * 1e6), body, flags=re.M)
    if count != 1:
        raise model_bench.ModelError("%s has no single tran line" % SETTLE_DECK)
    record = model_bench.run_deck(folder, "settle.sp", "model gain change", body, "settle.txt",
                                  "gain-change record", benign=REVERSAL)
    with open(os.path.join(folder, "ngspice.log")) as handle:
        gaps = reversals(handle.read())
    print("settle_model: Icarus ran ahead of a rejected time step %d times, by %.1f ns at most"
          % (len(gaps), 1e9 * max(gaps, default=0.0)))

    data = read_record(record)
    return data, (up, down)


def reversals(log_text, limit=CLOCK_PERIOD):
    """Gaps of the co-simulation's time reversals in an ngspice log; each must be under `limit`."""
    gaps = []
    for line in log_text.splitlines():
        if "time reversal" not in line:
            continue
        match = re.match(REVERSAL, line.strip())
        if not match:
            raise measure.MeasurementError("unread time reversal line: %s" % line.strip())
        gap = float(match.group(1)) - float(match.group(2))
        if not 0 < gap < limit:
            raise measure.MeasurementError("Icarus ran %.3g s ahead of ngspice, beyond %.3g s" % (gap, limit))
        gaps.append(gap)
    return gaps


def read_record(path):
    """time, output, boost, gain0 and gain1 of a settle record."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError("cannot read %s: %s" % (path, error)) from error
    if data.shape[0] < 2 or data.shape[1] != 8:
        raise measure.MeasurementError("%s holds %d rows of %d columns, not 8" % (path, *data.shape))
    if not numpy.all(numpy.isfinite(data)):
        raise measure.MeasurementError("%s holds a value that is not finite" % path)
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def main():
    work = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    cycles = boost_cycles()
    print("settle_model: model parameters from the blocks at corner %s" % corner)
    params, view = model_bench.block_parameters(work, boost=True)
    osdi = model_bench.compile_model(work)

    print("settle_model: gain 00 to 11 and back with 4 mV of input offset, readout_ctrl's boost of %d cycles"
          % cycles)
    (time, vout, boost, gain0, gain1), (up, down) = run_settle(os.path.join(work, "settle"), params, view, osdi, cycles)

    # changes as the controller made them
    changes = gain_changes(time, gain0)
    if changes.size != 2 or not (up < changes[0] < up + 1e-6 and down < changes[1] < down + 1e-6):
        raise measure.MeasurementError("readout_ctrl made %d gain changes, not the two requested" % changes.size)

    results = {}
    for name, change, stop in (("up", changes[0], changes[1]), ("down", changes[1], None)):
        boost_mv, later_mv, length, settle = gain_change(time, vout, boost, change, stop=stop)
        results[name] = (boost_mv, later_mv, length, settle)
        print("settle_model: %s, boost %.1f us, offset %.2f mV at its end and %.2f mV 10 us later, within %g mV after %.1f us"
              % ("00 to 11" if name == "up" else "11 to 00", length * 1e6, boost_mv, later_mv, RESIDUAL_MV, settle * 1e6))
        print("offset_%s_mv = %.4f" % (name, abs(boost_mv)))
        print("settle_%s_us = %.3f" % (name, settle * 1e6))

    worst = max(results.values(), key=lambda item: item[3])
    print("offset_boost_mv = %.4f" % max(abs(item[0]) for item in results.values()))
    print("boost_us = %.3f" % (worst[2] * 1e6))
    print("boost_margin = %.4f" % (worst[2] / worst[3]))


if __name__ == "__main__":
    try:
        main()
    except (model_bench.ModelError, measure.MeasurementError, trim_bench.SimulationError,
            KeyError, OSError) as error:
        print("settle_model: %s" % error)
        sys.exit(1)
