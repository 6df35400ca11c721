"""THD of the thd bench's held samples."""

import os
import sys

sys.path.insert(0, os.getcwd())

from readout import measure, spectrum  # noqa: E402

# four periods of 1 MHz from the rising clock edge after 1.1 us, one period after the tone starts
FIRST_EDGE = 1.105e-6
CYCLES = 4
PER_CYCLE = 20


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "thd.txt")
    print("thd: reading %s" % path)
    time, value = measure.read_wrdata(path)
    samples = measure.held_samples(time, value, FIRST_EDGE)
    if samples.size < CYCLES * PER_CYCLE:
        raise measure.MeasurementError("only %d held samples" % samples.size)
    samples = samples[: CYCLES * PER_CYCLE]
    print("swing_vpp = %.4f" % (2 * spectrum.amplitude(samples, CYCLES)))
    print("thd_db = %.2f" % spectrum.thd_db(samples, CYCLES))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        print("thd: %s" % error)
        sys.exit(1)
