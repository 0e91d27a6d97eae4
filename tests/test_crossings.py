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


# -----------------------------------------------------------------------------
# Phase buffer duty at crossing A
# -----------------------------------------------------------------------------
def test_duty_crossing_is_a():
    from glostrobe import bench
    label, text = crossings_bench().DUTY_CROSSING
    a = bench.crossing(text)
    assert label == "a"
    assert (a.process, a.vdd, a.temp, a.res, a.cap) == ("ss", 1.71, -40.0, "high", "high")


def test_the_worst_duty_is_the_one_farther_from_half():
    worst = crossings_bench().worst_duty
    assert worst(48.8, 50.6) == 48.8
    assert worst(49.6, 51.9) == 51.9
    assert worst(52.1, 53.4) == 53.4
    assert worst(46.5, 47.2) == 46.5


@pytest.mark.parametrize("low, high", [(51.0, 49.0), (0.0, 50.0), (50.0, 100.0), (-3.0, 52.0)])
def test_a_garbled_duty_pair_fails(low, high):
    with pytest.raises(ValueError):
        crossings_bench().worst_duty(low, high)


def measures_at(duties):
    values = {}
    for target, (low, high) in duties.items():
        values.update({f"duty_min_pct_{target}": low, f"duty_max_pct_{target}": high,
                       f"f_mhz_{target}": float(target), f"band_{target}": 3.0})
    return values


def test_duty_figures_name_each_target_and_take_its_worst():
    figures = crossings_bench().duty_figures(measures_at({500: (49.1, 50.2), 800: (50.3, 52.4)}), "a")
    assert figures == {"duty_a_500_pct": 49.1, "duty_a_800_pct": 52.4}
    swapped = crossings_bench().duty_figures(measures_at({500: (50.3, 52.4), 800: (49.1, 50.2)}), "a")
    assert swapped == {"duty_a_500_pct": 52.4, "duty_a_800_pct": 49.1}


def test_a_missing_duty_figure_fails():
    values = measures_at({500: (49.1, 50.2), 800: (50.3, 52.4)})
    del values["duty_max_pct_800"]
    with pytest.raises(ValueError):
        crossings_bench().duty_figures(values, "a")
