# -----------------------------------------------------------------------------
# test_ring.py : known-answer and bad-input tests of the ring figures
# -----------------------------------------------------------------------------
import math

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


def test_header_without_supply_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* no supply here\n")
    with pytest.raises(spice.SimulationError, match="no vdd"):
        ring.supply(tmp_path)
    (tmp_path / "header.spice").write_text(".temp 25\n.param vdd=1.71\n")
    assert ring.supply(tmp_path) == pytest.approx(1.71)


def test_deck_sets_band_bits_and_loads():
    text = ring.deck([5], WINDOW, VDD, buffers=False)
    assert "alter vb0 dc=1.8" in text and "alter vb1 dc=0" in text and "alter vb2 dc=1.8" in text
    assert "alter vb3 dc=0" in text
    assert text.count("tran ") == len(WINDOW)
    assert "phase_buffer" not in text and text.count("cbuf_") == 8
    text = ring.deck([5], WINDOW, VDD, buffers=True)
    assert text.count("phase_buffer") == 8 and "xbuf4  n0 p0 ph4" in text


def write_wave(path, f_hz, stop, current=-1e-3):
    time, positive, negative = differential(f_hz, stop=stop, points=6000)
    rows = numpy.column_stack([time, positive, negative, numpy.full_like(time, current)])
    with open(path, "w") as stream:
        stream.write("time v(p0) v(n0) i(vosc)\n")
        numpy.savetxt(stream, rows)


def test_read_table_from_waveforms(tmp_path):
    stop = ring.run_times(2)[1]
    for index, f_hz in enumerate((600e6, 700e6, 800e6)):
        write_wave(tmp_path / ring.wave_name(2, index), f_hz, stop)
    details = {}
    table = ring.read_table(tmp_path, [2], WINDOW, VDD, details)
    assert [table[(2, v)] for v in WINDOW] == pytest.approx([600, 700, 800], rel=1e-3)
    common, swing, current = details[(2, WINDOW[1])]
    assert (common, swing, current) == pytest.approx((1.2, 0.8, 1e-3), rel=1e-2)


def test_read_table_missing_or_garbled_wave_fails(tmp_path):
    stop = ring.run_times(0)[1]
    write_wave(tmp_path / ring.wave_name(0, 0), 900e6, stop)
    with pytest.raises(spice.SimulationError, match="cannot read"):
        ring.read_table(tmp_path, [0], WINDOW[:2], VDD)
    (tmp_path / ring.wave_name(0, 1)).write_text("time v(p0) v(n0) i(vosc)\n0 1 oops 0\n")
    with pytest.raises(spice.SimulationError, match="band 0"):
        ring.read_table(tmp_path, [0], WINDOW[:2], VDD)


def test_read_table_small_swing_fails(tmp_path):
    stop = ring.run_times(0)[1]
    time, positive, negative = differential(900e6, stop=stop, amplitude=0.02)
    rows = numpy.column_stack([time, positive, negative, numpy.zeros_like(time)])
    with open(tmp_path / ring.wave_name(0, 0), "w") as stream:
        stream.write("time v(p0) v(n0) i(vosc)\n")
        numpy.savetxt(stream, rows)
    with pytest.raises(spice.SimulationError, match="swing"):
        ring.read_table(tmp_path, [0], WINDOW[:1], VDD)


def test_read_table_reports_short_runs(tmp_path):
    stop = ring.run_times(4)[1]
    write_wave(tmp_path / ring.wave_name(4, 0), 200e6, stop)
    with pytest.raises(spice.SimulationError, match="whole periods"):
        ring.read_table(tmp_path, [4], WINDOW[:1], VDD)
    short = []
    assert ring.read_table(tmp_path, [4], WINDOW[:1], VDD, short=short) == {}
    assert short == [4]
    write_wave(tmp_path / ring.wave_name(4, 0), 200e6, ring.run_times(4, 2.5)[1])
    table = ring.read_table(tmp_path, [4], WINDOW[:1], VDD, stretch={4: 2.5})
    assert table[(4, WINDOW[0])] == pytest.approx(200, rel=1e-3)
