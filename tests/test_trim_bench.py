"""Tests of the trim bench's deck handling."""

import os
import subprocess

import numpy
import pytest

from readout import measure, trim_bench


def test_kit_cells_takes_only_what_is_used(tmp_path, monkeypatch):
    library = tmp_path / "cells.spice"
    library.write_text(
        ".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\nm1 y a vgnd vnb n\n.ends\n"
        ".subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y\nm1 y a vgnd vnb n\n.ends\n")
    monkeypatch.setattr(trim_bench, "KIT_CELLS", str(library))
    text = trim_bench.kit_cells(["x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_2\n"])
    assert "sky130_fd_sc_hd__inv_2" in text
    assert "nand3" not in text


def test_kit_cells_missing_cell_raises(tmp_path, monkeypatch):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends\n")
    monkeypatch.setattr(trim_bench, "KIT_CELLS", str(library))
    with pytest.raises(trim_bench.SimulationError):
        trim_bench.kit_cells(["x1 a 0 0 vdd vdd y sky130_fd_sc_hd__nor4_1\n"])


def test_chain_body_sets_the_code(tmp_path, monkeypatch):
    deck = tmp_path / "chain.sp"
    deck.write_text("title\n.param trimcode=8\n.include benches/harness.spice\n")
    monkeypatch.setattr(trim_bench, "CHAIN_DECK", str(deck))
    body = trim_bench.chain_body(13)
    assert ".param trimcode=13" in body and "title" not in body
    assert trim_bench.absolute_includes(body, "/root").count(".include /root/benches/harness.spice") == 1


def test_chain_body_without_code_raises(tmp_path, monkeypatch):
    deck = tmp_path / "chain.sp"
    deck.write_text("title\n.param gaincode=3\n")
    monkeypatch.setattr(trim_bench, "CHAIN_DECK", str(deck))
    with pytest.raises(trim_bench.SimulationError):
        trim_bench.chain_body(13)


def held_record(gain, first_high=trim_bench.FIRST_EDGE - 5e-9, periods=5, step=trim_bench.STEP):
    """Sampled-and-held output of the chain bench for a known gain.

    The chop starts high at first_high; the sampler tracks while clk is high, from 6 ns after each
    50 ns boundary for 25 ns, as the chain bench's clock does, and holds otherwise.
    """
    time = numpy.arange(0, first_high + periods * 1e-6, 0.25e-9)
    phase = numpy.floor((time - first_high) / 0.5e-6)
    level = numpy.where(time < first_high, 0.0, numpy.where(phase % 2 == 0, 0.5, -0.5)) * gain * step
    position = numpy.mod(time - 6e-9, 50e-9)
    tracking = position < 25e-9
    value = numpy.empty_like(level)
    held = 0.0
    for index, track in enumerate(tracking):
        if track:
            held = level[index]
        value[index] = held
    return time, value + 0.1


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Stand in for ngspice: write a held record of gain 991.3 and keep each deck's text."""
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(trim_bench, "kit_cells", lambda texts: "")
    decks = []

    def run(command, cwd, stdout, stderr, check):
        decks.append(open(os.path.join(cwd, "chain.sp")).read())
        time, value = held_record(991.3)
        numpy.savetxt(os.path.join(cwd, "chain.txt"), numpy.column_stack([time, value]))
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(trim_bench.subprocess, "run", run)
    return decks


def test_run_chain_known_gain(tmp_path, fake_ngspice):
    print("run_chain on a held record of gain 991.3")
    gain = trim_bench.run_chain(8, str(tmp_path / "run"), search=False)
    assert gain == pytest.approx(991.3, rel=1e-3)


def test_run_chain_edge_half_a_chop_late_fails(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setattr(trim_bench, "FIRST_EDGE", trim_bench.FIRST_EDGE + 0.5e-6)
    with pytest.raises(measure.MeasurementError):
        trim_bench.run_chain(8, str(tmp_path / "run"), search=False)


def test_run_chain_search_and_corner_conditions(tmp_path, fake_ngspice):
    trim_bench.run_chain(8, str(tmp_path / "search"), search=True)
    trim_bench.run_chain(8, str(tmp_path / "final"), search=False)
    search, final = (deck.splitlines() for deck in fake_ngspice)

    # search at 1.8 V and 27 C, set after the corner's header and before the netlist
    header = next(i for i, line in enumerate(search) if line.endswith("header.spice"))
    netlist = next(i for i, line in enumerate(search) if line.endswith("netlist.spice"))
    assert header < search.index(".temp 27") < netlist
    assert header < search.index(".param vdd=1.8") < netlist

    # final run at the corner's own conditions
    assert not any(line.startswith((".temp", ".param vdd")) for line in final)


def test_main_searches_then_measures_at_the_corner(monkeypatch, capsys):
    calls = []

    def run_chain(code, folder, search):
        calls.append((code, search))
        return 1000.0 + 3.0 * (code - 8) - (5.0 if not search else 0.0)

    monkeypatch.setattr(trim_bench, "run_chain", run_chain)
    trim_bench.main()
    assert all(search for _, search in calls[:-1])
    assert calls[-1] == (8, False)
    assert "gain = 995.000" in capsys.readouterr().out


@pytest.mark.parametrize("vdd, temp, measured", [("1.8", "27", False), ("1.6", "27", True),
                                                  ("1.8", "-20", True), ("1.95", "85", True)])
def test_final_record_only_away_from_the_search_conditions(monkeypatch, capsys, vdd, temp, measured):
    calls = []

    def run_chain(code, folder, search):
        calls.append((code, search))
        return 1000.0 + 3.0 * (code - 8) - (5.0 if not search else 0.0)

    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    monkeypatch.setattr(trim_bench, "run_chain", run_chain)
    trim_bench.main()
    assert (calls[-1] == (8, False)) == measured
    assert ("gain = 995.000" if measured else "gain = 1000.000") in capsys.readouterr().out


def test_garbled_corner_conditions_measure_again(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "one point eight")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert not trim_bench.at_search_conditions()
    monkeypatch.delenv("SIGNOFF_VDD")
    assert not trim_bench.at_search_conditions()
