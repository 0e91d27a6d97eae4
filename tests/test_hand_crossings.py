# -----------------------------------------------------------------------------
# test_hand_crossings.py : crossings given by hand to the monitor benches
# -----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from glostrobe import bench, spice

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", ["monitor", "mon_filter"])
def test_a_garbled_crossing_stops_the_bench(name, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit) as stop:
        load(name).main(["--at", "ss,1.71,-40,high"])
    assert stop.value.code == 2


def test_the_monitor_sweep_refuses_a_crossing(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit) as stop:
        load("monitor").main(["--at", "ss,1.71,-40,high,high", "--sweep"])
    assert stop.value.code == 2


@pytest.mark.parametrize("name", ["monitor", "mon_filter"])
def test_a_crossing_under_signoff_is_refused(name, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    with pytest.raises(SystemExit) as stop:
        load(name).main(["--at", "ss,1.71,-40,high,high"])
    assert stop.value.code == 2


def test_a_monitor_folder_takes_the_crossing_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    # a fresh clone has no extraction; the monitor's folder does not simulate the ring
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "ring.spice").write_text(".subckt ring vtail vdd vss\n.ends ring\n")
    monkeypatch.setattr(spice, "EXTRACTED", extracted)
    entry = bench.crossing("ss,1.71,-40,high,high")
    folder = tmp_path / "run"
    got, sample = load("monitor").prepared(folder, entry)
    assert got == entry and sample is not None
    text = (folder / "header.spice").read_text()
    assert text == spice.header(entry)
    assert ".temp -40" in text and ".param vdd=1.71" in text and "res_high__cap_high.spice" in text
