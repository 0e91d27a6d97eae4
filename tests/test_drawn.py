# -----------------------------------------------------------------------------
# test_drawn.py : hand runs take the drawn ring's extraction
# -----------------------------------------------------------------------------
import pytest

from glostrobe import spice


def test_drawn_block_takes_its_extraction(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "EXTRACTED", tmp_path)
    (tmp_path / "ring.spice").write_text(".subckt ring a b\n* extracted\n.ends\n")
    assert "* extracted" in spice.leaf_netlist("ring")


def test_missing_extraction_fails_and_names_make_layout(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "EXTRACTED", tmp_path)
    with pytest.raises(spice.SimulationError, match="make layout"):
        spice.leaf_netlist("ring")


def test_undrawn_block_keeps_its_schematic(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "EXTRACTED", tmp_path)
    assert spice.leaf_netlist("v2i") == (spice.SPICE / "v2i.sp").read_text()


def test_prepare_writes_the_extraction_into_cells(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(spice, "EXTRACTED", tmp_path / "extracted")
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "ring.spice").write_text(".subckt ring a b\n* extracted\n.ends\n")
    spice.prepare(tmp_path / "run", "tt")
    cells = (tmp_path / "run" / "cells.spice").read_text()
    assert "* extracted" in cells
    assert "xs0   n3 p3 p0 n0 vtail vdd vss ring_cell" not in cells
