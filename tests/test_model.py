# -----------------------------------------------------------------------------
# test_model.py : loop model against known answers
# -----------------------------------------------------------------------------
import dataclasses
import math

import numpy as np
import pytest

from glostrobe import model


@pytest.fixture
def params():
    return model.Params.typical()


def quiet(params, **changes):
    """Typical figures with the given changes."""
    return dataclasses.replace(params, **changes)


def run(loop, until, refs=(), **controls):
    settings = dict(band=loop.band, ndiv=loop.ndiv, isel=loop.isel, hold=False, sel=0, en=True)
    settings.update(controls)
    return loop.advance(until, list(refs), **settings)


def charge(params, loop):
    return params.c1 * loop.vzero + params.c2 * loop.vctrl


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------
def test_json_round_trip(params, tmp_path):
    params.to_json(tmp_path / "p.json")
    again = model.Params.from_json(tmp_path / "p.json")
    assert again.icp == params.icp and again.mismatch == params.mismatch
    assert again.r == params.r and again.divider_delay == params.divider_delay
    assert np.array_equal(again.bands[7][1], params.bands[7][1])


def test_garbled_json_fails(tmp_path):
    (tmp_path / "p.json").write_text('{"vdd": 1.8, "r": ')
    with pytest.raises(ValueError):
        model.Params.from_json(tmp_path / "p.json")


def test_missing_field_fails(params, tmp_path):
    params.to_json(tmp_path / "p.json")
    text = (tmp_path / "p.json").read_text().replace('"c1"', '"c_one"')
    (tmp_path / "p.json").write_text(text)
    with pytest.raises(TypeError):
        model.Params.from_json(tmp_path / "p.json")


@pytest.mark.parametrize("change", [dict(c1=-68e-12), dict(r=0.0), dict(icp={0: 80e-6, 1: 1e-4}),
                                    dict(mismatch={0: 0.01, 1: math.nan, 2: 0.0}), dict(bands={}),
                                    dict(divider_delay=-1e-9)])
def test_bad_parameters_fail(params, change):
    with pytest.raises(ValueError):
        quiet(params, **change)


# -----------------------------------------------------------------------------
# Tuning curve
# -----------------------------------------------------------------------------
def test_tuning_reproduces_a_cubic_and_extends_straight():
    v = np.linspace(0.5, 1.3, 7)
    f = 600e6 + 300e6 * (v - 0.9) - 40e6 * (v - 0.9) ** 2 + 10e6 * (v - 0.9) ** 3
    curve = model.Tuning(v, f)
    assert float(curve(0.77)) == pytest.approx(600e6 + 300e6 * -0.13 - 40e6 * 0.0169 + 10e6 * -0.002197, rel=1e-9)
    assert curve.gain(0.9) == pytest.approx(300e6, rel=1e-9)
    slope = curve.gain(1.3)
    assert float(curve(1.5)) == pytest.approx(float(curve(1.3)) + 0.2 * slope, rel=1e-9)
    assert curve.inverse(600e6) == pytest.approx(0.9, abs=1e-7)
    assert curve.inverse(2e9) is None


def test_tuning_that_falls_fails():
    with pytest.raises(ValueError):
        model.Tuning([0.5, 0.9, 1.3], [700e6, 650e6, 720e6])


# -----------------------------------------------------------------------------
# Filter between edges
# -----------------------------------------------------------------------------
def test_segment_matches_a_fine_integration(params):
    current = 80e-6
    segment = model.Segment(params, 0.95, 0.90, 0.80, current)
    state = np.array([0.95, 0.90, 0.80])
    taub = 1 / (2 * math.pi * params.bias_pole_hz)

    def slope(x):
        vctrl, vzero, vbias = x
        through = (vctrl - vzero) / params.r
        return np.array([(current - through) / params.c2, through / params.c1, (vctrl - vbias) / taub])

    step, stop = 2e-12, 30e-9
    for _ in range(int(round(stop / step))):
        k1 = slope(state)
        k2 = slope(state + step / 2 * k1)
        k3 = slope(state + step / 2 * k2)
        k4 = slope(state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    assert float(segment.vctrl(stop)) == pytest.approx(state[0], abs=1e-9)
    assert segment.vzero(stop) == pytest.approx(state[1], abs=1e-9)
    assert float(segment.vbias(stop)) == pytest.approx(state[2], abs=1e-9)


def test_segment_without_bias_pole_follows_vctrl(params):
    segment = model.Segment(quiet(params, bias_pole_hz=math.inf), 0.95, 0.90, 0.80, 80e-6)
    t = np.array([0.0, 1e-9, 10e-9])
    assert segment.vbias(t) == pytest.approx(segment.vctrl(t), abs=1e-15)


def test_segment_conserves_charge(params):
    segment = model.Segment(params, 0.9, 0.9, 0.9, -100e-6)
    before = params.c1 * 0.9 + params.c2 * 0.9
    after = params.c1 * segment.vzero(20e-9) + params.c2 * float(segment.vctrl(20e-9))
    assert after - before == pytest.approx(-100e-6 * 20e-9, rel=1e-9)


# -----------------------------------------------------------------------------
# Oscillator and divider
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("ndiv", [10, 16])
def test_free_running_feedback_period(params, ndiv):
    band, vctrl = model.lock_point(params, ndiv)
    vctrl += 0.05
    loop = model.Loop(params, ndiv, band, vctrl, vctrl, vbias=vctrl)
    events = run(loop, 400e-9, en=False)
    edges = np.array([when for when, name, _ in events if name == "fb"])
    f = float(params.curves[band](vctrl))
    assert np.diff(edges) == pytest.approx(ndiv / f, rel=1e-9)
    assert edges[0] == pytest.approx(ndiv / f + params.divider_delay, rel=1e-9)


def test_start_from_next_feedback_edge(params):
    band, vctrl = model.lock_point(params, 16)
    loop = model.Loop(params, 16, band, vctrl, vctrl, t=100e-9, vbias=vctrl, next_fb=107.3e-9)
    events = run(loop, 140e-9, en=False)
    edges = [when for when, name, _ in events if name == "fb"]
    assert edges[0] == pytest.approx(107.3e-9, abs=1e-15)
    assert edges[1] - edges[0] == pytest.approx(1 / params.fref, rel=1e-6)


def test_start_with_an_edge_inside_the_divider(params):
    band, vctrl = model.lock_point(params, 16)
    loop = model.Loop(params, 16, band, vctrl, vctrl, t=100e-9, vbias=vctrl, next_fb=100.2e-9)
    events = run(loop, 130e-9, en=False)
    edges = [when for when, name, _ in events if name == "fb"]
    assert edges[0] == pytest.approx(100.2e-9, abs=1e-15)
    assert edges[1] - edges[0] == pytest.approx(1 / params.fref, rel=1e-6)


# -----------------------------------------------------------------------------
# Detector and pump
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("late", [2e-9, -2e-9])
def test_one_comparison_pumps_the_right_charge(params, late):
    """Feedback `late` after the reference: UP for late + overlap, DN for the overlap (or the reverse)."""
    params = quiet(params, static_offset=params.pump_offset(0))
    band, vctrl = model.lock_point(params, 16)
    loop = model.Loop(params, 16, band, vctrl, vctrl, t=0.0, vbias=vctrl, next_fb=10e-9 + late)
    start = charge(params, loop)
    run(loop, 12.5e-9, [10e-9])
    up, down = params.pump(0)
    overlap = params.reset_delay
    expected = up * (max(late, 0) + overlap) - down * (max(-late, 0) + overlap)
    assert charge(params, loop) - start == pytest.approx(expected, rel=1e-6)
    assert (charge(params, loop) > start) == (late > 0)


def test_enable_low_pumps_nothing(params):
    band, vctrl = model.lock_point(params, 16)
    loop = model.Loop(params, 16, band, vctrl, vctrl, vbias=vctrl, next_fb=13e-9)
    events = run(loop, 30e-9, [10e-9], en=False)
    assert loop.vctrl == pytest.approx(vctrl, abs=1e-12)
    assert all(value == 0 for _, name, value in events if name != "fb")


@pytest.mark.parametrize("sel, share", [(0, 0.50), (1, 0.30), (2, 0.70)])
def test_hold_sets_the_level(params, sel, share):
    band, vctrl = model.lock_point(params, 16)
    loop = model.Loop(params, 16, band, vctrl, vctrl, vbias=vctrl)
    run(loop, 200e-9, model.reference_edges(0, 200e-9, params.fref), hold=True, sel=sel, en=False)
    assert loop.vctrl == pytest.approx(share * params.vdd)
    assert loop.vzero == pytest.approx(share * params.vdd)
    assert loop.vbias == pytest.approx(share * params.vdd, abs=1e-9)


@pytest.mark.parametrize("late, flags", [(3e-9, (1, 0)), (-3e-9, (0, 1)), (0.2e-9, (0, 0)), (-0.2e-9, (0, 0))])
def test_window_flags(params, late, flags):
    band, vctrl = model.lock_point(params, 16)
    loop = model.Loop(params, 16, band, vctrl, vctrl, vbias=vctrl, next_fb=10e-9 + late)
    events = run(loop, 15e-9, [10e-9])
    seen = {name: value for _, name, value in events if name in ("wide", "wide_fb")}
    assert (seen["wide"], seen["wide_fb"]) == flags


def test_flag_after_the_end_comes_out_of_the_next_call(params):
    band, vctrl = model.lock_point(params, 16)
    loop = model.Loop(params, 16, band, vctrl, vctrl, vbias=vctrl, next_fb=13e-9)
    first = run(loop, 10.5e-9, [10e-9])
    second = run(loop, 20e-9)
    assert not [event for event in first if event[1] == "wide"]
    assert [event for event in second if event[1] == "wide"] == [(pytest.approx(11.5e-9), "wide", 1)]


# -----------------------------------------------------------------------------
# Closed loop
# -----------------------------------------------------------------------------
def errors(params, ndiv, isel, stop, modulation=None):
    loop = model.Loop.locked(params, ndiv, isel)
    refs = model.reference_edges(0.0, stop, params.fref, modulation)
    events = run(loop, stop, refs, isel=isel)
    fb = np.array([when for when, name, _ in events if name == "fb"])
    count = min(len(refs), len(fb))
    return np.array(refs[:count]), fb[:count] - np.array(refs[:count])


@pytest.mark.parametrize("offset", [30e-12, -40e-12])
def test_settles_at_the_static_offset(params, offset):
    params = quiet(params, static_offset=offset)
    _, error = errors(params, 16, 0, 4e-6)
    assert error[-20:] == pytest.approx(offset, abs=0.5e-12)


def test_step_is_corrected(params):
    _, error = errors(params, 16, 0, 6e-6, lambda t: 0.5e-9 if t > 0.5e-6 else 0.0)
    assert abs(error[-1]) < 5e-12
    assert error[int(0.5e-6 * params.fref) + 2] < -0.3e-9


def test_transfer_of_a_second_order_loop():
    """No bias pole, divider delay or C2: the textbook loop with its known closed form."""
    params = quiet(model.Params.typical(), bias_pole_hz=math.inf, divider_delay=0.0, c2=1e-18)
    band, vctrl = model.lock_point(params, 16)
    icp = sum(params.pump(0)) / 2
    gain = icp * 2 * math.pi * params.curves[band].gain(vctrl) / (2 * math.pi * 16 * params.c1)
    natural = math.sqrt(gain)
    damping = params.r * params.c1 * natural / 2
    f = np.logspace(4, 8, 200)
    s = 2j * math.pi * f
    expected = (2 * damping * natural * s + natural ** 2) / (s ** 2 + 2 * damping * natural * s + natural ** 2)
    assert model.transfer(params, 16, 0, band, vctrl, f, sampled=False)[1] == pytest.approx(expected, rel=1e-5)
    spread = 1 + 2 * damping ** 2
    bandwidth = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * math.pi)
    assert model.bandwidth_peaking(params, 16, 0, band, vctrl, sampled=False)[0] == pytest.approx(bandwidth, rel=1e-4)


def test_sampled_loop_tends_to_the_continuous_one(params):
    band, vctrl = model.lock_point(params, 16)
    f = np.logspace(3, 5, 9)
    sampled = model.transfer(params, 16, 0, band, vctrl, f)[0]
    continuous = model.transfer(params, 16, 0, band, vctrl, f, sampled=False)[0]
    assert sampled == pytest.approx(continuous, rel=2e-3)


def test_peaking_is_the_closed_loop_maximum(params):
    band, vctrl = model.lock_point(params, 16)
    f = np.logspace(5, 7.5, 20000)
    top = 20 * math.log10(np.abs(model.transfer(params, 16, 0, band, vctrl, f)[1]).max())
    assert model.bandwidth_peaking(params, 16, 0, band, vctrl)[1] == pytest.approx(top, abs=1e-3)


@pytest.mark.parametrize("ndiv, isel", [(16, 0), (10, 2)])
def test_transfer_matches_the_stepped_loop(params, ndiv, isel):
    """Small sinusoidal reference phase modulation: the feedback edges follow |H| and its phase."""
    band, vctrl = model.lock_point(params, ndiv)
    bw, _ = model.bandwidth_peaking(params, ndiv, isel, band, vctrl)
    amplitude = 5e-12
    settle = 3e-6
    for f_mod in (0.3 * bw, bw, 2 * bw):
        cycles = max(4, round(1.5e-6 * f_mod))
        stop = settle + cycles / f_mod
        refs, error = errors(params, ndiv, isel, stop, lambda t: amplitude * math.sin(2 * math.pi * f_mod * t))
        nominal = np.round(refs * params.fref) / params.fref
        judged = nominal > settle
        t = nominal[judged]
        shift = (refs + error - nominal)[judged]
        basis = np.stack([np.sin(2 * math.pi * f_mod * t), np.cos(2 * math.pi * f_mod * t), np.ones_like(t)], axis=1)
        a, b, _ = np.linalg.lstsq(basis, shift, rcond=None)[0]
        measured = (a + 1j * b) / amplitude
        expected = model.transfer(params, ndiv, isel, band, vctrl, [f_mod])[1][0]
        assert abs(measured) == pytest.approx(abs(expected), rel=0.01), f_mod
        assert abs(np.angle(measured / expected)) < 0.01, f_mod


# -----------------------------------------------------------------------------
# Pump table
# -----------------------------------------------------------------------------
REGISTERS = """
  localparam logic [15:0] PUMP_BOUNDARY = {4'd3, 4'd5, 4'd0, 4'd15};
  localparam logic [7:0]  PUMP_SLOW     = {2'b01, 2'b10, 2'b00, 2'b01};
  localparam logic [7:0]  PUMP_TABLE    = {2'b00, 2'b01, 2'b00, 2'b00};
  assign x = band <= PUMP_BOUNDARY[4 * nsel +: 4] ? PUMP_SLOW[2 * nsel +: 2] : PUMP_TABLE[2 * nsel +: 2];
"""


def test_read_table_orders_entries_by_nsel_and_band():
    table = model.read_table(REGISTERS)
    assert table.boundary == {10: 15, 12: 0, 14: 5, 16: 3}
    assert [table[(16, band)] for band in (0, 3, 4, 15)] == [1, 1, 0, 0]
    assert [table[(14, band)] for band in (5, 6)] == [2, 1]
    assert [table[(10, band)] for band in (0, 15)] == [1, 1]
    with pytest.raises(KeyError):
        table[(16, 16)]


@pytest.mark.parametrize("text", ["", REGISTERS.replace("2'b01, 2'b10, ", ""), REGISTERS.replace("2'b10", "2'd9"),
                                  REGISTERS.replace("4'd15", "4'd16"), REGISTERS.replace("[2 * nsel +: 2] :", "[nsel] :"),
                                  REGISTERS.replace("  localparam logic [15:0] PUMP_BOUNDARY", "  // "),
                                  REGISTERS + REGISTERS])
def test_read_table_garbled_fails(text):
    with pytest.raises(ValueError):
        model.read_table(text)


def test_table_text_reads_back_and_replaces_the_block(tmp_path):
    table = model.read_table(REGISTERS)
    path = tmp_path / "regs.sv"
    index = REGISTERS.splitlines()[-1] + "\n"
    path.write_text("module regs;\n" + model.table_text(model.read_table(REGISTERS.replace("2'b01", "2'b00")), ["tt"])
                    + index + "endmodule\n")
    model.write_table(path, table, ["tt", "ss", "ff"])
    text = path.read_text()
    assert "generated by glostrobe/model.py from the model's fit at\n  // tt, ss, ff." in text
    assert model._entries(text, "PUMP_SLOW", 2) == table.slow and text.count("PUMP_SLOW     =") == 1
    path.write_text("module regs;\n" + index + "endmodule\n")
    with pytest.raises(ValueError):
        model.write_table(path, table, ["tt"])


def test_margin_takes_the_worst_limit():
    assert model.margin(3e6, 1.0) == pytest.approx(0.25)
    assert model.margin(1.65e6, 0.2) == pytest.approx(0.1)
    assert model.margin(3e6, 1.9) == pytest.approx(0.05)
    assert model.margin(4.4e6, 0.5) < 0 and model.margin(1.2e6, 0.5) < 0


def test_corner_setting_takes_the_lowest_that_reaches_the_target(params):
    band, vctrl = model.lock_point(params, 16)
    slow = quiet(params, icp={0: 40e-6, 1: 60e-6, 2: 90e-6})
    widths = {isel: model.bandwidth_peaking(slow, 16, isel, band, vctrl)[0] for isel in model.SETTINGS}
    _, isel = model.corner_setting(slow, 16)
    reaching = [setting for setting in model.SETTINGS if widths[setting] >= model.BANDWIDTH_TARGET[0]]
    assert isel == (min(reaching) if reaching else max(widths, key=widths.get))


def slower_ring(params, ratio):
    """The typical stand-in with every band's frequency scaled, as a slower process gives."""
    bands = {band: (v, f * ratio) for band, (v, f) in params.bands.items()}
    return quiet(params, bands=bands, corner=f"x{ratio}")


def test_choose_table_splits_a_slow_corner_by_band(params):
    typical = quiet(params, icp={0: 68e-6, 1: 85e-6, 2: 102e-6})
    slow = quiet(slower_ring(typical, 0.8), icp={0: 40e-6, 1: 85e-6, 2: 102e-6})
    table = model.choose_table([typical, slow])
    for order in ([typical, slow], [slow, typical]):
        assert model.choose_table(order) == table
    for corner in (typical, slow):
        for ndiv in model.NDIVS:
            band, wanted = model.corner_setting(corner, ndiv)
            assert table[(ndiv, band)] == wanted
    split = 0
    for ndiv in model.NDIVS:
        (band_slow, low), (band_typical, high) = model.corner_setting(slow, ndiv), model.corner_setting(typical, ndiv)
        if low != high:
            assert band_slow <= table.boundary[ndiv] < band_typical
            split += 1
    assert split > 0


def test_choose_table_shares_a_setting_within_one_band(params):
    weak = quiet(params, icp={0: 30e-6, 1: 60e-6, 2: 75e-6})
    strong = quiet(params, icp={0: 80e-6, 1: 120e-6, 2: 150e-6})
    table = model.choose_table([weak, strong])
    assert table == model.choose_table([strong, weak])
    for ndiv in model.NDIVS:
        assert table.slow[ndiv] == table.rest[ndiv]


def test_retuned_band_runs_at_the_measured_point(params):
    band, vctrl = model.lock_point(params, 16)
    faster = params.retuned(band, vctrl, 808e6)
    assert float(faster.curves[band](vctrl)) == pytest.approx(808e6, rel=1e-12)
    assert faster.curves[band].gain(vctrl) == pytest.approx(1.01 * params.curves[band].gain(vctrl), rel=1e-9)
    assert np.array_equal(faster.bands[band - 1][1], params.bands[band - 1][1])
    with pytest.raises(ValueError):
        params.retuned(band, vctrl, -1.0)


# -----------------------------------------------------------------------------
# Figures at the held table's setting
# -----------------------------------------------------------------------------
def test_held_figures_take_the_tables_setting_for_the_lock_band(params):
    band, _ = model.lock_point(params, 16)
    ndivs = {ndiv: 0 for ndiv in model.NDIVS}
    below = model.PumpTable({**ndivs, 16: band}, {**ndivs, 16: 2}, ndivs)
    above = model.PumpTable({**ndivs, 16: max(band - 1, 0)}, ndivs, {**ndivs, 16: 2}) if band else None
    found = model.held_figures(params, 16, below)
    assert found[2] == 2 and found[:2] == model.figures(params, 16, 2)[:2]
    assert found[3] == pytest.approx(model.figures(params, 16, 2)[2])
    # the lowest setting gives the narrower loop, whichever side of the boundary holds it
    low = model.held_figures(params, 16, model.PumpTable({**ndivs, 16: band}, ndivs, {**ndivs, 16: 2}))
    assert low[2] == 0 and low[3] < found[3]
    if above is not None:
        assert model.held_figures(params, 16, above)[2] == 2


def test_held_figures_of_an_unknown_n_fail(params):
    table = model.PumpTable(*({ndiv: 0 for ndiv in model.NDIVS},) * 3)
    with pytest.raises(KeyError):
        model.held_figures(params, 11, table)
