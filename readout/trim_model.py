"""Trim search on the model with planted gain errors."""

import math
import os
import resource
import sys

from readout import measure, model_bench, trim, trim_bench

PLANTED = (("plus", 0.03), ("minus", -0.03))
BOLTZMANN = 1.380649e-23
# detector source, 2 x 2.5 kOhm
SOURCE_RESISTANCE = 5e3
# readout_ctrl's trim code after reset
RESET_CODE = 8
# noisy trials: chop periods measured after the servo settles, and a seed base for each search
TRIAL_PERIODS = 3000
NOISE_SEEDS = {"plus": 1100, "minus": 1200}


def planted(params, error):
    """The model's parameters with the input cell's gain off by `error`."""
    changed = dict(params)
    changed["a1"] = params["a1"] * (1 + error)
    return changed


def trimmed_error(gain_at, target=trim.TARGET, log=print):
    """Run the search and return (code, gain, error in percent) of the code that the part keeps.

    Where the procedure refuses, no code is written, so the part keeps readout_ctrl's reset
    code 8, and its gain there is the figure.
    """
    gains = {}

    def measured(code):
        gains[code] = gain_at(code)
        return gains[code]

    try:
        code, gain, _ = trim.search(measured, target=target, log=log)
    except trim.TrimError as error:
        if log:
            log("trim_model: the procedure refuses (%s), so the part keeps code %d" % (error, RESET_CODE))
        code = RESET_CODE
        gain = gains[code] if code in gains else gain_at(code)
    if not math.isfinite(gain):
        raise measure.MeasurementError("the gain at code %d is %r" % (code, gain))
    return code, gain, 100 * abs(gain / target - 1)


def source_density(temp, resistance=SOURCE_RESISTANCE):
    """Thermal noise density of the source resistance at `temp` Celsius, in V/rtHz."""
    if not (math.isfinite(temp) and temp > -273.15):
        raise model_bench.ModelError("temperature %r C is not usable" % temp)
    return math.sqrt(4 * BOLTZMANN * (temp + 273.15) * resistance)


def trial_gain(samples, step=trim_bench.STEP, skip=model_bench.SETTLE_PERIODS):
    """Gain of the held samples of a long record.

    Returns the gain from every chop period after the first `skip`, and its standard error
    in percent from the spread of the periods.
    """
    per_period = int(round(measure.CHOP_PERIOD / measure.SAMPLE_PERIOD))
    differences = model_bench.phase_differences(samples, skip=skip)
    kept = samples[skip * per_period:(skip + differences.size) * per_period]
    high, low = measure.chopped_levels(kept)
    gain = measure.step_gain(high, low, step)
    spread = differences.std(ddof=1) / math.sqrt(differences.size)
    return gain, 100 * spread / differences.mean()


def noisy_trial(folder, params, view, osdi, code, density, seed, periods=TRIAL_PERIODS, log=print):
    """One long model record at `code` with seeded white noise at the input; returns its gain."""
    stop = (model_bench.SETTLE_PERIODS + periods) * measure.CHOP_PERIOD + 0.15e-6
    time, white, _ = model_bench.input_noise(stop + 1e-6, model_bench.NOISE_STEP, density,
                                             model_bench.FLICKER_CORNER, seed)
    samples = model_bench.record_samples(folder, params, view, osdi, (time, white), stop, trimcode=code)
    gain, error = trial_gain(samples)
    if log:
        log("trim_noise: code %2d, seed %d, %d periods: gain %.2f, standard error %.3f%%"
            % (code, seed, periods, gain, error))
    return gain


def main_records():
    """The long records at the corner: the trim with input noise, then model_bench's records."""
    work = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    temp = float(os.environ["SIGNOFF_TEMP"])
    print("model_record: model parameters from the blocks at corner %s" % corner)
    params, view = model_bench.block_parameters(work)
    osdi = model_bench.compile_model(work)

    # size the input noise from the chain's .noise at the corner
    print("model_record: input-referred noise of the chain from %s at the corner" % model_bench.NOISE_DECK)
    chain = model_bench.chain_noise(work)
    density = math.hypot(chain, source_density(temp))
    print("model_record: chain %.2f nV/rtHz at 1 MHz (.noise, source noiseless)" % (1e9 * chain))
    print("model_record: source %.2f nV/rtHz (4kTR of 2 x 2.5 kOhm at %g C)"
          % (1e9 * source_density(temp), temp))
    print("noise_chain_nv = %.4f" % (1e9 * chain))
    print("noise_density_nv = %.4f" % (1e9 * density))

    for name, error in PLANTED:
        print("model_record: trim search with a planted gain error of %+.0f%% and white input noise" % (100 * error))
        part = planted(params, error)
        code, gain, _ = trimmed_error(
            lambda c: noisy_trial(os.path.join(work, "noise_%s_%02d" % (name, c)), part, view, osdi, c, density,
                                  NOISE_SEEDS[name] + c))

        # judge the kept code on a noise-free record
        clean = model_bench.run_model(os.path.join(work, "clean_%s_%02d" % (name, code)), part, view, osdi,
                                      trimcode=code)
        print("model_record: code %d reads %.2f with noise and %.3f without" % (code, gain, clean))
        print("code_noise_%s = %d" % (name, code))
        print("error_%s_noise_pct = %.4f" % (name, 100 * abs(clean / trim.TARGET - 1)))

    # flicker and load-mismatch records, with the chain's white noise alone, as the source is in neither
    model_bench.main_record(work, params, view, osdi, chain)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("model_record: %.0f s of CPU in ngspice and OpenVAF" % (usage.ru_utime + usage.ru_stime))


def main():
    work = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print("trim_model: model parameters from the blocks at corner %s" % corner)
    params, view = model_bench.block_parameters(work)
    osdi = model_bench.compile_model(work)

    for name, error in PLANTED:
        print("trim_model: planted gain error %+.0f%% on the model" % (100 * error))
        part = planted(params, error)
        code, gain, off = trimmed_error(
            lambda c: model_bench.run_model(os.path.join(work, "%s_%02d" % (name, c)), part, view, osdi, trimcode=c))
        print("trim_model: code %d gives %.3f on the model" % (code, gain))
        print("code_%s = %d" % (name, code))
        print("error_%s_pct = %.4f" % (name, off))


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["records"]:
            main_records()
        else:
            main()
    except (model_bench.ModelError, measure.MeasurementError, trim_bench.SimulationError,
            KeyError, ValueError, OSError) as error:
        print("trim_model: %s" % error)
        sys.exit(1)
