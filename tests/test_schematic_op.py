"""Tests of the schematic substitution of the operating-point bench."""

import pytest

from readout import schematic_op
from readout.trim_bench import SimulationError

NETLIST = """* netlist
.subckt ota a b
m1 a b 0 0 n
.ends ota
.subckt gain_cell in out
X0 in out 0 0 n w=1
X1 out in 0 0 n w=1
.ends
.subckt trim_cell in out
x1 in out gain_cell
.ends trim_cell
"""

SCHEMATIC = """* gain cell
.subckt gain_cell in out
xsw in out 0 0 n w=16
.ends gain_cell
"""


def test_replaces_only_the_named_cell():
    print("gain_cell's extracted body replaced by its schematic")
    text = schematic_op.with_schematic(NETLIST, "gain_cell", SCHEMATIC)
    assert "xsw in out" in text and "X0 in out" not in text
    assert ".subckt ota a b" in text and ".subckt trim_cell in out" in text
    assert text.count(".subckt gain_cell") == 1


def test_missing_cell_fails():
    with pytest.raises(SimulationError):
        schematic_op.with_schematic(NETLIST, "output_stage", SCHEMATIC)


def test_schematic_without_the_cell_fails():
    with pytest.raises(SimulationError):
        schematic_op.with_schematic(NETLIST, "gain_cell", "* empty\n")


def test_figures_read_in_order_and_skip_other_lines():
    log = "headroom_min_mv = 61.5\nsmallest headroom in xm1\nron_max_ohm = 7.2e2\nwarning = high\n"
    assert schematic_op.figures(log) == [("headroom_min_mv", 61.5), ("ron_max_ohm", 720.0)]
