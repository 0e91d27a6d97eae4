# -----------------------------------------------------------------------------
# test_ring.py : known-answer and bad-input tests of the ring figures
# -----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy
import pytest

from glostrobe import ring, spice

VDD = 1.8
WINDOW = [0.54, 0.9, 1.26]


# -----------------------------------------------------------------------------
# Signals and tables
# -----------------------------------------------------------------------------
def differential(f_hz, stop=20e-9, points=4000, amplitude=0.4, common=1.2, phase=0.3):
    time = numpy.linspace(0, stop, points)
    swing = amplitude * numpy.sin(2 * numpy.pi * f_hz * time + phase)
    return time, common + swing, common - swing


def table_of(curves):
    """{band: [f at each WINDOW point]} as a tuning table."""
    return {(band, vctrl): f for band, values in curves.items() for vctrl, f in zip(WINDOW, values)}


def linear_bands(count=16, top=1100.0, ratio=0.9, tune=0.15):
    """Bands whose mid-rail frequency falls by `ratio` a code, each linear over the window by +-tune."""
    curves = {}
    for band in range(count):
        mid = top * ratio ** band
        curves[band] = [mid * (1 - tune), mid, mid * (1 + tune)]
    return table_of(curves)


# -----------------------------------------------------------------------------
# Frequency and levels
# -----------------------------------------------------------------------------
def test_frequency_of_a_known_sine():
    time, positive, negative = differential(700e6)
    assert ring.frequency_mhz(time, positive, negative) == pytest.approx(700, rel=1e-3)


def test_frequency_is_not_halved_or_doubled():
    time, positive, negative = differential(350e6, stop=40e-9, points=8000)
    assert ring.frequency_mhz(time, positive, negative) == pytest.approx(350, rel=1e-3)


def test_frequency_with_swapped_outputs_is_unchanged():
    time, positive, negative = differential(900e6)
    assert ring.frequency_mhz(time, negative, positive) == pytest.approx(900, rel=1e-3)


def test_frequency_skips_the_start():
    time, positive, negative = differential(500e6)
    start = time < 8e-9
    positive[start] = 1.2 + 0.4 * numpy.sin(2 * numpy.pi * 300e6 * time[start])
    negative[start] = 2.4 - positive[start]
    assert ring.frequency_mhz(time, positive, negative, start=8e-9) == pytest.approx(500, rel=2e-3)
    with pytest.raises(ValueError, match="not settled"):
        ring.frequency_mhz(time, positive, negative, start=5e-9)


def test_still_ring_fails():
    time = numpy.linspace(0, 20e-9, 1000)
    with pytest.raises(ValueError, match="whole periods"):
        ring.frequency_mhz(time, numpy.full_like(time, 1.4), numpy.full_like(time, 1.0))


def test_too_few_periods_fail():
    time, positive, negative = differential(150e6)
    with pytest.raises(ValueError, match="whole periods"):
        ring.frequency_mhz(time, positive, negative)


def test_unsettled_ring_fails():
    time = numpy.linspace(0, 40e-9, 8000)
    phase = 2 * numpy.pi * (400e6 * time + 10e6 * 1e9 * time ** 2)
    positive = 1.2 + 0.4 * numpy.sin(phase)
    with pytest.raises(ValueError, match="not settled"):
        ring.frequency_mhz(time, positive, 2.4 - positive)


def test_garbled_waveform_fails():
    time, positive, negative = differential(700e6)
    with pytest.raises(ValueError, match="one length"):
        ring.frequency_mhz(time[:-1], negative, positive)
    with pytest.raises(ValueError, match="increasing"):
        ring.frequency_mhz(time[::-1], positive, negative)
    positive[100] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        ring.frequency_mhz(time, positive, negative)


def test_levels_of_a_known_sine():
    time, positive, _ = differential(700e6, amplitude=0.35, common=1.25)
    common, swing = ring.levels(time, positive)
    assert common == pytest.approx(1.25, abs=2e-3)
    assert swing == pytest.approx(0.7, abs=2e-3)


# -----------------------------------------------------------------------------
# Band figures
# -----------------------------------------------------------------------------
def test_range_ends():
    table = linear_bands()
    assert ring.f_high_mhz(table) == pytest.approx(1100 * 1.15)
    assert ring.f_low_mhz(table) == pytest.approx(1100 * 0.9 ** 15 * 0.85)


def test_overlap_known_value():
    table = linear_bands(ratio=0.9, tune=0.15)
    assert ring.overlap_min_pct(table) == pytest.approx(100 * (0.9 * 1.15 / 0.85 - 1))


@pytest.mark.parametrize("worst", [2, 6])
def test_overlap_finds_the_worst_pair_either_way(worst):
    curves = {band: [mid * 0.85, mid, mid * 1.15]
              for band, mid in enumerate(1100 * 0.9 ** numpy.arange(10))}
    # band worst+1 sits lower, so the pair (worst, worst+1) barely overlaps and the next pair overlaps a lot
    curves[worst + 1] = [f * 0.82 for f in curves[worst + 1]]
    table = table_of(curves)
    overlaps = ring.overlaps_pct(table, cover=(0, 1e6))
    assert min(overlaps, key=overlaps.get) == worst
    f_min = curves[worst][0]
    f_max = curves[worst + 1][2]
    assert ring.overlap_min_pct(table, cover=(0, 1e6)) == pytest.approx(100 * (f_max - f_min) / f_min)


def test_overlap_gap_is_negative():
    table = table_of({0: [900, 1000, 1100], 1: [600, 700, 780]})
    assert ring.overlap_min_pct(table) == pytest.approx(100 * (780 - 900) / 900)


def test_overlap_ignores_pairs_outside_the_cover():
    curves = {0: [1500, 1600, 1700], 1: [780, 1100, 1550], 2: [500, 650, 820], 3: [300, 350, 450]}
    table = table_of(curves)
    assert list(ring.overlaps_pct(table)) == [1]


def test_mid_rail_and_tuning():
    table = table_of({0: [900, 1000, 1120], 1: [700, 800, 900]})
    assert ring.at_mid(table, 0, VDD) == pytest.approx(1000)
    assert ring.tuning_pct(table, VDD)[0] == pytest.approx((10, 12))


def test_kvco_of_a_parabola():
    slope, bend = 300.0, 200.0
    values = [800 + slope * (v - 0.9) + bend * (v - 0.9) ** 2 for v in WINDOW]
    table = table_of({0: values})
    assert ring.kvco_mid(table, 0, VDD) == pytest.approx(slope)


def test_nearest_band():
    table = linear_bands()
    assert ring.nearest_band(table, 1100 * 0.9 ** 3 * 1.02, VDD) == 3
    assert ring.nearest_band(table, 1100 * 0.9 ** 3 * 0.98, VDD) == 3


def test_falling_band_fails():
    table = table_of({0: [900, 1000, 980]})
    with pytest.raises(ValueError, match="does not rise"):
        ring.f_high_mhz(table)


def test_missing_point_fails():
    table = linear_bands(count=3)
    del table[(1, WINDOW[2])]
    with pytest.raises(ValueError, match="sampled"):
        ring.overlap_min_pct(table)


def test_bad_frequency_fails():
    table = linear_bands(count=3)
    table[(2, WINDOW[0])] = math.nan
    with pytest.raises(ValueError, match="frequency"):
        ring.f_low_mhz(table)
    with pytest.raises(ValueError, match="empty"):
        ring.f_low_mhz({})


# -----------------------------------------------------------------------------
# Band pick
# -----------------------------------------------------------------------------
def test_pick_interpolates_on_the_curve():
    table = table_of({0: [1000, 1100, 1200], 1: [700, 800, 900]})
    band, vctrl = ring.pick(table, 850, VDD)
    assert band == 1
    assert vctrl == pytest.approx(0.9 + 50 / 100 * 0.36)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pick_prefers_the_band_nearest_mid_window(order):
    curves = {0: [760, 860, 960], 1: [660, 760, 860]}
    table = table_of({band: curves[band] for band in order})
    band, vctrl = ring.pick(table, 780, VDD)
    assert band == 1
    assert vctrl == pytest.approx(0.9 + 20 / 100 * 0.36)
    band, vctrl = ring.pick(table, 850, VDD)
    assert band == 0
    assert vctrl == pytest.approx(0.54 + 90 / 100 * 0.36)


def test_pick_outside_every_band_fails():
    table = table_of({0: [1000, 1100, 1200], 1: [700, 800, 900]})
    with pytest.raises(ValueError, match="no band"):
        ring.pick(table, 950, VDD)
    with pytest.raises(ValueError, match="no band"):
        ring.pick(table, 300, VDD)
    with pytest.raises(ValueError):
        ring.pick(table, math.nan, VDD)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def test_unprepared_folder_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="not a prepared run folder"):
        ring.tuning(tmp_path, [0], WINDOW)


def test_bad_requests_fail(tmp_path):
    for name in ("header.spice", "cells.spice", "kit.spice"):
        (tmp_path / name).write_text(".param vdd=1.8\n")
    with pytest.raises(ValueError, match="codes 0 to 15"):
        ring.tuning(tmp_path, [16], WINDOW)
    with pytest.raises(ValueError, match="strictly rising"):
        ring.tuning(tmp_path, [0], [0.9, 0.54])
    with pytest.raises(ValueError, match="strictly rising"):
        ring.tuning(tmp_path, [0], [0.9])


def test_header_without_supply_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* no supply here\n")
    with pytest.raises(spice.SimulationError, match="no vdd"):
        ring.supply(tmp_path)
    (tmp_path / "header.spice").write_text(".temp 25\n.param vdd=1.71\n")
    assert ring.supply(tmp_path) == pytest.approx(1.71)


def test_deck_sets_band_bits_and_loads():
    points = [(5, index, vctrl, 1e-11, 2e-8) for index, vctrl in enumerate(WINDOW)]
    text = ring.deck(points, VDD, buffers=False)
    assert "alter vb0 dc=1.8" in text and "alter vb1 dc=0" in text and "alter vb2 dc=1.8" in text
    assert "alter vb3 dc=0" in text
    assert text.count("tran 1e-11 2e-08 0 1e-11") == len(WINDOW)
    assert "phase_buffer" not in text and text.count("cbuf_") == 8
    text = ring.deck(points, VDD, buffers=True)
    assert text.count("phase_buffer") == 8 and "xbuf4  n0 p0 ph4" in text
    assert ".ic " not in text


def test_kick_follows_the_running_pattern():
    lines = ring.kick_sources().splitlines()
    amplitude = ring.KICK_CHARGE / ring.KICK_WIDTH
    assert [line.split()[:3] for line in lines] == [["ikick0", "n0", "p0"], ["ikick1", "n1", "p1"],
                                                   ["ikick3", "n3", "p3"]]
    peaks = [float(line.split("pulse(0 ")[1].split()[0]) for line in lines]
    assert peaks == pytest.approx([amplitude, amplitude / math.sqrt(2), -amplitude / math.sqrt(2)], rel=1e-3)


# -----------------------------------------------------------------------------
# Run lengths
# -----------------------------------------------------------------------------
def test_run_size_covers_settling_and_periods():
    step, stop = ring.run_size(1e-9, 2e-9)
    assert step == pytest.approx(1e-9 / ring.STEPS_PER_PERIOD)
    assert stop == pytest.approx(ring.SETTLE_S + (1 + ring.MIN_PERIODS) * 2e-9 * ring.LENGTH_MARGIN)
    with pytest.raises(ValueError):
        ring.run_size(2e-9, 1e-9)
    with pytest.raises(ValueError):
        ring.run_size(0, 1e-9)


def test_probe_bounds_run_from_band_0_to_band_15():
    assert ring.probe_bounds(0) == pytest.approx(ring.PROBE_BOUNDS[0])
    assert ring.probe_bounds(15) == pytest.approx(ring.PROBE_BOUNDS[15])
    middle = ring.probe_bounds(7.5)
    assert middle[0] == pytest.approx((ring.PROBE_BOUNDS[0][0] + ring.PROBE_BOUNDS[15][0]) / 2)


def test_estimate_period_at_the_probes_and_between():
    fast, slow = (0, 1e-9), (15, 4e-9)
    assert ring.estimate_period(fast, slow, 0, 1.0) == pytest.approx(1e-9)
    assert ring.estimate_period(fast, slow, 15, 0.0) == pytest.approx(4e-9)
    assert ring.estimate_period(fast, slow, 0, 0.0) == pytest.approx(1e-9 * ring.END_RATIO)
    assert ring.estimate_period(fast, slow, 15, 1.0) == pytest.approx(4e-9 / ring.END_RATIO)
    top = (1e-9 + 4e-9 / ring.END_RATIO) / 2
    bottom = (1e-9 * ring.END_RATIO + 4e-9) / 2
    assert ring.estimate_period(fast, slow, 7.5, 0.5) == pytest.approx((top + bottom) / 2)
    # one band probed at both ends
    assert ring.estimate_period((3, 1e-9), (3, 1.4e-9), 3, 0.25) == pytest.approx(1.3e-9)


def test_estimate_period_outside_the_probes_fails():
    with pytest.raises(ValueError, match="outside"):
        ring.estimate_period((2, 1e-9), (9, 3e-9), 12, 0.5)
    with pytest.raises(ValueError, match="outside"):
        ring.estimate_period((2, 1e-9), (9, 3e-9), 4, 1.5)
    with pytest.raises(ValueError, match="outside"):
        ring.estimate_period((2, -1e-9), (9, 3e-9), 4, 0.5)


# -----------------------------------------------------------------------------
# Waveforms of a run
# -----------------------------------------------------------------------------
def write_wave(path, f_hz, stop, current=-1e-3, points=None, amplitude=0.4):
    points = points or int(60 * stop * f_hz)
    time, positive, negative = differential(f_hz, stop=stop, points=points, amplitude=amplitude)
    rows = numpy.column_stack([time, positive, negative, numpy.full_like(time, current)])
    with open(path, "w") as stream:
        stream.write("time v(p0) v(n0) i(vosc)\n")
        numpy.savetxt(stream, rows)


def test_read_table_from_waveforms(tmp_path):
    for index, f_hz in enumerate((600e6, 700e6, 800e6)):
        write_wave(tmp_path / ring.wave_name(2, index), f_hz, ring.run_size(1 / f_hz, 1 / f_hz)[1])
    details = {}
    table = ring.read_table(tmp_path, [2], WINDOW, VDD, details)
    assert [table[(2, v)] for v in WINDOW] == pytest.approx([600, 700, 800], rel=1e-3)
    common, swing, current = details[(2, WINDOW[1])]
    assert (common, swing, current) == pytest.approx((1.2, 0.8, 1e-3), rel=1e-2)


def test_read_table_missing_or_garbled_wave_fails(tmp_path):
    write_wave(tmp_path / ring.wave_name(0, 0), 900e6, 20e-9)
    with pytest.raises(spice.SimulationError, match="cannot read"):
        ring.read_table(tmp_path, [0], WINDOW[:2], VDD)
    (tmp_path / ring.wave_name(0, 1)).write_text("time v(p0) v(n0) i(vosc)\n0 1 oops 0\n")
    with pytest.raises(spice.SimulationError, match="band 0"):
        ring.read_table(tmp_path, [0], WINDOW[:2], VDD)


def test_read_table_small_swing_fails(tmp_path):
    write_wave(tmp_path / ring.wave_name(0, 0), 900e6, 20e-9, amplitude=0.02)
    with pytest.raises(spice.SimulationError, match="swing"):
        ring.read_table(tmp_path, [0], WINDOW[:1], VDD)


def test_short_and_coarse_runs_are_told_apart(tmp_path):
    write_wave(tmp_path / ring.wave_name(4, 0), 200e6, 20e-9)
    with pytest.raises(ring.ShortRun):
        ring.read_point(tmp_path, 4, 0, WINDOW[0], VDD)
    with pytest.raises(spice.SimulationError, match="whole periods"):
        ring.read_table(tmp_path, [4], WINDOW[:1], VDD)

    # 20 points a period, where the checks want MIN_STEPS_PER_PERIOD
    write_wave(tmp_path / ring.wave_name(4, 0), 500e6, 20e-9, points=200)
    with pytest.raises(ring.CoarseRun) as error:
        ring.read_point(tmp_path, 4, 0, WINDOW[0], VDD)
    assert error.value.args[1] == pytest.approx(2e-9, rel=1e-3)
    write_wave(tmp_path / ring.wave_name(4, 0), 500e6, 20e-9, points=1000)
    assert ring.read_point(tmp_path, 4, 0, WINDOW[0], VDD)[0] == pytest.approx(500, rel=1e-3)


# -----------------------------------------------------------------------------
# Tuning flow, with waveforms written in place of ngspice
# -----------------------------------------------------------------------------
def fake_ring(period):
    """A stand-in for _run that writes a sine of period(band, index) for each point, cut at its stop."""
    calls = []

    def run(folder, sizes, vctrls, vdd, temp=None):
        calls.append(dict(sizes))
        for (band, index), (step, stop) in sizes.items():
            f_hz = 1 / period(band, index)
            write_wave(Path(folder) / ring.wave_name(band, index), f_hz, stop, points=int(stop / step) + 1)
    return run, calls


def prepared(tmp_path):
    for name in ("header.spice", "cells.spice", "kit.spice"):
        (tmp_path / name).write_text(".param vdd=1.8\n")
    return tmp_path


def period_of(band, index):
    """Period that falls by END_RATIO over the window and rises with the band code."""
    return 1e-9 * (1 + 0.2 * band) * (ring.END_RATIO - (ring.END_RATIO - 1) * index / 2)


def test_tuning_probes_first_then_sizes_each_point(tmp_path, monkeypatch):
    run, calls = fake_ring(period_of)
    monkeypatch.setattr(ring, "_run", run)
    table = ring.tuning(prepared(tmp_path), [0, 1, 2], WINDOW)

    assert set(calls[0]) == {(0, 2), (2, 0)}
    assert set(calls[1]) == {(band, index) for band in range(3) for index in range(3)} - {(0, 2), (2, 0)}
    assert len(calls) == 2
    for (band, index), (step, stop) in calls[1].items():
        assert step == pytest.approx(period_of(band, index) / ring.STEPS_PER_PERIOD)
        assert stop > ring.SETTLE_S + (1 + ring.MIN_PERIODS) * period_of(band, index)
    assert table[(1, WINDOW[1])] == pytest.approx(1e-6 / period_of(1, 1), rel=1e-3)


def test_tuning_probes_once_for_two_calls_on_one_grid(tmp_path, monkeypatch):
    run, calls = fake_ring(period_of)
    monkeypatch.setattr(ring, "_run", run)
    folder = prepared(tmp_path)
    middle = {(band, 1) for band in range(3)}
    window = {(band, index) for band in range(3) for index in (0, 2)}
    probes = {}
    ring.tuning(folder, [0, 1, 2], WINDOW, points=middle, probes=probes)
    table = ring.tuning(folder, [0, 1, 2], WINDOW, points=window, probes=probes)

    assert len(calls) == 3
    assert set(calls[0]) == {(0, 2), (2, 0)}
    assert set(calls[2]) == window - {(0, 2), (2, 0)}
    assert set(table) == {(band, WINDOW[index]) for band, index in window}

    # sized as by a second call that probes again
    fresh, fresh_calls = fake_ring(period_of)
    monkeypatch.setattr(ring, "_run", fresh)
    ring.tuning(folder, [0, 1, 2], WINDOW, points=window)
    assert len(fresh_calls) == 2 and fresh_calls[1] == calls[2]
    monkeypatch.setattr(ring, "_run", run)

    # another grid or temperature probes afresh
    ring.tuning(folder, [0, 1, 2], WINDOW, points=window, temp=125.0, probes=probes)
    assert set(calls[-2]) == {(0, 2), (2, 0)}
    ring.tuning(folder, [0, 1], WINDOW, probes=probes)
    assert set(calls[-2]) == {(0, 2), (1, 0)}


def test_tuning_reruns_a_short_point_longer(tmp_path, monkeypatch):
    # band 1 is far slower than the probes say, so its first runs end short
    def period(band, index):
        return 3.2e-9 if band == 1 else period_of(band, index)
    run, calls = fake_ring(period)
    monkeypatch.setattr(ring, "_run", run)
    table = ring.tuning(prepared(tmp_path), [0, 1, 2], WINDOW)

    assert set(calls[2]) == {(1, 0), (1, 1), (1, 2)}
    first, again = calls[1][(1, 1)], calls[2][(1, 1)]
    assert again[0] == first[0]
    assert again[1] - ring.SETTLE_S == pytest.approx((first[1] - ring.SETTLE_S) * ring.RERUN_STRETCH)
    assert table[(1, WINDOW[0])] == pytest.approx(1e3 / 3.2, rel=1e-3)


def test_tuning_reruns_a_coarse_point_finer(tmp_path, monkeypatch):
    # band 1 is much faster than the probes say, so its first runs take too few steps a period
    def period(band, index):
        return 0.5e-9 if band == 1 else period_of(band, index)
    run, calls = fake_ring(period)
    monkeypatch.setattr(ring, "_run", run)
    table = ring.tuning(prepared(tmp_path), [0, 1, 2], WINDOW)

    assert set(calls[2]) == {(1, 0), (1, 1), (1, 2)}
    assert calls[2][(1, 1)][0] == pytest.approx(0.5e-9 / ring.STEPS_PER_PERIOD, rel=1e-3)
    assert table[(1, WINDOW[1])] == pytest.approx(2e3, rel=1e-3)


def test_tuning_fails_when_a_rerun_is_still_short(tmp_path, monkeypatch):
    def period(band, index):
        return 40e-9 if band == 1 else period_of(band, index)
    run, _ = fake_ring(period)
    monkeypatch.setattr(ring, "_run", run)
    with pytest.raises(spice.SimulationError, match="band 1"):
        ring.tuning(prepared(tmp_path), [0, 1, 2], WINDOW)


def test_tuning_tells_a_stopped_ring_from_a_slow_one(tmp_path, monkeypatch):
    # band 1 never oscillates; its rerun spans stop - SETTLE_S with no whole period
    def period(band, index):
        return 1.0 if band == 1 else period_of(band, index)
    run, calls = fake_ring(period)
    monkeypatch.setattr(ring, "_run", run)
    with pytest.raises(ring.Stopped, match="band 1") as stopped:
        ring.tuning(prepared(tmp_path), [0, 1, 2], WINDOW)
    span = calls[-1][(stopped.value.band, WINDOW.index(stopped.value.vctrl))][1] - ring.SETTLE_S
    assert stopped.value.span_s == pytest.approx(span)
    assert isinstance(stopped.value, spice.SimulationError)

    # a ring slow enough for one whole period in its rerun is slow, not stopped
    def slow(band, index):
        return 6e-9 if band == 1 else period_of(band, index)
    run, _ = fake_ring(slow)
    monkeypatch.setattr(ring, "_run", run)
    with pytest.raises(spice.SimulationError, match="band 1") as short:
        (tmp_path / "slow").mkdir()
        ring.tuning(prepared(tmp_path / "slow"), [0, 1, 2], WINDOW)
    assert not isinstance(short.value, ring.Stopped)


def test_stopped_bound_is_two_periods_over_the_span():
    assert ring.Stopped(0, 1.26, 20e-9).bound_mhz() == pytest.approx(100.0)
    assert ring.Stopped(0, 1.26, 40e-9).bound_mhz() == pytest.approx(50.0)


def test_still_ring_counts_no_period():
    time = numpy.linspace(0, 20e-9, 1000)
    with pytest.raises(ring.ShortRun) as short:
        ring.settled_edges(time, numpy.full_like(time, 1.4), numpy.full_like(time, 1.0))
    assert short.value.periods == 0


# -----------------------------------------------------------------------------
# Creep after a hard start
# -----------------------------------------------------------------------------
def stepped(f_hz, change, at=150e-9, stop=305e-9, points=200000):
    """A differential sine whose frequency changes by `change` (relative) at time `at`."""
    time = numpy.linspace(0, stop, points)
    later = numpy.clip(time - at, 0, None)
    phase = 2 * numpy.pi * f_hz * (time + change * later)
    swing = 0.4 * numpy.sin(phase + 0.3)
    return time, 1.2 + swing, 1.2 - swing


def test_window_frequency_of_known_edges():
    edges = numpy.arange(0, 100e-9, 1.25e-9)
    assert ring.window_frequency_mhz(edges, 30e-9, 60e-9) == pytest.approx(800)
    with pytest.raises(ring.ShortRun):
        ring.window_frequency_mhz(edges, 30e-9, 32e-9)


@pytest.mark.parametrize("change", [2e-3, -2e-3])
def test_creep_of_a_known_step_keeps_its_sign(change):
    time, positive, negative = stepped(700e6, change)
    assert ring.creep_pct(time, positive, negative) == pytest.approx(100 * change, rel=1e-2)
    assert ring.creep_pct(time, negative, positive) == pytest.approx(100 * change, rel=1e-2)


def test_steady_ring_has_no_creep():
    time, positive, negative = stepped(1.9e9, 0.0)
    assert abs(ring.creep_pct(time, positive, negative)) < 1e-4


def test_slow_ring_creep_reads_whole_periods():
    time, positive, negative = stepped(200e6, 1e-3, points=60000)
    assert ring.creep_pct(time, positive, negative) == pytest.approx(0.1, rel=2e-2)


def test_creep_of_a_short_or_garbled_run_fails():
    time, positive, negative = stepped(700e6, 0.0, stop=250e-9)
    with pytest.raises(ring.ShortRun, match="late window"):
        ring.creep_pct(time, positive, negative)
    time, positive, negative = stepped(700e6, 0.0)
    positive[5000] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        ring.creep_pct(time, positive, negative)


def test_hard_start_deck():
    text = ring.deck([(15, 0, 0.9, 1e-11, 3.02e-7)], VDD, buffers=False, hard=True)
    assert "wrdata creep_b15.txt" in text and "tune_b15" not in text
    amplitude = ring.START_KICK_CHARGE / ring.START_KICK_WIDTH
    assert f"pulse(0 {amplitude:.4g} " in text
    assert "alter vb3 dc=1.8" in text and "alter vb0 dc=1.8" in text


# -----------------------------------------------------------------------------
# Drift at the far temperature
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("temp, far", [(25, 125), (125, -40), (-40, 125), (60, -40)])
def test_far_temperature(temp, far):
    assert ring.far_temperature(temp) == far


def test_far_temperature_outside_the_range_fails():
    for temp in (-55, 150, math.nan):
        with pytest.raises(ValueError):
            ring.far_temperature(temp)


def test_deck_writes_its_own_temperature_after_the_header():
    text = ring.deck([(3, 0, 0.9, 1e-11, 2e-8)], VDD, buffers=False, temp=-40)
    header = text.index(".include header.spice")
    assert header < text.index(".temp -40") < text.index(".include cells.spice")
    assert ".temp" not in ring.deck([(3, 0, 0.9, 1e-11, 2e-8)], VDD, buffers=False)


@pytest.mark.parametrize("target, band", [(790, 3), (760, 4), (1000, 1), (1150, 0), (200, 15)])
def test_search_band_keeps_the_nearer_bracketing_code(target, band):
    table = linear_bands()
    mids = [1100 * 0.9 ** k for k in range(16)]
    assert mids[3] > 790 > mids[4] and 790 - mids[4] > mids[3] - 790
    assert mids[3] > 760 > mids[4] and 760 - mids[4] < mids[3] - 760
    assert ring.search_band(table, target, VDD) == band


def test_search_band_needs_falling_bands():
    table = table_of({0: [700, 800, 900], 1: [750, 850, 950]})
    with pytest.raises(ValueError, match="do not fall"):
        ring.search_band(table, 820, VDD)
    with pytest.raises(ValueError):
        ring.search_band(linear_bands(), math.nan, VDD)


def test_drift_margin_of_known_edges():
    assert ring.drift_margin_pct(700, 900, 800) == pytest.approx(12.5 - ring.COUNT_ERROR_PCT)
    assert ring.drift_margin_pct(780, 900, 800) == pytest.approx(2.5 - 1.6)


@pytest.mark.parametrize("low, high, nearer", [(760, 900, 40), (700, 830, 30)])
def test_drift_margin_takes_the_nearer_edge_either_way(low, high, nearer):
    assert ring.drift_margin_pct(low, high, 800) == pytest.approx(100 * nearer / 800 - 1.6)


def test_drift_margin_outside_the_window_is_negative():
    assert ring.drift_margin_pct(820, 950, 800) == pytest.approx(-2.5 - 1.6)
    assert ring.drift_margin_pct(600, 790, 800) == pytest.approx(-1.25 - 1.6)


def test_drift_margin_of_bad_edges_fails():
    for low, high in ((900, 700), (math.nan, 900), (0, 900)):
        with pytest.raises(ValueError):
            ring.drift_margin_pct(low, high, 800)


def test_tuning_passes_the_temperature_to_every_run(tmp_path, monkeypatch):
    temps = []
    run, _ = fake_ring(period_of)

    def recording(folder, sizes, vctrls, vdd, temp=None):
        temps.append(temp)
        run(folder, sizes, vctrls, vdd)
    monkeypatch.setattr(ring, "_run", recording)
    ring.tuning(prepared(tmp_path), [0, 2], WINDOW, temp=-40)
    assert temps and set(temps) == {-40}


def test_kick_offset_of_known_runs():
    hard = stepped(700e6, 0.0)
    gentle = stepped(700e6 / 1.003, 0.0, stop=62e-9, points=50000)
    assert ring.kick_offset_pct(hard, gentle) == pytest.approx(0.3, rel=1e-2)
    assert ring.kick_offset_pct(hard, gentle_like(hard)) == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("ratio", [1.002, 1 / 1.002])
def test_kick_offset_keeps_its_sign(ratio):
    hard = stepped(900e6 * ratio, 0.0)
    gentle = stepped(900e6, 0.0, stop=62e-9, points=50000)
    assert ring.kick_offset_pct(hard, gentle) == pytest.approx(100 * (ratio - 1), rel=1e-2)


def test_kick_offset_of_a_short_run_fails():
    with pytest.raises(ring.ShortRun, match="window ends"):
        ring.kick_offset_pct(stepped(700e6, 0.0), stepped(700e6, 0.0, stop=50e-9, points=40000))


def gentle_like(run):
    """The first 62 ns of a run, as a gently started run would be cut."""
    time, positive, negative = run
    keep = time <= 62e-9
    return time[keep], positive[keep], negative[keep]


def test_creep_and_gentle_decks_use_their_own_waves():
    assert ring.gentle_wave_name(3) == ring.wave_name(3, ring.GENTLE_INDEX)
    assert ring.GENTLE_INDEX >= len(ring.WINDOW)
    assert ring.creep_wave_name(3) not in {ring.wave_name(3, index) for index in range(10)}


def test_points_outside_the_grid_fail(tmp_path):
    for name in ("header.spice", "cells.spice", "kit.spice"):
        (tmp_path / name).write_text(".param vdd=1.8\n")
    with pytest.raises(ValueError, match="outside bands"):
        ring.tuning(tmp_path, [0, 1], WINDOW, points={(2, 0)})
    with pytest.raises(ValueError, match="outside bands"):
        ring.tuning(tmp_path, [0, 1], WINDOW, points={(0, len(WINDOW))})
    with pytest.raises(ValueError, match="outside bands"):
        ring.tuning(tmp_path, [0, 1], WINDOW, points=set())
