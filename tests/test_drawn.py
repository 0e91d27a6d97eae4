# -----------------------------------------------------------------------------
# test_drawn.py : hand runs take the drawn ring's extraction
# -----------------------------------------------------------------------------
import os
import subprocess

import pytest

from glostrobe import spice


def test_drawn_block_takes_its_extraction(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "EXTRACTED", tmp_path)
    (tmp_path / "ring.spice").write_text(".subckt ring a b\n* extracted\n.ends\n")
    assert "* extracted" in spice.leaf_netlist("ring")


def test_missing_extraction_is_made_by_its_make_target(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "EXTRACTED", tmp_path)
    calls = []

    def make(command, cwd, **options):
        calls.append((command, cwd))
        (tmp_path / "ring.spice").write_text(".subckt ring a b\n* made\n.ends\n")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(spice.subprocess, "run", make)
    assert "* made" in spice.leaf_netlist("ring")
    assert calls == [(["make", "--no-print-directory", os.path.relpath(tmp_path / "ring.spice", spice.ROOT)],
                      spice.ROOT)]
    assert "* made" in spice.leaf_netlist("ring")
    assert len(calls) == 1


def test_failed_make_of_the_extraction_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "EXTRACTED", tmp_path)
    monkeypatch.setattr(spice.subprocess, "run",
                        lambda command, cwd, **options: subprocess.CompletedProcess(command, 2, "", "no rule"))
    with pytest.raises(spice.SimulationError, match="make .*ring.spice.* exit 2.*no rule"):
        spice.leaf_netlist("ring")
    monkeypatch.setattr(spice.subprocess, "run",
                        lambda command, cwd, **options: subprocess.CompletedProcess(command, 0, "", ""))
    with pytest.raises(spice.SimulationError, match="no extraction"):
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
