# -----------------------------------------------------------------------------
# test_phases.py : known-answer and bad-input tests of the phase spacing
# -----------------------------------------------------------------------------
import math
import re

import numpy
import pytest

from glostrobe import phases

PERIOD = 1.25e-9
EIGHTH = PERIOD / 8
VDD = 1.8

# one window over the whole of a 12 ns table, ph0 selected
WHOLE = [phases.Window(0, 0.0, 1e-9, 11.9e-9)]


# -----------------------------------------------------------------------------
# Signals
# -----------------------------------------------------------------------------
def ideal_edges(cycles=8, shifts=None, start=0.1e-9):
    """Rising edges of eight phases, phase k delayed by k/8 of the period plus shifts[k]."""
    shifts = shifts or [0.0] * 8
    base = start + PERIOD * numpy.arange(cycles)
    return [base + k * EIGHTH + shifts[k] for k in range(8)]


def square_waves(shifts, duty=0.3, stop=12e-9, step=0.1e-12, edge=30e-12):
    """wrdata-like table of eight CMOS clocks with linear edges, phase k delayed by k/8 + shifts[k].

    A duty far from 50 % puts the falling crossings well away from where the rising ones should be.
    """
    time = numpy.arange(0, stop, step)
    waves = {"time": time}
    for k in range(8):
        local = numpy.mod(time - 0.2e-9 - k * EIGHTH - shifts[k], PERIOD)
        rise = numpy.clip(local / edge + 0.5, 0, 1)
        fall = numpy.clip((local - duty * PERIOD) / edge + 0.5, 0, 1)
        waves[f"v(ph{k})"] = VDD * (rise - fall)
    return waves


def errors_of(edges, start=0.0):
    period, steps = phases.spacings(edges, start)
    return period, phases.spacing_errors_ps(period, steps)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_ideal_phases_have_no_error():
    period, errors = errors_of(ideal_edges())
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert numpy.abs(errors).max() < 1e-6


def test_one_phase_moved_late():
    shifts = [0.0] * 8
    shifts[3] = 7e-12
    period, errors = errors_of(ideal_edges(shifts=shifts))
    assert errors[2] == pytest.approx(7.0, abs=0.1)
    assert errors[3] == pytest.approx(-7.0, abs=0.1)
    assert phases.worst_spacing(errors)[0] == pytest.approx(7.0, abs=0.1)


def test_closing_spacing_is_ph0_after_ph7():
    shifts = [0.0] * 8
    shifts[7] = -11e-12
    _, errors = errors_of(ideal_edges(shifts=shifts))
    assert errors[6] == pytest.approx(-11.0, abs=0.1)
    assert errors[7] == pytest.approx(11.0, abs=0.1)


def test_sign_follows_the_move():
    shifts = [0.0] * 8
    shifts[5] = -4e-12
    _, errors = errors_of(ideal_edges(shifts=shifts))
    assert errors[4] == pytest.approx(-4.0, abs=0.1)
    assert errors[5] == pytest.approx(4.0, abs=0.1)


def test_waveforms_give_the_moved_spacing_to_a_tenth_of_a_ps():
    shifts = [0.0] * 8
    shifts[2] = 9e-12
    waves = square_waves(shifts)
    values = phases.figures(waves, VDD, WHOLE)
    assert values["spacing_err_ps"] == pytest.approx(9.0, abs=0.1)
    assert values["worst_spacing"] == 1
    assert values["spacing1_err_ps"] == pytest.approx(9.0, abs=0.1)
    assert values["spacing2_err_ps"] == pytest.approx(-9.0, abs=0.1)
    assert values["period_ps"] == pytest.approx(1250.0, abs=0.05)
    assert values["f_mhz"] == pytest.approx(800.0, abs=0.05)


def test_waveforms_take_rising_not_falling_edges():
    shifts = [0.0] * 8
    shifts[4] = 6e-12
    for duty in (0.3, 0.7):
        values = phases.figures(square_waves(shifts, duty=duty), VDD, WHOLE)
        assert values["spacing_err_ps"] == pytest.approx(6.0, abs=0.1)
        assert values["duty4_pct"] == pytest.approx(100 * duty, abs=0.1)


def test_a_wave_with_one_wide_phase_is_not_halved():
    shifts = [0.0] * 8
    shifts[1] = 20e-12
    values = phases.figures(square_waves(shifts), VDD, WHOLE)
    assert values["spacing_err_ps"] == pytest.approx(20.0, abs=0.1)


# -----------------------------------------------------------------------------
# Worst of unequal spacings, in both orders
# -----------------------------------------------------------------------------
def test_worst_takes_the_larger_magnitude_in_either_order():
    errors = numpy.zeros(8)
    errors[1], errors[6] = 3.0, -8.0
    assert phases.worst_spacing(errors) == (8.0, 6)
    errors = numpy.zeros(8)
    errors[1], errors[6] = -8.0, 3.0
    assert phases.worst_spacing(errors) == (8.0, 1)


def test_two_moved_phases_in_either_order():
    first = [0.0] * 8
    first[2], first[3] = 5e-12, 12e-12
    second = [0.0] * 8
    second[2], second[3] = 12e-12, 5e-12
    worst_first = phases.worst_spacing(errors_of(ideal_edges(shifts=first))[1])
    worst_second = phases.worst_spacing(errors_of(ideal_edges(shifts=second))[1])
    assert worst_first == (pytest.approx(12.0, abs=0.1), 3)
    assert worst_second == (pytest.approx(12.0, abs=0.1), 1)


# -----------------------------------------------------------------------------
# Missing or garbled input
# -----------------------------------------------------------------------------
def test_missing_phase_fails():
    with pytest.raises(ValueError, match="phases given"):
        phases.spacings(ideal_edges()[:7], 0.0)


def test_missing_wave_fails():
    waves = square_waves([0.0] * 8)
    del waves["v(ph6)"]
    with pytest.raises(ValueError, match="lack"):
        phases.figures(waves, VDD, WHOLE)


def test_too_few_cycles_fail():
    with pytest.raises(ValueError, match="periods"):
        phases.spacings(ideal_edges(cycles=4), 0.0)


def test_a_phase_with_one_edge_fails():
    edges = ideal_edges()
    edges[3] = edges[3][:1]
    with pytest.raises(ValueError, match="ph3"):
        phases.spacings(edges, 0.0)


def test_a_phase_missing_an_edge_fails():
    edges = ideal_edges()
    edges[5] = numpy.delete(edges[5], 4)
    with pytest.raises(ValueError, match="ph5"):
        phases.spacings(edges, 0.0)


def test_phases_out_of_order_fail():
    edges = ideal_edges()
    edges[2], edges[6] = edges[6], edges[2]
    with pytest.raises(ValueError, match="quarter period"):
        phases.spacings(edges, 0.0)


def test_nan_edge_fails():
    edges = ideal_edges()
    edges[1] = edges[1].copy()
    edges[1][2] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        phases.spacings(edges, 0.0)


def test_nan_in_a_wave_fails():
    waves = square_waves([0.0] * 8)
    waves["v(ph2)"][500] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        phases.figures(waves, VDD, WHOLE)


def test_flat_wave_fails():
    waves = square_waves([0.0] * 8)
    waves["v(ph7)"][:] = 0.0
    with pytest.raises(ValueError, match="ph7"):
        phases.figures(waves, VDD, WHOLE)


def test_garbled_errors_fail():
    with pytest.raises(ValueError):
        phases.worst_spacing([1.0] * 7)
    with pytest.raises(ValueError):
        phases.worst_spacing([1.0] * 7 + [math.nan])
    with pytest.raises(ValueError):
        phases.spacing_errors_ps(0.0, [EIGHTH] * 8)


def test_wrong_band_or_phase_fails():
    with pytest.raises(ValueError):
        phases.band_levels(16)
    with pytest.raises(ValueError):
        phases.band_levels(-1)


# -----------------------------------------------------------------------------
# Each phase selected in turn
# -----------------------------------------------------------------------------
def stepped_waves(moves, step=0.5e-12, edge=30e-12):
    """Eight CMOS clocks over the bench's select windows; moves maps (selected phase, phase) to a
    shift that holds from that window's switch to the next one's."""
    windows = phases.select_windows(PERIOD)
    stop = windows[-1].stop + PERIOD / 2
    time = numpy.arange(0, stop, step)
    waves = {"time": time}
    for k in range(8):
        shift = numpy.zeros_like(time)
        for window in windows:
            shift[time >= window.switch] = moves.get((window.phase, k), 0.0)
        waves[f"v(ph{k})"] = clock(time - k * EIGHTH - shift, edge)
    return waves, windows


def clock(time, edge=30e-12):
    """A 50 % clock with linear edges, rising at 0.2 ns plus whole periods; the edges lie away
    from the wrap of the modulo, so no crossing falls on a jump."""
    local = numpy.mod(time - 0.2e-9 + PERIOD / 4, PERIOD)
    rise = numpy.clip((local - PERIOD / 4) / edge + 0.5, 0, 1)
    fall = numpy.clip((local - 3 * PERIOD / 4) / edge + 0.5, 0, 1)
    return VDD * (rise - fall)


def test_windows_step_through_every_phase_after_the_settling_time():
    windows = phases.select_windows(PERIOD)
    assert [window.phase for window in windows] == list(range(8))
    assert windows[0].start == pytest.approx(phases.FINAL_SETTLE_S)
    for before, after in zip(windows, windows[1:]):
        assert after.switch == pytest.approx(before.stop)
        assert after.start - after.switch == pytest.approx(phases.SWITCH_SETTLE_CYCLES * PERIOD)
    for window in windows:
        assert window.stop - window.start == pytest.approx(phases.WINDOW_CYCLES * PERIOD)


def test_select_sources_are_one_hot_in_every_window():
    text = phases.select_sources(stepping=True)
    assert text.count("sky130_fd_sc_hd__buf_2") == 8
    for window in phases.select_windows():
        middle = (window.start + window.stop) / 2
        high = []
        for line in text.splitlines():
            if not line.startswith("vsel"):
                continue
            pairs = line[line.index("pwl(") + 4:-1].split()
            times = [float(value.rstrip("n")) * 1e-9 for value in pairs[0::2]]
            shares = [1.0 if value == "{vdd}" else float(value) for value in pairs[1::2]]
            if numpy.interp(middle, times, shares) > 0.5:
                high.append(int(line.split()[0][4:]))
        assert high == [window.phase]


def test_a_move_while_one_phase_is_selected_is_found_in_its_window():
    waves, windows = stepped_waves({(5, 3): 6e-12})
    values = phases.figures(waves, VDD, windows)
    assert values["spacing_err_ps"] == pytest.approx(6.0, abs=0.1)
    assert values["worst_selected"] == 5
    assert values["spacing2_err_ps"] == pytest.approx(6.0, abs=0.1)
    assert values["spacing3_err_ps"] == pytest.approx(-6.0, abs=0.1)
    assert abs(values["window5_err_ps"]) == pytest.approx(6.0, abs=0.1)
    assert abs(values["window4_err_ps"]) < 0.1
    assert values["period_ps"] == pytest.approx(1250.0, abs=0.05)


def test_the_worst_window_wins_in_either_order():
    first, windows = stepped_waves({(1, 2): 4e-12, (6, 6): -9e-12})
    second, _ = stepped_waves({(1, 2): 9e-12, (6, 6): -4e-12})
    values_first = phases.figures(first, VDD, windows)
    values_second = phases.figures(second, VDD, windows)
    assert values_first["spacing_err_ps"] == pytest.approx(9.0, abs=0.1)
    assert values_first["worst_selected"] == 6
    assert values_first["spacing5_err_ps"] == pytest.approx(-9.0, abs=0.1)
    assert values_second["spacing_err_ps"] == pytest.approx(9.0, abs=0.1)
    assert values_second["worst_selected"] == 1
    assert values_second["spacing1_err_ps"] == pytest.approx(9.0, abs=0.1)


def test_a_move_during_the_switch_settling_is_not_judged():
    waves, windows = stepped_waves({})
    time = waves["time"]
    glitch = (time > windows[3].switch) & (time < windows[3].start - 0.3e-9)
    waves["v(ph3)"] = numpy.where(glitch, clock(time - 3 * EIGHTH - 15e-12), waves["v(ph3)"])
    assert phases.figures(waves, VDD, windows)["spacing_err_ps"] < 0.1


def test_pairs_drop_an_odd_last_cycle_of_an_alternating_spacing():
    edges = ideal_edges(cycles=8)
    edges[1] = edges[1] + numpy.where(numpy.arange(8) % 2, -2e-12, 2e-12) + 3e-12
    stop = edges[0][6] + 1e-12
    _, plain = phases.spacings(edges, 0.0, stop)
    _, paired = phases.spacings(edges, 0.0, stop, pairs=True)
    assert 1e12 * (paired[0] - EIGHTH) == pytest.approx(3.0, abs=0.01)
    assert 1e12 * (plain[0] - EIGHTH) == pytest.approx(3.0 + 2.0 / 5, abs=0.01)


def test_a_window_too_short_or_none_fails():
    waves, windows = stepped_waves({})
    short = [phases.Window(2, windows[2].switch, windows[2].start, windows[2].start + 2 * PERIOD)]
    with pytest.raises(ValueError, match="periods"):
        phases.figures(waves, VDD, short)
    with pytest.raises(ValueError, match="no window"):
        phases.figures(waves, VDD, [])


def test_a_window_past_the_run_fails():
    waves, windows = stepped_waves({})
    late = [phases.Window(7, windows[-1].stop, windows[-1].stop + PERIOD, windows[-1].stop + 6 * PERIOD)]
    with pytest.raises(ValueError, match="periods"):
        phases.figures(waves, VDD, late)


# -----------------------------------------------------------------------------
# Lock point search on a made-up ring
# -----------------------------------------------------------------------------
class MadeUpRing:
    """Search stand-in: period linear in code at mid-rail, frequency linear in vctrl."""

    def __init__(self, band0_mhz=1300.0, step_ns=0.16, kvco=400.0):
        self.vdd = VDD
        self.band0_mhz, self.step_ns, self.kvco = band0_mhz, step_ns, kvco
        self.runs = 0

    def frequency(self, band, vctrl, period=None):
        self.runs += 1
        mid = 1e3 / (1e3 / self.band0_mhz + self.step_ns * band)
        return mid * (1 + self.kvco * (vctrl - 0.5 * VDD) / 800.0)


def test_search_keeps_the_nearest_band_at_mid_rail():
    made_up = MadeUpRing()
    mids = {band: made_up.frequency(band, 0.5 * VDD) for band in range(16)}
    nearest = min(mids, key=lambda band: abs(mids[band] - 800.0))
    band, f_mid = phases.nearest_band(made_up)
    assert band == nearest
    assert f_mid == pytest.approx(mids[nearest])


def test_search_reaches_800_mhz_on_vctrl():
    made_up = MadeUpRing(band0_mhz=1100.0, step_ns=0.21)
    band, vctrl, found = phases.lock_point(made_up)
    assert abs(found / 800.0 - 1) <= phases.TOLERANCE
    assert made_up.frequency(band, vctrl) == pytest.approx(found)
    assert 0.3 * VDD <= vctrl <= 0.7 * VDD


def test_search_fails_when_no_band_reaches_800_mhz():
    with pytest.raises(phases.spice.SimulationError, match="reaches"):
        phases.lock_point(MadeUpRing(band0_mhz=600.0, step_ns=0.2, kvco=100.0))


# -----------------------------------------------------------------------------
# Ring and buffer shares
# -----------------------------------------------------------------------------
BUFFER_DELAY = 150e-12


def ring_and_phase_waves(ring_shifts, delays, stop=12e-9, step=0.1e-12, trims=None):
    """Sine pairs for the ring 45 degrees apart, buffer outputs pb<k> BUFFER_DELAY plus delays[k]
    later, and phases ph<k> a further trims[k] (20 ps each unless given) after them."""
    time = numpy.arange(0, stop, step)
    waves = {"time": time}
    for k in range(4):
        angle = 2 * numpy.pi * (time - 0.2e-9 - k * EIGHTH - ring_shifts[k]) / PERIOD
        waves[f"v(p{k})"] = 1.2 + 0.2 * numpy.sin(angle)
        waves[f"v(n{k})"] = 1.2 - 0.2 * numpy.sin(angle)
    trims = [20e-12] * 8 if trims is None else trims
    buffers = square_waves([ring_shifts[k % 4] + BUFFER_DELAY + delays[k] for k in range(8)],
                           duty=0.5, stop=stop, step=step)
    trimmed = square_waves([ring_shifts[k % 4] + BUFFER_DELAY + delays[k] + trims[k] for k in range(8)],
                           duty=0.5, stop=stop, step=step)
    waves.update({f"v(pb{k})": buffers[f"v(ph{k})"] for k in range(8)})
    waves.update({f"v(ph{k})": trimmed[f"v(ph{k})"] for k in range(8)})
    return waves


def test_buffer_delays_are_read_from_the_ring_crossings():
    delays = [0.0] * 8
    delays[6] = 5e-12
    waves = ring_and_phase_waves([0.0] * 4, delays)
    values = phases.split(waves, VDD, start=1e-9)
    assert values["ring_spacing_err_ps"] < 0.1
    assert values["buffer_delay_spread_ps"] == pytest.approx(5.0, abs=0.1)
    assert values["buffer2_delay_ps"] == pytest.approx(150.0, abs=0.1)
    assert values["buffer6_delay_ps"] == pytest.approx(155.0, abs=0.1)


def test_a_ring_shift_is_not_taken_for_a_buffer():
    shifts = [0.0, 0.0, 4e-12, 0.0]
    waves = ring_and_phase_waves(shifts, [0.0] * 8)
    values = phases.split(waves, VDD, start=1e-9)
    assert values["ring_spacing_err_ps"] == pytest.approx(4.0, abs=0.1)
    assert values["buffer_delay_spread_ps"] < 0.1


def test_buffer_delays_leave_the_trims_out():
    trims = [20e-12] * 8
    trims[3] = 35e-12
    values = phases.split(ring_and_phase_waves([0.0] * 4, [0.0] * 8, trims=trims), VDD, start=1e-9)
    assert values["buffer_delay_spread_ps"] < 0.1


# -----------------------------------------------------------------------------
# Trims and windows
# -----------------------------------------------------------------------------
def test_trim_delays_are_read_from_buffer_to_phase():
    trims = [20e-12 + 1.5e-12 * k for k in range(8)]
    delays = phases.trim_delays_ps(ring_and_phase_waves([0.0] * 4, [0.0] * 8, trims=trims), VDD, start=1e-9)
    assert delays == pytest.approx([20.0 + 1.5 * k for k in range(8)], abs=0.05)


def test_trim_delays_need_the_buffer_outputs():
    with pytest.raises(ValueError, match="lack"):
        phases.trim_delays_ps(square_waves([0.0] * 8), VDD, start=1e-9)


def window_waves(widths, stop=12e-9, step=0.1e-12):
    """ph0 at 50 % duty and windows w<k> of the given widths, each starting k/8 of a period in."""
    time = numpy.arange(0, stop, step)
    waves = square_waves([0.0] * 8, duty=0.5, stop=stop, step=step, edge=1e-15)
    for k, width in enumerate(widths):
        local = numpy.mod(time - 0.2e-9 - k * EIGHTH, PERIOD)
        waves[f"v(w{k})"] = VDD * (local < width)
    return waves


def test_window_means_follow_the_widths():
    widths = [EIGHTH] * 8
    widths[2] = EIGHTH + 10e-12
    widths[5] = EIGHTH - 4e-12
    period, means = phases.window_means(window_waves(widths), VDD, 1e-9, 11e-9)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert means[0] == pytest.approx(0.125, abs=1e-4)
    errors = phases.window_errors_ps(period, means)
    assert errors[2] == pytest.approx(10.0 - 6.0 / 8, abs=0.05)
    assert errors[5] == pytest.approx(-4.0 - 6.0 / 8, abs=0.05)
    assert errors[0] == pytest.approx(-6.0 / 8, abs=0.05)


def test_a_fixed_extra_width_drops_out_of_the_window_errors():
    widths = [EIGHTH + 7e-12] * 8
    widths[4] += 3e-12
    errors = phases.window_errors_ps(*phases.window_means(window_waves(widths), VDD, 1e-9, 11e-9))
    assert errors[4] == pytest.approx(3.0 - 3.0 / 8, abs=0.05)
    assert errors[1] == pytest.approx(-3.0 / 8, abs=0.05)


def test_window_means_without_windows_fail():
    with pytest.raises(ValueError, match="lack"):
        phases.window_means(square_waves([0.0] * 8), VDD, 1e-9, 11e-9)


def test_window_means_over_too_short_a_span_fail():
    with pytest.raises(ValueError, match="periods"):
        phases.window_means(window_waves([EIGHTH] * 8), VDD, 1e-9, 3e-9)


def test_window_errors_refuse_garbled_means():
    with pytest.raises(ValueError):
        phases.window_errors_ps(PERIOD, [0.125] * 7)
    with pytest.raises(ValueError):
        phases.window_errors_ps(PERIOD, [0.125] * 7 + [float("nan")])


def test_trim_curve_takes_the_mean_at_each_code():
    curve = phases.trim_curve_ps([10, 34, 57, 12, 36, 55, 11, 35], [0, 32, 63, 0, 32, 63, 0, 32])
    assert curve == {0: pytest.approx(11.0), 32: pytest.approx(35.0), 63: pytest.approx(56.0)}
    with pytest.raises(ValueError):
        phases.trim_curve_ps([10] * 8, [0, 32, 64, 0, 32, 63, 0, 32])


def test_split_without_ring_waves_fails():
    waves = square_waves([0.0] * 8)
    with pytest.raises(ValueError, match="lack"):
        phases.split(waves, VDD, start=1e-9)


# -----------------------------------------------------------------------------
# Nominal lock table
# -----------------------------------------------------------------------------
CURVE = {0: 189.5, 32: 213.25, 63: 235.5}
SLOW_CURVE = {0: 240.0, 32: 270.0, 63: 298.0}


def write_table(tmp_path, points):
    path = tmp_path / "phases_lock.txt"
    path.write_text(phases.lock_table_text(points))
    return path


def test_lock_table_round_trips(tmp_path):
    path = write_table(tmp_path, {"tt_025C_1v80": (2, 0.87812, 800.41, 9, CURVE), "ss_125C_1v71": (0, 0.73105, 799.2, 11, SLOW_CURVE)})
    assert phases.nominal_lock_point("tt_025C_1v80", path) == (2, pytest.approx(0.87812))
    assert phases.nominal_lock_point("ss_125C_1v71", path) == (0, pytest.approx(0.73105))


def test_trim_curves_come_back_by_corner(tmp_path):
    path = write_table(tmp_path, {"tt_025C_1v80": (2, 0.87812, 800.41, 9, CURVE), "ss_125C_1v71": (0, 0.73105, 799.2, 11, SLOW_CURVE)})
    assert phases.nominal_trim_curve("tt_025C_1v80", path) == pytest.approx(CURVE)
    assert phases.nominal_trim_curve("ss_125C_1v71", path) == pytest.approx(SLOW_CURVE)
    with pytest.raises(phases.spice.SimulationError, match="no lock point for ff"):
        phases.nominal_trim_curve("ff_n40C_1v89", path)


def test_a_nominal_run_off_the_tables_curve_fails_as_stale(tmp_path):
    path = write_table(tmp_path, {"tt_025C_1v80": (2, 0.87812, 800.41, 9, CURVE)})
    phases.check_trim_curve({0: 189.55, 32: 213.2, 63: 235.5}, "tt_025C_1v80", path)
    phases.check_trim_curve(SLOW_CURVE, "ss_125C_1v71", path)
    for moved in ({0: 189.5, 32: 213.5, 63: 235.5}, {0: 189.2, 32: 213.25, 63: 235.5},
                  {0: 189.5, 32: 213.25, 63: 2 * 235.5}, {0: 189.5, 32: 213.25, 63: math.nan}):
        with pytest.raises(phases.spice.SimulationError, match="stale"):
            phases.check_trim_curve(moved, "tt_025C_1v80", path)


def test_the_committed_lock_table_reads_and_holds_tt():
    band, vctrl = phases.nominal_lock_point("tt_025C_1v80")
    phases.band_levels(band)
    assert 0.3 * VDD <= vctrl <= 0.7 * VDD


def test_a_missing_lock_table_or_corner_fails(tmp_path):
    with pytest.raises(phases.spice.SimulationError, match="phases_lock"):
        phases.nominal_lock_point("tt_025C_1v80", tmp_path / "absent.txt")
    path = write_table(tmp_path, {"tt_025C_1v80": (2, 0.878, 800.4, 9, CURVE)})
    with pytest.raises(phases.spice.SimulationError, match="no lock point for ff"):
        phases.nominal_lock_point("ff_n40C_1v89", path)


def test_the_table_names_the_six_bit_codes():
    assert phases.TRIM_CODES == (0, 32, 63)
    assert phases.LOCK_COLUMNS[5:] == ("trim0_ps", "trim32_ps", "trim63_ps")
    assert phases.CALIBRATION_CODES.count(0) == 3 and phases.CALIBRATION_CODES.count(63) == 2
    assert sorted(set(phases.CALIBRATION_CODES)) == [0, 32, 63]


FIVE_BIT_TABLE = """# -----------------------------------------------------------------------------
# phases_lock.txt : nominal lock points and trim delays at 800 MHz
# -----------------------------------------------------------------------------
# Generated by make phases_lock (benches/phases_lock.py); do not edit by hand.
# corner          band   vctrl_v    f_mhz  search_runs   trim0_ps  trim16_ps  trim31_ps
  tt_025C_1v80       2   0.80810   798.13            5    125.715    149.591    172.111
"""


def test_a_five_bit_table_fails_and_names_its_generator(tmp_path):
    path = tmp_path / "phases_lock.txt"
    path.write_text(FIVE_BIT_TABLE)
    for read in (phases.read_lock_table, lambda path: phases.nominal_trim_curve("tt_025C_1v80", path),
                 lambda path: phases.nominal_lock_point("tt_025C_1v80", path)):
        with pytest.raises(phases.spice.SimulationError, match="trim16_ps trim31_ps, where the trim of codes 0, 32, 63 needs .* trim32_ps trim63_ps; run make phases_lock"):
            read(path)


def test_a_table_without_its_column_line_fails(tmp_path):
    path = write_table(tmp_path, {"tt_025C_1v80": (2, 0.87812, 800.41, 9, CURVE)})
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "trim0_ps" not in line))
    with pytest.raises(phases.spice.SimulationError, match="0 column lines"):
        phases.read_lock_table(path)


def test_a_table_not_marked_generated_fails(tmp_path):
    path = tmp_path / "phases_lock.txt"
    path.write_text("tt_025C_1v80  2  0.87800  800.40  9  190.0  213.0  236.0\n")
    with pytest.raises(phases.spice.SimulationError, match="generated"):
        phases.read_lock_table(path)


@pytest.mark.parametrize("line", ["tt_025C_1v80  2  0.87800  800.40  9  190.0  213.0",
                                  "tt_025C_1v80  two  0.87800  800.40  9  190.0  213.0  236.0",
                                  "tt_025C_1v80  2  0.878.0  800.40  9  190.0  213.0  236.0",
                                  "tt_025C_1v80  16  0.87800  800.40  9  190.0  213.0  236.0",
                                  "tt_025C_1v80  2  nan  800.40  9  190.0  213.0  236.0",
                                  "tt_025C_1v80  2  0.87800  812.00  9  190.0  213.0  236.0",
                                  "tt_025C_1v80  2  0.87800  800.40  9  213.0  190.0  236.0",
                                  "tt_025C_1v80  2  0.87800  800.40  9  190.0  213.0  nan",
                                  "tt_025C_1v80  2  0.87800  800.40  9  190.0  213.0  -236.0",
                                  "ff_n40C_1v89  5  0.94400  800.10  9  190.0  213.0  236.0"])
def test_a_garbled_line_fails(tmp_path, line):
    path = write_table(tmp_path, {"ff_n40C_1v89": (5, 0.944, 800.1, 9, CURVE)})
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(phases.spice.SimulationError, match="line 7"):
        phases.read_lock_table(path)


def test_an_empty_table_fails(tmp_path):
    with pytest.raises(phases.spice.SimulationError, match="no lock point"):
        phases.read_lock_table(write_table(tmp_path, {}))


def test_a_sample_off_800_mhz_fails_as_from_a_stale_table():
    phases.check_sample_frequency(800.0 * (1 + 0.9 * phases.SAMPLE_TOLERANCE))
    phases.check_sample_frequency(800.0 * (1 - 0.9 * phases.SAMPLE_TOLERANCE))
    for f_mhz in (800.0 * (1 + 1.1 * phases.SAMPLE_TOLERANCE), 800.0 * (1 - 1.1 * phases.SAMPLE_TOLERANCE),
                  707.0, 903.0, math.nan):
        with pytest.raises(phases.spice.SimulationError, match="stale"):
            phases.check_sample_frequency(f_mhz)


# -----------------------------------------------------------------------------
# Mismatch sample window
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("share", [1 + phases.SAMPLE_TOLERANCE, 1.0, 1 - phases.SAMPLE_TOLERANCE])
def test_sample_window_holds_four_whole_cycles_at_the_accepted_frequencies(share):
    period = phases.NOMINAL_PERIOD_S * share
    (window,) = phases.sample_windows()
    for offset in numpy.linspace(0, period, 7, endpoint=False):
        base = offset + period * numpy.arange(int((window.stop + period) / period) + 1)
        edges = [base + k * period / 8 for k in range(8)]
        found, steps = phases.spacings(edges, window.start, window.stop, pairs=True)
        assert found == pytest.approx(period)
        assert len(steps) == 8


def test_a_sample_slower_than_the_tolerance_is_refused():
    slow = phases.TARGET_MHZ * (1 - 1.5 * phases.SAMPLE_TOLERANCE)
    with pytest.raises(Exception, match="beyond"):
        phases.check_sample_frequency(slow)
    phases.check_sample_frequency(phases.TARGET_MHZ * (1 - 0.9 * phases.SAMPLE_TOLERANCE))


# -----------------------------------------------------------------------------
# Hand crossing runs of the bench
# -----------------------------------------------------------------------------
def bench_main():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "phases.py"
    spec = importlib.util.spec_from_file_location("phases_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.main


def test_crossing_refuses_a_mismatch_seed():
    with pytest.raises(SystemExit):
        bench_main()(["--at", "ss,1.71,-40,high,high", "--seed", "3"])


def test_crossing_refuses_a_garbled_corner():
    with pytest.raises(SystemExit):
        bench_main()(["--at", "ss,1.71,-40,high"])
    with pytest.raises(SystemExit):
        bench_main()(["--at", "nokit,1.71,-40,high,high"])


# -----------------------------------------------------------------------------
# Transistor check
# -----------------------------------------------------------------------------
def buffer_waves(shifts, rise_edge=30e-12, fall_edge=50e-12, duty=0.5, stop=12e-9, step=0.1e-12):
    """Buffer outputs pb<k> with linear edges of their own lengths, pb<k> k/8 of the period plus
    shifts[k] after 0.2 ns; duty is either one value or one a phase."""
    duties = duty if isinstance(duty, list) else [duty] * 8
    time = numpy.arange(0, stop, step)
    waves = {"time": time}
    for k in range(8):
        # the period wraps a quarter before the rise, so both edges are whole
        local = numpy.mod(time - 0.2e-9 - k * EIGHTH - shifts[k] + PERIOD / 4, PERIOD) - PERIOD / 4
        rise = numpy.clip(local / rise_edge + 0.5, 0, 1)
        fall = numpy.clip((local - duties[k] * PERIOD) / fall_edge + 0.5, 0, 1)
        waves[f"v(pb{k})"] = VDD * (rise - fall)
    return waves


def pulse_wave(line, time):
    """An ngspice pulse source's wave from its deck line, periodic before a negative delay."""
    numbers = line[line.index("pulse(") + 6:line.rindex(")")].split()
    first, second = float(numbers[0]), float(numbers[1])
    delay, up, down, width, period = (float(number.rstrip("p")) * 1e-12 for number in numbers[2:])
    local = numpy.mod(time - delay, period)
    share = numpy.clip(local / up, 0, 1) - numpy.clip((local - up - width) / down, 0, 1)
    wave = first + (second - first) * share
    return numpy.where(time < delay, first, wave) if delay >= 0 else wave


def test_buffer_edges_read_each_phase_and_its_edge_times():
    shifts = [0.0] * 8
    shifts[3] = 5e-12
    period, edges = phases.edge_timing(buffer_waves(shifts, duty=[0.5] * 6 + [0.45, 0.5]), VDD, 1e-9, 11e-9, "pb")
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert (edges[3].rise - edges[2].rise) == pytest.approx(EIGHTH + 5e-12, abs=0.05e-12)
    assert (edges[4].rise - edges[3].rise) == pytest.approx(EIGHTH - 5e-12, abs=0.05e-12)
    assert (edges[6].fall - edges[6].rise) % PERIOD == pytest.approx(0.45 * PERIOD, abs=0.05e-12)
    assert edges[0].rise_time == pytest.approx(0.6 * 30e-12, abs=0.05e-12)
    assert edges[0].fall_time == pytest.approx(0.6 * 50e-12, abs=0.05e-12)


def test_buffer_edges_start_half_a_spacing_after_pb0():
    _, edges = phases.edge_timing(buffer_waves([0.0] * 8), VDD, 1e-9, 11e-9, "pb")
    assert edges[0].rise == pytest.approx(PERIOD - EIGHTH / 2, abs=0.05e-12)
    assert edges[1].rise == pytest.approx(EIGHTH / 2, abs=0.05e-12)


def test_buffer_sources_repeat_the_edges_from_time_0():
    shifts = [0.0, 2e-12, -3e-12, 0.0, 4e-12, 0.0, -1e-12, 6e-12]
    waves = buffer_waves(shifts, duty=[0.5, 0.47, 0.5, 0.53, 0.5, 0.5, 0.5, 0.5])
    period, edges = phases.edge_timing(waves, VDD, 1e-9, 11e-9, "pb")
    lines = phases.pulse_sources(period, edges, "pb").splitlines()
    assert len(lines) == 8 and lines[5].startswith("vpb5  pb5  0  pulse(0.00000 1.80000 -")
    time = numpy.arange(0, 12e-9, 0.1e-12)
    copied = {"time": time, **{f"v(pb{k})": pulse_wave(line, time) for k, line in enumerate(lines)}}
    again_period, again = phases.edge_timing(copied, VDD, 0.0, 11e-9, "pb")
    assert again_period == pytest.approx(period, rel=1e-6)
    for k in range(8):
        assert again[k].rise == pytest.approx(edges[k].rise, abs=0.1e-12)
        assert again[k].fall == pytest.approx(edges[k].fall, abs=0.1e-12)
        assert again[k].rise_time == pytest.approx(edges[k].rise_time, abs=0.1e-12)
    # a shift moves both edges of its phase alone
    moved = phases.pulse_sources(period, edges, "pb", [0.0, 0.0, 0.0, 2e-12, 0.0, 0.0, 0.0, 0.0],
                                 [0.0, 0.0, 0.0, 0.0, -3e-12, 0.0, 0.0, 0.0]).splitlines()
    shifted = {"time": time, **{f"v(pb{k})": pulse_wave(line, time) for k, line in enumerate(moved)}}
    _, after = phases.edge_timing(shifted, VDD, 0.0, 11e-9, "pb")
    assert after[3].rise - edges[3].rise == pytest.approx(2e-12, abs=0.1e-12)
    assert after[3].fall == pytest.approx(edges[3].fall, abs=0.1e-12)
    assert after[4].fall - edges[4].fall == pytest.approx(-3e-12, abs=0.1e-12)
    assert after[4].rise == pytest.approx(edges[4].rise, abs=0.1e-12)
    # the first period is already in steady state: a phase high at time 0 starts high
    assert [pulse_wave(line, numpy.array([0.0]))[0] > VDD / 2 for line in lines] == [1, 0, 0, 0, 0, 1, 1, 1]


def test_edge_timing_reads_the_node_asked_for():
    waves = buffer_waves([0.0] * 8)
    with pytest.raises(ValueError, match="ph0"):
        phases.edge_timing(waves, VDD, 1e-9, 11e-9)


def test_buffer_edges_fail_on_a_missing_or_garbled_output():
    waves = buffer_waves([0.0] * 8)
    del waves["v(pb5)"]
    with pytest.raises(ValueError, match="pb5"):
        phases.edge_timing(waves, VDD, 1e-9, 11e-9, "pb")
    waves = buffer_waves([0.0] * 8)
    waves["v(pb2)"] = waves["v(pb2)"].copy()
    waves["v(pb2)"][500] = math.nan
    with pytest.raises(ValueError, match="pb2"):
        phases.edge_timing(waves, VDD, 1e-9, 11e-9, "pb")
    with pytest.raises(ValueError, match="edges"):
        phases.edge_timing(buffer_waves([0.0] * 8), VDD, 1e-9, 2.5e-9, "pb")


def test_buffer_edges_fail_when_a_phase_runs_at_another_period():
    waves = buffer_waves([0.0] * 8)
    slow = buffer_waves([0.0] * 8, stop=12e-9)
    time = waves["time"]
    local = numpy.mod(time - 0.2e-9 + PERIOD / 4, 1.01 * PERIOD) - PERIOD / 4
    slow["v(pb4)"] = VDD * (numpy.clip(local / 30e-12 + 0.5, 0, 1) - numpy.clip((local - 0.5 * PERIOD) / 50e-12 + 0.5, 0, 1))
    waves["v(pb4)"] = slow["v(pb4)"]
    with pytest.raises(ValueError, match="periods"):
        phases.edge_timing(waves, VDD, 1e-9, 11e-9, "pb")


def check_waves(decisions, chops, code, vdd=VDD, before=None):
    """The check's wave table: two comparator clocks at 20 and 60 ns, cmp and chop at each, ph1's
    code bits `before` (by default `code`) up to 65 ns and `code` after."""
    time = numpy.arange(0, 120e-9, 0.1e-9)
    clock = ((time > 20e-9) & (time < 30e-9)) | ((time > 60e-9) & (time < 70e-9))
    first = time < 40e-9
    waves = {"time": time, "v(cmp_clk)": vdd * clock,
             "v(cmp)": vdd * numpy.where(first, decisions[0], decisions[1]),
             "v(chop)": vdd * numpy.where(first, chops[0], chops[1])}
    before = code if before is None else before
    for bit, node in enumerate(phases.outputs.code_nodes(phases.CHECK_PHASE)):
        waves[f"v({node})"] = vdd * numpy.where(time < 65e-9, before >> bit & 1, code >> bit & 1)
    for name, level in phases.CHECK_HELD.items():
        waves[f"v({name}_logic)"] = numpy.where(time > 10e-9, vdd * level, 0.0)
    return waves


def test_check_figures_undo_the_chop_and_read_the_code(monkeypatch):
    monkeypatch.setattr(phases.skew, "READ_AFTER", 5e-9)
    said, before, code = phases.check_figures(check_waves([1, 0], [0, 1], 32, before=33), VDD)
    assert said == [1, 1] and (before, code) == (33, 32)
    said, before, code = phases.check_figures(check_waves([0, 0], [0, 1], 12), VDD)
    assert said == [0, 1] and (before, code) == (12, 12)
    said, before, code = phases.check_figures(check_waves([0, 1], [0, 1], 32, before=31), VDD)
    assert said == [0, 0] and (before, code) == (31, 32)


def test_check_figures_fail_on_a_wrong_chop_or_clock(monkeypatch):
    monkeypatch.setattr(phases.skew, "READ_AFTER", 5e-9)
    with pytest.raises(ValueError, match="chop"):
        phases.check_figures(check_waves([1, 0], [1, 0], 16), VDD)
    waves = check_waves([1, 0], [0, 1], 16)
    waves["v(cmp_clk)"] = VDD * ((waves["time"] > 20e-9) & (waves["time"] < 30e-9))
    with pytest.raises(ValueError, match="clocked 1 times"):
        phases.check_figures(waves, VDD)
    waves = check_waves([1, 0], [0, 1], 16)
    waves["v(cmp)"] = numpy.full(waves["time"].size, VDD / 2)
    with pytest.raises(ValueError, match="neither"):
        phases.check_figures(waves, VDD)


def test_check_figures_fail_when_the_logic_leaves_the_held_controls(monkeypatch):
    monkeypatch.setattr(phases.skew, "READ_AFTER", 5e-9)
    for name, moved in (("mon_en", 0.0), ("msel0", 0.0), ("msel3", VDD), ("skew_en", 0.0)):
        waves = check_waves([1, 0], [0, 1], 16)
        waves[f"v({name}_logic)"] = numpy.where(waves["time"] > 50e-9, moved, waves[f"v({name}_logic)"])
        with pytest.raises(ValueError, match=f"logic's {name} is not"):
            phases.check_figures(waves, VDD)
    waves = check_waves([1, 0], [0, 1], 16)
    del waves["v(mon_en_logic)"]
    with pytest.raises(ValueError, match="no wave"):
        phases.check_figures(waves, VDD)


def test_moved_code_follows_the_rule_in_both_orders():
    assert phases.moved_code(32, 1, 1) == 31
    assert phases.moved_code(32, 0, 0) == 33
    assert phases.moved_code(32, 1, 0) == 32
    assert phases.moved_code(32, 0, 1) == 32


def test_check_codes_move_ph1_away_from_t8_with_the_error():
    curve = {0: 0.0, 32: 48.0, 63: 94.5}
    codes = phases.check_codes([2.0] + [0.0] * 7, curve)
    assert codes == [32, 35, 32, 32, 32, 32, 32, 32]
    codes = phases.check_codes([-2.0] + [0.0] * 7, curve)
    assert codes == [32, 29, 32, 32, 32, 32, 32, 32]
    assert phases.check_codes([7.0] + [0.0] * 7, curve) == [32] * 8


def test_slow_edges_that_overlap_their_neighbours_repeat_too():
    waves = buffer_waves([0.0] * 8, rise_edge=150e-12, fall_edge=90e-12)
    period, edges = phases.edge_timing(waves, VDD, 1e-9, 11e-9, "pb")
    lines = phases.pulse_sources(period, edges, "pb").splitlines()
    time = numpy.arange(0, 12e-9, 0.1e-12)
    copied = {"time": time, **{f"v(pb{k})": pulse_wave(line, time) for k, line in enumerate(lines)}}
    # time 0 of the sources is half a spacing after pb0's rise, at 0.2 ns in the table
    origin = 0.2e-9 + PERIOD / 16
    span = (time > 2e-9) & (time < 6e-9)
    numpy.testing.assert_allclose(copied["v(pb3)"][span], numpy.interp(time[span] + origin, time, waves["v(pb3)"]),
                                  atol=2e-3)
    _, again = phases.edge_timing(copied, VDD, 0.0, 11e-9, "pb")
    assert again[0].rise_time == pytest.approx(0.6 * 150e-12, abs=0.1e-12)


def test_the_check_settles_after_the_swap_as_the_rtl_does():
    text = (phases.spice.ROOT / "rtl/deskew.sv").read_text()
    found = re.findall(r"parameter\s+int\s+CHOP_SETTLE_CYCLES\s*=\s*(\d+)", text)
    assert len(found) == 1
    assert phases.CHECK_CHOP_SETTLE_CYCLES == int(found[0])


def test_pulse_sources_keep_the_levels_of_a_window():
    waves = buffer_waves([0.0] * 8, duty=0.125)
    for k in range(8):
        waves[f"v(pb{k})"] = 0.02 + waves[f"v(pb{k})"] * (1.75 - 0.02) / VDD
    period, edges = phases.edge_timing(waves, VDD, 1e-9, 11e-9, "pb")
    assert edges[2].low == pytest.approx(0.02, abs=1e-6)
    assert edges[2].high == pytest.approx(1.75, abs=0.01)
    # the source keeps the window's mean, which the filters see, to a tenth of a millivolt
    line = phases.pulse_sources(period, edges, "pb").splitlines()[2]
    assert line.startswith("vpb2  pb2  0  pulse(0.02000 1.75")
    time = numpy.arange(0, 10 * PERIOD, 0.1e-12)
    source_mean = pulse_wave(line, time).mean()
    wave_mean = waves["v(pb2)"][(waves["time"] >= 1e-9) & (waves["time"] < 1e-9 + 8 * PERIOD)].mean()
    assert source_mean == pytest.approx(wave_mean, abs=1e-4)
    assert source_mean == pytest.approx(0.02 + 1.73 * 0.125, abs=1e-3)


def test_window_means_take_whole_cycles_of_the_clock_named():
    waves = window_waves([0.125 * PERIOD] * 8)
    waves["v(w0)"] = waves["v(w0)"]
    period, means = phases.window_means(waves, VDD, 1e-9, 11e-9, "v(w0)")
    assert period == pytest.approx(PERIOD, rel=1e-4)
    with pytest.raises(ValueError, match="clock v\\(w9\\)"):
        phases.window_means(waves, VDD, 1e-9, 11e-9, "v(w9)")


# -----------------------------------------------------------------------------
# Early sample runs
# -----------------------------------------------------------------------------
def edge_waves(period, offset=0.2e-9, stop=None, alternate=2e-12, step=0.5e-12, edge=30e-12):
    """Eight clocks from their edges, ph0 moved by +alternate and -alternate on alternate cycles
    and ph3 3 ps late."""
    stop = phases.early_stop() if stop is None else stop
    time = numpy.arange(0, stop, step)
    waves = {"time": time}
    cycles = numpy.arange(int(stop / period) + 2)
    for k in range(8):
        rises = offset + cycles * period + k * period / 8
        if k == 0:
            rises = rises + numpy.where(cycles % 2, -alternate, alternate)
        if k == 3:
            rises = rises + 3e-12
        value = numpy.zeros_like(time)
        for rise in rises:
            value += numpy.clip((time - rise) / edge + 0.5, 0, 1) - numpy.clip((time - rise - period / 2) / edge + 0.5, 0, 1)
        waves[f"v(ph{k})"] = VDD * value
    return waves


@pytest.mark.parametrize("share", [1 + 0.9 * phases.SAMPLE_TOLERANCE, 1.0, 1 - 0.9 * phases.SAMPLE_TOLERANCE])
def test_early_shift_is_four_periods_of_the_run(share):
    period = phases.NOMINAL_PERIOD_S * share
    shift = phases.early_shift(edge_waves(period), VDD)
    assert shift == pytest.approx(phases.EARLY_CYCLES * period, abs=1e-15)


def test_a_moved_window_reads_the_full_runs_figures():
    period = 1.2e-9
    full = edge_waves(period, stop=phases.full_stop())
    shift = phases.early_shift(full, VDD)
    (window,) = phases.sample_windows()
    moved = phases.shifted([window], shift)
    assert moved[0].start == pytest.approx(window.start - 4 * period, abs=1e-15)
    before = phases.figures(full, VDD, [window])
    after = phases.figures(edge_waves(period), VDD, moved)
    for k in range(8):
        assert after[f"spacing{k}_err_ps"] == pytest.approx(before[f"spacing{k}_err_ps"], abs=1e-6)
    assert after["spacing2_err_ps"] == pytest.approx(3.0, abs=0.5)
    assert after["spacing3_err_ps"] == pytest.approx(-3.0, abs=0.5)


def test_a_crossing_at_a_moved_bound_asks_for_the_full_run():
    period = 1.2e-9
    offset = 0.2e-9 + (phases.FINAL_SETTLE_S - 4 * period - 0.2e-9) % period
    assert phases.early_shift(edge_waves(period, offset=offset - 0.05e-12, alternate=0.0), VDD) is None
    assert phases.early_shift(edge_waves(period, offset=offset - 1e-12, alternate=0.0), VDD) is not None
    assert phases.early_shift(edge_waves(period, offset=offset + 0.05e-12, alternate=0.0), VDD) is None


def test_a_run_too_short_for_the_moved_bounds_asks_for_the_full_run():
    period = phases.NOMINAL_PERIOD_S / (1 + 1.5 * phases.SAMPLE_TOLERANCE)
    assert phases.early_shift(edge_waves(period), VDD) is None


def test_early_shift_fails_on_a_missing_or_short_wave():
    waves = edge_waves(1.2e-9)
    with pytest.raises(ValueError, match="VDD"):
        phases.early_shift(waves, math.nan)
    del waves["v(ph3)"]
    with pytest.raises(ValueError, match="lack"):
        phases.early_shift(waves, VDD)
    with pytest.raises(ValueError, match="periods"):
        phases.early_shift(edge_waves(1.2e-9, stop=7e-9), VDD)


def test_split_stops_at_the_given_bound():
    waves = ring_and_phase_waves([0.0] * 4, [5e-12] * 8)
    short = {name: values[waves["time"] <= 8e-9] for name, values in waves.items()}
    assert phases.split(waves, VDD, start=1e-9, stop=8e-9) == phases.split(short, VDD, start=1e-9)


def test_the_table_lock_point_is_accepted_as_the_search_accepts():
    assert phases.lock_accepted(800.0 * (1 + 0.9 * phases.ACCEPT))
    assert phases.lock_accepted(800.0 * (1 - 0.9 * phases.ACCEPT))
    for f_mhz in (800.0 * (1 + 1.1 * phases.ACCEPT), 800.0 * (1 - 1.1 * phases.ACCEPT), 400.0, 1600.0, math.nan):
        assert not phases.lock_accepted(f_mhz)
