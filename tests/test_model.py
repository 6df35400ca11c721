"""Tests of the model bench and the trim search on the model."""

import math
import os
import pathlib
import re
import shutil
import subprocess

import numpy
import pytest

from readout import measure, model_bench, trim_bench, trim_model
from test_trim_bench import held_record

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
# every gain and response of an ideal 60 dB chain, servo at its design values, and an ideal sampler
IDEAL = {"a1": 10.0, "a2_hi": 10.0, "a2_lo": 1.0, "a3_hi": 10.0, "a3_lo": 1.0, "asf": 1.0,
         "fn1": 12e6, "q1": 0.6, "fn2_hi": 14e6, "q2_hi": 0.6, "fn2_lo": 20e6, "q2_lo": 0.6,
         "fn3_hi": 12e6, "q3_hi": 0.6, "fn3_lo": 20e6, "q3_lo": 0.6, "vout_cm": 0.45,
         "trim_step": 0.0053, "rt_hi": 100e3, "rt_lo": 55e3, "tau_av": 20e-6, "boost_av": 0.5,
         "c_int": 61e-12, "rz": 330e3, "gm2": 29.5e-6, "irange": 24e-6}
# gm1's tail and gm1 scaled with the code so that K gm1 stays put, and 3.2 times in boost
for code, scale in (("11", 1.0), ("10", 1e6 / 5.5e5), ("01", 10.0), ("00", 1e6 / 5.5e4)):
    IDEAL.update({"itail_" + code: 0.72e-9 * scale, "gm1_" + code: 10.2e-9 * scale,
                  "itailb_" + code: 3.2 * 0.72e-9 * scale, "gm1b_" + code: 3.2 * 10.2e-9 * scale})
VIEW = {"sampler_ron": 150.0, "pedestal_a": 0.0, "pedestal_b": 0.0}
BLOCK_FIGURES = sum((wanted for _, _, wanted in model_bench.BLOCK_DECKS), ())


def case_figures():
    blocks = model_bench.figures((CASES / "model_blocks.log").read_text(), "block_",
                                 BLOCK_FIGURES, model_bench.PEDESTALS)
    servo = model_bench.figures((CASES / "model_servo.log").read_text(), "servo_",
                                model_bench.SERVO_FIGURES + model_bench.AID_FIGURES)
    return blocks, servo


def test_figures_of_the_tt_logs():
    print("reading the block and servo figures of the tt logs")
    blocks, servo = case_figures()
    assert blocks["a3_code15"] == pytest.approx(10.6061)
    assert blocks["ped_n"] == pytest.approx(-0.0070653)
    assert servo["range"] == pytest.approx(11.9941e-6)


@pytest.mark.parametrize("line, fault", [("block_a3_code0 = \n", "blank"),
                                         ("block_a3_code0 = nan\n", "not finite"),
                                         ("block_a3_code0 = -9.8\n", "negative"),
                                         ("block_a3_code0 = 9.8V\n", "garbled")])
def test_figures_refuse_a_bad_value(line, fault):
    print("block log with a %s value" % fault)
    text = (CASES / "model_blocks.log").read_text().replace("block_a3_code0 = 9.7913\n", line)
    with pytest.raises(model_bench.ModelError):
        model_bench.figures(text, "block_", BLOCK_FIGURES, model_bench.PEDESTALS)


def test_figures_refuse_a_missing_or_repeated_value():
    text = (CASES / "model_blocks.log").read_text()
    with pytest.raises(model_bench.ModelError):
        model_bench.figures(text.replace("block_fp1", "block_fp0"), "block_", BLOCK_FIGURES)
    with pytest.raises(model_bench.ModelError):
        model_bench.figures(text.replace("block_ped_n", "block_ped_m"), "block_", BLOCK_FIGURES,
                            model_bench.PEDESTALS)
    with pytest.raises(model_bench.ModelError):
        model_bench.figures(text + "block_a1 = 9.9\n", "block_", BLOCK_FIGURES)
    with pytest.raises(model_bench.ModelError):
        model_bench.figures("", "block_", BLOCK_FIGURES)


def test_signed_figures_keep_their_sign():
    found = model_bench.figures("x_p = -0.005\nx_q = 0.002\nx_r = 3\n", "x_", ("r",), ("p", "q"))
    assert found == {"r": 3.0, "p": -0.005, "q": 0.002}
    with pytest.raises(model_bench.ModelError):
        model_bench.figures("x_p = inf\nx_q = 0.002\nx_r = 3\n", "x_", ("r",), ("p", "q"))


def low_pass_points(fn, q):
    """The frequencies where 1 / (1 + j x / q - x^2) falls to 0.707 and to 0.9, on a fine grid."""
    frequency = numpy.geomspace(1e5, 1e9, 400000)
    x = frequency / fn
    gain = 1 / numpy.sqrt((1 - x * x) ** 2 + (x / q) ** 2)
    return (frequency[numpy.flatnonzero(gain >= 0.5 ** 0.5)[-1]],
            frequency[numpy.flatnonzero(gain >= 0.9)[-1]])


@pytest.mark.parametrize("fn, q", [(10e6, 0.8), (5e6, 0.5), (20e6, 1.1), (13e6, 0.45)])
def test_second_order_known_responses(fn, q):
    print("second-order fit of a low pass at %g Hz, q %g" % (fn, q))
    found = model_bench.second_order(*low_pass_points(fn, q))
    assert found[0] == pytest.approx(fn, rel=1e-3)
    assert found[1] == pytest.approx(q, rel=1e-3)


@pytest.mark.parametrize("beyond", [1.0, 1.0002, 1.015])
def test_single_pole_cell_keeps_its_corner(beyond):
    print("a cell at its single pole, the 0.9 point %g times lower still" % beyond)
    corner = 4.372e6
    tenth = corner * math.sqrt(1 / 0.81 - 1) / beyond
    fn, q = model_bench.second_order(corner, tenth)
    x = corner / fn
    gain = 1 / math.sqrt((1 - x * x) ** 2 + (x / q) ** 2)
    assert gain == pytest.approx(0.5 ** 0.5, rel=1e-3)


def test_slower_than_a_single_pole_is_refused():
    corner = 4.372e6
    with pytest.raises(model_bench.ModelError):
        model_bench.second_order(corner, corner * math.sqrt(1 / 0.81 - 1) / 1.05)


def test_second_order_refuses_swapped_or_missing_points():
    half, tenth = low_pass_points(10e6, 0.8)
    with pytest.raises(model_bench.ModelError):
        model_bench.second_order(tenth, half)
    with pytest.raises(model_bench.ModelError):
        model_bench.second_order(float("nan"), tenth)
    with pytest.raises(model_bench.ModelError):
        model_bench.second_order(half, 0.0)


def test_pedestal_source_reproduces_both_points():
    vdd = 1.8
    scale = -(vdd / 2) * model_bench.PEDESTAL_CAP / (model_bench.HOLD_CAP + model_bench.PEDESTAL_CAP)
    for levels, pedestals in (((0.64, 0.25), (-0.0053, -0.0071)), ((0.25, 0.64), (-0.0071, -0.0053)),
                              ((0.6, 0.3), (0.002, -0.004))):
        a, b = model_bench.pedestal(levels, pedestals, vdd)
        for level, value in zip(levels, pedestals):
            assert scale * (a + b * level) == pytest.approx(value, rel=1e-9)
    with pytest.raises(model_bench.ModelError):
        model_bench.pedestal((0.44, 0.44), (-0.005, -0.007), vdd)


def test_plate_units_follow_the_netlist():
    netlist = """.subckt servo_core vdd vss
xcip1 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip2 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=29
xcin1 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends
"""
    lines = model_bench.plate_units(netlist)
    assert lines == ["xcal0 cal 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29",
                     "xcal1 cal 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=29"]
    with pytest.raises(model_bench.ModelError):
        model_bench.plate_units(netlist.replace("izp2", "izq2"))


def test_view_swaps_one_include(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    body = model_bench.deck_body(model_bench.CHAIN_DECK)
    on_model = model_bench.on_view(body, "model")
    on_transistors = model_bench.on_view(body, "transistors")
    assert ".include %s" % model_bench.MODEL_VIEW in on_model
    assert ".include %s" % model_bench.TRANSISTOR_VIEW not in on_model
    assert on_model.replace(".include %s" % model_bench.MODEL_VIEW,
                            ".include %s" % model_bench.TRANSISTOR_VIEW) == on_transistors
    with pytest.raises(model_bench.ModelError):
        model_bench.on_view(body.replace(".include benches/harness.spice", ""), "model")


def test_error_pct_known_and_refused():
    assert model_bench.error_pct(1010.0, 1000.0) == pytest.approx(1.0)
    assert model_bench.error_pct(990.0, 1000.0) == pytest.approx(1.0)
    assert model_bench.error_pct(4.0, 8.0) == pytest.approx(50.0)
    with pytest.raises(model_bench.ModelError):
        model_bench.error_pct(float("nan"), 1000.0)
    with pytest.raises(model_bench.ModelError):
        model_bench.error_pct(1000.0, 0.0)


def test_every_model_parameter_is_measured():
    blocks, servo = case_figures()
    params, _ = model_bench.parameters(blocks, servo, 1.8)
    source = (ROOT / model_bench.MODEL_SOURCE).read_text()
    declared = set(re.findall(r"parameter real (\w+)", source[:source.index("module readout_sampler")]))
    # planted, noise-analysis and shape constants that no block bench gives
    constants = {"vos", "en", "ioff1", "gleak", "vlogic", "rout"}
    assert declared - constants == set(params)


def test_trim_step_from_both_ends():
    blocks, servo = case_figures()
    step = 0.005
    blocks["a3_code0"] = blocks["a3_hi"] / (1 + 8 * step)
    blocks["a3_code15"] = blocks["a3_hi"] / (1 - 7 * step)
    params, _ = model_bench.parameters(blocks, servo, 1.8)
    assert params["trim_step"] == pytest.approx(step, rel=1e-9)
    assert params["a3_hi"] == blocks["a3_hi"]


def test_trim_ends_swapped_raise():
    blocks, servo = case_figures()
    blocks["a3_code0"], blocks["a3_code15"] = blocks["a3_code15"], blocks["a3_code0"]
    with pytest.raises(model_bench.ModelError):
        model_bench.parameters(blocks, servo, 1.8)


def test_block_parameters_are_the_blocks_own():
    blocks, servo = case_figures()
    params, view = model_bench.parameters(blocks, servo, 1.8)
    # the tap transresistance and R_z are read, not the design's 100, 55 and 333 kOhm
    assert params["rt_hi"] == 99829 and params["rt_lo"] == 54936.6
    assert params["rz"] == 334404
    assert params["c_int"] == pytest.approx(6.118e-11)
    assert params["vout_cm"] == pytest.approx((0.636336 + 0.245445) / 2)
    assert view["sampler_ron"] == 146.065


def test_servo_parameters():
    blocks, servo = case_figures()
    params, _ = model_bench.parameters(blocks, servo, 1.8)
    # one side's reach doubles in the difference
    assert params["irange"] == pytest.approx(2 * 11.9941e-6)
    tau = 1 / (2 * numpy.pi * 7807.04)
    assert params["tau_av"] == pytest.approx(tau)
    assert params["gm1b_11"] / params["gm1_11"] == pytest.approx(3.20913 / 1.01574)
    # each code's tail and gm1 are the servo bench's own, not a scaled code 11
    assert params["itail_00"] == servo["itail_c00_boost0"]
    assert params["gm1b_10"] == servo["gm1_c10_boost1"]
    assert params["boost_av"] == pytest.approx(7807.04 / 15491)
    # about 97 nA of aid beyond 0.07 V, from the tt log
    assert params["aid_max"] == pytest.approx(97e-9, rel=0.05)
    assert params["aid_vth"] == pytest.approx(0.071, abs=0.005)
    assert params["aid_vw"] == model_bench.AID_WIDTH


def aid_law(volts, scale, threshold, width):
    softplus = model_bench.softplus
    return scale * (numpy.tanh(softplus(volts - threshold) / width)
                    - numpy.tanh(softplus(-volts - threshold) / width))


@pytest.mark.parametrize("scale, threshold, width", [(100e-9, 0.07, 0.09), (50e-9, 0.03, 0.2)])
def test_slew_aid_fit_known_law(scale, threshold, width):
    volts = numpy.array([0.08, 0.1, 0.15, 0.3])
    print("fitting the aid law to four points of %g A, %g V, %g V" % (scale, threshold, width))
    fitted = model_bench.slew_aid(volts, aid_law(volts, scale, threshold, width))
    assert fitted[0] == pytest.approx(scale, rel=0.02)
    assert fitted[1] == pytest.approx(threshold, abs=0.002)
    assert fitted[2] == pytest.approx(width, abs=0.003)


def test_no_aid_without_boost():
    blocks, servo = case_figures()
    for name in model_bench.AID_FIGURES:
        del servo[name]
    params, _ = model_bench.parameters(blocks, servo, 1.8)
    assert params["aid_max"] == 0.0


def test_slew_aid_refuses_bad_points():
    volts = numpy.array([0.08, 0.1, 0.15, 0.3])
    amps = aid_law(volts, 100e-9, 0.07, 0.09)
    with pytest.raises(model_bench.ModelError):
        model_bench.slew_aid(volts, amps[::-1])
    with pytest.raises(model_bench.ModelError):
        model_bench.slew_aid(volts[:2], amps[:2])
    with pytest.raises(model_bench.ModelError):
        model_bench.slew_aid(volts, numpy.array([10e-9, numpy.nan, 60e-9, 90e-9]))
    with pytest.raises(model_bench.ModelError):
        model_bench.slew_aid(volts, amps[:3])


def test_planted_error_moves_the_input_cell_only():
    plus = trim_model.planted(IDEAL, 0.03)
    assert plus["a1"] == pytest.approx(10.3)
    assert {k: v for k, v in plus.items() if k != "a1"} == {k: v for k, v in IDEAL.items() if k != "a1"}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to run the model")
    folder = tmp_path_factory.mktemp("osdi")
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        print("compiling %s" % model_bench.MODEL_SOURCE)
        return model_bench.compile_model(str(folder))
    finally:
        os.chdir(cwd)


@pytest.mark.parametrize("changes, expected", [
    ({}, 1000.0),
    ({"a3_hi": 10.5}, 1050.0),
    ({"asf": 0.9}, 900.0),
    ({"a1": 9.0, "a2_hi": 11.0}, 990.0),
])
def test_model_record_known_gain(tmp_path, osdi, monkeypatch, changes, expected):
    monkeypatch.chdir(ROOT)
    params = dict(IDEAL, **changes)
    print("model record with %s, expecting %g" % (changes or "ideal cells", expected))
    gain = model_bench.run_model(str(tmp_path), params, VIEW, osdi)
    # The servo takes a few parts in 1e4 from the plateau.
    assert gain == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("code", [0, 15])
def test_model_record_trim_code(tmp_path, osdi, monkeypatch, code):
    monkeypatch.chdir(ROOT)
    gain = model_bench.run_model(str(tmp_path), IDEAL, VIEW, osdi, trimcode=code)
    assert gain == pytest.approx(1000.0 / (1 - (code - 8) * 0.0053), rel=2e-3)


@pytest.mark.parametrize("slope", [0.005, -0.005])
def test_view_pedestal_moves_the_held_gain(tmp_path, osdi, monkeypatch, slope):
    monkeypatch.chdir(ROOT)
    print("model record with a held pedestal of %+g of the level" % slope)
    a, b = model_bench.pedestal((0.6, 0.3), (-0.005 + 0.6 * slope, -0.005 + 0.3 * slope), 1.8)
    view = dict(VIEW, pedestal_a=a, pedestal_b=b)
    gain = model_bench.run_model(str(tmp_path), IDEAL, view, osdi)
    assert gain == pytest.approx(1000.0 * (1 + slope), rel=1e-3)


def test_model_offset_is_cancelled(tmp_path, osdi, monkeypatch):
    monkeypatch.chdir(ROOT)
    params = dict(IDEAL, vos=2e-3)
    assert model_bench.run_model(str(tmp_path), params, VIEW, osdi) == pytest.approx(1000.0, rel=2e-3)


@pytest.fixture
def fake_model_run(monkeypatch):
    """Stand in for ngspice on the model deck with a given record, or none."""
    def install(record):
        def run(command, cwd, stdout, stderr, check):
            if record is not None:
                numpy.savetxt(os.path.join(cwd, "chain.txt"), numpy.column_stack(record))
            return subprocess.CompletedProcess(command, 0)
        monkeypatch.setattr(model_bench.subprocess, "run", run)
    return install


def test_run_model_reads_its_record(tmp_path, fake_model_run, monkeypatch):
    monkeypatch.chdir(ROOT)
    fake_model_run(held_record(1012.5))
    assert model_bench.run_model(str(tmp_path), IDEAL, VIEW, "x.osdi") == pytest.approx(1012.5, rel=1e-3)


def test_run_model_missing_record_fails(tmp_path, fake_model_run, monkeypatch):
    monkeypatch.chdir(ROOT)
    # a record left by an earlier run must not be read
    (tmp_path / "chain.txt").write_text("0 0\n1e-6 0.4\n")
    fake_model_run(None)
    with pytest.raises(measure.MeasurementError):
        model_bench.run_model(str(tmp_path), IDEAL, VIEW, "x.osdi")


def test_run_model_swapped_phase_fails(tmp_path, fake_model_run, monkeypatch):
    monkeypatch.chdir(ROOT)
    time, value = held_record(1000.0)
    fake_model_run((time, 0.2 - value))
    with pytest.raises(measure.MeasurementError):
        model_bench.run_model(str(tmp_path), IDEAL, VIEW, "x.osdi")


def test_run_model_garbled_record_fails(tmp_path, fake_model_run, monkeypatch):
    monkeypatch.chdir(ROOT)
    time, value = held_record(1000.0)
    value[len(value) // 2] = numpy.nan
    fake_model_run((time, value))
    with pytest.raises(measure.MeasurementError):
        model_bench.run_model(str(tmp_path), IDEAL, VIEW, "x.osdi")


def test_run_model_ngspice_error_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)

    def run(command, cwd, stdout, stderr, check):
        stdout.write("Error: unknown model type readout_model\n")
        return subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(model_bench.subprocess, "run", run)
    with pytest.raises(trim_bench.SimulationError):
        model_bench.run_model(str(tmp_path), IDEAL, VIEW, "x.osdi")


def part(error, span=0.08):
    """Gain of a part with a planted error and a trim of the given span, code 8 as reference."""
    step = span / 15
    return lambda code: 1000.0 * (1 + error) / (1 - (code - 8) * step)


@pytest.mark.parametrize("error, code", [(0.03, 2), (-0.03, 14)])
def test_search_lands_within_one_percent(error, code):
    print("planted error %+.0f%%" % (100 * error))
    found, gain, off = trim_model.trimmed_error(part(error), log=None)
    assert found == code
    assert off < 1.0
    assert off == pytest.approx(100 * abs(gain / 1000 - 1))


def test_short_trim_span_keeps_the_reset_code():
    # A trim of +/-0.4% cannot reach +3%, so the procedure refuses and the part keeps code 8.
    found, gain, off = trim_model.trimmed_error(part(0.03, span=0.008), log=None)
    assert found == 8
    assert off == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("fault, bad", [("not a number", lambda code: float("nan")),
                                        ("not a number at code 8", lambda code: float("nan") if code == 8 else 1000.0),
                                        ("backwards", lambda code: 1030.0 * (1 - (code - 8) * 0.08 / 15))])
def test_refused_search_never_passes(fault, bad):
    print("trim search on a measurement %s" % fault)
    if fault.startswith("not a number"):
        with pytest.raises(measure.MeasurementError):
            trim_model.trimmed_error(bad, log=None)
    else:
        found, gain, off = trim_model.trimmed_error(bad, log=None)
        assert found == 8 and off == pytest.approx(3.0, rel=1e-9)


def test_search_garbled_measurement_fails():
    def garbled(code):
        raise measure.MeasurementError("high level is not above low level in the expected phase")
    with pytest.raises(measure.MeasurementError):
        trim_model.trimmed_error(garbled, log=None)


def test_trim_model_main_fails_on_a_garbled_model_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(model_bench, "block_parameters", lambda work: (dict(IDEAL), dict(VIEW)))
    monkeypatch.setattr(model_bench, "compile_model", lambda folder: "x.osdi")

    def run_model(folder, params, view, osdi, trimcode=8):
        raise measure.MeasurementError("a level is missing")
    monkeypatch.setattr(model_bench, "run_model", run_model)
    with pytest.raises(measure.MeasurementError):
        trim_model.main()


def test_input_noise_levels():
    print("seeded white and 1/f noise, 20 ns grid")
    step, density, corner = 20e-9, 14e-9, 1e6
    time, white, flicker = model_bench.input_noise(2e-3, step, density, corner, seed=3)
    assert time[1] - time[0] == pytest.approx(step)
    assert white.std() == pytest.approx(density * numpy.sqrt(0.5 / step), rel=0.01)

    # averaged periodogram: the 1/f part meets the white one at the corner and is 10 dB up a decade below
    segments = 50
    length = white.size // segments
    frequency = numpy.fft.rfftfreq(length, step)

    def density_at(signal, f):
        blocks = signal[:segments * length].reshape(segments, length)
        power = (numpy.abs(numpy.fft.rfft(blocks, axis=1)) ** 2).mean(axis=0) * 2 * step / length
        band = (frequency > f / 1.25) & (frequency < f * 1.25)
        return numpy.sqrt(power[band].mean())

    assert density_at(white, corner) == pytest.approx(density, rel=0.1)
    assert density_at(flicker, corner) == pytest.approx(density, rel=0.1)
    assert density_at(flicker, corner / 10) == pytest.approx(density * numpy.sqrt(10), rel=0.15)


def test_input_noise_repeats_with_its_seed():
    first = model_bench.input_noise(1e-5, 20e-9, 14e-9, 1e6, seed=1)
    again = model_bench.input_noise(1e-5, 20e-9, 14e-9, 1e6, seed=1)
    other = model_bench.input_noise(1e-5, 20e-9, 14e-9, 1e6, seed=2)
    assert numpy.array_equal(first[1], again[1]) and numpy.array_equal(first[2], again[2])
    assert not numpy.array_equal(first[1], other[1])


def chopped_samples(periods, sigma, seed=5, amplitude=0.4):
    """Held samples of a chopped step, ten a half period, high half first, with white noise."""
    level = numpy.tile(numpy.repeat([amplitude / 2, -amplitude / 2], 10), periods)
    return level + numpy.random.default_rng(seed).standard_normal(level.size) * sigma


def test_phase_differences_known_noise():
    differences = model_bench.phase_differences(chopped_samples(4100, 0.01), skip=100)
    assert differences.size == 4000
    assert differences.mean() == pytest.approx(0.4, abs=1e-3)
    # two means of five independent samples
    assert differences.std(ddof=1) == pytest.approx(0.01 * numpy.sqrt(2 / 5), rel=0.05)


def test_phase_differences_refuse_bad_records():
    with pytest.raises(measure.MeasurementError):
        model_bench.phase_differences(-chopped_samples(300, 0.01), skip=100)
    with pytest.raises(measure.MeasurementError):
        model_bench.phase_differences(chopped_samples(105, 0.01), skip=100)
    samples = chopped_samples(300, 0.01)
    samples[2000] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        model_bench.phase_differences(samples, skip=100)


def test_model_record_short(tmp_path, osdi, monkeypatch):
    monkeypatch.chdir(ROOT)
    print("0.3 ms model record without noise")
    time = numpy.arange(0, 0.31e-3, 20e-9)
    differences = model_bench.run_record(str(tmp_path), IDEAL, VIEW, osdi, (time, 0 * time), stop=0.3e-3)
    assert differences.size == 199
    assert differences.mean() == pytest.approx(0.4, rel=3e-3)
    assert differences.std() < 1e-4


def test_settled_offset_cancels_the_chop():
    periods = 1200
    square = numpy.tile(numpy.r_[numpy.full(10, 0.2), numpy.full(10, -0.2)], periods)
    ramp = 0.5 * numpy.exp(-numpy.arange(square.size) / 200.0)
    print("mean of the last 1000 chop periods of a square on a 7 mV offset")
    assert model_bench.settled_offset(square + 0.007 + ramp) == pytest.approx(0.007, abs=2e-5)
    assert model_bench.settled_offset(square - 0.007) == pytest.approx(-0.007, abs=1e-12)


def test_settled_offset_refuses_a_short_or_garbled_record():
    samples = numpy.zeros(999 * 20)
    with pytest.raises(measure.MeasurementError):
        model_bench.settled_offset(samples)
    samples = numpy.zeros(1000 * 20)
    samples[-3] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        model_bench.settled_offset(samples)


def test_block_parameters_simulate_every_time(tmp_path, monkeypatch):
    calls = []

    def simulate(work, boost):
        calls.append(work)
        return dict(IDEAL), dict(VIEW)

    monkeypatch.setattr(model_bench, "simulate_blocks", simulate)
    print("two benches ask for the block parameters at one corner")
    model_bench.block_parameters(str(tmp_path / "one"))
    model_bench.block_parameters(str(tmp_path / "two"))
    assert calls == [str(tmp_path / "one"), str(tmp_path / "two")]
    card = (tmp_path / "two" / "model_params.spice").read_text()
    assert card.startswith(".model readout_params readout_model ")
    assert ".model sampler_params readout_sampler vth={vdd/2} " in card and " ron=150\n" in card


def ac_log(bw="8.0", fhp="0.77", codes=("0.75", "0.76", "0.78")):
    lines = ["bw_mhz = %s" % bw, "fhp_khz = %s" % fhp, "peak_db = 1e-5"]
    lines += ["code %d midband gain 10" % k + "\nfhp_code_khz = %s" % value for k, value in enumerate(codes)]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, fault", [(ac_log(codes=("0.75", "0.76")), "a code missing"),
                                         (ac_log(bw="nan"), "not finite"),
                                         (ac_log(fhp="-0.7"), "negative"),
                                         (ac_log() + "bw_mhz = 8.1\n", "repeated"),
                                         (ac_log(codes=("0.75", "x", "0.78")), "garbled")])
def test_passband_refuses_a_bad_log(monkeypatch, text, fault):
    print("ac log with %s" % fault)
    monkeypatch.setattr(model_bench, "harness_run", lambda deck, folder, view, work: text)
    with pytest.raises(model_bench.ModelError):
        model_bench.passband("x", "model", "w")


def test_passband_reads_every_code(monkeypatch):
    monkeypatch.setattr(model_bench, "harness_run", lambda deck, folder, view, work: ac_log())
    assert model_bench.passband("x", "model", "w") == (8.0, 0.77, [0.75, 0.76, 0.78])


@pytest.mark.parametrize("boost", [False, True])
def test_servo_deck_measures_the_aid_only_in_boost(tmp_path, monkeypatch, boost):
    monkeypatch.chdir(ROOT)
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("xcip1 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    bodies = []
    logs = (CASES / "model_blocks.log").read_text() + (CASES / "model_servo.log").read_text()

    def simulate(body, folder, *rest, **options):
        bodies.append(body)
        return logs
    monkeypatch.setattr(trim_bench, "simulate", simulate)
    params, _ = model_bench.simulate_blocks(str(tmp_path), boost)
    servo_body = bodies[-1]
    assert "xcal0 cal 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29" in servo_body
    assert ("tran 0.2u 70u" in servo_body) == boost
    assert servo_body.rstrip().endswith(".end")
    assert (params["aid_max"] > 0) == boost
