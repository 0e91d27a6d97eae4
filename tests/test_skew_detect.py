# -----------------------------------------------------------------------------
# test_skew_detect.py : known-answer and bad-input tests of the detector figures
# -----------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "skew_detect.py"
SPEC = importlib.util.spec_from_file_location("skew_detect_bench", SCRIPT)
skew_detect = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(skew_detect)

VDD = 1.8
GAIN = 1.4  # mV a ps


def full_log(gain=GAIN, bend=0.0, duty_step=0.0, gain1=None, bend1=0.0, duty53_step=None):
    """Measures of an ideal detector: windows 225 mV plus gain times the spacing error (window 1
    at `gain1` when given), windows 0 and 1 bent by `bend` and `bend1` mV at +20 ps, and window 3 of
    the duty runs moved by `duty_step` mV (the 53 % run by `duty53_step` when given)."""
    gains = (gain, gain if gain1 is None else gain1)
    steps = {47: duty_step, 53: duty_step if duty53_step is None else duty53_step}
    values = {"supply_v": VDD, "high_v": 1.7, "low_mv": -10.0, "power_uw": 400.0, "idle_power_nw": 5.0,
              "idle_leakage_nw": 1.0, "idle_swing_mv": 20.0, "idle_rail_mv": 3.0, "idle_op_rail_mv": 0.5,
              "input_ff": 6.0, "idle_input_ff": 5.0, "edge_ps": 35.0}
    for k in range(8):
        values[f"mean_mv_w{k}"] = 225.0
        values[f"extra_ps_w{k}"] = -2.0 + 0.1 * k
        values[f"pulse_ps_w{k}"] = 1.0 + 0.2 * k
        for duty in (47, 53):
            values[f"duty{duty}_mean_mv_w{k}"] = 225.0 + (steps[duty] if k == 3 else 0.0)
    for index, shift in enumerate((-20, -10, -5, 5, 10, 20)):
        values[f"shift_ps{index}"] = shift
        for window, sign in ((0, 1), (1, -1)):
            bent = (bend, bend1)[window] if shift == 20 else 0.0
            values[f"shift_mean_mv_w{window}_{index}"] = 225.0 + sign * gains[window] * shift + bent
    return values


def bent_linearity(values, window):
    """Residual over slope (ps) of one window's points in a log, fitted here."""
    points = [(0.0, values[f"mean_mv_w{window}"])]
    points += [(s, values[f"shift_mean_mv_w{window}_{i}"]) for i, s in enumerate((-20, -10, -5, 5, 10, 20))]
    slope, _, residual = skew_detect.line_fit(points)
    return residual / abs(slope)


# -----------------------------------------------------------------------------
# Line fit
# -----------------------------------------------------------------------------
def test_a_straight_line_fits_with_no_residual():
    slope, intercept, residual = skew_detect.line_fit([(-1, 1.0), (0, 3.0), (2, 7.0)])
    assert (slope, intercept) == pytest.approx((2.0, 3.0))
    assert residual == pytest.approx(0.0, abs=1e-12)


def test_the_residual_is_the_largest_distance_from_the_fit():
    # y = 0, 0, 0, 4 at x = 0..3: slope 1.2, intercept -0.8, farthest at x = 2
    slope, intercept, residual = skew_detect.line_fit([(0, 0.0), (1, 0.0), (2, 0.0), (3, 4.0)])
    assert (slope, intercept) == pytest.approx((1.2, -0.8))
    assert residual == pytest.approx(1.6)


def test_two_points_or_one_x_fail():
    with pytest.raises(ValueError, match="three"):
        skew_detect.line_fit([(0, 0.0), (1, 1.0)])
    with pytest.raises(ValueError, match="one x"):
        skew_detect.line_fit([(1, 0.0), (1, 1.0), (1, 2.0)])


# -----------------------------------------------------------------------------
# Nominal figures
# -----------------------------------------------------------------------------
def test_an_ideal_detector_reads_its_gain_and_no_bend():
    figures = skew_detect.nominal_figures(full_log())
    assert figures["gain_mv_per_ps"] == pytest.approx(GAIN)
    assert figures["gain_pct_of_vdd_over_t"] == pytest.approx(100 * GAIN / (1e3 * VDD / 1250))
    assert figures["linearity_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["duty_move_ps"] == 0.0
    assert figures["extra_ps"] == pytest.approx(-1.65)
    assert figures["extra_spread_ps"] == pytest.approx(0.7)


def test_a_bent_window_reads_its_residual_in_ps():
    values = full_log(bend=0.7)
    figures = skew_detect.nominal_figures(values)
    assert figures["linearity_ps"] == pytest.approx(bent_linearity(values, 0))
    # a 0.7 mV bend at the end of seven points leaves a residual of 0.33 mV, 0.24 ps
    assert 0.2 < figures["linearity_ps"] < 0.4
    assert figures["gain_mv_per_ps"] == pytest.approx(GAIN, rel=0.02)


def test_the_more_bent_of_the_two_windows_is_read():
    for bends, worst in (((0.7, 0.35), 0), ((0.35, 0.7), 1)):
        values = full_log(bend=bends[0], bend1=bends[1])
        figures = skew_detect.nominal_figures(values)
        assert figures["linearity_ps"] == pytest.approx(bent_linearity(values, worst))
        assert figures["linearity_ps"] > 1.9 * bent_linearity(values, 1 - worst)


def test_the_lower_gain_of_the_two_windows_is_read():
    for gains in ((1.2, 1.5), (1.5, 1.2)):
        figures = skew_detect.nominal_figures(full_log(gain=gains[0], gain1=gains[1]))
        assert figures["gain_mv_per_ps"] == pytest.approx(1.2)


def test_a_duty_move_reads_in_ps_of_spacing():
    figures = skew_detect.nominal_figures(full_log(duty_step=0.28))
    assert figures["duty_move_ps"] == pytest.approx(0.2)


def test_the_larger_duty_move_of_either_sign_is_read():
    for steps in ((0.28, -0.7), (-0.7, 0.28), (0.7, 0.28), (0.28, 0.7)):
        figures = skew_detect.nominal_figures(full_log(duty_step=steps[0], duty53_step=steps[1]))
        assert figures["duty_move_ps"] == pytest.approx(0.5)


def test_widths_and_levels_reach_their_own_names():
    figures = skew_detect.nominal_figures(full_log())
    assert figures["pulse_extra_ps"] == pytest.approx(1.7)
    expected = {"high_v": 1.7, "low_mv": -10.0, "power_uw": 400.0, "idle_power_nw": 5.0,
                "idle_leakage_nw": 1.0, "idle_swing_mv": 20.0, "idle_rail_mv": 3.0, "idle_op_rail_mv": 0.5,
                "input_ff": 6.0, "idle_input_ff": 5.0, "edge_ps": 35.0}
    assert {name: figures[name] for name in expected} == expected


def test_the_width_spread_does_not_depend_on_the_order_of_windows():
    values = full_log()
    for k in range(8):
        values[f"extra_ps_w{k}"] = -1.3 - 0.1 * k
    figures = skew_detect.nominal_figures(values)
    assert figures["extra_spread_ps"] == pytest.approx(0.7)
    assert figures["extra_ps"] == pytest.approx(-1.65)


def test_a_missing_or_nan_measure_fails():
    values = full_log()
    del values["duty53_mean_mv_w7"]
    with pytest.raises(ValueError, match="duty53_mean_mv_w7"):
        skew_detect.nominal_figures(values)
    values = full_log()
    values["power_uw"] = math.nan
    with pytest.raises(ValueError, match="power_uw"):
        skew_detect.nominal_figures(values)
    values = full_log()
    del values["idle_rail_mv"]
    with pytest.raises(ValueError, match="idle_rail_mv"):
        skew_detect.nominal_figures(values)


def test_a_window_moving_the_wrong_way_fails():
    with pytest.raises(ValueError, match="window 0 moves the wrong way"):
        skew_detect.nominal_figures(full_log(gain=-GAIN))
    with pytest.raises(ValueError, match="window 1 moves the wrong way"):
        skew_detect.nominal_figures(full_log(gain1=-GAIN))


def test_a_shift_list_out_of_step_with_the_deck_fails():
    values = full_log()
    values["shift_ps2"] = 4
    with pytest.raises(ValueError, match="shift_ps2"):
        skew_detect.nominal_figures(values)


# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------
def test_mismatch_of_known_samples():
    samples = [[1.0, -1.0] * 4, [3.0, 1.0] * 4]
    figures = skew_detect.mismatch_figures(samples)
    assert figures["width_mean_ps"] == pytest.approx(1.0)
    # about the mean of 1 ps: eight squares of 4 over 15 degrees of freedom
    assert figures["width_sigma_ps"] == pytest.approx(math.sqrt(32 / 15))
    # each window lies 1 ps from its part's mean: 16 squares over 2 x 7 degrees of freedom
    assert figures["width_sigma_in_part_ps"] == pytest.approx(math.sqrt(16 / 14))
    assert figures["width_largest_from_part_mean_ps"] == pytest.approx(1.0)


def test_the_largest_distance_from_a_part_mean_in_either_part():
    spread = [0.0] * 6 + [3.0, -3.0]
    for samples in ([spread, [1.0, -1.0] * 4], [[1.0, -1.0] * 4, spread]):
        assert skew_detect.mismatch_figures(samples)["width_largest_from_part_mean_ps"] == pytest.approx(3.0)


def test_a_common_shift_of_a_part_is_no_mismatch_within_it():
    figures = skew_detect.mismatch_figures([[0.0] * 8, [5.0] * 8])
    assert figures["width_sigma_in_part_ps"] == 0.0
    assert figures["width_sigma_ps"] > 2


def test_one_sample_or_a_short_one_fails():
    with pytest.raises(ValueError, match="two"):
        skew_detect.mismatch_figures([[0.0] * 8])
    with pytest.raises(ValueError, match="eight"):
        skew_detect.mismatch_figures([[0.0] * 8, [0.0] * 7])


def test_a_sample_log_without_a_window_or_with_a_garbled_one_fails():
    values = {f"extra_ps_w{k}": 1.0 for k in range(7)}
    with pytest.raises(ValueError, match="extra_ps_w7"):
        skew_detect.sample_widths(values)
    values["extra_ps_w7"] = math.inf
    with pytest.raises(ValueError, match="extra_ps_w7"):
        skew_detect.sample_widths(values)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def test_the_sample_deck_turns_the_sweeps_off_once():
    text = skew_detect.DECK.read_text()
    assert "set samples_only = 1" in skew_detect.sample_deck(text)
    with pytest.raises(ValueError, match="0 lines"):
        skew_detect.sample_deck(text.replace(skew_detect.SAMPLES_FLAG, ""))
    with pytest.raises(ValueError, match="2 lines"):
        skew_detect.sample_deck(text + "\n" + skew_detect.SAMPLES_FLAG + "\n")


def test_the_deck_drives_the_drivers_period():
    text = skew_detect.DECK.read_text()
    assert skew_detect.deck_period_ps(text) == skew_detect.PERIOD_PS
    with pytest.raises(ValueError, match="0 times"):
        skew_detect.deck_period_ps(text.replace("period=1.25n", "cycle=1.25n"))


def test_the_deck_shifts_and_duties_match_the_driver():
    text = skew_detect.DECK.read_text()
    assert "foreach shift " + " ".join(str(s) for s in skew_detect.SHIFTS_PS) in text
    assert "foreach percent " + " ".join(str(d) for d in skew_detect.DUTIES) in text
