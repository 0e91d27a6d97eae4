# -----------------------------------------------------------------------------
# test_mon_filter.py : known-answer and bad-input tests of the averager figures
# -----------------------------------------------------------------------------
import math

import numpy
import pytest

from glostrobe import mon_filter

VDD = 1.8
PERIOD = 2e-9


# -----------------------------------------------------------------------------
# Signals
# -----------------------------------------------------------------------------
def uneven_time(stop, step=20e-12, seed=3):
    """A time grid with steps from a fifth to twice `step`, as ngspice writes around edges."""
    generator = numpy.random.default_rng(seed)
    steps = step * generator.uniform(0.2, 2.0, int(2 * stop / step))
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    return time[time <= stop]


def clock(time, duty, edge=30e-12):
    """A clock of PERIOD with linear edges, high for `duty` of each period."""
    local = numpy.mod(time + PERIOD / 4, PERIOD) - PERIOD / 4
    rise = numpy.clip(local / edge + 0.5, 0, 1)
    fall = numpy.clip((local - duty * PERIOD) / edge + 0.5, 0, 1)
    return VDD * (rise - fall)


def settling(time, tau, final=0.9, start=-0.9, ripple=1e-3):
    return final + start * numpy.exp(-time / tau) + ripple * numpy.sin(2 * math.pi * time / PERIOD)


# -----------------------------------------------------------------------------
# Means over whole periods
# -----------------------------------------------------------------------------
def test_a_clock_on_an_uneven_grid_averages_to_its_duty():
    time = uneven_time(40e-9, step=2e-12)
    for duty in (0.3, 0.55):
        wave = clock(time, duty)
        assert mon_filter.time_mean(time, wave, 4e-9, 36e-9) == pytest.approx(duty * VDD, abs=1e-4)


def test_the_mean_is_time_weighted_not_a_sample_average():
    low = numpy.append(numpy.linspace(0, 1e-9, 11)[:-1], 1e-9 - 1e-15)
    time = numpy.concatenate([low, numpy.linspace(1e-9, 2e-9, 1001)])
    wave = numpy.where(time < 1e-9, 0.0, VDD)
    assert wave.mean() > 0.95 * VDD
    assert mon_filter.time_mean(time, wave, 0.0, 2e-9) == pytest.approx(VDD / 2, abs=1e-5)


def test_cycle_means_of_a_ramp_are_its_midpoints():
    time = uneven_time(20e-9)
    centres, means = mon_filter.cycle_means(time, 0.1 * time / 1e-9, PERIOD, 1e-9, 19e-9)
    assert centres.size == 9
    assert means == pytest.approx(0.1 * centres / 1e-9, abs=1e-9)


def test_cycle_means_remove_a_sine_ripple():
    time = uneven_time(60e-9)
    centres, means = mon_filter.cycle_means(time, 0.9 + 0.2 * numpy.sin(2 * math.pi * time / PERIOD), PERIOD, 3e-9, 59e-9)
    assert numpy.abs(means - 0.9).max() < 5e-5


# -----------------------------------------------------------------------------
# Exponential fit
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("tau", [65e-9, 130e-9])
def test_the_fit_finds_the_slow_mode(tau):
    time = uneven_time(900e-9, step=50e-12)
    centres, means = mon_filter.cycle_means(time, settling(time, tau), PERIOD, 0.0, 890e-9)
    fit = centres > 100e-9
    final, amplitude, found = mon_filter.exponential_fit(centres[fit], means[fit])
    assert found == pytest.approx(tau, rel=0.01)
    assert final == pytest.approx(0.9, abs=1e-5)
    assert amplitude < 0


def test_the_fit_with_a_known_time_constant_finds_the_level():
    times = numpy.linspace(60e-9, 300e-9, 120)
    values = 0.8123 + 0.01 * numpy.exp(-(times - 60e-9) / 70e-9)
    final, amplitude, tau = mon_filter.exponential_fit(times, values, 70e-9)
    assert final == pytest.approx(0.8123, abs=1e-7)
    assert amplitude == pytest.approx(0.01, rel=1e-4)
    assert tau == 70e-9


def test_a_wave_that_does_not_settle_fails():
    times = numpy.linspace(0, 500e-9, 200)
    with pytest.raises(ValueError, match="bound"):
        mon_filter.exponential_fit(times, 0.5 + 1e-4 * times / 1e-9)


def test_garbled_fit_input_fails():
    times = numpy.linspace(0, 500e-9, 200)
    values = 0.9 - 0.1 * numpy.exp(-times / 65e-9)
    with pytest.raises(ValueError):
        mon_filter.exponential_fit(times[:3], values[:3])
    with pytest.raises(ValueError):
        mon_filter.exponential_fit(times, values[:-1])
    broken = values.copy()
    broken[7] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        mon_filter.exponential_fit(times, broken)
    with pytest.raises(ValueError, match="positive"):
        mon_filter.exponential_fit(times, values, -1e-9)


# -----------------------------------------------------------------------------
# Ripple, errors and worst
# -----------------------------------------------------------------------------
def test_ripple_less_the_trend_is_peak_to_peak():
    time = uneven_time(400e-9, step=10e-12)
    wave = settling(time, 65e-9, ripple=0.5e-3)
    trend = lambda t: 0.9 - 0.9 * numpy.exp(-t / 65e-9)  # noqa: E731
    assert mon_filter.ripple_pp(time, wave, 200e-9, 240e-9, trend) == pytest.approx(1e-3, rel=0.01)
    assert mon_filter.ripple_pp(time, wave, 100e-9, 140e-9) > 3e-3


def test_errors_take_the_sign_of_the_filter_against_the_phase():
    error, shift = mon_filter.duty_errors(0.9 * 1.01, 0.9, 50.3, VDD)
    assert error == pytest.approx(50.5 - 50.3)
    assert shift == pytest.approx(0.5)
    error, shift = mon_filter.duty_errors(0.9 * 0.99, 0.9, 49.8, VDD)
    assert error == pytest.approx(49.5 - 49.8)
    assert shift == pytest.approx(-0.5)


def test_worst_takes_the_larger_magnitude_in_either_order():
    assert mon_filter.worst({"500_45": 0.02, "800_55": -0.07}) == ("800_55", -0.07)
    assert mon_filter.worst({"500_45": -0.07, "800_55": 0.02}) == ("500_45", -0.07)


def test_missing_or_garbled_figures_fail():
    with pytest.raises(ValueError, match="no figures"):
        mon_filter.worst({})
    with pytest.raises(ValueError, match="finite"):
        mon_filter.worst({"500_50": math.nan, "800_50": 0.1})
    with pytest.raises(ValueError):
        mon_filter.duty_errors(math.nan, 0.9, 50.0, VDD)
    with pytest.raises(ValueError):
        mon_filter.duty_errors(0.9, 0.9, 50.0, 0.0)


def test_garbled_waves_fail():
    time = uneven_time(20e-9)
    wave = clock(time, 0.5)
    with pytest.raises(ValueError, match="increasing"):
        mon_filter.cycle_means(time[::-1], wave, PERIOD, 1e-9, 10e-9)
    with pytest.raises(ValueError, match="inside the run"):
        mon_filter.cycle_means(time, wave, PERIOD, 1e-9, 30e-9)
    with pytest.raises(ValueError, match="whole period"):
        mon_filter.cycle_means(time, wave, PERIOD, 1e-9, 2e-9)
    broken = wave.copy()
    broken[40] = math.inf
    with pytest.raises(ValueError, match="NaN"):
        mon_filter.time_mean(time, broken, 1e-9, 10e-9)
    with pytest.raises(ValueError):
        mon_filter.ripple_pp(time, wave, 5e-9, 5.001e-9)


def test_decks_refuse_a_bad_duty_or_supply():
    with pytest.raises(ValueError):
        mon_filter.phase_sources(VDD, 500.0, 100.0)
    with pytest.raises(ValueError):
        mon_filter.phase_sources(0.0, 500.0, 50.0)
    with pytest.raises(ValueError, match="edge"):
        mon_filter.phase_sources(VDD, 800.0, 20.0)
    text = mon_filter.transient_deck(VDD, 800.0, 45.0, 100e-9, 0.81, None, "check")
    assert text.count("phase_buffer") == 8 and text.count("div2_dummy") == 7
    assert "msel0 sky130_fd_sc_hd__buf_2" in text and "vss0  ssrc0 0 1.8" in text
    assert ".ic v(xmon.mux_out)=0.81000 v(xmon.filt)=0.81000" in text
