# -----------------------------------------------------------------------------
# test_phase_trim.py : known-answer and bad-input tests of the trim figures
# -----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "phase_trim.py"
SPEC = importlib.util.spec_from_file_location("phase_trim_bench", SCRIPT)
phase_trim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(phase_trim)

CASES = Path(__file__).resolve().parent / "cases" / "phase_trim"


def linear_table(rise_step=1.4, fall_step=1.45):
    return {code: (150 + rise_step * code, 152 + fall_step * code, 50 + 0.004 * code) for code in range(64)}


# -----------------------------------------------------------------------------
# Curve figures
# -----------------------------------------------------------------------------
def test_a_linear_log_reads_its_steps_ranges_and_duty():
    figures = phase_trim.log_figures((CASES / "linear.log").read_text())
    assert figures["step_max_rise_ps"] == pytest.approx(1.4)
    assert figures["step_min_fall_ps"] == pytest.approx(1.45)
    assert figures["range_up_rise_ps"] == pytest.approx(30 * 1.4)
    assert figures["range_down_rise_ps"] == pytest.approx(31 * 1.4)
    assert figures["range_up_fall_ps"] == pytest.approx(30 * 1.45)
    assert figures["delay_ps"] == pytest.approx(150 + 32 * 1.4)
    assert figures["delay_fall_ps"] == pytest.approx(152 + 32 * 1.45)
    assert figures["duty_moved_pct"] == pytest.approx(63 * 0.004)
    assert figures["monotonic"] == 1.0
    assert figures["trim_power_uw"] == pytest.approx(99.7)
    assert figures["added_power_uw"] == pytest.approx(44.2)


def test_a_doubled_step_reads_double():
    single = phase_trim.curve_figures(linear_table(1.4, 1.4))
    double = phase_trim.curve_figures(linear_table(2.8, 2.8))
    assert double["step_max_ps"] == pytest.approx(2 * single["step_max_ps"])
    assert double["range_up_ps"] == pytest.approx(2 * single["range_up_ps"])
    assert single["range_up_ps"] == pytest.approx(42.0)


def test_the_range_ends_at_the_usable_codes():
    table = linear_table()
    for code, step in ((0, -5.0), (63, 5.0)):
        rise, fall, duty = table[code]
        table[code] = (rise + step, fall + step, duty)
    figures = phase_trim.curve_figures(table)
    assert figures["range_up_ps"] == pytest.approx(30 * 1.4)
    assert figures["range_down_ps"] == pytest.approx(31 * 1.4)
    assert figures["step_max_ps"] == pytest.approx(1.45 + 5.0)


def test_the_msb_transition_is_a_step():
    table = linear_table()
    for code in range(32, 64):
        rise, fall, duty = table[code]
        table[code] = (rise + 0.5, fall, duty)
    figures = phase_trim.curve_figures(table)
    assert figures["step_max_rise_ps"] == pytest.approx(1.9)
    assert figures["step_max_fall_ps"] == pytest.approx(1.45)
    assert figures["range_up_rise_ps"] == pytest.approx(30 * 1.4)
    assert figures["range_down_rise_ps"] == pytest.approx(31 * 1.4 + 0.5)


def test_a_step_back_is_caught():
    table = linear_table()
    rise, fall, duty = table[20]
    table[20] = (rise - 2.0, fall, duty)
    figures = phase_trim.curve_figures(table)
    assert figures["step_min_rise_ps"] == pytest.approx(-0.6)
    assert figures["step_min_ps"] == pytest.approx(-0.6)
    assert figures["monotonic"] == 0.0


def test_the_worst_edge_is_picked_in_both_orders():
    slow_fall = phase_trim.curve_figures(linear_table(1.4, 1.5))
    slow_rise = phase_trim.curve_figures(linear_table(1.5, 1.4))
    for figures in (slow_fall, slow_rise):
        assert figures["step_max_ps"] == pytest.approx(1.5)
        assert figures["step_min_ps"] == pytest.approx(1.4)
        assert figures["range_up_ps"] == pytest.approx(30 * 1.4)
        assert figures["range_down_ps"] == pytest.approx(31 * 1.4)


def test_the_duty_moved_is_the_spread_in_both_orders():
    for sign in (1, -1):
        table = {code: (100.0 + code, 100.0 + code, 50.0) for code in range(64)}
        table[5] = (105.0, 105.0, 50.0 + sign * 0.2)
        table[9] = (109.0, 109.0, 50.0 - sign * 0.1)
        assert phase_trim.curve_figures(table)["duty_moved_pct"] == pytest.approx(0.3)


def test_the_sigma_takes_n_minus_one():
    mean, sigma = phase_trim.statistics([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx((5 / 3) ** 0.5)


# -----------------------------------------------------------------------------
# Missing or garbled input
# -----------------------------------------------------------------------------
def test_a_missing_code_fails():
    text = (CASES / "linear.log").read_text().replace("fall_ps_code7 = ", "fall_ps_code7 : ")
    with pytest.raises(ValueError, match="fall_ps_code7 is missing"):
        phase_trim.log_figures(text)


def test_a_garbled_number_fails():
    text = (CASES / "linear.log").read_text().replace("rise_ps_code12 = 166.8", "rise_ps_code12 = nan")
    with pytest.raises(ValueError, match="rise_ps_code12"):
        phase_trim.log_figures(text)


def test_a_zero_figure_fails():
    text = (CASES / "linear.log").read_text().replace("duty_pct_code3 = 50.012", "duty_pct_code3 = 0")
    with pytest.raises(ValueError, match="duty_pct_code3 = 0.0"):
        phase_trim.log_figures(text)


def test_a_missing_power_fails():
    text = (CASES / "linear.log").read_text().replace("added_power_uw", "added_power")
    with pytest.raises(ValueError, match="added_power_uw is missing"):
        phase_trim.log_figures(text)


def test_a_short_curve_fails():
    with pytest.raises(ValueError, match="0 to 63"):
        phase_trim.steps({code: float(code) for code in range(32)})


def test_one_sample_fails():
    with pytest.raises(ValueError, match="two"):
        phase_trim.statistics([1.0])


# -----------------------------------------------------------------------------
# Decks and cost
# -----------------------------------------------------------------------------
def test_the_code_loop_is_cut_once():
    text = phase_trim.DECK.read_text()
    cut = phase_trim.codes_deck(text, [32])
    assert "foreach code 32\n" in cut
    with pytest.raises(ValueError, match="0 full code loops"):
        phase_trim.codes_deck(cut, [32])


def test_the_cell_is_replaced_and_a_missing_one_fails():
    cells = ".subckt other a b\n.ends other\n.subckt phase_trim in out\nr1 in out 1\n.ends phase_trim\n"
    cell = ".subckt phase_trim in out\nr1 in out 2\n.ends phase_trim\n"
    assert "r1 in out 2" in phase_trim.with_cell(cells, cell)
    assert ".subckt other a b" in phase_trim.with_cell(cells, cell)
    with pytest.raises(ValueError, match="exactly once"):
        phase_trim.with_cell(".subckt other a b\n.ends other\n", cell)


def test_the_transient_time_is_read_once():
    assert phase_trim.tran_seconds("No. of Data Rows : 10373\nTransient analysis time = 23.1242\n") == 23.1242
    with pytest.raises(ValueError, match="0 times"):
        phase_trim.tran_seconds("Transient analysis time = \n")
    with pytest.raises(ValueError, match="2 times"):
        phase_trim.tran_seconds("Transient analysis time = 1.5\nTransient analysis time = 2.5\n")


def test_the_cost_deck_holds_eight_cells_at_code_32():
    instances = [line.split() for line in phase_trim.cost_deck().splitlines() if line.startswith("xtrim")]
    assert len(instances) == 8
    for words in instances:
        assert words[3:9] == ["low", "low", "low", "low", "low", "vdd"]
        assert words[-1] == "phase_trim"
