# -----------------------------------------------------------------------------
# test_loop_measure.py : known-answer and bad-input tests of the loop-run figures
# -----------------------------------------------------------------------------
import numpy
import pytest

from glostrobe import measure

T_REF = 20e-9
T_OUT = 1.25e-9


def output_edges(count=200, period=T_OUT, start=0.4e-9):
    return start + numpy.arange(count) * period


def step_flag(rise, stop=400e-9, edge=100e-12):
    time = numpy.array([0, rise - edge / 2, rise + edge / 2, stop])
    return time, numpy.array([0, 0, 1.8, 1.8])


# -----------------------------------------------------------------------------
# count_error
# -----------------------------------------------------------------------------
def test_count_error_on_frequency_is_zero():
    assert measure.count_error(output_edges(), 2e-9, 10, T_REF, 16) == 0


@pytest.mark.parametrize("start", [2e-9, 2.4e-9 + 1e-15, 1.65e-9])
def test_count_error_ignores_where_the_window_opens(start):
    assert measure.count_error(output_edges(), start, 10, T_REF, 16) == 0


@pytest.mark.parametrize("period, error", [(10 * T_REF / 161, 1), (10 * T_REF / 159, -1), (10 * T_REF / 162, 2)])
def test_count_error_sign_and_size(period, error):
    assert measure.count_error(output_edges(period=period), 2e-9, 10, T_REF, 16) == error


def test_count_error_at_n_10():
    assert measure.count_error(output_edges(period=2e-9), 3e-9, 10, T_REF, 10) == 0
    assert measure.count_error(output_edges(period=2e-9), 3e-9, 10, T_REF, 16) == -60


def test_count_error_fails_when_the_edges_do_not_cover_the_window():
    with pytest.raises(ValueError, match="before the window closes"):
        measure.count_error(output_edges(count=100), 2e-9, 10, T_REF, 16)
    with pytest.raises(ValueError, match="both sides"):
        measure.count_error(output_edges(), 0.1e-9, 10, T_REF, 16)


@pytest.mark.parametrize("edges, period", [(output_edges()[::-1], T_REF), (output_edges(), 0), ([], T_REF)])
def test_count_error_garbled_fails(edges, period):
    with pytest.raises(ValueError):
        measure.count_error(edges, 2e-9, 10, period, 16)


# -----------------------------------------------------------------------------
# rise_cycle
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("rise, cycle", [(26e-9, 2), (106e-9, 6), (104e-9, 5)])
def test_rise_cycle_counts_reference_edges_before_the_rise(rise, cycle):
    ref = 5e-9 + numpy.arange(19) * T_REF
    assert measure.rise_cycle(*step_flag(rise), 0.9, ref) == cycle


def test_rise_cycle_never_rising_fails():
    time = numpy.array([0, 400e-9])
    with pytest.raises(ValueError, match="never rose"):
        measure.rise_cycle(time, [0, 0], 0.9, [5e-9, 25e-9])


def test_rise_cycle_high_from_the_start_fails():
    time = numpy.array([0, 400e-9])
    with pytest.raises(ValueError, match="already high"):
        measure.rise_cycle(time, [1.8, 1.8], 0.9, [5e-9, 25e-9])


def test_rise_cycle_garbled_fails():
    with pytest.raises(ValueError):
        measure.rise_cycle([0, 1e-9], [0, float("nan")], 0.9, [5e-9])
    with pytest.raises(ValueError):
        measure.rise_cycle(*step_flag(25e-9), 0.9, [25e-9, 5e-9])


# -----------------------------------------------------------------------------
# net_charge and correction_ok
# -----------------------------------------------------------------------------
def test_net_charge_known_value():
    time = numpy.array([0, 10e-9, 30e-9])
    vzero = numpy.array([0.9, 0.9, 0.9006])
    vctrl = numpy.array([0.9, 0.92, 0.9006])
    charge = measure.net_charge(time, [vzero, vctrl], [68e-12, 1.7e-12], 5e-9, 30e-9)
    assert charge == pytest.approx(68e-12 * 0.6e-3 + 1.7e-12 * 0.6e-3, rel=1e-9)


def test_net_charge_weights_each_capacitor_by_its_own_node():
    time = numpy.array([0, 10e-9])
    rising, flat = numpy.array([0.9, 0.901]), numpy.array([0.9, 0.9])
    large = measure.net_charge(time, [rising, flat], [68e-12, 1.7e-12], 0, 10e-9)
    small = measure.net_charge(time, [flat, rising], [68e-12, 1.7e-12], 0, 10e-9)
    assert large == pytest.approx(68e-15, rel=1e-9)
    assert small == pytest.approx(1.7e-15, rel=1e-9)


def test_net_charge_falling_is_negative():
    time = numpy.array([0, 10e-9])
    assert measure.net_charge(time, [[0.9, 0.899]], [68e-12], 0, 10e-9) == pytest.approx(-68e-15, rel=1e-9)


@pytest.mark.parametrize("voltages, capacitors, start, stop", [
    ([[0.9, 0.9]], [68e-12, 1.7e-12], 0, 10e-9),
    ([], [], 0, 10e-9),
    ([[0.9, 0.9]], [68e-12], -1e-9, 10e-9),
    ([[0.9, 0.9]], [68e-12], 0, 11e-9),
    ([[0.9, float("nan")]], [68e-12], 0, 10e-9),
    ([[0.9, 0.9]], [68e-12], 10e-9, 0),
])
def test_net_charge_garbled_fails(voltages, capacitors, start, stop):
    with pytest.raises(ValueError):
        measure.net_charge([0, 10e-9], voltages, capacitors, start, stop)


@pytest.mark.parametrize("charge, lag, slope, ok", [
    (40e-15, 0.5e-9, 300e6, 1),
    (-40e-15, 0.5e-9, 300e6, 0),
    (-40e-15, -0.5e-9, 300e6, 1),
    (40e-15, -0.5e-9, 300e6, 0),
    (-40e-15, 0.5e-9, -300e6, 1),
    (0.0, 0.5e-9, 300e6, 0),
])
def test_correction_ok_sign(charge, lag, slope, ok):
    assert measure.correction_ok(charge, lag, slope) == ok


@pytest.mark.parametrize("charge, lag, slope", [(float("nan"), 0.5e-9, 3e8), (1e-15, 0, 3e8), (1e-15, 0.5e-9, 0)])
def test_correction_ok_garbled_fails(charge, lag, slope):
    with pytest.raises(ValueError):
        measure.correction_ok(charge, lag, slope)


# -----------------------------------------------------------------------------
# trajectory_error_pct
# -----------------------------------------------------------------------------
def test_trajectory_error_known_value():
    reference = numpy.array([500.0, 400.0, 300.0, 200.0])
    model = numpy.array([500.0, 450.0, 300.0, 190.0])
    assert measure.trajectory_error_pct(model, reference, 500.0) == pytest.approx(10.0)


@pytest.mark.parametrize("position", [0, 3])
def test_trajectory_error_either_order_and_sign(position):
    reference = numpy.zeros(4)
    model = numpy.zeros(4)
    model[position] = -50.0
    model[3 - position] = 20.0
    assert measure.trajectory_error_pct(model, reference, 500.0) == pytest.approx(10.0)
    assert measure.trajectory_error_pct(reference, model, -500.0) == pytest.approx(10.0)


@pytest.mark.parametrize("model, reference, step", [
    ([1.0, 2.0], [1.0], 500.0),
    ([], [], 500.0),
    ([1.0, float("nan")], [1.0, 2.0], 500.0),
    ([1.0, 2.0], [1.0, 2.0], 0.0),
])
def test_trajectory_error_garbled_fails(model, reference, step):
    with pytest.raises(ValueError):
        measure.trajectory_error_pct(model, reference, step)
