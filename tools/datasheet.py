"""Datasheet curves."""

import math
import os
import re
import subprocess
import sys

import numpy

sys.path.insert(0, os.getcwd())

from readout import measure, settle_model, trim_bench  # noqa: E402

CONFIG = "tools/curves.toml"
WORK = "build/datasheet"
OUT = "doc/datasheet"
TT_BENCHES = ["curve_gain_ac", "curve_noise", "curve_trim", "curve_load", "chain", "settle_model"]
THD_CORNER = "ss_cold"
TRIM_CODES = 16
BOLTZMANN = 1.380649e-23

# thd bench: four periods of 1 MHz from the edge after 1.1 us, 20 samples a period
THD_FIRST_EDGE = 1.105e-6
THD_CYCLES = 4
THD_PER_CYCLE = 20


class DatasheetError(RuntimeError):
    """A curve's data is missing or unreadable."""


def run_benches():
    """Simulate the curves' benches, and stop if signoff reports a failure."""
    jobs = [(TT_BENCHES, "tt"), (["thd"], THD_CORNER)]
    for benches, corner in jobs:
        command = ["signoff", "sim", CONFIG] + benches + ["--corner", corner, "-j", "2",
                                                          "--out", os.path.join(WORK, corner)]
        print("datasheet: %s" % " ".join(command))
        result = subprocess.run(command, check=False)
        if result.returncode != 0:
            raise DatasheetError("signoff sim failed for %s at %s" % (", ".join(benches), corner))


def run_folder(bench, corner):
    return os.path.join(WORK, corner, "spec", bench, corner)


def trim_gains(text):
    """Gain at each trim code from the curve_trim bench's log."""
    gains = {}
    for code, gain in re.findall(r"^trim_code (\d+) gain (\S+)$", text, re.M):
        value = float(gain)
        if not numpy.isfinite(value) or value <= 0:
            raise DatasheetError("trim code %s has gain %s" % (code, gain))
        gains[int(code)] = value
    if sorted(gains) != list(range(TRIM_CODES)):
        raise DatasheetError("trim gains for codes %s, not 0 to %d" % (sorted(gains), TRIM_CODES - 1))
    return [gains[code] for code in range(TRIM_CODES)]


def held_noise(frequency, density):
    """rms of the held samples from the output's noise density, every band folded into them."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape or not numpy.all(numpy.diff(frequency) > 0):
        raise DatasheetError("the output noise spectrum is not a rising sweep")
    if not (numpy.all(numpy.isfinite(density)) and numpy.all(density >= 0)):
        raise DatasheetError("the output noise spectrum holds a bad density")
    power = density ** 2
    return math.sqrt(float(numpy.sum((power[1:] + power[:-1]) / 2 * numpy.diff(frequency))))


def hold_ktc(temp=27.0, capacitance=1e-12):
    """rms differential kT/C of two hold capacitors."""
    return math.sqrt(2 * BOLTZMANN * (temp + 273.15) / capacitance)


def figure(pyplot, title):
    fig, axis = pyplot.subplots(figsize=(5.0, 3.2), dpi=90)
    axis.set_title(title, fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    return fig, axis


def commit():
    """The commit that the curves come from, marked when the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          check=False).stdout.strip()
    if not head:
        raise DatasheetError("the tree is not a git checkout, so the curves cannot name their commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True, check=False).stdout.strip()
    return head + (" with changes" if dirty else "")


def save(fig, name, source):
    path = os.path.join(OUT, name)
    fig.text(0.99, 0.01, "make datasheet, commit %s" % source, fontsize=6, ha="right", va="bottom",
             color="grey")
    fig.tight_layout()
    fig.savefig(path)
    print("datasheet: wrote %s" % path)


def plot_all():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    os.makedirs(OUT, exist_ok=True)
    source = commit()

    # gain against frequency
    fig, axis = figure(pyplot, "Gain against frequency, tt, gain_cell extracted")
    for code, label in ((3, "60 dB"), (1, "40 dB"), (0, "20 dB")):
        path = os.path.join(run_folder("curve_gain_ac", "tt"), "gain_ac_%d.txt" % code)
        frequency, gain = measure.read_wrdata(path)
        axis.semilogx(frequency, 20 * numpy.log10(gain), label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.legend(fontsize=8)
    save(fig, "gain_ac.png", source)

    # held step response
    time, value = measure.read_wrdata(os.path.join(run_folder("chain", "tt"), "chain.txt"))
    fig, axis = figure(pyplot, "Held output, 0.4 mV chopped step at 60 dB, tt")
    axis.plot(time * 1e6, value * 1e3, linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("outp - outn (mV)")
    save(fig, "step.png", source)

    # noise spectrum
    frequency, noise = measure.read_wrdata(os.path.join(run_folder("curve_noise", "tt"), "noise_spectrum.txt"))
    fig, axis = figure(pyplot, "Input-referred noise at 60 dB, tt (.noise estimate)")
    axis.loglog(frequency, noise * 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise (nV/rtHz)")
    axis.set_xlim(1e3, 1e7)
    save(fig, "noise.png", source)

    # held-sample noise estimate: the whole output spectrum folds into the samples
    frequency, output = measure.read_wrdata(os.path.join(run_folder("curve_noise", "tt"), "output_noise.txt"))
    held = held_noise(frequency, output)
    print("datasheet: held samples carry %.1f mV rms differential at 60 dB, tt (.noise with the switch closed, "
          "folded); the hold capacitors' kT/C alone is %.0f uV" % (1e3 * held, 1e6 * hold_ktc()))

    # spectrum of the thd bench's held samples
    time, value = measure.read_wrdata(os.path.join(run_folder("thd", THD_CORNER), "thd.txt"))
    samples = measure.held_samples(time, value, THD_FIRST_EDGE)
    if samples.size < THD_CYCLES * THD_PER_CYCLE:
        raise DatasheetError("only %d held samples in the thd record" % samples.size)
    samples = samples[: THD_CYCLES * THD_PER_CYCLE]
    spectrum = numpy.abs(numpy.fft.rfft(samples - samples.mean()))
    harmonics = numpy.arange(1, spectrum.size // THD_CYCLES + 1)
    bins = harmonics * THD_CYCLES
    bins = bins[bins < spectrum.size]
    level = 20 * numpy.log10(numpy.maximum(spectrum[bins], 1e-12) / spectrum[THD_CYCLES])
    fig, axis = figure(pyplot, "Held-sample spectrum at 0.8 Vpp, 1 MHz, ss_cold")
    floor = 20 * numpy.floor(level.min() / 20) - 20
    axis.bar(bins / THD_CYCLES, level - floor, width=0.5, bottom=floor)
    axis.set_xlabel("harmonic of 1 MHz")
    axis.set_ylabel("level (dBc)")
    save(fig, "thd.png", source)

    # gain against trim code
    with open(os.path.join(run_folder("curve_trim", "tt"), "command.log")) as handle:
        gains = trim_gains(handle.read())
    fig, axis = figure(pyplot, "Held-step 60 dB gain against trim code, tt")
    axis.plot(range(TRIM_CODES), gains, marker="o", markersize=3)
    axis.set_xlabel("trim code")
    axis.set_ylabel("gain")
    save(fig, "trim.png", source)

    # held-step gain with capacitance added on the outputs
    for load in ("0", "1p", "2p", "4p", "8p"):
        time, value = measure.read_wrdata(os.path.join(run_folder("curve_load", "tt"), "load_%s.txt" % load))
        gain = measure.record_gain(time, value, trim_bench.FIRST_EDGE, trim_bench.STEP)
        print("datasheet: %s added on outp and outn, held-step gain %.3f at tt" % (load, gain))

    # gain-change settling on the model under readout_ctrl
    time, vout, boost, gain0, _ = settle_model.read_record(
        os.path.join(run_folder("settle_model", "tt"), "settle", "settle.txt"))
    at, offset = settle_model.offsets(time, vout)
    changes = settle_model.gain_changes(time, gain0)
    if changes.size != 2:
        raise DatasheetError("the settle record holds %d gain changes, not 2" % changes.size)
    fig, axis = figure(pyplot, "Offset after a gain change, 4 mV at the input, tt (model)")
    for change, label in zip(changes, ("00 to 11", "11 to 00")):
        ends = settle_model.crossings(time, boost, boost.max() / 2, rising=False)
        end = ends[ends > change][0]
        span = (at > change) & (at < end + 100e-6)
        axis.plot((at[span] - change) * 1e6, numpy.abs(offset[span]) * 1e3, label=label)
    axis.axvline((end - change) * 1e6, color="grey", linewidth=0.8, linestyle="--")
    axis.set_yscale("log")
    axis.set_ylim(0.01, 5000)
    axis.set_xlabel("time after the change (us), boost ends at the dashed line")
    axis.set_ylabel("|offset| (mV)")
    axis.legend(fontsize=8)
    save(fig, "settle.png", source)
    pyplot.close("all")


def main():
    run_benches()
    plot_all()


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, measure.MeasurementError, OSError) as error:
        print("datasheet: %s" % error)
        sys.exit(1)
