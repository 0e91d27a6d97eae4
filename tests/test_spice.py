# -----------------------------------------------------------------------------
# test_spice.py : run-folder helpers of glostrobe.spice
# -----------------------------------------------------------------------------
import io

import pytest

from glostrobe import bench, spice


def header(tmp_path, text):
    (tmp_path / "header.spice").write_text(text)
    return tmp_path


def test_mismatch_switch_read_either_way(tmp_path):
    assert spice.mismatch_on(header(tmp_path, ".lib x tt\n.param MC_MM_SWITCH=1\n.option seed=3\n"))
    assert not spice.mismatch_on(header(tmp_path, ".param MC_MM_SWITCH=0\n.option seed=1\n"))


@pytest.mark.parametrize("text", ["", ".param MC_PR_SWITCH=1\n", ".param MC_MM_SWITCH=2\n",
                                  ".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=1\n"])
def test_missing_or_garbled_switch_fails(tmp_path, text):
    with pytest.raises(spice.SimulationError):
        spice.mismatch_on(header(tmp_path, text))


def test_missing_header_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.mismatch_on(tmp_path)


def test_seeded_header_turns_mismatch_on_with_the_seed(tmp_path):
    folder = header(tmp_path, ".param MC_MM_SWITCH=0\n.temp 25\n")
    spice.seeded_header(folder, 7)
    text = (folder / "header.spice").read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7\n.temp 25" in text
    assert spice.mismatch_on(folder)


def test_seeded_header_without_switch_or_temperature_fails(tmp_path):
    for text in (".temp 25\n", ".param MC_MM_SWITCH=0\n"):
        with pytest.raises(spice.SimulationError):
            spice.seeded_header(header(tmp_path, text), 3)


# -----------------------------------------------------------------------------
# Run folder at a crossing given by hand
# -----------------------------------------------------------------------------
def stub_extraction(tmp_path, monkeypatch):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "ring.spice").write_text(".subckt ring vtail vdd vss\n.ends ring\n")
    monkeypatch.setattr(spice, "EXTRACTED", extracted)


def test_prepare_at_a_crossing_writes_its_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    stub_extraction(tmp_path, monkeypatch)
    at = bench.crossing("ff,1.71,125,low,low")
    entry = spice.prepare(tmp_path / "run", "ss", at=at)
    assert entry == at
    assert (tmp_path / "run" / "header.spice").read_text() == spice.header(at)
    assert spice.prepare(tmp_path / "plain", "ss") == spice.corner("ss")


def test_prepare_at_a_crossing_under_signoff_keeps_its_cells(tmp_path, monkeypatch):
    """The crossings bench runs under signoff: signoff's cells, the crossing's header."""
    (tmp_path / "cells.spice").write_text("* signoff cells\n")
    (tmp_path / "header.spice").write_text("* signoff header\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    at = bench.crossing("ss,1.71,-40,high,high")
    entry = spice.prepare(tmp_path / "run", "tt", at=at)
    assert entry == at
    assert (tmp_path / "run" / "header.spice").read_text() == spice.header(at)
    assert (tmp_path / "run" / "cells.spice").read_text() == "* signoff cells\n"


# -----------------------------------------------------------------------------
# Progress of long runs
# -----------------------------------------------------------------------------
class Trickle(io.BytesIO):
    """An output stream that delivers a few bytes a read, as a pipe does."""

    def read1(self, size=-1):
        return super().read1(5)


def reference_output(times):
    return ("Doing analysis at TEMP = 25\n" + "".join(f" Reference value : {time:12.5e}\r" for time in times)
            + "\nNo. of Data Rows : 42\nphase = 1.5e-12\n")


def test_follow_reports_every_nth_time_and_keeps_the_rest():
    times = [1e-9 * (k + 1) for k in range(7)]
    reported = []
    text = spice.follow(Trickle(reference_output(times).encode()), 3, reported.append)
    assert reported == pytest.approx([3e-9, 6e-9])
    assert "Reference value" not in text
    assert text == "Doing analysis at TEMP = 25\n\nNo. of Data Rows : 42\nphase = 1.5e-12\n"
    assert spice.measures(text)["phase"] == pytest.approx(1.5e-12)


def test_follow_without_or_with_garbled_reference_values_reports_nothing():
    reported = []
    plain = "No. of Data Rows : 42\n"
    assert spice.follow(Trickle(plain.encode()), 1, reported.append) == plain
    garbled = " Reference value : 1.0x-06\r\n"
    assert spice.follow(Trickle(garbled.encode()), 1, reported.append) == garbled
    assert reported == []
    with pytest.raises(ValueError, match="at least 1"):
        spice.follow(Trickle(plain.encode()), 0, reported.append)
