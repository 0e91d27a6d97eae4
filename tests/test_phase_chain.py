# -----------------------------------------------------------------------------
# test_phase_chain.py : known-answer and bad-input tests of the chain sigma
# -----------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "phase_chain.py"
SPEC = importlib.util.spec_from_file_location("phase_chain_bench", SCRIPT)
phase_chain = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(phase_chain)


def log_values(rise_a=400.0, fall_a=402.0, rise_b=401.0, fall_b=399.0):
    return {"rise_ps_a": rise_a, "fall_ps_a": fall_a, "duty_pct_a": 50.1,
            "rise_ps_b": rise_b, "fall_ps_b": fall_b, "duty_pct_b": 49.9}


def row(rise_a, fall_a, rise_b, fall_b):
    return phase_chain.chain_delays(log_values(rise_a, fall_a, rise_b, fall_b))[0]


def test_a_log_reads_each_chain_and_edge():
    delays, duties = phase_chain.chain_delays(log_values())
    assert delays[("a", "rise")] == 400.0 and delays[("a", "fall")] == 402.0
    assert delays[("b", "rise")] == 401.0 and delays[("b", "fall")] == 399.0
    assert duties == {"a": 50.1, "b": 49.9}


@pytest.mark.parametrize("name", ["rise_ps_a", "fall_ps_b", "duty_pct_a"])
def test_a_missing_figure_fails(name):
    values = log_values()
    del values[name]
    with pytest.raises(ValueError):
        phase_chain.chain_delays(values)


@pytest.mark.parametrize("value", [0.0, -3.0, math.nan])
def test_a_garbled_delay_fails(value):
    with pytest.raises(ValueError):
        phase_chain.chain_delays(log_values(rise_a=value))


def test_known_spread_gives_its_sigma():
    # 398, 400 and 402 ps: a sigma (n - 1) of 2 ps
    rows = [row(398, 400, 400, 400), row(400, 400, 400, 400), row(402, 400, 400, 400)]
    figures = phase_chain.sigma_figures(rows)
    assert figures["delay_rise_mean_ps"] == pytest.approx(400)
    assert figures["sigma_rise_ps"] == pytest.approx(2.0)
    assert figures["sigma_fall_ps"] == pytest.approx(0.0)
    assert figures["sigma_ps"] == pytest.approx(2.0)
    assert figures["sigma_own_rise_ps"] == pytest.approx(2.0 / math.sqrt(2))


def test_the_larger_edge_is_taken_in_either_order():
    rise_wide = [row(396, 400, 400, 400), row(404, 402, 400, 400)]
    fall_wide = [row(400, 396, 400, 400), row(402, 404, 400, 400)]
    assert phase_chain.sigma_figures(rise_wide)["sigma_ps"] == pytest.approx(8 / math.sqrt(2))
    assert phase_chain.sigma_figures(fall_wide)["sigma_ps"] == pytest.approx(8 / math.sqrt(2))


def test_a_shared_shift_is_no_chain_of_its_own():
    rows = [row(398, 398, 398, 398), row(402, 402, 402, 402)]
    figures = phase_chain.sigma_figures(rows)
    assert figures["sigma_ps"] == pytest.approx(4 / math.sqrt(2))
    assert figures["sigma_own_ps"] == pytest.approx(0.0)


def test_one_sample_fails():
    with pytest.raises(ValueError):
        phase_chain.sigma_figures([row(400, 400, 400, 400)])
