# -----------------------------------------------------------------------------
# test_crossings.py : crossings of the ring's crossings bench
# -----------------------------------------------------------------------------
import argparse
import importlib.util
from pathlib import Path

import pytest

from glostrobe import spice

BENCH = Path(__file__).resolve().parent.parent / "benches" / "crossings.py"


def crossings_bench():
    spec = importlib.util.spec_from_file_location("crossings_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_crossings_are_c_and_d():
    from glostrobe import bench
    module = crossings_bench()
    c, d = (bench.crossing(module.CROSSINGS[label]) for label in ("c", "d"))
    assert (c.process, c.vdd, c.temp, c.res, c.cap) == ("ss", 1.71, 125.0, "low", "low")
    assert (d.process, d.vdd, d.temp, d.res, d.cap) == ("ff", 1.89, -40.0, "high", "high")


def test_crossing_header_names_its_own_models():
    from glostrobe import bench
    text = spice.header(bench.crossing(crossings_bench().CROSSINGS["c"]))
    assert "parameters_fet_ss.spice" in text and "res_low__cap_low.spice" in text
    assert ".temp 125" in text and ".param vdd=1.71" in text


def test_a_garbled_crossing_fails():
    from glostrobe import bench
    for text in ("ss,1.71,125,low", "xx,1.71,125,low,low", "ss,2.5,125,low,low", "ss,1.71,125,low,huge"):
        with pytest.raises(argparse.ArgumentTypeError):
            bench.crossing(text)


def test_the_ring_bench_loads_with_its_drift_reruns():
    rings = crossings_bench().ring_bench()
    assert callable(rings.drift)
