# -----------------------------------------------------------------------------
# test_loop_deck.py : settling deck text against known start phases
# -----------------------------------------------------------------------------
import re

import numpy
import pytest

from glostrobe import loop

DELAY = 0.43e-9


def oscillator(first_fb, ndiv=16):
    preset = loop.Preset(ndiv, 2, 0.875)
    return loop.Oscillator(preset, 800e6, 340e6, 136e6, DELAY, first_fb, {2: (0.0, 340e6)})


def deck(first_fb, ndiv=16):
    return loop.settling_deck(oscillator(first_fb, ndiv), 1.8, [20e-9, 40e-9], 60e-9)


def phase_start(text):
    found = re.findall(r"(?m)^\.param phase_start=(\S+)$", text)
    assert len(found) == 1
    return float(found[0])


# -----------------------------------------------------------------------------
# Start phase
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("first_fb, start", [
    (DELAY + 7.5e-9, -6.0),
    (DELAY + 15e-9, 4.0),
    (DELAY + 1.25e-9, -1.0),
])
def test_start_phase_in_the_parameter(first_fb, start):
    assert phase_start(deck(first_fb)) == pytest.approx(start, abs=1e-5)


def test_start_phase_at_n_10():
    assert phase_start(deck(DELAY + 10e-9, ndiv=10)) == pytest.approx(2.0, abs=1e-5)


def test_phase_node_starts_at_zero():
    text = deck(DELAY + 7.5e-9)
    conditions = re.findall(r"(?m)^\.ic .*$", text)
    assert len(conditions) == 1
    assert re.search(r"\bv\(phase\)=0(\s|$)", conditions[0])


def test_feedback_adds_the_start_to_the_phase_node():
    feedback = re.findall(r"(?m)^bfb .*$", deck(DELAY + 7.5e-9))
    assert len(feedback) == 1
    assert "phase_start + v(phase)" in feedback[0]


def test_step_capacitor_sits_on_the_feedback_source():
    text = deck(DELAY + 7.5e-9)
    assert re.search(r"(?m)^bfb\s+fbi\s+0\s", text)
    assert re.search(r"(?m)^cstep\s+fbi\s+0\s+1p$", text)


# -----------------------------------------------------------------------------
# Transistor run schedule
# -----------------------------------------------------------------------------
def square(time, rises, vdd=1.8, rise=50e-12):
    """A clock that rises at each of `rises` and falls half a reference period later."""
    level = numpy.zeros_like(time)
    for edge in rises:
        fall = edge + loop.PERIOD / 2
        level += numpy.clip((time - edge) / rise + 0.5, 0, 1) - numpy.clip((time - fall) / rise + 0.5, 0, 1)
    return vdd * level


def test_transistor_schedule_edges_and_stop():
    edges, stop = loop.transistor_schedule(7.8e-9)
    assert len(edges) == loop.LOCK_CYCLES + loop.STEP_CYCLES
    assert edges[0] == pytest.approx(7.8e-9, abs=1e-15)
    stepped = edges[loop.LOCK_CYCLES] - edges[loop.LOCK_CYCLES - 1]
    assert stepped == pytest.approx(loop.PERIOD - loop.PHASE_STEP, abs=1e-15)
    assert stop - edges[-1] == pytest.approx(loop.PERIOD / 4, abs=1e-15)


def test_transistor_schedule_holds_every_compared_edge():
    edges, stop = loop.transistor_schedule(7.8e-9)
    time = numpy.arange(0, stop, 5e-12)
    lag = [30e-12 * (k - loop.LOCK_CYCLES + 1) if k >= loop.LOCK_CYCLES else 0.0 for k in range(len(edges))]
    waves = {"time": time, "v(ref_clk)": square(time, edges), "v(fb)": square(time, numpy.add(edges, lag)),
             "v(xtop.xpll.vzero)": numpy.full_like(time, 0.9), "v(xtop.xpll.vctrl)": numpy.full_like(time, 0.9)}
    values, series = loop.step_figures(waves, 1.8, edges, 300e6)
    assert series == pytest.approx([30.0 * k for k in range(1, loop.STEP_CYCLES + 1)], abs=0.5)
    assert values["step_charge_fc"] == pytest.approx(0.0, abs=1e-9)
