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
