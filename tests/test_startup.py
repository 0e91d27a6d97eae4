# -----------------------------------------------------------------------------
# test_startup.py : start-up figures on known waveforms
# -----------------------------------------------------------------------------
import numpy
import pytest

from glostrobe import spice, startup


# -----------------------------------------------------------------------------
# Band search length
# -----------------------------------------------------------------------------
def test_longest_search_of_the_rtl():
    wait, refine = startup.search_constants((spice.ROOT / "rtl" / "band_search.sv").read_text())
    assert (wait, refine) == (4, 64)
    # idle, four trials of 8 to 32 cycles, 17 refinement windows, each after its wait
    assert startup.longest_search_cycles(wait, refine) == 1 + (12 + 20 + 36 + 36) + 17 * 68


def test_search_constants_missing_or_doubled_fail():
    with pytest.raises(startup.StartupError, match="REFINE_CYCLES"):
        startup.search_constants("localparam int WAIT_CYCLES = 4;")
    with pytest.raises(startup.StartupError, match="WAIT_CYCLES"):
        startup.search_constants("localparam int WAIT_CYCLES = 4;\nlocalparam int WAIT_CYCLES = 5;\n"
                                 "localparam int REFINE_CYCLES = 64;")
    with pytest.raises(startup.StartupError):
        startup.longest_search_cycles(0, 64)


# -----------------------------------------------------------------------------
# Bias error
# -----------------------------------------------------------------------------
def test_bias_error_known_answer():
    time = numpy.linspace(0, 10e-6, 1001)
    current = 100e-6 * (1 - 0.01 * numpy.exp(-time / 1e-6))
    # from 2 us the largest distance is at the window's start, 1 % of e^-2
    found = startup.bias_error_pct(time, current, 100e-6, 2e-6, 8e-6)
    assert found == pytest.approx(100 * 0.01 * numpy.exp(-2), rel=1e-3)


def test_bias_error_takes_either_sign_in_both_orders():
    time = numpy.linspace(0, 4e-6, 401)
    low_first = numpy.where(time < 2e-6, 99.7e-6, 100.1e-6)
    high_first = numpy.where(time < 2e-6, 100.1e-6, 99.7e-6)
    for current in (low_first, high_first):
        assert startup.bias_error_pct(time, current, 100e-6, 0.5e-6, 3.5e-6) == pytest.approx(0.3, rel=1e-6)
    assert startup.bias_error_pct(time, -low_first + 200e-6, 100e-6, 0.5e-6, 3.5e-6) == pytest.approx(0.3, rel=1e-6)


def test_bias_error_ignores_what_lies_outside_the_window():
    time = numpy.linspace(0, 4e-6, 401)
    current = numpy.where(time < 1e-6, 50e-6, 100.05e-6)
    assert startup.bias_error_pct(time, current, 100e-6, 1.5e-6, 4e-6) == pytest.approx(0.05, rel=1e-6)


def test_bias_error_garbled_input_fails():
    time = numpy.linspace(0, 4e-6, 401)
    current = numpy.full(time.size, 100e-6)
    with pytest.raises(startup.StartupError, match="outside the run"):
        startup.bias_error_pct(time, current, 100e-6, 1e-6, 5e-6)
    with pytest.raises(startup.StartupError, match="positive"):
        startup.bias_error_pct(time, current, float("nan"), 1e-6, 2e-6)
    with pytest.raises(startup.StartupError, match="positive"):
        startup.bias_error_pct(time, current, -1e-6, 1e-6, 2e-6)
    broken = current.copy()
    broken[10] = numpy.nan
    with pytest.raises(ValueError, match="NaN"):
        startup.bias_error_pct(time, broken, 100e-6, 1e-6, 2e-6)
    with pytest.raises(ValueError):
        startup.bias_error_pct(time[::-1], current, 100e-6, 1e-6, 2e-6)


# -----------------------------------------------------------------------------
# Logic edges
# -----------------------------------------------------------------------------
def test_search_start_and_fast_fall():
    time = numpy.linspace(0, 1e-6, 1001)
    search = numpy.where(time >= 0.6e-6, 1.8, 0.0)
    fast = numpy.where(time < 0.5e-6, 1.8, 0.0)
    assert startup.search_start(time, search, 1.8) == pytest.approx(0.6e-6, abs=1e-9)
    assert startup.fast_fall(time, fast, 1.8) == pytest.approx(0.5e-6, abs=1e-9)
    with pytest.raises(startup.StartupError, match="never started"):
        startup.search_start(time, numpy.zeros(time.size), 1.8)
    with pytest.raises(startup.StartupError, match="never fell"):
        startup.fast_fall(time, numpy.full(time.size, 1.8), 1.8)
    with pytest.raises(startup.StartupError, match="never fell"):
        startup.fast_fall(time, 1.8 - fast, 1.8)


def test_fast_that_never_rose_has_no_fall():
    time = numpy.linspace(0, 1e-6, 1001)
    assert startup.fast_fall(time, numpy.full(time.size, 0.05), 1.8) is None
    glitch = numpy.where((time > 0.2e-6) & (time < 0.3e-6), 1.8, 0.0)
    assert startup.fast_fall(time, glitch, 1.8) == pytest.approx(0.3e-6, abs=1e-9)
    broken = numpy.zeros(time.size)
    broken[5] = numpy.nan
    with pytest.raises(ValueError, match="NaN"):
        startup.fast_fall(time, broken, 1.8)


# -----------------------------------------------------------------------------
# Ring start
# -----------------------------------------------------------------------------
def growing(time, grow):
    """A 300 MHz differential sine whose envelope grows as 1 - exp(-t / grow) to 0.4 V."""
    envelope = 0.4 * (1 - numpy.exp(-time / grow))
    wave = envelope * numpy.sin(2 * numpy.pi * 300e6 * time)
    return 0.9 + wave / 2, 0.9 - wave / 2


def test_start_time_known_answer():
    time = numpy.linspace(0, 150e-9, 30001)
    positive, negative = growing(time, 10e-9)
    # the envelope reaches 90 % at 10 ln 10 ns, and |sin| peaks within half a period after it
    found = startup.start_time(time, positive, negative, 0.0)
    assert 10e-9 * numpy.log(10) - 0.1e-9 < found < 10e-9 * numpy.log(10) + 1.7e-9
    later = startup.start_time(time, *growing(time, 20e-9), 0.0)
    assert later > 1.8 * found


def test_start_time_fails_without_growth_or_span():
    time = numpy.linspace(0, 150e-9, 30001)
    flat = numpy.full(time.size, 0.9)
    with pytest.raises(startup.StartupError, match="does not grow"):
        startup.start_time(time, flat, flat, 0.0)
    positive, negative = growing(time, 10e-9)
    with pytest.raises(startup.StartupError, match="final span"):
        startup.start_time(time, positive, negative, 120e-9)


# -----------------------------------------------------------------------------
# Pump start-up
# -----------------------------------------------------------------------------
OPERATING = {"up": 68e-6, "down": -68e-6}


def test_pump_error_known_answer():
    assert startup.pump_error_pct({"up": 68.68e-6, "down": -68e-6}, OPERATING) == pytest.approx(1.0, rel=1e-9)
    # a dead bias reads 100 %, a reversed current 200 %
    assert startup.pump_error_pct({"up": 0.0, "down": -68e-6}, OPERATING) == pytest.approx(100, rel=1e-9)
    assert startup.pump_error_pct({"up": 68e-6, "down": 68e-6}, OPERATING) == pytest.approx(200, rel=1e-9)


def test_pump_error_takes_the_worse_direction_in_both_orders():
    up_worse = {"up": 34e-6, "down": -67.32e-6}
    down_worse = {"up": 67.32e-6, "down": -34e-6}
    assert startup.pump_error_pct(up_worse, OPERATING) == pytest.approx(50, rel=1e-9)
    assert startup.pump_error_pct(down_worse, OPERATING) == pytest.approx(50, rel=1e-9)


def test_pump_error_garbled_input_fails():
    with pytest.raises(startup.StartupError, match="down"):
        startup.pump_error_pct({"up": 68e-6}, OPERATING)
    with pytest.raises(startup.StartupError, match="operating point"):
        startup.pump_error_pct({"up": 68e-6, "down": -68e-6}, {"up": 0.0, "down": -68e-6})
    with pytest.raises(startup.StartupError, match="operating point"):
        startup.pump_error_pct({"up": 68e-6, "down": -68e-6}, {"up": 68e-6, "down": 68e-6})
    with pytest.raises(startup.StartupError):
        startup.pump_error_pct({"up": float("nan"), "down": -68e-6}, OPERATING)


def test_ramp_labels():
    assert [startup.ramp_label(ramp) for ramp in (1e-6, 50e-6, 1e-3)] == ["1us", "50us", "1ms"]
    with pytest.raises(startup.StartupError):
        startup.ramp_label(0.0)


def test_pump_deck_starts_from_nothing_and_pumps_after_release():
    text = startup.pump_deck(50e-6, 52.5e-6)
    assert "uic" in text and "pwl(0 0 5e-05 {vdd})" in text
    # up from release for one pulse, down for the next, each averaged over its second half
    assert "from=5.27e-05 to=5.29e-05" in text
    assert "from=5.31e-05 to=5.33e-05" in text
