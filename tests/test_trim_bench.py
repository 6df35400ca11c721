"""Tests of the trim bench's deck handling."""

import pytest

from readout import trim_bench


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
