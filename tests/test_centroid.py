"""Tests of the centroid check."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from readout import centroid

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GROUP_LINE = re.compile(r"^centroid: (\S+) \([^)]*\): (\S+) um, (\S+) against (\S+)$", re.M)
P_STRING = centroid.String("p string", "xrp", ("inp", "t1p", "t2p", "fbn"))

# Known figures of centroid_gain_cell.ext, worked out from the centres of its devices
KNOWN = {
    "xm1/xm2": 3.0,
    "xmc1/xmc2": 0.0,
    "xm3/xm4": 1.0,
    "xm3c/xm4c": 0.0,
    "xm5/xm6": 0.4,
    "xm7/xm8": 0.0,
    "xmes/xmer": 0.2,
    "xm3/xm4/xmps": 2.5,
    "xmt1/xme0/xme1/xmb0": 0.75,
    "xrp01/xrp02-xrp03/xrp04": 0.8,
    "xrn01/xrn02-xrn03/xrn04": 1.0,
}


def run_check(layout, netlist="centroid_gain_cell.spice"):
    done = subprocess.run([sys.executable, "-m", "readout.centroid", str(CASES / layout), str(CASES / netlist)],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


def devices(name):
    return centroid.read_ext((CASES / name).read_text())[1]


def group(title):
    return next(one for one in centroid.GROUPS if one.title == title)


def reverse(one):
    return centroid.Group(one.title, one.members[::-1])


def test_known_answer():
    done = run_check("centroid_gain_cell.ext")
    assert done.returncode == 0
    found = {label: float(value) for label, value, _, _ in GROUP_LINE.findall(done.stdout)}
    assert found == pytest.approx(KNOWN, abs=1e-3)
    assert re.search(r"^worst_um = 3\.000$", done.stdout, re.M)
    assert "worst group: xm1/xm2 (input pair), xm1 against xm2" in done.stdout


def test_width_weights_the_centroid():
    # xmt1 is one unit 10 um wide at x = -3 um and one 30 um wide at x = 1 um
    result = centroid.measure_group(devices("centroid_gain_cell.ext"), group("tail, error tails and reference"))
    print("centroid test: %s" % (result.centroids,))
    x, y = dict(result.centroids)["xmt1"]
    assert (x, y) == pytest.approx((0.0, 202.5), abs=1e-9)


def test_scale_line_sets_the_unit():
    scale, found = centroid.read_ext((CASES / "centroid_pair_10nm.ext").read_text())
    result = centroid.measure_group(found, group("input pair"))
    print("centroid test: %g um a unit, %.3f um" % (scale, result.distance))
    assert scale == pytest.approx(0.01)
    assert result.distance == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("title, distance, ends", [
    ("input pair", 3.0, {"xm1", "xm2"}),
    ("loads and common-mode diode", 2.5, {"xm3", "xmps"}),
    ("tail, error tails and reference", 0.75, {"xme1", "xmb0"}),
])
def test_members_in_both_orders(title, distance, ends):
    found = devices("centroid_gain_cell.ext")
    for one in (group(title), reverse(group(title))):
        result = centroid.measure_group(found, one)
        print("centroid test: %s %.3f um, %s against %s" % (result.label, result.distance, result.first, result.second))
        assert result.distance == pytest.approx(distance, abs=1e-9)
        assert {result.first, result.second} == ends


def test_worst_group_in_both_orders():
    found = devices("centroid_gain_cell.ext")
    groups = [group("loads"), group("input pair"), group("second stage")]
    for order in (groups, groups[::-1]):
        _, worst = centroid.measure(found, order, [])
        print("centroid test: worst %s %.3f um" % (worst.label, worst.distance))
        assert worst.label == "xm1/xm2"
        assert worst.distance == pytest.approx(3.0, abs=1e-9)


def test_worst_string_in_both_orders():
    found = devices("centroid_gain_cell.ext")
    for order in (centroid.STRINGS, centroid.STRINGS[::-1]):
        _, worst = centroid.measure(found, [], order)
        assert worst.label == "xrn01/xrn02-xrn03/xrn04"
        assert worst.distance == pytest.approx(1.0, abs=1e-9)


def test_chain_sections():
    found = devices("centroid_chain.ext")
    sections = centroid.walk_string(found, P_STRING)
    assert [len(section) for section in sections] == [2, 3, 4]
    result = centroid.measure_string(found, P_STRING)
    print("centroid test: %s %.3f um" % (result.label, result.distance))
    assert result.label == "xrp01-xrp02/xrp03-xrp05/xrp06-xrp09"
    assert [x for _, (x, _) in result.centroids] == pytest.approx([2.0, 3.0, 3.5])
    assert result.distance == pytest.approx(1.5, abs=1e-9)
    assert {result.first, result.second} == {"xrp01-xrp02", "xrp06-xrp09"}


@pytest.mark.parametrize("name, says", [
    ("centroid_chain_branch.ext", "2 resistor units lead on from a_500_3650#"),
    ("centroid_chain_broken.ext", "0 resistor units lead on from a_100_3650#"),
])
def test_string_that_does_not_chain_fails(name, says):
    with pytest.raises(centroid.CentroidError, match=re.escape(says)):
        centroid.walk_string(devices(name), P_STRING)


@pytest.mark.parametrize("layout, netlist, says", [
    ("centroid_garbled.ext", "centroid_gain_cell.spice", "line 25: garbled device line"),
    ("centroid_no_error_pair.ext", "centroid_gain_cell.spice", "xmes/xmer (error pair): no device of the group"),
    ("centroid_no_member.ext", "centroid_gain_cell.spice", "no device of xme1"),
    ("centroid_no_scale.ext", "centroid_gain_cell.spice", "no scale line"),
    ("centroid_gain_cell.ext", "centroid_gain_cell_short.spice", "9 sky130_fd_pr__pfet_01v8_lvt against 8"),
    ("centroid_absent.ext", "centroid_gain_cell.spice", "No such file"),
    ("centroid_gain_cell.ext", "centroid_absent.spice", "No such file"),
    ("centroid_absent.gds", "centroid_gain_cell.spice", "no such layout"),
])
def test_bad_input_fails(layout, netlist, says):
    done = run_check(layout, netlist)
    assert done.returncode != 0
    assert "worst_um" not in done.stdout
    assert done.stderr.startswith("centroid: ") and says in done.stderr


def test_one_argument_fails():
    done = subprocess.run([sys.executable, "-m", "readout.centroid", str(CASES / "centroid_gain_cell.ext")],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode != 0 and "usage" in done.stderr
