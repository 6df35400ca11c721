"""Behavioural model against the transistor chain."""

import math
import os
import re
import subprocess
import sys

import numpy

from readout import measure, trim_bench

MODEL_SOURCE = "model/readout.va"
MODEL_VIEW = "model/readout_view.spice"
TRANSISTOR_VIEW = "benches/macro.spice"
HARNESS = "benches/harness.spice"
CHAIN_DECK = "benches/chain.sp"
AC_DECK = "benches/ac.sp"
MODEL_DECK = "model/chain.sp"
RECORD_DECK = "model/record.sp"
SERVO_DECK = "model/servo.sp"
BLOCK_DECKS = (("input", "model/input_block.sp", ("a1", "fp1", "fg1")),
               ("gain", "model/gain_block.sp", ("a2_hi", "fp2_hi", "fg2_hi", "rt_hi", "a2_lo", "fp2_lo",
                                                 "fg2_lo", "rt_lo")),
               ("trim", "model/trim_block.sp", ("a3_hi", "fp3_hi", "fg3_hi", "a3_lo", "fp3_lo", "fg3_lo",
                                                 "a3_code0", "a3_code15")),
               ("output", "model/output_block.sp", ("asf", "ron", "sf_p", "sf_n")))
# pedestals are signed, so they are read apart from the positive figures
PEDESTALS = ("ped_p", "ped_n")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
AID_POINTS = 4
AID_MARKER = "* slew aid in boost"
AID_FIGURES = tuple("aid_%s%d" % (kind, k) for k in range(AID_POINTS) for kind in "vi")
OTHER_CODES = ("10", "01", "00")
SERVO_FIGURES = ("c_int", "itail_boost0", "gm1_boost0", "rz_boost0", "gm2_boost0", "fav_boost0",
                 "itail_boost1", "gm1_boost1", "fav_boost1", "range") + tuple(
                     "%s_c%s_boost%d" % (kind, code, mode) for code in OTHER_CODES for mode in (0, 1)
                     for kind in ("itail", "gm1"))
# the slew aid's onset width, a shape constant of the model
AID_WIDTH = 0.005
# the view's hold capacitor and the coupling capacitor of its pedestal
HOLD_CAP = 1e-12
PEDESTAL_CAP = 1e-15
# long record: 1/f corner, grid, seed
FLICKER_CORNER = 1e6
NOISE_STEP = 20e-9
RECORD_LENGTH = 10e-3
RECORD_SEED = 1
SETTLE_PERIODS = 100
NOISE_DECK = "benches/noise.sp"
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
MAX_STEP = 10e-9
# gain codes against which the model is held: nominal gain and its name
CODES = ((3, 1000.0, "60"), (1, 100.0, "40_01"), (2, 100.0, "40_10"), (0, 10.0, "20"))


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


def figures(log_text, prefix, names, signed=()):
    """The figures `prefix + name` of an ngspice log; each must be printed once as a finite number.

    Those in `names` must be positive; those in `signed` may have either sign.
    """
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
    missing = [name for name in tuple(names) + tuple(signed) if name not in found]
    if missing:
        raise ModelError("not printed: %s" % ", ".join(prefix + name for name in missing))
    for name in tuple(names) + tuple(signed):
        if not math.isfinite(found[name]):
            raise ModelError("%s%s = %g is not finite" % (prefix, name, found[name]))
    for name in names:
        if found[name] <= 0:
            raise ModelError("%s%s = %g is not a positive number" % (prefix, name, found[name]))
    return {name: found[name] for name in tuple(names) + tuple(signed)}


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


def second_order(f_half, f_tenth):
    """(fn, q) of the low pass 1 / (1 + j x / q - x^2), x = f / fn, whose gain is 1/sqrt(2) at
    f_half and 0.9 at f_tenth.

    With u = 1 / fn^2 and v = 1 / (q fn)^2, each point gives (1 - f^2 u)^2 + f^2 v = 1 / gain^2.
    """
    if not (0 < f_tenth < f_half and math.isfinite(f_half)):
        raise ModelError("a cell's response falls to 0.9 at %.4g Hz and to 0.707 at %.4g Hz" % (f_tenth, f_half))

    def slope(u, f, gain):
        return (1 / gain ** 2 - (1 - f * f * u) ** 2) / (f * f)

    def mismatch(u):
        return slope(u, f_half, 0.5 ** 0.5) - slope(u, f_tenth, 0.9)

    # bracket the root on a log grid of u, from far above to far below the -3 dB frequency
    grid = numpy.geomspace(1e-4, 1e2, 2000) / f_half ** 2
    values = numpy.array([mismatch(u) for u in grid])
    change = numpy.flatnonzero(numpy.sign(values[1:]) != numpy.sign(values[:-1]))
    roots = []
    for index in change:
        low, high = grid[index], grid[index + 1]
        for _ in range(100):
            middle = (low + high) / 2
            if numpy.sign(mismatch(middle)) == numpy.sign(mismatch(low)):
                low = middle
            else:
                high = middle
        v = slope(low, f_half, 0.5 ** 0.5)
        if v > 0:
            roots.append((1 / math.sqrt(low), 1 / math.sqrt(v * low ** -1)))
    if roots:
        return min(roots, key=lambda root: abs(root[1] - 0.7))

    # A compensated feedback divider leaves a cell at its single pole, where the two points lie
    # 2.0647 apart, or a hair beyond with the divider's doublet, and no second-order low pass
    # fits. Up to 2% beyond it the cell is taken as poles at f_half and 100 f_half.
    single = 1 / math.sqrt(1 / 0.81 - 1)
    if single * 0.999 <= f_half / f_tenth <= single * 1.02:
        return 10 * f_half, 10 / 101
    raise ModelError("no second-order low pass falls to 0.9 at %.4g Hz and to 0.707 at %.4g Hz"
                     % (f_tenth, f_half))


def pedestal(levels, pedestals, vdd, hold=HOLD_CAP, coupling=PEDESTAL_CAP):
    """The view's pedestal source, (pedestal_a, pedestal_b), from two held levels and their pedestals.

    The transistor switch leaves a + b V on a held level V; the view couples
    vdd/2 (pedestal_a + pedestal_b V) through `coupling` into `hold`, with the opposite sign.
    """
    (v1, v2), (p1, p2) = levels, pedestals
    if not abs(v1 - v2) > 1e-3:
        raise ModelError("the pedestal's two levels %.4g and %.4g V are not apart" % (v1, v2))
    slope = (p1 - p2) / (v1 - v2)
    offset = p1 - slope * v1
    scale = -(vdd / 2) * coupling / (hold + coupling)
    return offset / scale, slope / scale


def pedestal_slope(view, vdd):
    """b of the view's pedestal a + b V, the relative gain that holding adds to a differential level."""
    return -(vdd / 2) * PEDESTAL_CAP / (HOLD_CAP + PEDESTAL_CAP) * view["pedestal_b"]


def parameters(blocks, servo, vdd):
    """Model parameters from the block and servo figures."""
    # trim step from both ends of the trim, gain as 1 / (1 - (code - 8) step)
    low = (blocks["a3_hi"] / blocks["a3_code0"] - 1) / 8
    high = (1 - blocks["a3_hi"] / blocks["a3_code15"]) / 7
    if not (low > 0 and high > 0):
        raise ModelError("trim_cell's gain does not rise with the code: %.5g at 0, %.5g at 8, %.5g at 15"
                         % (blocks["a3_code0"], blocks["a3_hi"], blocks["a3_code15"]))

    tau = 1 / (2 * math.pi * servo["fav_boost0"])

    # slew aid: the measured current less the gm1 pair's own in boost
    # A bench that never asserts boost measures no aid and gives the model none.
    if all(name in servo for name in AID_FIGURES):
        tail = servo["itail_boost0"] * servo["gm1_boost1"] / servo["gm1_boost0"]
        volts = numpy.array([servo["aid_v%d" % k] for k in range(AID_POINTS)])
        amps = numpy.array([servo["aid_i%d" % k] for k in range(AID_POINTS)])
        amps = amps - tail * numpy.tanh(servo["gm1_boost1"] * volts / tail)
        aid_max, aid_vth, aid_vs = slew_aid(volts, amps)
    else:
        aid_max, aid_vth, aid_vs = 0.0, 0.0, 1.0
    pedestal_a, pedestal_b = pedestal((blocks["sf_p"], blocks["sf_n"]), (blocks["ped_p"], blocks["ped_n"]), vdd)
    params = {
        "a1": blocks["a1"], "a2_hi": blocks["a2_hi"], "a2_lo": blocks["a2_lo"],
        "rt_hi": blocks["rt_hi"], "rt_lo": blocks["rt_lo"],
        "a3_hi": blocks["a3_hi"], "a3_lo": blocks["a3_lo"],
        "trim_step": (low + high) / 2,
        "asf": blocks["asf"],
        "vout_cm": (blocks["sf_p"] + blocks["sf_n"]) / 2,
        "tau_av": tau,
        "boost_av": servo["fav_boost0"] / servo["fav_boost1"],
        "itail_11": servo["itail_boost0"], "itailb_11": servo["itail_boost1"],
        "gm1_11": servo["gm1_boost0"], "gm1b_11": servo["gm1_boost1"],
        "c_int": servo["c_int"],
        "rz": servo["rz_boost0"],
        "gm2": servo["gm2_boost0"],
        # range is one side's current, and gm2 drives the difference of both sides
        "irange": 2 * servo["range"],
        "aid_max": aid_max, "aid_vth": aid_vth, "aid_vs": aid_vs, "aid_vw": AID_WIDTH,
    }
    for code in OTHER_CODES:
        params["itail_%s" % code] = servo["itail_c%s_boost0" % code]
        params["itailb_%s" % code] = servo["itail_c%s_boost1" % code]
        params["gm1_%s" % code] = servo["gm1_c%s_boost0" % code]
        params["gm1b_%s" % code] = servo["gm1_c%s_boost1" % code]
    for cell, tag in (("1", ""), ("2", "_hi"), ("2", "_lo"), ("3", "_hi"), ("3", "_lo")):
        fn, q = second_order(blocks["fp%s%s" % (cell, tag)], blocks["fg%s%s" % (cell, tag)])
        params["fn%s%s" % (cell, tag)] = fn
        params["q%s%s" % (cell, tag)] = q
    view = {"sampler_ron": blocks["ron"], "pedestal_a": pedestal_a, "pedestal_b": pedestal_b}
    return params, view


def write_parameters(params, view, path, name="readout_params"):
    """Write the .model cards of the chain model and of the view's sampler."""
    fields = " ".join("%s=%.9g" % item for item in sorted(params.items()))
    sampler = {"ron": view["sampler_ron"], "pedestal_a": view["pedestal_a"], "pedestal_b": view["pedestal_b"]}
    with open(path, "w") as handle:
        handle.write(".model %s readout_model %s\n" % (name, fields))
        handle.write(".model sampler_params readout_sampler vth={vdd/2} %s\n"
                     % " ".join("%s=%.9g" % item for item in sorted(sampler.items())))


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


def plate_units(netlist_text):
    """The MIM units of the servo integrator's p plate in the corner's netlist, as deck lines on node cal."""
    units = re.findall(r"^x\S+\s+izp2\s+vss\s+(sky130_fd_pr__cap_mim_m3_1\s+.*)$", netlist_text, re.M | re.I)
    if not units:
        raise ModelError("the netlist holds no integrator plate units on izp2")
    return ["xcal%d cal 0 %s" % (k, unit.strip()) for k, unit in enumerate(units)]


def simulate_blocks(work, boost=False):
    """Simulate each block on its own bench at the corner; return the model's and the view's parameters.

    The servo's slew aid, which acts only in boost, is measured when `boost` is set.
    """
    blocks = {}
    for name, deck, wanted in BLOCK_DECKS:
        print("model: %s block on its own bench, loaded by its next stage" % name)
        log = trim_bench.simulate(deck_body(deck), os.path.join(work, "block_%s" % name))
        blocks.update(figures(log, "block_", wanted, PEDESTALS if name == "output" else ()))

    print("model: offset servo at code 11, with its integrator plate's units from the netlist")
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        units = plate_units(handle.read())
    body = deck_body(SERVO_DECK).replace("\n.control\n", "\n%s\n\n.control\n" % "\n".join(units), 1)
    if body.count(AID_MARKER) != 1:
        raise ModelError("%s has no single '%s' section" % (SERVO_DECK, AID_MARKER))
    if not boost:
        print("model: the slew aid is left out, because this bench never asserts boost")
        body = body[:body.index(AID_MARKER)] + body[body.index("\n.endc", body.index(AID_MARKER)) + 1:]
    log = trim_bench.simulate(body, os.path.join(work, "block_servo"))
    servo = figures(log, "servo_", SERVO_FIGURES + (AID_FIGURES if boost else ()))
    return parameters(blocks, servo, float(os.environ.get("SIGNOFF_VDD", "1.8")))


def block_parameters(work, boost=False):
    """The model's parameters at the corner, from this bench's own block runs in its folder."""
    os.makedirs(work, exist_ok=True)
    params, view = simulate_blocks(work, boost)
    for name, value in sorted(params.items()) + sorted(view.items()):
        print("model: %s %.6g" % (name, value))
    write_parameters(params, view, os.path.join(work, "model_params.spice"))
    return params, view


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


def model_body(path, osdi, **params):
    """A model deck with the view, its parameters and the compiled model in its own folder's terms."""
    body = deck_body(path, vdd=os.environ.get("SIGNOFF_VDD", "1.8"), **params)
    replacements = (
        (r"^pre_osdi readout\.osdi$", "pre_osdi %s" % os.path.abspath(osdi)),
        (r"^\.include %s$" % re.escape(MODEL_VIEW), ".include %s" % os.path.abspath(MODEL_VIEW)),
    )
    for pattern, line in replacements:
        body, count = re.subn(pattern, line, body, flags=re.M)
        if count != 1:
            raise ModelError("%s has no single line matching %s" % (path, pattern))
    return body


def run_model(folder, params, view, osdi, trimcode=8):
    """One chain record of the model's own chain deck; returns its settled gain."""
    os.makedirs(folder, exist_ok=True)
    write_parameters(params, view, os.path.join(folder, "model_params.spice"))
    body = model_body(MODEL_DECK, osdi, trimcode=trimcode)
    record = run_deck(folder, "chain.sp", "model chain record", body, "chain.txt", "model")
    time, value = measure.read_wrdata(record)
    return measure.record_gain(time, value, trim_bench.FIRST_EDGE, trim_bench.STEP)


def on_view(body, view):
    """A harness deck body with the macro's view swapped: the transistors or the model."""
    with open(HARNESS) as handle:
        harness = handle.read()
    line = ".include %s" % TRANSISTOR_VIEW
    if harness.count(line + "\n") != 1:
        raise ModelError("%s has no single line '%s'" % (HARNESS, line))
    if view == "model":
        harness = harness.replace(line + "\n", ".include %s\n" % MODEL_VIEW)
    body, count = re.subn(r"^\.include %s$" % re.escape(HARNESS), lambda _: harness, body, flags=re.M)
    if count != 1:
        raise ModelError("the deck has no single .include %s" % HARNESS)
    return body


def harness_run(deck, folder, view, work, gaincode=None):
    """Run a harness deck on one view of the macro; return the ngspice log.

    The model view reads the parameters and the compiled model that block_parameters and
    compile_model left in `work`.
    """
    body = deck_body(deck, **({} if gaincode is None else {"gaincode": gaincode}))
    body = on_view(body, view)
    preamble, init = [], []
    if view == "model":
        preamble = [".include %s" % os.path.abspath(os.path.join(work, "model_params.spice"))]
        init = ["osdi %s" % os.path.abspath(os.path.join(work, "readout.osdi"))]
    return trim_bench.simulate(body, folder, preamble, init=init)


def chain_gain(folder, view, work, gaincode, nominal):
    """Settled step gain of the chain bench at one gain code on one view."""
    harness_run(CHAIN_DECK, folder, view, work, gaincode)
    time, value = measure.read_wrdata(os.path.join(folder, "chain.txt"))
    return measure.record_gain(time, value, trim_bench.FIRST_EDGE, trim_bench.STEP,
                               gain_range=(0.85 * nominal, 1.15 * nominal))


def passband(folder, view, work):
    """(-3 dB bandwidth in MHz, high-pass corner in kHz at 60 dB, high-pass corners in kHz at codes
    00, 01 and 10) from the ac bench on one view."""
    log = harness_run(AC_DECK, folder, view, work)
    found = {}
    for name, count in (("bw_mhz", 1), ("fhp_khz", 1), ("fhp_code_khz", 3)):
        values = re.findall(r"^%s\s*=\s*(\S+)\s*$" % name, log, re.M)
        if len(values) != count:
            raise ModelError("the ac bench on the %s printed %s %d times, not %d" % (view, name, len(values), count))
        try:
            found[name] = [float(value) for value in values]
        except ValueError:
            raise ModelError("the ac bench on the %s printed %s = %s" % (view, name, ", ".join(values)))
        if not all(math.isfinite(value) and value > 0 for value in found[name]):
            raise ModelError("the ac bench on the %s printed %s = %s" % (view, name, found[name]))
    return found["bw_mhz"][0], found["fhp_khz"][0], found["fhp_code_khz"]


def error_pct(model, transistors):
    """Magnitude of the model's relative error against the transistors, in percent."""
    if not (math.isfinite(model) and math.isfinite(transistors) and transistors > 0):
        raise ModelError("cannot compare %r with %r" % (model, transistors))
    return abs(100 * (model / transistors - 1))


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


def chain_noise(work):
    """The chain's input-referred .noise density at 1 MHz at the corner, in V/rtHz."""
    log = trim_bench.simulate(deck_body(NOISE_DECK), os.path.join(work, "noise"))
    return 1e-9 * figures(log, "en_", ("nv",))["nv"]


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
    body = model_body(RECORD_DECK, osdi, trimcode=trimcode, **params)

    # Hold the sampler closed and print the output where the switch would open, because the
    # clock's edges cost three quarters of the CPU. Closed, outp follows the model's follower
    # within a nanosecond, so each printed point is the held sample less its pedestal.
    replacements = (
        (r"^%s$" % re.escape(SAMPLER_CLOCK), "vclk clk 0 {vdd}"),
        (r"^tran 50n \S+$", "tran 50n %g %g %g" % (stop, TRACK_END, MAX_STEP)),
    )
    for pattern, line in replacements:
        body, count = re.subn(pattern, line, body, flags=re.M)
        if count != 1:
            raise ModelError("%s has no single line matching %s" % (RECORD_DECK, pattern))
    return body


def record_samples(folder, params, view, osdi, noise, stop=RECORD_LENGTH, clocked=False, **deck_params):
    """Held samples of one long model record with `noise` (time, value) in series with the input.

    The sampler is held closed unless `clocked`; deck_params set record.sp's .param lines.
    """
    os.makedirs(folder, exist_ok=True)
    write_parameters(params, view, os.path.join(folder, "model_params.spice"))
    numpy.savetxt(os.path.join(folder, "noise.txt"), numpy.column_stack(noise), fmt="%.9g")
    if clocked:
        body = model_body(RECORD_DECK, osdi, **deck_params)
        body, count = re.subn(r"^tran 50n \S+$", "tran 50n %g" % stop, body, flags=re.M)
        if count != 1:
            raise ModelError("%s has no single tran line" % RECORD_DECK)
    else:
        body = record_body(stop, osdi, **deck_params)
    record = run_deck(folder, "record.sp", "model long record", body, "record.txt", "model record")

    # Clocked, the deck prints on a 50 ns grid 5 ns before each sampling edge, in the hold phase.
    # Held closed, the switch never leaves its pedestal, so the samples take its slope here.
    time, value = measure.read_wrdata(record)
    if clocked:
        return measure.held_samples(time, value, trim_bench.FIRST_EDGE, guard=5e-9)
    slope = pedestal_slope(view, float(os.environ.get("SIGNOFF_VDD", "1.8")))
    return (1 + slope) * measure.held_samples(time, value, trim_bench.FIRST_EDGE, guard=TRACK_GUARD)


def run_record(folder, params, view, osdi, noise, stop=RECORD_LENGTH, clocked=False):
    """Chop-phase differences of one long record, as record_samples takes it."""
    return phase_differences(record_samples(folder, params, view, osdi, noise, stop, clocked))


def settled_offset(samples, periods=OFFSET_PERIODS, per_half=10):
    """Mean of the held samples over the last `periods` whole chop periods."""
    count = periods * 2 * per_half
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < count or not numpy.all(numpy.isfinite(samples[-count:])):
        raise measure.MeasurementError("the record holds fewer than %d finite samples" % count)
    return samples[-count:].mean()


def main_record(work, params, view, osdi, density):
    """The long records: flicker against white noise, and gm1's load mismatch under full scale."""
    time, white, flicker = input_noise(RECORD_LENGTH + 1e-6, NOISE_STEP, density, FLICKER_CORNER,
                                       RECORD_SEED)

    print("model_record: %g ms record, white input noise alone" % (RECORD_LENGTH * 1e3))
    plain = run_record(os.path.join(work, "record_white"), params, view, osdi, (time, white))
    print("model_record: %g ms record, white and 1/f input noise" % (RECORD_LENGTH * 1e3))
    both = run_record(os.path.join(work, "record_flicker"), params, view, osdi, (time, white + flicker))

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
    planted = dict(params, ioff1=LOAD_MISMATCH * params["itail_11"] / 2)
    samples = record_samples(os.path.join(work, "record_mismatch"), planted, view, osdi, (time, 0 * white),
                             step=FULL_SCALE_STEP)
    print("offset_mismatch_mv = %.5g" % abs(1e3 * settled_offset(samples)))


def layout_state():
    """'extracted' when the corner's netlist holds gain_cell's extraction, else 'schematic'."""
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        text = handle.read()
    return "extracted" if re.search(r"^\*\s*gain_cell, extracted", text, re.M | re.I) else "schematic"


def main():
    work = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    state = layout_state()
    print("model: corner %s, blocks on transistors with gain_cell %s" % (corner, state))
    block_parameters(work)
    compile_model(work)

    # held-step gain at every gain code on both views of the chain bench
    errors = {}
    for code, nominal, name in CODES:
        gains = {}
        for view in ("model", "transistors"):
            print("model: chain bench at gain code %d on the %s" % (code, view))
            gains[view] = chain_gain(os.path.join(work, "chain_%s_%d" % (view, code)), view, work, code, nominal)
        errors[name] = error_pct(gains["model"], gains["transistors"])
        print("model: gain code %d, model %.4f, transistors %.4f" % (code, gains["model"], gains["transistors"]))
        if code == 3:
            print("model_gain = %.4f" % gains["model"])
            print("chain_gain_%s = %.4f" % (state, gains["transistors"]))
    print("gain_error_pct = %.4f" % errors["60"])
    print("gain40_error_pct = %.4f" % max(errors["40_01"], errors["40_10"]))
    print("gain20_error_pct = %.4f" % errors["20"])

    # passband at 60 dB on both views of the ac bench
    bands = {}
    for view in ("model", "transistors"):
        print("model: ac bench on the %s" % view)
        bands[view] = passband(os.path.join(work, "ac_%s" % view), view, work)
        print("model: %s, bandwidth %.4g MHz, high-pass corner %.4g kHz at 60 dB, %s kHz at codes 00, 01 and 10"
              % (view, bands[view][0], bands[view][1], ", ".join("%.4g" % value for value in bands[view][2])))
    print("bw_error_pct = %.4f" % error_pct(bands["model"][0], bands["transistors"][0]))
    print("fhp_error_pct = %.4f" % error_pct(bands["model"][1], bands["transistors"][1]))
    print("fhp_codes_error_pct = %.4f" % max(error_pct(model, transistors) for model, transistors
                                             in zip(bands["model"][2], bands["transistors"][2])))


if __name__ == "__main__":
    try:
        main()
    except (ModelError, measure.MeasurementError, trim_bench.SimulationError, KeyError, OSError) as error:
        print("model: %s" % error)
        sys.exit(1)
