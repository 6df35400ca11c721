"""Trim search on the model with planted gain errors."""

import math
import os
import resource
import sys

from readout import measure, model_bench, trim, trim_bench

PLANTED = (("plus", 0.03), ("minus", -0.03))
NOISE_DECK = "benches/noise.sp"
BOLTZMANN = 1.380649e-23
# detector source, 2 x 2.5 kOhm
SOURCE_RESISTANCE = 5e3
# noisy trials: chop periods measured after the servo settles, and a seed base for each search
TRIAL_PERIODS = 3000
NOISE_SEEDS = {"plus": 1100, "minus": 1200}


def planted(params, error):
    """The model's parameters with the input cell's gain off by `error`."""
    changed = dict(params)
    changed["a1"] = params["a1"] * (1 + error)
    return changed


def trimmed_error(gain_at, target=trim.TARGET, log=print):
    """Run the search and return (code, gain, error in percent) of the code that it keeps.

    A search that cannot land within one step still reports the nearest code that it measured,
    so that the row, not a crash, says how far off it is.
    """
    gains = {}

    def measured(code):
        gains[code] = gain_at(code)
        return gains[code]

    try:
        code, gain, _ = trim.search(measured, target=target, log=log)
    except trim.TrimError as error:
        if log:
            log("trim_model: %s" % error)
        code = min(gains, key=lambda c: (abs(gains[c] - target), c))
        gain = gains[code]
    return code, gain, 100 * abs(gain / target - 1)


def source_density(temp, resistance=SOURCE_RESISTANCE):
    """Thermal noise density of the source resistance at `temp` Celsius, in V/rtHz."""
    if not (math.isfinite(temp) and temp > -273.15):
        raise model_bench.ModelError("temperature %r C is not usable" % temp)
    return math.sqrt(4 * BOLTZMANN * (temp + 273.15) * resistance)


def input_density(log_text, temp):
    """The chain's .noise density at 1 MHz from its log, and that density with the source's added.

    Both in V/rtHz; the log must print en_nv once as a positive number.
    """
    chain = 1e-9 * model_bench.figures(log_text, "en_", ("nv",))["nv"]
    return chain, math.hypot(chain, source_density(temp))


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


def noisy_trial(folder, params, osdi, code, density, seed, periods=TRIAL_PERIODS, log=print):
    """One long model record at `code` with seeded white noise at the input; returns its gain."""
    stop = (model_bench.SETTLE_PERIODS + periods) * measure.CHOP_PERIOD + 0.15e-6
    time, white, _ = model_bench.input_noise(stop + 1e-6, model_bench.NOISE_STEP, density,
                                             model_bench.FLICKER_CORNER, seed)
    samples = model_bench.record_samples(folder, params, osdi, (time, white), stop, trimcode=code)
    gain, error = trial_gain(samples)
    if log:
        log("trim_noise: code %2d, seed %d, %d periods: gain %.2f, standard error %.3f%%"
            % (code, seed, periods, gain, error))
    return gain


def main_noise():
    work = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    temp = float(os.environ["SIGNOFF_TEMP"])
    print("trim_noise: model parameters from the blocks at corner %s" % corner)
    params = model_bench.block_parameters(work)
    osdi = model_bench.compile_model(work)

    # size the input noise
    print("trim_noise: input-referred noise of the chain from %s at the corner" % NOISE_DECK)
    log = trim_bench.simulate(model_bench.deck_body(NOISE_DECK), os.path.join(work, "noise"))
    chain, density = input_density(log, temp)
    print("trim_noise: chain %.2f nV/rtHz at 1 MHz (.noise, source noiseless)" % (1e9 * chain))
    print("trim_noise: source %.2f nV/rtHz (4kTR of 2 x 2.5 kOhm at %g C)"
          % (1e9 * source_density(temp), temp))
    print("noise_density_nv = %.4f" % (1e9 * density))

    for name, error in PLANTED:
        print("trim_noise: planted gain error %+.0f%% on the model, white input noise" % (100 * error))
        part = planted(params, error)
        code, gain, _ = trimmed_error(
            lambda c: noisy_trial(os.path.join(work, "noise_%s_%02d" % (name, c)), part, osdi, c, density,
                                  NOISE_SEEDS[name] + c))

        # judge the kept code on a noise-free record
        clean = model_bench.run_model(os.path.join(work, "clean_%s_%02d" % (name, code)), part, osdi,
                                      trimcode=code)
        print("trim_noise: code %d reads %.2f with noise and %.3f without" % (code, gain, clean))
        print("code_noise_%s = %d" % (name, code))
        print("error_%s_noise_pct = %.4f" % (name, 100 * abs(clean / trim.TARGET - 1)))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("trim_noise: %.0f s of CPU in ngspice and OpenVAF" % (usage.ru_utime + usage.ru_stime))


def main():
    work = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print("trim_model: model parameters from the blocks at corner %s" % corner)
    params = model_bench.block_parameters(work)
    osdi = model_bench.compile_model(work)

    for name, error in PLANTED:
        print("trim_model: planted gain error %+.0f%% on the model" % (100 * error))
        part = planted(params, error)
        code, gain, off = trimmed_error(
            lambda c: model_bench.run_model(os.path.join(work, "%s_%02d" % (name, c)), part, osdi, trimcode=c))
        print("trim_model: code %d gives %.3f on the model" % (code, gain))
        print("code_%s = %d" % (name, code))
        print("error_%s_pct = %.4f" % (name, off))


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["noise"]:
            main_noise()
        else:
            main()
    except (model_bench.ModelError, measure.MeasurementError, trim_bench.SimulationError,
            KeyError, ValueError, OSError) as error:
        print("trim_model: %s" % error)
        sys.exit(1)
