"""Trim search on the model with planted gain errors."""

import os
import sys

from readout import measure, model_bench, trim, trim_bench

PLANTED = (("plus", 0.03), ("minus", -0.03))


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
        main()
    except (model_bench.ModelError, measure.MeasurementError, trim_bench.SimulationError,
            KeyError, OSError) as error:
        print("trim_model: %s" % error)
        sys.exit(1)
