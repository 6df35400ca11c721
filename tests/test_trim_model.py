"""Tests of the trim search on the model with input noise."""

import math
import os
import pathlib
import subprocess

import numpy
import pytest

from readout import measure, model_bench, trim_bench, trim_model
from test_model import IDEAL, VIEW, osdi  # noqa: F401

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
# en_nv of tests/cases/noise_tt.log, and 4kTR of 5 kOhm at 27 C
CHAIN_NV = 13.583871053
SOURCE_NV = 9.1039


def test_source_density_known_answer():
    assert 1e9 * trim_model.source_density(27) == pytest.approx(SOURCE_NV, rel=1e-3)
    # density goes as the square root of the absolute temperature
    ratio = trim_model.source_density(85) / trim_model.source_density(-20)
    assert ratio == pytest.approx(math.sqrt(358.15 / 253.15), rel=1e-9)


def noise_log(monkeypatch, text):
    """Stand in for the noise deck's run with a log."""
    folders = []

    def simulate(body, folder, *rest, **options):
        folders.append(folder)
        return text
    monkeypatch.setattr(trim_bench, "simulate", simulate)
    return folders


def test_chain_noise_of_the_tt_log(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    print("reading en_nv of the tt noise log")
    folders = noise_log(monkeypatch, (CASES / "noise_tt.log").read_text())
    chain = model_bench.chain_noise(str(tmp_path))
    assert 1e9 * chain == pytest.approx(CHAIN_NV, rel=1e-9)
    assert folders == [str(tmp_path / "noise")]
    assert 1e9 * math.hypot(chain, trim_model.source_density(27)) == pytest.approx(16.352, rel=1e-3)


@pytest.mark.parametrize("line, fault", [
    ("noise: point 10 is not at 1 MHz\n", "missing"),
    ("en_nv = \n", "blank"),
    ("en_nv = nan\n", "not finite"),
    ("en_nv = -1.3583871053e+01\n", "negative"),
    ("en_nv = 13.58nV\n", "garbled"),
    ("en_nv = 1.3583871053e+01\nen_nv = 1.3583871053e+01\n", "repeated"),
    ("", "empty log"),
])
def test_chain_noise_refuses_a_bad_figure(tmp_path, monkeypatch, line, fault):
    monkeypatch.chdir(ROOT)
    print("noise log with a %s en_nv" % fault)
    text = (CASES / "noise_tt.log").read_text().replace("en_nv = 1.3583871053e+01\n", line)
    noise_log(monkeypatch, text if fault != "empty log" else "")
    with pytest.raises(model_bench.ModelError):
        model_bench.chain_noise(str(tmp_path))


def unclocked_record(gain, periods, sigma=0.0, seed=9, high_first=True, step=trim_bench.STEP):
    """The follower's output on the trial record's grid, 31 ns into each clock period.

    The chop starts high at 0.1 us, and every point carries its own draw of white noise.
    """
    time = model_bench.TRACK_END + 50e-9 * numpy.arange(periods * 20 + 3)
    phase = numpy.floor((time - 0.1e-6) / 0.5e-6) % 2
    level = numpy.where(phase == 0, 0.5, -0.5) * gain * step
    if not high_first:
        level = -level
    noise = numpy.random.default_rng(seed).standard_normal(time.size) * sigma
    return time, level + noise + 0.05


def trial(time, value):
    """trim_model.trial_gain on the samples that the record's reader takes."""
    samples = measure.held_samples(time, value, trim_bench.FIRST_EDGE, guard=model_bench.TRACK_GUARD)
    return trim_model.trial_gain(samples)


def test_trial_gain_without_noise():
    gain, error = trial(*unclocked_record(1012.5, 150))
    assert gain == pytest.approx(1012.5, rel=1e-9)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_trial_gain_known_noise():
    print("3100 chop periods, 30 mV rms a sample on a 0.4 V step")
    sigma = 0.03
    gain, error = trial(*unclocked_record(1000.0, 3100, sigma=sigma))

    # two means of five independent samples a period, over 3000 periods
    expected = 100 * sigma * math.sqrt(2 / 5) / math.sqrt(3000) / 0.4
    assert error == pytest.approx(expected, rel=0.1)
    assert abs(gain / 1000.0 - 1) < 4 * expected / 100


def test_trial_gain_refuses_a_swapped_phase():
    with pytest.raises(measure.MeasurementError):
        trial(*unclocked_record(1000.0, 150, high_first=False))


def test_trial_gain_refuses_a_short_record():
    with pytest.raises(measure.MeasurementError):
        trial(*unclocked_record(1000.0, 105))


def test_trial_gain_refuses_a_garbled_record():
    time, value = unclocked_record(1000.0, 150, sigma=0.03)
    value[1234] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        trial(time, value)
    time, value = unclocked_record(1000.0, 150)
    with pytest.raises(measure.MeasurementError):
        trial(time[::-1], value)


def test_record_body_holds_the_sampler_closed(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_VDD", "1.6")
    body = model_bench.record_body(3.10015e-3, "build/readout.osdi", trimcode=13)
    assert ".param trimcode=13\n" in body and ".param vdd=1.6\n" in body
    assert "\nvclk clk 0 {vdd}\n" in body and "pulse(0 {vdd}" not in body
    assert "\ntran 50n 0.00310015 3.1e-08 1e-08\n" in body
    assert "\npre_osdi %s\n" % os.path.join(str(ROOT), "build/readout.osdi") in body


def test_record_body_refuses_another_clock(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    deck = tmp_path / "record.sp"
    text = (ROOT / model_bench.RECORD_DECK).read_text()
    deck.write_text(text.replace("pulse(0 {vdd} 5n 2n 2n 23n 50n)", "pulse(0 {vdd} 5n 2n 2n 20n 50n)"))
    monkeypatch.setattr(model_bench, "RECORD_DECK", str(deck))
    with pytest.raises(model_bench.ModelError):
        model_bench.record_body(1e-3, "x.osdi")


@pytest.fixture
def fake_record_run(monkeypatch):
    """Stand in for ngspice on the trial deck with a given record, or none; keep each deck."""
    decks = []

    def install(record):
        def run(command, cwd, stdout, stderr, check):
            decks.append(open(os.path.join(cwd, command[-1])).read())
            if record is not None:
                numpy.savetxt(os.path.join(cwd, "record.txt"), numpy.column_stack(record))
            return subprocess.CompletedProcess(command, 0)
        monkeypatch.setattr(model_bench.subprocess, "run", run)
    return install, decks


def test_noisy_trial_reads_its_record(tmp_path, fake_record_run, monkeypatch):
    monkeypatch.chdir(ROOT)
    install, decks = fake_record_run
    install(unclocked_record(991.3, 150))
    gain = trim_model.noisy_trial(str(tmp_path), IDEAL, VIEW, "x.osdi", 5, 16e-9, 7, periods=50, log=None)
    assert gain == pytest.approx(991.3, rel=1e-9)
    assert ".param trimcode=5\n" in decks[0]

    # the noise file covers the record, with the density asked for
    noise = numpy.loadtxt(tmp_path / "noise.txt")
    assert noise[-1, 0] >= 150.15e-6
    assert noise[:, 1].std() == pytest.approx(16e-9 * math.sqrt(0.5 / model_bench.NOISE_STEP), rel=0.02)


def test_noisy_trial_missing_record_fails(tmp_path, fake_record_run, monkeypatch):
    monkeypatch.chdir(ROOT)
    # a record left by an earlier run must not be read
    numpy.savetxt(tmp_path / "record.txt", numpy.column_stack(unclocked_record(1000.0, 150)))
    install, _ = fake_record_run
    install(None)
    with pytest.raises(measure.MeasurementError):
        trim_model.noisy_trial(str(tmp_path), IDEAL, VIEW, "x.osdi", 8, 16e-9, 7, periods=50, log=None)


def test_noisy_trial_garbled_record_fails(tmp_path, fake_record_run, monkeypatch):
    monkeypatch.chdir(ROOT)
    install, _ = fake_record_run
    time, value = unclocked_record(1000.0, 150)
    value[2000] = numpy.inf
    install((time, value))
    with pytest.raises(measure.MeasurementError):
        trim_model.noisy_trial(str(tmp_path), IDEAL, VIEW, "x.osdi", 8, 16e-9, 7, periods=50, log=None)


@pytest.fixture
def noise_bench(tmp_path, monkeypatch):
    """main_records with the blocks, the compiler, the noise deck and the long records stood in for."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(model_bench, "block_parameters", lambda work: (dict(IDEAL), dict(VIEW)))
    monkeypatch.setattr(model_bench, "compile_model", lambda folder: "x.osdi")
    log = {"text": (CASES / "noise_tt.log").read_text(), "records": []}
    monkeypatch.setattr(trim_bench, "simulate", lambda body, folder, *rest, **options: log["text"])
    monkeypatch.setattr(model_bench, "main_record",
                        lambda work, params, view, osdi, density: log["records"].append(density))
    return log


def model_gain(part, code):
    return 1000.0 * part["a1"] / IDEAL["a1"] / (1 - (code - 8) * IDEAL["trim_step"])


def test_main_records_judge_the_kept_code_without_noise(noise_bench, monkeypatch, capsys):
    # Every trial reads 0.3% low, which moves the plus search one code above its nearest.
    def trial(folder, part, view, osdi, code, density, seed, log=print):
        assert 1e9 * density == pytest.approx(16.352, rel=1e-3)
        return model_gain(part, code) * 0.997
    monkeypatch.setattr(trim_model, "noisy_trial", trial)
    monkeypatch.setattr(model_bench, "run_model",
                        lambda folder, part, view, osdi, trimcode: model_gain(part, trimcode))
    trim_model.main_records()
    printed = capsys.readouterr().out
    assert "noise_density_nv = 16.35" in printed
    assert "code_noise_plus = 3\n" in printed and "code_noise_minus = 14\n" in printed
    plus = 100 * abs(model_gain(trim_model.planted(IDEAL, 0.03), 3) / 1000 - 1)
    minus = 100 * abs(model_gain(trim_model.planted(IDEAL, -0.03), 14) / 1000 - 1)
    assert plus == pytest.approx(0.34, abs=0.01)
    assert "error_plus_noise_pct = %.4f\n" % plus in printed
    assert "error_minus_noise_pct = %.4f\n" % minus in printed
    # the flicker and mismatch records take the chain's own density, without the source's
    assert len(noise_bench["records"]) == 1
    assert 1e9 * noise_bench["records"][0] == pytest.approx(CHAIN_NV, rel=1e-9)


def test_main_records_fail_without_a_noise_figure(noise_bench):
    noise_bench["text"] = noise_bench["text"].replace("en_nv", "en_mv")
    with pytest.raises(model_bench.ModelError):
        trim_model.main_records()


def test_main_records_fail_without_a_temperature(noise_bench, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(KeyError):
        trim_model.main_records()


def test_unclocked_trial_matches_the_clocked_record(tmp_path, osdi, monkeypatch):  # noqa: F811
    monkeypatch.chdir(ROOT)
    # The cells' second-order responses pass some 50 mV rms of noise a sample, so the trial needs
    # 800 periods to hold its levels' spread under 2% of the step.
    print("0.9 ms noisy record, sampler clocked and held closed")
    periods, density, seed = 800, 16e-9, 4
    # a pedestal of +0.5% of the level, which the clocked record holds and the unclocked one adds
    a, b = model_bench.pedestal((0.6, 0.3), (-0.002, -0.0035), 1.8)
    view = dict(VIEW, pedestal_a=a, pedestal_b=b)
    gain = trim_model.noisy_trial(str(tmp_path / "unclocked"), IDEAL, view, osdi, 8, density, seed,
                                periods=periods)

    stop = (model_bench.SETTLE_PERIODS + periods) * measure.CHOP_PERIOD + 0.15e-6
    time, white, _ = model_bench.input_noise(stop + 1e-6, model_bench.NOISE_STEP, density,
                                             model_bench.FLICKER_CORNER, seed)
    differences = model_bench.run_record(str(tmp_path / "clocked"), IDEAL, view, osdi, (time, white), stop=stop,
                                         clocked=True)
    assert differences.size == periods

    # same noise, so only the solver's steps part them; the noise alone is about 0.5% here
    assert differences.std(ddof=1) > 0.01
    assert gain == pytest.approx(differences.mean() / trim_bench.STEP, rel=3e-4)
    assert gain == pytest.approx(1005.0, rel=3e-3)
