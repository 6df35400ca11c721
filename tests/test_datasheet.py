"""Tests of the datasheet's log reading."""

import pytest

from tools import datasheet


def log_of(gains):
    return "".join("trim_code %d gain %.6e\n" % (code, gain) for code, gain in enumerate(gains))


def test_trim_gains_in_code_order():
    gains = [960.0 + 5.3 * code for code in range(16)]
    lines = log_of(gains).splitlines()
    text = "ngspice output\n" + "\n".join(reversed(lines)) + "\n"
    assert datasheet.trim_gains(text) == pytest.approx(gains)
    assert datasheet.trim_gains(log_of(gains)) == pytest.approx(gains)


def test_trim_gains_missing_code_fails():
    gains = [1000.0] * 16
    text = "".join(line + "\n" for line in log_of(gains).splitlines() if not line.startswith("trim_code 7 "))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.trim_gains(text)


def test_trim_gains_garbled_value_fails():
    text = log_of([1000.0] * 16).replace("trim_code 3 gain 1.000000e+03", "trim_code 3 gain nan")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.trim_gains(text)


def test_trim_gains_empty_log_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.trim_gains("")


def test_held_noise_of_a_flat_band():
    # 10 uV/rtHz flat to 1 MHz, then nothing: 10 mV rms
    frequency = [1e3, 1e6, 1.000001e6, 1e9]
    density = [1e-5, 1e-5, 0.0, 0.0]
    assert datasheet.held_noise(frequency, density) == pytest.approx(1e-5 * (1e6 - 1e3) ** 0.5, rel=1e-4)


def test_held_noise_refuses_a_bad_spectrum():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.held_noise([1e6, 1e3], [1e-5, 1e-5])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.held_noise([1e3, 1e6], [1e-5, float("nan")])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.held_noise([1e3], [1e-5])


def test_hold_ktc_known_answer():
    # two 1 pF capacitors at 27 C: about 91 uV rms differential
    assert datasheet.hold_ktc() == pytest.approx(91.0e-6, rel=0.01)
    assert datasheet.hold_ktc(capacitance=4e-12) == pytest.approx(datasheet.hold_ktc() / 2, rel=1e-9)
