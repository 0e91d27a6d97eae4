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


def full_log(gain=GAIN, bend=0.0, duty_step=0.0):
    """Measures of an ideal detector: windows 225 mV plus gain times the spacing error, one
    window bent by `bend` mV at +20 ps, and the duty runs moved by `duty_step` mV."""
    values = {"supply_v": VDD, "high_v": 1.7, "low_mv": -10.0, "power_uw": 400.0, "idle_power_nw": 5.0, "idle_leakage_nw": 1.0, "idle_swing_mv": 20.0,
              "input_ff": 6.0, "idle_input_ff": 5.0, "edge_ps": 35.0}
    for k in range(8):
        values[f"mean_mv_w{k}"] = 225.0
        values[f"extra_ps_w{k}"] = -2.0 + 0.1 * k
        values[f"pulse_ps_w{k}"] = 1.0
        for duty in (47, 53):
            values[f"duty{duty}_mean_mv_w{k}"] = 225.0 + (duty_step if k == 3 else 0.0)
    for index, shift in enumerate((-20, -10, -5, 5, 10, 20)):
        values[f"shift_ps{index}"] = shift
        values[f"shift_mean_mv_w0_{index}"] = 225.0 + gain * shift + (bend if shift == 20 else 0.0)
        values[f"shift_mean_mv_w1_{index}"] = 225.0 - gain * shift
    return values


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
    figures = skew_detect.nominal_figures(full_log(bend=0.7))
    slope, _, residual = skew_detect.line_fit(
        [(0.0, 225.0)] + [(s, 225.0 + GAIN * s + (0.7 if s == 20 else 0.0)) for s in (-20, -10, -5, 5, 10, 20)])
    assert figures["linearity_ps"] == pytest.approx(residual / slope)
    assert figures["gain_mv_per_ps"] == pytest.approx(GAIN)


def test_a_duty_move_reads_in_ps_of_spacing():
    figures = skew_detect.nominal_figures(full_log(duty_step=0.28))
    assert figures["duty_move_ps"] == pytest.approx(0.2)


def test_a_missing_or_nan_measure_fails():
    values = full_log()
    del values["duty53_mean_mv_w7"]
    with pytest.raises(ValueError, match="duty53_mean_mv_w7"):
        skew_detect.nominal_figures(values)
    values = full_log()
    values["power_uw"] = math.nan
    with pytest.raises(ValueError, match="power_uw"):
        skew_detect.nominal_figures(values)


def test_a_window_moving_the_wrong_way_fails():
    with pytest.raises(ValueError, match="wrong way"):
        skew_detect.nominal_figures(full_log(gain=-GAIN))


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


def test_a_common_shift_of_a_part_is_no_mismatch_within_it():
    figures = skew_detect.mismatch_figures([[0.0] * 8, [5.0] * 8])
    assert figures["width_sigma_in_part_ps"] == 0.0
    assert figures["width_sigma_ps"] > 2


def test_one_sample_or_a_short_one_fails():
    with pytest.raises(ValueError, match="two"):
        skew_detect.mismatch_figures([[0.0] * 8])
    with pytest.raises(ValueError, match="eight"):
        skew_detect.mismatch_figures([[0.0] * 8, [0.0] * 7])


def test_a_sample_log_without_a_window_fails():
    values = {f"extra_ps_w{k}": 1.0 for k in range(7)}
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
