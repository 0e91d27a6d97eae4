# -----------------------------------------------------------------------------
# test_offset.py : zero-charge offset interpolation and sweep parsing
# -----------------------------------------------------------------------------
import argparse
import math
import re

import pytest

from glostrobe import bench, offset, spice

GAIN = 0.08


# -----------------------------------------------------------------------------
# Zero crossing
# -----------------------------------------------------------------------------
def line(offsets, zero, gain=GAIN):
    return [gain * (value - zero) for value in offsets]


@pytest.mark.parametrize("zero", [-27.5, 12.5])
def test_crossing_of_a_line(zero):
    offsets = [-120.0, -60.0, -20.0, 20.0, 60.0]
    assert offset.zero_crossing(offsets, line(offsets, zero)) == pytest.approx(zero, abs=1e-9)


def test_crossing_with_falling_charge():
    offsets = [-60.0, -20.0, 20.0]
    assert offset.zero_crossing(offsets, line(offsets, 5.0, -GAIN)) == pytest.approx(5.0, abs=1e-9)


def test_crossing_sorts_the_points():
    offsets = [60.0, -120.0, 20.0, -60.0, -20.0]
    assert offset.zero_crossing(offsets, line(offsets, -33.0)) == pytest.approx(-33.0, abs=1e-9)


def test_crossing_uses_the_bracketing_pair():
    # A bend away from the crossing must not move it: only -20 and 20 bracket zero.
    offsets = [-120.0, -20.0, 20.0, 60.0]
    charges = [-30.0, -1.0, 3.0, 40.0]
    assert offset.zero_crossing(offsets, charges) == pytest.approx(-10.0, abs=1e-9)


def test_crossing_on_a_point():
    assert offset.zero_crossing([-20.0, 0.0, 20.0], [-1.0, 0.0, 1.0]) == 0.0


@pytest.mark.parametrize("sign", [1, -1])
def test_unbracketed_sweep_fails(sign):
    offsets = [-120.0, -60.0, -20.0, 20.0, 60.0]
    with pytest.raises(ValueError, match="no bracket"):
        offset.zero_crossing(offsets, [sign * (1 + abs(value)) for value in offsets])


def test_two_crossings_fail():
    with pytest.raises(ValueError, match="undecided"):
        offset.zero_crossing([-60.0, -20.0, 20.0, 60.0], [-1.0, 1.0, -1.0, 1.0])


@pytest.mark.parametrize("offsets, charges", [
    ([-20.0, 20.0], [-1.0, math.nan]),
    ([-20.0, 20.0], [-1.0]),
    ([-20.0], [-1.0]),
    ([-20.0, -20.0, 20.0], [-1.0, -2.0, 1.0]),
])
def test_garbled_points_fail(offsets, charges):
    with pytest.raises(ValueError):
        offset.zero_crossing(offsets, charges)


# -----------------------------------------------------------------------------
# Sweep parsing
# -----------------------------------------------------------------------------
def fake_log(zero, drop=None):
    """ngspice measure lines for the default sweep: edges and charge on a known line."""
    lines = []
    for k, value in enumerate(offset.SWEEP_PS):
        ref = 8.5e-9 + k * offset.PERIOD
        names = {f"tref{k}": ref, f"tfb{k}": ref + value * 1e-12,
                 f"charge{k}": GAIN * (value - zero) * 1e-15}
        lines += [f"{name}           =  {number:.9e}" for name, number in names.items() if name != drop]
    return "\n".join(lines) + "\n"


@pytest.fixture
def quiet_runs(monkeypatch):
    monkeypatch.setattr(offset, "feedback_edges", lambda *args: (8.5e-9, 95e-12))
    monkeypatch.setattr(offset, "_prepare", lambda folder, corner: None)


@pytest.mark.parametrize("zero", [-20.0, 35.0])
def test_sweep_gives_the_known_offset(quiet_runs, monkeypatch, tmp_path, zero):
    monkeypatch.setattr(spice, "run", lambda *args: fake_log(zero))
    assert offset.static_offset_ps(tmp_path, 1.8, 0.9) == pytest.approx(zero, abs=1e-3)


def test_sweep_with_a_missing_measure_fails(quiet_runs, monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda *args: fake_log(-20.0, drop="charge2"))
    with pytest.raises(spice.SimulationError, match="charge2"):
        offset.static_offset_ps(tmp_path, 1.8, 0.9)


def test_sweep_beyond_its_range_fails(quiet_runs, monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda *args: fake_log(-300.0))
    with pytest.raises(ValueError, match="no bracket"):
        offset.static_offset_ps(tmp_path, 1.8, 0.9)


def test_deck_measures_every_cycle():
    cycles = [30e-9, 50e-9]
    text = offset.deck(1.8, 0.9, 0, cycles, 70e-9, 25e-9, cycles)
    for k in range(2):
        for name in ("tref", "tfb", "charge"):
            assert f"meas tran {name}{k} " in text
    period = re.search(r"(?m)^vosc\s.*\s([\d.]+)n\)$", text)
    assert period and float(period[1]) == pytest.approx(1.25)


# -----------------------------------------------------------------------------
# Crossings given by hand
# -----------------------------------------------------------------------------
def test_crossing_corner_fields():
    entry = bench.crossing("ff,1.71,125,low,low")
    assert (entry.process, entry.vdd, entry.temp, entry.res, entry.cap) == ("ff", 1.71, 125, "low", "low")
    assert entry.name == "ff_125C_1v71_rlow_clow"
    assert bench.crossing("ss,1.80,-40,high,high").name == "ss_n40C_1v80_rhigh_chigh"


@pytest.mark.parametrize("text", ["nokit,1.80,25,nom,nom", "ss,1.80,-40,high", "ss,fast,-40,high,high",
                                  "ss,1.80,-40,higher,high", "ss,3.3,25,nom,nom"])
def test_garbled_crossing_fails(text):
    with pytest.raises(argparse.ArgumentTypeError):
        bench.crossing(text)
