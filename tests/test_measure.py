# -----------------------------------------------------------------------------
# test_measure.py : known-answer and bad-input tests of the loop figures
# -----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy
import pytest

from glostrobe import measure

CASES = Path(__file__).parent / "cases"
F_REF = 50e6
T_REF = 1 / F_REF


# -----------------------------------------------------------------------------
# Signals
# -----------------------------------------------------------------------------
def clock(period, duty, count, edge=20e-12, high=1.8):
    """Trapezoid clock whose 50 % crossings rise at k*period and fall at (k + duty)*period."""
    points = []
    for k in range(count):
        rise = k * period
        fall = rise + duty * period
        points += [(rise - edge / 2, 0), (rise + edge / 2, high), (fall - edge / 2, high), (fall + edge / 2, 0)]
    time, value = numpy.array(points).T
    return time, value


def modulated_edges(f_out, tones, count=400, offset=0.3e-9):
    """Rising edges with sinusoidal time error: tones are (harmonic, amplitude s, phase rad)."""
    ideal = offset + numpy.arange(count) / f_out
    error = sum(amplitude * numpy.sin(2 * numpy.pi * h * F_REF * ideal + phase) for h, amplitude, phase in tones)
    return ideal + error


def spur_expected(f_out, amplitude):
    return 20 * math.log10(math.pi * f_out * amplitude)


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


# -----------------------------------------------------------------------------
# read_wrdata
# -----------------------------------------------------------------------------
def test_read_wrdata_ngspice_file():
    columns = measure.read_wrdata(CASES / "ramp_singlescale.txt")
    assert list(columns) == ["time", "v(a)", "i(v1)"]
    assert columns["time"][-1] == pytest.approx(1e-9)
    assert columns["v(a)"][-1] == pytest.approx(1.8)
    assert measure.crossings(columns["time"], columns["v(a)"], 0.9, "rise") == pytest.approx([0.5e-9], rel=1e-9)


def test_read_wrdata_paired_time_columns_fail():
    with pytest.raises(ValueError, match="wr_singlescale"):
        measure.read_wrdata(CASES / "ramp_paired.txt")


@pytest.mark.parametrize("text", [
    "",
    "\n  \n",
    "time v(a)\n",
    "0 0\n1e-9 1\n",
    "v(a) time\n0 0\n1e-9 1\n",
    "time v(a) v(b)\n0 0\n1e-9 1\n",
    "time v(a)\n0 0 0\n1e-9 1 1\n",
    "time v(a)\n0 0\n1e-9\n",
    "time v(a)\n0 0\n1e-9 one\n",
    "time v(a)\n0 0\n1e-9 nan\n",
    "time v(a)\n0 0\n1e-9 inf\n",
    "time v(a)\n0 0\n1e-9 1\n1e-9 2\n",
    "time v(a)\n0 0\n2e-9 1\n1e-9 2\n",
])
def test_read_wrdata_garbled_fails(tmp_path, text):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path, text))


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt")


# -----------------------------------------------------------------------------
# crossings
# -----------------------------------------------------------------------------
def test_crossings_rise_and_fall_of_a_triangle():
    time = numpy.array([0, 1e-9, 2e-9, 3e-9, 4e-9])
    value = numpy.array([0, 1.8, 0, 1.8, 0])
    assert measure.crossings(time, value, 0.45, "rise") == pytest.approx([0.25e-9, 2.25e-9], rel=1e-12)
    assert measure.crossings(time, value, 0.45, "fall") == pytest.approx([1.75e-9, 3.75e-9], rel=1e-12)


def test_crossings_touching_the_level_is_not_a_crossing():
    time = numpy.array([0, 1e-9, 2e-9])
    assert measure.crossings(time, [0, 0.9, 0], 0.9, "rise").size == 0
    assert measure.crossings(time, [0, 0.9, 1.8], 0.9, "rise") == pytest.approx([1e-9])


@pytest.mark.parametrize("edge", ["rising", "both", "", None])
def test_crossings_bad_edge_fails(edge):
    with pytest.raises(ValueError):
        measure.crossings([0, 1e-9], [0, 1.8], 0.9, edge)


@pytest.mark.parametrize("time, value", [
    ([0, 1e-9, 2e-9], [0, 1.8]),
    ([0, 1e-9], [0, float("nan")]),
    ([0, 2e-9, 1e-9], [0, 1.8, 0]),
    ([0], [0]),
])
def test_crossings_garbled_waveform_fails(time, value):
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.9, "rise")


# -----------------------------------------------------------------------------
# phase_error_ps
# -----------------------------------------------------------------------------
def reference_edges(count=30):
    return 1e-9 + numpy.arange(count) * T_REF


@pytest.mark.parametrize("shift_ps", [37, -37])
def test_phase_error_sign(shift_ps):
    ref = reference_edges()
    peak, series = measure.phase_error_ps(ref, ref + shift_ps * 1e-12, T_REF)
    assert peak == pytest.approx(37, abs=1e-6)
    assert series == pytest.approx(numpy.full(20, shift_ps), abs=1e-6)


@pytest.mark.parametrize("position", [0, 19])
@pytest.mark.parametrize("large_ps", [80, -80])
def test_phase_error_peak_early_and_late(position, large_ps):
    ref = reference_edges()
    offsets = numpy.full(ref.size, 10.0)
    offsets[ref.size - 20 + position] = large_ps
    offsets[ref.size - 21] = 500
    peak, series = measure.phase_error_ps(ref, ref + offsets * 1e-12, T_REF)
    assert peak == pytest.approx(80, abs=1e-6)
    assert series[position] == pytest.approx(large_ps, abs=1e-6)
    assert series.size == 20


def test_phase_error_picks_the_nearest_feedback_edge():
    ref = reference_edges()
    fb = numpy.sort(numpy.concatenate([ref + 37e-12, ref + 0.4 * T_REF]))
    peak, _ = measure.phase_error_ps(ref, fb, T_REF)
    assert peak == pytest.approx(37, abs=1e-6)


def test_phase_error_fails_on_too_few_reference_edges():
    ref = reference_edges(19)
    with pytest.raises(ValueError):
        measure.phase_error_ps(ref, ref, T_REF)


def test_phase_error_fails_on_a_missing_feedback_edge():
    ref = reference_edges()
    fb = numpy.delete(ref + 37e-12, 25)
    with pytest.raises(ValueError, match="half a period"):
        measure.phase_error_ps(ref, fb, T_REF)
    with pytest.raises(ValueError):
        measure.phase_error_ps(ref, [], T_REF)


@pytest.mark.parametrize("fb", [[float("nan")] * 30, list(reversed(reference_edges()))])
def test_phase_error_fails_on_garbled_edges(fb):
    with pytest.raises(ValueError):
        measure.phase_error_ps(reference_edges(), fb, T_REF)


# -----------------------------------------------------------------------------
# duty_pct and duty_extremes
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("duty", [0.40, 0.60, 0.47])
def test_duty_known_value(duty):
    time, value = clock(1.25e-9, duty, 12)
    assert measure.duty_pct(time, value, 0.9, 0.3e-9, 12e-9) == pytest.approx(100 * duty, abs=1e-9)


def test_duty_counts_whole_periods_only():
    time, value = clock(1.25e-9, 0.40, 12)
    assert measure.duty_pct(time, value, 0.9, 0.3e-9, 6.3e-9) == pytest.approx(40, abs=1e-9)


def test_duty_fails_on_fewer_than_two_periods():
    time, value = clock(1.25e-9, 0.40, 12)
    with pytest.raises(ValueError):
        measure.duty_pct(time, value, 0.9, 0.3e-9, 2.6e-9)
    with pytest.raises(ValueError):
        measure.duty_pct(time, numpy.zeros_like(time), 0.9, 0, 12e-9)
    with pytest.raises(ValueError):
        measure.duty_pct(time, value, 0.9, 12e-9, 0.3e-9)


@pytest.mark.parametrize("duties, extremes", [
    ([47.1, 50.2, 51.0, 52.4], (47.1, 52.4)),
    ([52.4, 51.0, 50.2, 47.1], (47.1, 52.4)),
    ([50.0, 52.4, 47.1, 50.0], (47.1, 52.4)),
])
def test_duty_extremes_in_any_order(duties, extremes):
    assert measure.duty_extremes(duties) == extremes


@pytest.mark.parametrize("duties", [[], [50.0, float("nan")], {"p0": 50.0}, ["fifty"]])
def test_duty_extremes_garbled_fails(duties):
    with pytest.raises(ValueError):
        measure.duty_extremes(duties)


# -----------------------------------------------------------------------------
# spur_dbc
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("phase", [0, math.pi / 2, 1.0])
def test_spur_one_ps_at_800_mhz(phase):
    edges = modulated_edges(800e6, [(1, 1e-12, phase)])
    spur = measure.spur_dbc(edges, F_REF, 0.2e-9, 0.2e-9 + 20.6 * T_REF)
    assert spur == pytest.approx(spur_expected(800e6, 1e-12), abs=0.2)


def test_spur_doubling_adds_6_db():
    stop = 0.2e-9 + 20 * T_REF
    single = measure.spur_dbc(modulated_edges(800e6, [(1, 1e-12, 0.3)]), F_REF, 0.2e-9, stop)
    double = measure.spur_dbc(modulated_edges(800e6, [(1, 2e-12, 0.3)]), F_REF, 0.2e-9, stop)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.05)


def test_spur_scales_with_output_frequency():
    edges = modulated_edges(500e6, [(1, 1e-12, 0.3)], count=250)
    spur = measure.spur_dbc(edges, F_REF, 0.2e-9, 0.2e-9 + 20 * T_REF)
    assert spur == pytest.approx(spur_expected(500e6, 1e-12), abs=0.2)


def test_spur_short_window_keeps_a_sine_phase_spur():
    edges = modulated_edges(800e6, [(1, 1e-12, 0)], count=40)
    spur = measure.spur_dbc(edges, F_REF, 0.2e-9, 0.2e-9 + 2 * T_REF)
    assert spur == pytest.approx(spur_expected(800e6, 1e-12), abs=0.2)


@pytest.mark.parametrize("tones", [
    [(1, 3e-12, 0.2), (3, 1e-12, 0.7)],
    [(1, 1e-12, 0.2), (3, 3e-12, 0.7)],
    [(2, 3e-12, 0.2), (1, 1e-12, 0.7)],
])
def test_spur_reports_the_largest_harmonic(tones):
    edges = modulated_edges(800e6, tones)
    spur = measure.spur_dbc(edges, F_REF, 0.2e-9, 0.2e-9 + 20 * T_REF)
    assert spur == pytest.approx(spur_expected(800e6, 3e-12), abs=0.2)


def test_spur_of_a_clean_clock_is_far_down():
    edges = modulated_edges(800e6, [(1, 0, 0)])
    assert measure.spur_dbc(edges, F_REF, 0.2e-9, 0.2e-9 + 20 * T_REF) < -150


def test_spur_fails_on_too_short_or_sparse_edges():
    edges = modulated_edges(800e6, [(1, 1e-12, 0)])
    with pytest.raises(ValueError, match="whole reference cycle"):
        measure.spur_dbc(edges, F_REF, 0.2e-9, 0.2e-9 + 0.9 * T_REF)
    with pytest.raises(ValueError, match="too few"):
        measure.spur_dbc(edges[::3], F_REF, 0.2e-9, 0.2e-9 + 20 * T_REF)
    with pytest.raises(ValueError, match="too few"):
        measure.spur_dbc(edges, F_REF, 400 * 1.25e-9, 400 * 1.25e-9 + 2 * T_REF)


@pytest.mark.parametrize("edges, f_ref", [
    (numpy.full(400, numpy.nan), F_REF),
    (modulated_edges(800e6, [(1, 1e-12, 0)])[::-1], F_REF),
    (modulated_edges(800e6, [(1, 1e-12, 0)]), 0),
])
def test_spur_garbled_input_fails(edges, f_ref):
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, f_ref, 0.2e-9, 0.2e-9 + 20 * T_REF)


# -----------------------------------------------------------------------------
# power_mw
# -----------------------------------------------------------------------------
def test_power_of_a_steady_sourcing_supply():
    time = numpy.linspace(0, 10e-9, 11)
    assert measure.power_mw(time, numpy.full(11, -5e-3), 1.8, 1e-9, 9e-9) == pytest.approx(9.0, rel=1e-12)
    assert measure.power_mw(time, numpy.full(11, 5e-3), 1.8, 1e-9, 9e-9) == pytest.approx(-9.0, rel=1e-12)


def test_power_averages_between_samples():
    time = numpy.array([0, 10e-9])
    current = numpy.array([0, -10e-3])
    assert measure.power_mw(time, current, 1.8, 2e-9, 6e-9) == pytest.approx(1.8 * 4, rel=1e-12)
    assert measure.power_mw(time, current, 1.8, 6e-9, 10e-9) == pytest.approx(1.8 * 8, rel=1e-12)


def test_power_of_the_ngspice_ramp():
    columns = measure.read_wrdata(CASES / "ramp_singlescale.txt")
    expected = 1.8 * 1.8 * math.exp(-1)
    assert measure.power_mw(columns["time"], columns["i(v1)"], 1.8, 0, 1e-9) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (2e-9, 11e-9), (5e-9, 5e-9), (6e-9, 2e-9)])
def test_power_window_outside_the_waveform_fails(start, stop):
    time = numpy.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.power_mw(time, numpy.full(11, -5e-3), 1.8, start, stop)


def test_power_garbled_current_fails():
    time = numpy.linspace(0, 10e-9, 11)
    current = numpy.full(11, -5e-3)
    current[4] = numpy.nan
    with pytest.raises(ValueError):
        measure.power_mw(time, current, 1.8, 1e-9, 9e-9)
    with pytest.raises(ValueError):
        measure.power_mw(time, current[:5], 1.8, 1e-9, 9e-9)
    with pytest.raises(ValueError):
        measure.power_mw(time, numpy.full(11, -5e-3), float("nan"), 1e-9, 9e-9)
