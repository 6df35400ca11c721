"""Behavioural model against the transistor chain."""

import fcntl
import hashlib
import json
import math
import os
import re
import subprocess
import sys

import numpy

from readout import measure, trim_bench

MODEL_SOURCE = "model/readout.va"
MODEL_DECK = "model/chain.sp"
RECORD_DECK = "model/record.sp"
CELLS_DECK = "model/cells_ac.sp"
SERVO_DECK = "model/servo.sp"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
CELL_FIGURES = ("a1", "a2_hi", "a3_hi", "asf", "fp1", "fp2_hi", "fp3_hi", "a3_code0", "a3_code15",
                "a2_lo", "a3_lo", "fp2_lo", "fp3_lo")
AID_POINTS = 4
SERVO_FIGURES = ("c_int", "itail_boost0", "gm1_boost0", "gm2_boost0", "fav_boost0",
                 "itail_boost1", "gm1_boost1", "fav_boost1", "range") + tuple(
                     "aid_%s%d" % (kind, k) for k in range(AID_POINTS) for kind in "vi")
# the slew aid's onset width, a shape constant of the model
AID_WIDTH = 0.005
# long record: input noise near the noise row's tt figure, 1/f corner, grid, seed
NOISE_DENSITY = 14e-9
FLICKER_CORNER = 1e6
NOISE_STEP = 20e-9
RECORD_LENGTH = 10e-3
RECORD_SEED = 1
SETTLE_PERIODS = 100
# block parameters shared by the model's benches of one run, by netlist and corner
PARAMETER_CACHE = "build/model_parameters"
# full-scale record with gm1's loads mismatched: its offset over the last 1000 chop periods
LOAD_MISMATCH = 0.05
FULL_SCALE_STEP = "0.8m"
OFFSET_PERIODS = 1000
# Long records hold record.sp's sampler closed and print where it would open, 31 ns into each
# 50 ns clock period and 24 ns before the next rising edge.
SAMPLER_CLOCK = "vclk clk 0 pulse(0 {vdd} 5n 2n 2n 23n 50n)"
TRACK_END = 31e-9
TRACK_GUARD = 24e-9
# Without clock edges the solver takes long steps, so cap them: at 5 ns a sample differs from
# the clocked record's by about 0.5 mV rms, against some 40 mV of noise.
MAX_STEP = 5e-9
# gain_cell's feedback resistance from the 20 dB and 0 dB taps, 20 and 11 units of 5 kOhm
TAP_TRANSRESISTANCE = (100e3, 55e3)


class ModelError(RuntimeError):
    """The model's parameters or its run are unusable."""


def deck_body(path, **params):
    """A deck without its title line, with its own .param lines set."""
    with open(path) as handle:
        body = "\n".join(handle.read().splitlines()[1:]) + "\n"
    for name, value in params.items():
        body, count = re.subn(r"^\.param %s=\S+$" % name, ".param %s=%s" % (name, value), body,
                              flags=re.M)
        if count != 1:
            raise ModelError("%s has no single .param %s line" % (path, name))
    return body


def figures(log_text, prefix, names):
    """The figures `prefix + name` of an ngspice log; each must be printed once as a finite number."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).startswith(prefix):
            name = match.group(1)[len(prefix):]
            if name in found:
                raise ModelError("%s%s is printed twice" % (prefix, name))
            try:
                found[name] = float(match.group(2))
            except ValueError:
                raise ModelError("%s%s = %s is not a number" % (prefix, name, match.group(2)))
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError("not printed: %s" % ", ".join(prefix + name for name in missing))
    for name in names:
        if not math.isfinite(found[name]) or found[name] <= 0:
            raise ModelError("%s%s = %g is not a positive number" % (prefix, name, found[name]))
    return {name: found[name] for name in names}


def softplus(x, width=AID_WIDTH):
    """A smooth max(x, 0), as the model writes it."""
    return numpy.maximum(x, 0) + width * numpy.log1p(numpy.exp(-numpy.abs(x) / width))


def slew_aid(volts, amps):
    """Fit the aid law aid_max (tanh(softplus(v - vth) / vs) - tanh(softplus(-v - vth) / vs)).

    volts are the averaged inputs and amps the aid's currents (the gm1 pair's share taken out).
    Returns (aid_max, aid_vth, aid_vs).
    """
    volts = numpy.asarray(volts, dtype=float)
    amps = numpy.asarray(amps, dtype=float)
    if volts.size < 3 or volts.shape != amps.shape:
        raise ModelError("the slew aid needs three or more points, with a current each")
    if not numpy.all(numpy.diff(volts) > 0) or not numpy.all(numpy.diff(amps) > 0):
        raise ModelError("the slew aid's current does not rise with its input: %s A at %s V"
                         % (numpy.array2string(amps, precision=3), numpy.array2string(volts, precision=3)))

    # least squares on a grid of threshold and scale, aid_max in closed form
    vth = numpy.arange(0.0, volts[-1], 0.001)[:, None, None]
    vs = numpy.arange(0.005, 0.5, 0.001)[None, :, None]
    basis = numpy.tanh(softplus(volts - vth) / vs) - numpy.tanh(softplus(-volts - vth) / vs)
    scale = (basis @ amps) / numpy.sum(basis ** 2, axis=2)
    residuals = numpy.sum((scale[:, :, None] * basis - amps) ** 2, axis=2)
    row, column = numpy.unravel_index(numpy.argmin(residuals), residuals.shape)
    residual, scale, vth, vs = residuals[row, column], scale[row, column], vth[row, 0, 0], vs[0, column, 0]
    if math.sqrt(residual / volts.size) > 0.05 * amps[-1]:
        raise ModelError("the slew aid does not follow the model's law: rms misfit %.3g A" % math.sqrt(residual / volts.size))
    return scale, vth, vs


def parameters(cells, servo):
    """Model parameters from the cell and servo figures."""
    # trim step from both ends of the trim, gain as 1 / (1 - (code - 8) step)
    low = (cells["a3_hi"] / cells["a3_code0"] - 1) / 8
    high = (1 - cells["a3_hi"] / cells["a3_code15"]) / 7
    if not (low > 0 and high > 0):
        raise ModelError("trim_cell's gain does not rise with the code: %.5g at 0, %.5g at 8, %.5g at 15"
                         % (cells["a3_code0"], cells["a3_hi"], cells["a3_code15"]))

    tau = 1 / (2 * math.pi * servo["fav_boost0"])

    # slew aid: the measured current less the gm1 pair's own in boost
    tail = servo["itail_boost0"] * servo["gm1_boost1"] / servo["gm1_boost0"]
    volts = numpy.array([servo["aid_v%d" % k] for k in range(AID_POINTS)])
    amps = numpy.array([servo["aid_i%d" % k] for k in range(AID_POINTS)])
    amps = amps - tail * numpy.tanh(servo["gm1_boost1"] * volts / tail)
    aid_max, aid_vth, aid_vs = slew_aid(volts, amps)
    params = {
        "a1": cells["a1"], "fp1": cells["fp1"],
        "a2_hi": cells["a2_hi"], "a2_lo": cells["a2_lo"],
        "fp2_hi": cells["fp2_hi"], "fp2_lo": cells["fp2_lo"],
        "rt_hi": TAP_TRANSRESISTANCE[0], "rt_lo": TAP_TRANSRESISTANCE[1],
        "a3_hi": cells["a3_hi"], "a3_lo": cells["a3_lo"],
        "fp3_hi": cells["fp3_hi"], "fp3_lo": cells["fp3_lo"],
        "trim_step": (low + high) / 2,
        "asf": cells["asf"],
        "tau_av": tau,
        "boost_av": servo["fav_boost0"] / servo["fav_boost1"],
        "itail": servo["itail_boost0"],
        "gm1": servo["gm1_boost0"],
        "boost_gm1": servo["gm1_boost1"] / servo["gm1_boost0"],
        "c_int": servo["c_int"],
        # The zero sits on the averager's pole: R_z C_int = tau_av.
        "rz": tau / servo["c_int"],
        "gm2": servo["gm2_boost0"],
        # range is one side's current, and gm2 drives the difference of both sides
        "irange": 2 * servo["range"],
        "aid_max": aid_max, "aid_vth": aid_vth, "aid_vs": aid_vs, "aid_vw": AID_WIDTH,
    }
    return params


def write_parameters(params, path, name="readout_params"):
    """Write the .model card of the chain model."""
    fields = " ".join("%s=%.9g" % item for item in sorted(params.items()))
    with open(path, "w") as handle:
        handle.write(".model %s readout_model %s\n" % (name, fields))


def compile_model(folder):
    """Compile the Verilog-A source into folder/readout.osdi."""
    os.makedirs(folder, exist_ok=True)
    target = os.path.join(folder, "readout.osdi")
    if os.path.exists(target):
        os.remove(target)
    result = subprocess.run(["openvaf", os.path.abspath(MODEL_SOURCE), "-o", target],
                            capture_output=True, text=True, check=False)
    if result.returncode != 0 or not os.path.isfile(target):
        raise ModelError("openvaf failed on %s: %s" % (MODEL_SOURCE, result.stderr.strip()[-400:]))
    return target


def run_deck(folder, name, title, body, record, what, benign=None):
    """Write and run one model deck in its folder; return the path of the record it writes.

    Error lines that match the pattern `benign` are left for the caller to judge.
    """
    with open(os.path.join(folder, name), "w") as handle:
        handle.write("* %s\n" % title + body)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    # a stale record must not stand in for this run's
    record = os.path.join(folder, record)
    if os.path.exists(record):
        os.remove(record)
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    log_text = open(os.path.join(folder, "ngspice.log")).read()
    failed = [line for line in log_text.splitlines()
              if re.match(r"\s*Error|.*simulation\(s\) aborted|.*doAnalyses", line)
              and not (benign and re.match(benign, line))]
    if result.returncode != 0 or failed:
        raise trim_bench.SimulationError("ngspice failed on the %s, see %s" % (what, folder))
    return record


def run_model(folder, params, osdi, trimcode=8):
    """One chain record of the model; returns its settled gain."""
    os.makedirs(folder, exist_ok=True)
    write_parameters(params, os.path.join(folder, "model_params.spice"))
    body = deck_body(MODEL_DECK, trimcode=trimcode, vdd=os.environ.get("SIGNOFF_VDD", "1.8"))
    body = body.replace("pre_osdi readout.osdi", "pre_osdi %s" % os.path.abspath(osdi))
    record = run_deck(folder, "chain.sp", "model chain record", body, "chain.txt", "model")
    time, value = measure.read_wrdata(record)
    return measure.record_gain(time, value, trim_bench.FIRST_EDGE, trim_bench.STEP)


def input_noise(length, step, density, corner, seed):
    """Seeded white and 1/f noise on one time grid, each of one-sided density `density` at `corner`.

    Returns (time, white, flicker); the flicker part has density * sqrt(corner / f).
    """
    rng = numpy.random.default_rng(seed)
    count = int(round(length / step)) + 1
    time = numpy.arange(count) * step
    sigma = density * math.sqrt(0.5 / step)
    white = rng.standard_normal(count) * sigma

    # shape a second white sequence by 1 / sqrt(f)
    spectrum = numpy.fft.rfft(rng.standard_normal(count) * sigma)
    frequency = numpy.fft.rfftfreq(count, step)
    shape = numpy.zeros_like(frequency)
    shape[1:] = numpy.sqrt(corner / frequency[1:])
    flicker = numpy.fft.irfft(spectrum * shape, count)
    return time, white, flicker


def phase_differences(samples, per_half=10, window=measure.WINDOW, skip=SETTLE_PERIODS):
    """High level minus low level of each chop period, from the last `window` samples of each half."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1 or not numpy.all(numpy.isfinite(samples)):
        raise measure.MeasurementError("samples must be finite and 1-D")
    periods = samples.size // (2 * per_half) - skip
    if periods < 10:
        raise measure.MeasurementError("short record: %d chop periods after the first %d" % (max(periods, 0), skip))
    folded = samples[skip * 2 * per_half:(skip + periods) * 2 * per_half].reshape(periods, 2, per_half)
    differences = folded[:, 0, per_half - window:].mean(axis=1) - folded[:, 1, per_half - window:].mean(axis=1)
    if differences.mean() <= 0:
        raise measure.MeasurementError("the high phase is not above the low phase on average")
    return differences


def record_body(stop, osdi, trimcode=8, **params):
    """record.sp at one trim code, with the sampler held closed and a grid on its opening instants."""
    body = deck_body(RECORD_DECK, trimcode=trimcode, vdd=os.environ.get("SIGNOFF_VDD", "1.8"), **params)

    # Hold the sampler closed and print the output where the switch would open, because the
    # clock's edges cost three quarters of the CPU. Closed, outp follows the model's follower
    # with 0.35 ns (150 Ohm and 200 Ohm into 1 pF), so each printed point is the held sample.
    replacements = (
        (r"^pre_osdi readout\.osdi$", "pre_osdi %s" % os.path.abspath(osdi)),
        (r"^%s$" % re.escape(SAMPLER_CLOCK), "vclk clk 0 {vdd}"),
        (r"^tran 50n \S+$", "tran 50n %g %g %g" % (stop, TRACK_END, MAX_STEP)),
    )
    for pattern, line in replacements:
        body, count = re.subn(pattern, line, body, flags=re.M)
        if count != 1:
            raise ModelError("%s has no single line matching %s" % (RECORD_DECK, pattern))
    return body


def record_samples(folder, params, osdi, noise, stop=RECORD_LENGTH, clocked=False, **deck_params):
    """Held samples of one long model record with `noise` (time, value) in series with the input.

    The sampler is held closed unless `clocked`; deck_params set record.sp's .param lines.
    """
    os.makedirs(folder, exist_ok=True)
    write_parameters(params, os.path.join(folder, "model_params.spice"))
    numpy.savetxt(os.path.join(folder, "noise.txt"), numpy.column_stack(noise), fmt="%.9g")
    if clocked:
        body = deck_body(RECORD_DECK, vdd=os.environ.get("SIGNOFF_VDD", "1.8"), **deck_params)
        body = body.replace("pre_osdi readout.osdi", "pre_osdi %s" % os.path.abspath(osdi))
        body, count = re.subn(r"^tran 50n \S+$", "tran 50n %g" % stop, body, flags=re.M)
        if count != 1:
            raise ModelError("%s has no single tran line" % RECORD_DECK)
    else:
        body = record_body(stop, osdi, **deck_params)
    record = run_deck(folder, "record.sp", "model long record", body, "record.txt", "model record")

    # Clocked, the deck prints on a 50 ns grid 5 ns before each sampling edge, in the hold phase.
    time, value = measure.read_wrdata(record)
    guard = 5e-9 if clocked else TRACK_GUARD
    return measure.held_samples(time, value, trim_bench.FIRST_EDGE, guard=guard)


def run_record(folder, params, osdi, noise, stop=RECORD_LENGTH, clocked=False):
    """Chop-phase differences of one long record, as record_samples takes it."""
    return phase_differences(record_samples(folder, params, osdi, noise, stop, clocked))


def settled_offset(samples, periods=OFFSET_PERIODS, per_half=10):
    """Mean of the held samples over the last `periods` whole chop periods."""
    count = periods * 2 * per_half
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < count or not numpy.all(numpy.isfinite(samples[-count:])):
        raise measure.MeasurementError("the record holds fewer than %d finite samples" % count)
    return samples[-count:].mean()


def main_record():
    work = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print("model_record: model parameters from the blocks at corner %s" % corner)
    params = block_parameters(work)
    osdi = compile_model(work)
    time, white, flicker = input_noise(RECORD_LENGTH + 1e-6, NOISE_STEP, NOISE_DENSITY, FLICKER_CORNER,
                                       RECORD_SEED)

    print("model_record: %g ms record, white input noise alone" % (RECORD_LENGTH * 1e3))
    plain = run_record(os.path.join(work, "record_white"), params, osdi, (time, white))
    print("model_record: %g ms record, white and 1/f input noise" % (RECORD_LENGTH * 1e3))
    both = run_record(os.path.join(work, "record_flicker"), params, osdi, (time, white + flicker))

    plain_mv = 1e3 * plain.std(ddof=1)
    both_mv = 1e3 * both.std(ddof=1)
    print("model_record: %d chop periods each" % plain.size)
    print("noise_white_mv = %.5g" % plain_mv)
    print("noise_flicker_mv = %.5g" % both_mv)
    print("flicker_ratio = %.5g" % (both_mv / plain_mv))

    # gm1's loads 5% apart (three sigma), full-scale chopped step, no noise
    print("model_record: %g ms record, full-scale step, gm1's loads %g%% apart"
          % (RECORD_LENGTH * 1e3, 100 * LOAD_MISMATCH))
    # Loads of I/2 (1 +/- m/2) leave m I/4 a plate, which is m I/2 in the model's differential current.
    planted = dict(params, ioff1=LOAD_MISMATCH * params["itail"] / 2)
    samples = record_samples(os.path.join(work, "record_mismatch"), planted, osdi, (time, 0 * white),
                             step=FULL_SCALE_STEP)
    print("offset_mismatch_mv = %.5g" % abs(1e3 * settled_offset(samples)))


def layout_state():
    """'extracted' when the corner's netlist holds gain_cell's extraction, else 'schematic'."""
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        text = handle.read()
    return "extracted" if re.search(r"^\*\s*gain_cell, extracted", text, re.M | re.I) else "schematic"


def parameter_key():
    """A digest of the files that the block parameters depend on at this corner.

    Each bench gets its own copy of the header and netlist, so only their contents count, without
    their comment lines.
    """
    paths = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.path.abspath(__file__),
             CELLS_DECK, SERVO_DECK]
    digest = hashlib.sha256()
    done = set()
    while paths:
        path = paths.pop(0)
        if path in done:
            continue
        done.add(path)
        with open(path, errors="replace") as handle:
            lines = [line for line in handle.read().splitlines() if not line.startswith("*")]
        digest.update("\n".join(lines).encode() + b"\0")

        # follow the project's own includes; the kit's files do not change within a run
        includes = [line.split()[1] for line in lines if re.match(r"\.include\s+\S", line)]
        paths += [name for name in includes if not os.path.isabs(name) or name.startswith(os.getcwd())]
    return digest.hexdigest()[:24]


def simulate_blocks(work):
    """Simulate the blocks at the corner and return the model's parameters."""
    print("model: each cell's gain and pole in the whole chain")
    log = trim_bench.simulate(deck_body(CELLS_DECK), os.path.join(work, "cells"))
    cells = figures(log, "cell_", CELL_FIGURES)
    print("model: offset servo at code 11")
    log = trim_bench.simulate(deck_body(SERVO_DECK), os.path.join(work, "servo"))
    servo = figures(log, "servo_", SERVO_FIGURES)
    return parameters(cells, servo)


def block_parameters(work, cache=PARAMETER_CACHE):
    """The model's parameters at the corner, simulated once per netlist and shared by the model's benches.

    The first bench to ask simulates the blocks while it holds a lock; the others wait and read its result.
    """
    os.makedirs(cache, exist_ok=True)
    os.makedirs(work, exist_ok=True)
    key = parameter_key()
    stored = os.path.join(cache, key + ".json")
    with open(os.path.join(cache, key + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.isfile(stored):
            with open(stored) as handle:
                try:
                    params = json.load(handle)
                except ValueError as error:
                    raise ModelError("%s is not readable: %s" % (stored, error))
            print("model: block parameters of this netlist and corner from %s, simulated by an earlier bench"
                  % stored)
        else:
            params = simulate_blocks(work)
            with open(stored + ".part", "w") as handle:
                json.dump(params, handle)
            os.replace(stored + ".part", stored)
    if not isinstance(params, dict) or not all(isinstance(value, float) and math.isfinite(value)
                                               for value in params.values()):
        raise ModelError("%s holds a parameter that is not a finite number" % stored)
    for name, value in sorted(params.items()):
        print("model: %s %.6g" % (name, value))
    write_parameters(params, os.path.join(work, "model_params.spice"))
    return params


def main():
    work = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    state = layout_state()
    print("model: corner %s, blocks on transistors with gain_cell %s" % (corner, state))
    params = block_parameters(work)
    osdi = compile_model(work)

    print("model: chain record on the model")
    model_gain = run_model(os.path.join(work, "model_chain"), params, osdi)
    print("model_gain = %.4f" % model_gain)

    print("model: chain record on transistors")
    chain_gain = trim_bench.run_chain(8, os.path.join(work, "chain"), search=False)
    print("chain_gain_%s = %.4f" % (state, chain_gain))
    print("gain_error_pct = %.4f" % abs(100 * (model_gain / chain_gain - 1)))


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["record"]:
            main_record()
        else:
            main()
    except (ModelError, measure.MeasurementError, trim_bench.SimulationError, KeyError, OSError) as error:
        print("model: %s" % error)
        sys.exit(1)
