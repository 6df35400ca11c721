"""Settled step gain and plateau flatness of the chain bench's held samples."""

import os
import sys

sys.path.insert(0, os.getcwd())

from readout import measure  # noqa: E402
from readout.trim_bench import FIRST_EDGE, STEP  # noqa: E402


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "chain.txt")
    print("chain: reading %s" % path)
    time, value = measure.read_wrdata(path)
    samples = measure.held_samples(time, value, FIRST_EDGE)
    high, low = measure.chopped_levels(samples)
    print("chain: high %.5f V, low %.5f V over %d samples" % (high.mean(), low.mean(), samples.size))
    gain = measure.step_gain(high, low, STEP)
    print("gain = %.3f" % gain)
    print("plateau_spread_pct = %.4f" % measure.plateau_spread(high, low))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        print("chain: %s" % error)
        sys.exit(1)
