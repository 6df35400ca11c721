"""Tests of the gain cell's operating-point bench."""

import os
import re

import pytest

from readout import cell_op
from readout.trim_bench import SimulationError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def body_lines(text):
    start, end, _ = cell_op.cell_block(text)
    return text.splitlines()[start + 1:end]


def test_selects_the_ota_fingers_only():
    print("tail fingers, a load, a diode and its cascode counted; switches, dummies and start-up left out")
    devices = cell_op.ota_devices(case("cell_op_extracted.spice"))
    assert [device.name for device in devices] == ["x0", "x1", "x2", "x11", "x12"]
    assert [device.width for device in devices] == [10, 10, 5, 20, 20]
    assert len(cell_op.transistors(case("cell_op_extracted.spice"))) == 11


def test_schematic_widths_leave_out_the_same_devices():
    widths = cell_op.schematic_widths(case("cell_op_ota.spice"))
    assert widths == {"sky130_fd_pr__nfet_01v8": 20, "sky130_fd_pr__pfet_01v8_lvt": 45}


def test_fingers_add_up_to_the_schematic():
    devices = cell_op.ota_devices(case("cell_op_extracted.spice"))
    cell_op.check_widths(devices, case("cell_op_ota.spice"))


@pytest.mark.parametrize("dropped", [0, 2, 3])
def test_a_missing_finger_fails(dropped):
    print("finger %d left out of the selection" % dropped)
    devices = cell_op.ota_devices(case("cell_op_extracted.spice"))
    del devices[dropped]
    with pytest.raises(SimulationError):
        cell_op.check_widths(devices, case("cell_op_ota.spice"))


def test_no_selection_fails():
    with pytest.raises(SimulationError):
        cell_op.check_widths([], case("cell_op_ota.spice"))


def test_shorting_joins_the_pieces_and_keeps_the_kit_devices():
    print("wire resistors shorted, poly resistor and capacitor kept")
    lines = body_lines(cell_op.short_wires(case("cell_op_extracted.spice")))
    assert not [line for line in lines if line.lower().startswith("r")]
    assert "X0 xota_tail ibn vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2" in lines
    assert "X9 xota_dr xota_tail vss sky130_fd_pr__res_high_po_1p41 l=21.4" in lines
    assert "X10 xota_zp outp sky130_fd_pr__cap_mim_m3_1 w=26 l=26" in lines
    assert "Cw1 xota_tail vss 2.4e-15" in lines and "Cw2 outp vss 3.1e-15" in lines
    assert not [line for line in lines if line.startswith("Cw0")]
    assert "X11 xota_cmc xota_pcas xota_cmd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1" in lines
    assert len(lines) == 15


def test_shorting_keeps_the_device_selection():
    shorted = cell_op.short_wires(case("cell_op_extracted.spice"))
    assert [device.name for device in cell_op.ota_devices(shorted)] == ["x0", "x1", "x2", "x11", "x12"]


def test_joined_ports_fail():
    with pytest.raises(SimulationError):
        cell_op.short_wires(case("cell_op_ports_joined.spice"))


@pytest.mark.parametrize("read", [cell_op.ota_devices, cell_op.short_wires])
def test_garbled_netlist_fails(read):
    print("garbled netlist through %s" % read.__name__)
    with pytest.raises(SimulationError):
        read(case("cell_op_garbled.spice"))


def test_netlist_without_the_cell_fails():
    with pytest.raises(SimulationError):
        cell_op.ota_devices(case("cell_op_ota.spice"))


def test_deck_reaches_the_device_inside_the_kit_subcircuit():
    devices = cell_op.ota_devices(case("cell_op_extracted.spice"))
    body = cell_op.deck_body(devices)
    assert "let vds = @m.xg.x0.msky130_fd_pr__nfet_01v8[vds]" in body
    assert "let vdsat = @m.xg.x2.msky130_fd_pr__pfet_01v8_lvt[vdsat]" in body
    assert ".include benches/gain_loops.spice" in body


def test_log_gives_the_common_mode_error_and_margins():
    print("known log: 50 mV of common-mode error, x1 the least at 170 mV")
    devices = cell_op.ota_devices(case("cell_op_extracted.spice"))
    error, margins = cell_op.read_run(case("cell_op_rc.log"), devices)
    assert error == pytest.approx(0.05)
    assert margins == pytest.approx({"x0": 0.2, "x1": 0.17, "x2": 0.25, "x11": 0.4, "x12": 0.3})
    assert cell_op.least_margin(margins) == ("x1", pytest.approx(0.17))


@pytest.mark.parametrize("name", ["cell_op_cut.log", "cell_op_garbled.log"])
def test_log_without_every_figure_fails(name):
    print("%s must fail" % name)
    devices = cell_op.ota_devices(case("cell_op_extracted.spice"))
    with pytest.raises(SimulationError):
        cell_op.read_run(case(name), devices)


def test_least_margin_in_both_orders():
    assert cell_op.least_margin({"x4": 0.12, "x9": 0.03}) == ("x9", 0.03)
    assert cell_op.least_margin({"x4": 0.03, "x9": 0.12}) == ("x4", 0.03)
    assert cell_op.least_margin({"x4": -0.02, "x9": 0.01}) == ("x4", -0.02)
    with pytest.raises(SimulationError):
        cell_op.least_margin({})


def test_shift_is_a_magnitude_in_both_orders():
    assert cell_op.cm_shift(0.0177, -0.1277) == pytest.approx(0.1454)
    assert cell_op.cm_shift(-0.1277, 0.0177) == pytest.approx(0.1454)
    assert cell_op.cm_shift(0.02, 0.05) == pytest.approx(0.03)


def fake_simulation(monkeypatch, logs, decks, bodies=None):
    def simulate(body, folder, netlist_text=None):
        decks[os.path.basename(folder)] = netlist_text
        if bodies is not None:
            bodies[os.path.basename(folder)] = body
        dump = re.search(r"^print all > (\S+)$", body, re.M)
        if dump:
            os.makedirs(os.path.dirname(dump.group(1)), exist_ok=True)
            with open(dump.group(1), "w") as handle:
                handle.write(case("cell_op_nodes.txt"))
        return case(logs[os.path.basename(folder)])

    monkeypatch.setattr(cell_op.trim_bench, "simulate", simulate)
    monkeypatch.setattr(cell_op, "SCHEMATIC", os.path.join(CASES, "cell_op_ota.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "cell_op_extracted.spice"))


def figures(text):
    return dict((name, float(value)) for name, _, value in
                (line.partition(" = ") for line in text.splitlines() if " = " in line))


def test_bench_prints_its_figures(monkeypatch, tmp_path, capsys):
    print("whole bench on the known logs")
    decks = {}
    bodies = {}
    fake_simulation(monkeypatch, {"rc": "cell_op_rc.log", "c": "cell_op_c.log"}, decks, bodies)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cell_op.run([]) == 0
    assert ".nodeset v(xg.xota_tail)=0.364" in bodies["rc"] and ".nodeset" not in bodies["c"]
    out = capsys.readouterr().out
    assert figures(out) == pytest.approx({
        "ota_fingers": 5, "cm_error_c_mv": 20, "cm_error_rc_mv": 50, "cm_shift_mv": 30,
        "headroom_c_mv": 200, "headroom_mv": 170})
    assert "with wire resistance in x1 " in out and "with wires shorted in x2 " in out
    assert decks["rc"] is None and "Rw" not in decks["c"] and "X9 xota_dr xota_tail" in decks["c"]


@pytest.mark.parametrize("logs", [{"rc": "cell_op_cut.log", "c": "cell_op_c.log"},
                                  {"rc": "cell_op_rc.log", "c": "cell_op_garbled.log"}])
def test_bench_fails_on_a_bad_log(monkeypatch, tmp_path, capsys, logs):
    fake_simulation(monkeypatch, logs, {})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cell_op.run([]) == 1
    out = capsys.readouterr().out
    assert not figures(out)


@pytest.mark.parametrize("netlist", ["cell_op_garbled.spice", "cell_op_missing.spice"])
def test_bench_fails_on_a_bad_netlist(monkeypatch, tmp_path, capsys, netlist):
    print("%s must fail before any simulation" % netlist)
    decks = {}
    fake_simulation(monkeypatch, {"rc": "cell_op_rc.log", "c": "cell_op_c.log"}, decks)
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cell_op.run([]) == 1
    assert not decks and not figures(capsys.readouterr().out)


def test_node_voltages_of_a_dump():
    print("node voltages of a print-all dump, in order")
    assert cell_op.node_voltages(case("cell_op_nodes.txt")) == [
        ("gp", 0.9392), ("xg.xota_tail", 0.364), ("xg.xota_x1n", 1.2505)]


@pytest.mark.parametrize("text", ["", "gp = nan-ish\n"])
def test_node_voltages_refuse_an_empty_or_garbled_dump(text):
    print("dump %r must fail" % text)
    with pytest.raises((cell_op.trim_bench.SimulationError, ValueError)):
        cell_op.node_voltages(text)


def test_ac_deck_runs_on_the_shorted_netlist(monkeypatch, tmp_path, capsys):
    print("an AC deck runs on the netlist without wire resistors and prints its figures")
    decks = {}
    fake_simulation(monkeypatch, {"ac": "cell_op_ac.log"}, decks)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cell_op.run(["ac", os.path.join(CASES, "cell_op_ac.sp")]) == 0
    out = capsys.readouterr().out
    assert figures(out) == pytest.approx({"fc_dm20": 1.08e7, "pm_deg": 61.5, "fc_dm20_mhz": 10.8})
    assert "Rw" not in decks["ac"] and "X9 xota_dr xota_tail" in decks["ac"]


@pytest.mark.parametrize("argv", [["ac"], ["dc", "x.sp"], ["ac", "x.sp", "y"]])
def test_bad_arguments_fail(capsys, argv):
    print("arguments %s must fail" % argv)
    assert cell_op.run(argv) == 1
    assert not figures(capsys.readouterr().out)


def test_ac_deck_without_figures_fails(monkeypatch, tmp_path, capsys):
    print("an AC run that prints nothing must fail")
    fake_simulation(monkeypatch, {"ac": "cell_op_cut.log"}, {})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cell_op.run(["ac", os.path.join(CASES, "cell_op_ac.sp")]) == 1
