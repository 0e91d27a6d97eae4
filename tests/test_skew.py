# -----------------------------------------------------------------------------
# test_skew.py : skew-mode deck builders and figures
# -----------------------------------------------------------------------------
import numpy
import pytest

from glostrobe import skew

VDD = 1.8
T = skew.PHASE_PERIOD


# -----------------------------------------------------------------------------
# Windows and controls
# -----------------------------------------------------------------------------
def test_window_widths_keep_the_period():
    widths = skew.window_widths(7e-12, 3)
    assert widths[3] == pytest.approx(T / 8 + 7e-12)
    assert widths[0] == pytest.approx(T / 8 - 1e-12)
    assert widths.sum() == pytest.approx(T, abs=1e-18)


@pytest.mark.parametrize("offset, selected", [(T / 8, 0), (float("nan"), 0), (1e-12, 8), (1e-12, 1.0)])
def test_window_widths_refuse_bad_input(offset, selected):
    with pytest.raises(ValueError):
        skew.window_widths(offset, selected)


def test_window_sources_follow_each_other_and_keep_the_widths():
    widths = skew.window_widths(10e-12, 0)
    lines = skew.window_sources(VDD, widths).splitlines()
    assert len(lines) == 8 and lines[0].startswith("vw0  w0 0 pulse(0 1.8 ")
    fields = [line.split("pulse(")[1].rstrip(")").split() for line in lines]
    delays = [float(field[2].rstrip("p")) * 1e-12 for field in fields]
    tops = [float(field[5].rstrip("p")) * 1e-12 for field in fields]
    assert delays[1] - delays[0] == pytest.approx(widths[0], abs=1e-16)
    assert tops[0] + skew.WINDOW_EDGE == pytest.approx(widths[0], abs=1e-16)
    assert delays[0] == pytest.approx(0.0, abs=1e-16)


def test_window_sources_refuse_widths_that_miss_the_period():
    widths = skew.window_widths(0.0)
    widths[1] += 1e-12
    with pytest.raises(ValueError):
        skew.window_sources(VDD, widths)
    with pytest.raises(ValueError):
        skew.window_sources(VDD, widths[:7])


def test_dc_windows_sit_at_the_means():
    lines = skew.dc_windows(VDD, skew.window_widths(0.0)).splitlines()
    assert lines[5] == f"vw5  w5 0 {VDD / 8:.6f}"


def test_decision_times_and_controls():
    first, second = skew.decision_times(5)
    assert first == pytest.approx(5 * skew.REF_PERIOD + skew.DECISION_OFFSET)
    assert second - first == pytest.approx(5 * skew.REF_PERIOD)
    assert skew.decision_times(5, 20)[1] - first == pytest.approx(20 * skew.REF_PERIOD)
    text = skew.skew_controls(VDD, 2, (first, second))
    assert "vmsel2  msel2 0 1.8" in text and "vmsel0  msel0 0 0" in text and "vskew_en  skew_en 0 1.8" in text
    assert text.count("pwl(") == 2
    with pytest.raises(ValueError):
        skew.decision_times(0)


def test_select_controls_swap_two_windows():
    text = skew.select_controls(VDD, 0, 1, 40e-9)
    assert "vmsel0  msel0 0 pwl(0 1.8 " in text and "vmsel1  msel1 0 pwl(0 0 " in text
    with pytest.raises(ValueError):
        skew.select_controls(VDD, 1, 1, 40e-9)


# -----------------------------------------------------------------------------
# Decks and the operating point
# -----------------------------------------------------------------------------
def levels_at(level):
    return {node: level for node in skew.PRECHARGED}


def test_pair_deck_takes_the_window_hook_and_the_precharge():
    widths = skew.window_widths(1e-12)
    text = skew.pair_deck(VDD, widths, 0, levels_at(1.0), settle=5, windows="* windows from elsewhere")
    assert "* windows from elsewhere" in text and "vw0" not in text
    assert "v(xmon.xchop.div)=1.000000" in text
    assert "w0 w1 w2 w3 w4 w5 w6 w7 skew_en chop vdd_ip 0  monitor" in text
    assert "vw0  w0 0 pulse(" in skew.pair_deck(VDD, widths, 0, levels_at(1.0), settle=5)


def test_precharge_needs_every_node():
    levels = levels_at(1.0)
    del levels["xmon.filt_mean"]
    with pytest.raises(ValueError):
        skew.precharge(levels)
    with pytest.raises(ValueError):
        skew.precharge({})
    with pytest.raises(ValueError):
        skew.precharge({**levels_at(1.0), "xmon.filt": float("nan")})


def op_log(values, power="125.5"):
    lines = [f"pre{index} = {value}" for index, value in enumerate(values)]
    return "\n".join(lines + [f"skew_uw = {power}"]) + "\n"


def test_op_levels_read_every_node():
    values = [0.5 + 0.01 * index for index in range(len(skew.PRECHARGED))]
    levels = skew.op_levels(op_log(values), VDD)
    assert levels[skew.PRECHARGED[3]] == pytest.approx(0.53)
    assert skew.op_power_uw(op_log(values)) == pytest.approx(125.5)


@pytest.mark.parametrize("log", [op_log([1.0] * (len(skew.PRECHARGED) - 1)), op_log([1.0] * len(skew.PRECHARGED)) + "pre0 = 1\n",
                                 op_log([1.0] * (len(skew.PRECHARGED) - 1) + [2.5]), ""])
def test_op_levels_fail_on_a_missing_repeated_or_wild_level(log):
    with pytest.raises(ValueError):
        skew.op_levels(log, VDD)


def test_op_power_fails_without_one_value():
    with pytest.raises(ValueError):
        skew.op_power_uw("nothing here")
    with pytest.raises(ValueError):
        skew.op_power_uw("skew_uw = 1\nskew_uw = 2\n")


def test_idle_deck_holds_every_control_and_window_low():
    text = skew.idle_deck(VDD)
    assert "vskew_en  skew_en 0 0" in text and "vmon_en  mon_en 0 0" in text and "vmsel3  msel3 0 0" in text
    assert "vw7  w7 0 0" in text and "pulse(" not in text
    assert "idle_nw = -1.8 * i(vip) * 1e9" in text
    assert ".nodeset v(cmp)=0 v(xmon.xcomparator.qb)=1.8" in text
    assert ".nodeset v(cmp)=1.8 v(xmon.xcomparator.qb)=0" in skew.idle_deck(VDD, 1)
    with pytest.raises(ValueError):
        skew.idle_deck(VDD, 2)


def test_idle_power_reads_one_value():
    assert skew.idle_power_nw("idle_nw = 42.5\n") == pytest.approx(42.5)


@pytest.mark.parametrize("log", ["", "idle_nw = 1\nidle_nw = 2\n", "idle_nw = -3\n", "skew_uw = 4\n"])
def test_idle_power_fails_on_a_missing_repeated_or_negative_value(log):
    with pytest.raises(ValueError):
        skew.idle_power_nw(log)


def test_ladder_deck_holds_skew_mode_and_the_code():
    text = skew.ladder_deck(VDD, 1.0125, 19)
    assert "vskew_en  skew_en 0 1.8" in text and "ven  en 0 1.8" in text and "vmean    mean_in     0  1.012500" in text
    assert "vc0  c0 0 1.8" in text and "vc1  c1 0 1.8" in text and "vc2  c2 0 0" in text and "vc4  c4 0 1.8" in text
    assert "xladder  c0 c1 c2 c3 c4 en skew_en mean_in tap vdd_ladder 0  ladder" in text
    for mean, code in ((2.0, 0), (1.0, 32), (1.0, 1.0)):
        with pytest.raises(ValueError):
            skew.ladder_deck(VDD, mean, code)


def test_ladder_currents_read_both_values_in_either_order():
    assert skew.ladder_currents("ladder_na = 0.48\nonto_mean_na = -0.001\n") == (0.48, -0.001)
    assert skew.ladder_currents("onto_mean_na = 3.5\nladder_na = 9864\n") == (9864, 3.5)


@pytest.mark.parametrize("log", ["", "ladder_na = 1\n", "ladder_na = 1\nladder_na = 2\nonto_mean_na = 0\n",
                                 "ladder_na = 1\nonto_mean_na = nan\n"])
def test_ladder_currents_fail_on_a_missing_or_repeated_value(log):
    with pytest.raises(ValueError):
        skew.ladder_currents(log)


def test_uneven_widths_keep_the_selected_window_and_the_period():
    widths = skew.uneven_widths(2)
    assert widths[2] == pytest.approx(T / 8)
    assert widths[0] == pytest.approx(T / 8 + 20e-12) and widths[1] == pytest.approx(T / 8 - 20e-12)
    assert widths[3] == pytest.approx(T / 8 + 10e-12)
    assert widths.sum() == pytest.approx(T, abs=1e-18)
    with pytest.raises(ValueError):
        skew.uneven_widths(0, (1e-12,) + (0.0,) * 6)
    with pytest.raises(ValueError):
        skew.uneven_widths(0, (0.0,) * 8)


def test_mean_error_averages_the_ripple_and_keeps_the_sign():
    time = numpy.linspace(0, 10e-9, 4001)
    ripple = 1e-3 * numpy.sin(2 * numpy.pi * time / T)
    waves = {"time": time, "v(xmon.xchop.div)": 1.0 + 0.4e-3 + ripple, "v(xmon.div_mean)": numpy.full_like(time, 1.0)}
    assert skew.mean_error_mv(waves, 10e-9) == pytest.approx(0.4, abs=1e-3)
    swapped = {**waves, "v(xmon.xchop.div)": waves["v(xmon.div_mean)"], "v(xmon.div_mean)": waves["v(xmon.xchop.div)"]}
    assert skew.mean_error_mv(swapped, 10e-9) == pytest.approx(-0.4, abs=1e-3)
    with pytest.raises(ValueError):
        skew.mean_error_mv(waves, 11e-9)
    del waves["v(xmon.div_mean)"]
    with pytest.raises(ValueError):
        skew.mean_error_mv(waves, 10e-9)


# -----------------------------------------------------------------------------
# Pair figures
# -----------------------------------------------------------------------------
def pair_waves(first_cmp, second_cmp, difference=1e-3, current=-50e-6):
    times = skew.decision_times(2)
    time = numpy.linspace(0, times[1] + skew.REF_PERIOD / 2, 20001)
    clock = numpy.zeros_like(time)
    for instant in times:
        clock[(time >= instant) & (time < instant + skew.REF_PERIOD / 2)] = VDD
    chop = numpy.where(time > times[0] + skew.CHOP_DELAY, VDD, 0.0)
    cmp = numpy.where(time > times[1], VDD * second_cmp, numpy.where(time > times[0], VDD * first_cmp, 0.0))
    inp = 1.0 + numpy.where(chop > 0, -difference, difference) / 2
    inn = 1.0 - numpy.where(chop > 0, -difference, difference) / 2
    return times, {"time": time, "v(cmp_clk)": clock, "v(cmp)": cmp, "v(chop)": chop, "v(xmon.inp)": inp,
                   "v(xmon.inn)": inn, "v(xmon.xchop.div)": numpy.full_like(time, 1.0 + difference),
                   "v(xmon.div_mean)": numpy.full_like(time, 1.0), "i(vip)": numpy.full_like(time, current)}


def test_pair_figures_known_answers():
    times, waves = pair_waves(1, 0)
    pair = skew.pair_figures(waves, VDD, times)
    assert pair.decisions == [1, 0] and pair.says_longer == [1, 1] and pair.agree
    assert pair.difference_mv[0] == pytest.approx(1.0, abs=1e-3) and pair.difference_mv[1] == pytest.approx(-1.0, abs=1e-3)
    assert pair.divided_mv == pytest.approx(1.0)
    assert pair.power_uw == pytest.approx(90.0, rel=1e-6)
    times, waves = pair_waves(1, 1)
    pair = skew.pair_figures(waves, VDD, times)
    assert pair.says_longer == [1, 0] and not pair.agree


def test_pair_figures_fail_on_missing_or_garbled_waves():
    times, waves = pair_waves(1, 0)
    del waves["v(chop)"]
    with pytest.raises(ValueError):
        skew.pair_figures(waves, VDD, times)
    times, waves = pair_waves(1, 0)
    waves["v(cmp_clk)"][:] = 0
    with pytest.raises(ValueError):
        skew.pair_figures(waves, VDD, times)
    times, waves = pair_waves(1, 0)
    waves["v(cmp)"][:] = VDD / 2
    with pytest.raises(ValueError):
        skew.pair_figures(waves, VDD, times)
    times, waves = pair_waves(1, 0)
    waves["v(chop)"][:] = 0
    with pytest.raises(ValueError):
        skew.pair_figures(waves, VDD, times)


def test_dead_zone_is_the_smallest_agreeing_offset_above_every_disagreement():
    assert skew.dead_zone([2, 1, 0.5, 0.25], [True, True, True, False]) == 0.5
    assert skew.dead_zone([0.25, 2, 1], [True, True, True]) == 0.25
    assert skew.dead_zone([2, 1, 0.5], [True, False, True]) == 2
    with pytest.raises(ValueError):
        skew.dead_zone([2, 1], [False, True])
    with pytest.raises(ValueError):
        skew.dead_zone([], [])
    with pytest.raises(ValueError):
        skew.dead_zone([1, -1], [True, True])


def test_slope_known_answer_and_bad_input():
    assert skew.slope_mv_per_ps([0, 1, 2], [0.1, 0.8, 1.5]) == pytest.approx(0.7)
    with pytest.raises(ValueError):
        skew.slope_mv_per_ps([1, 1], [0, 1])
    with pytest.raises(ValueError):
        skew.slope_mv_per_ps([1], [0])


def test_settle_residue_known_answer_and_missing_node():
    time = numpy.linspace(0, 1e-6, 11)
    step = {"time": time, "v(xmon.filt)": numpy.full_like(time, 0.3018), "v(xmon.xchop.div)": numpy.full_like(time, 1.0),
            "v(xmon.div_mean)": numpy.full_like(time, 1.0)}
    reference = {**step, "v(xmon.filt)": numpy.full_like(time, 0.3)}
    residue = skew.settle_residue_pct(step, reference, VDD, 5e-7)
    assert residue["v(xmon.filt)"] == pytest.approx(0.1)
    assert residue["v(xmon.xchop.div)"] == 0
    del reference["v(xmon.div_mean)"]
    with pytest.raises(ValueError):
        skew.settle_residue_pct(step, reference, VDD, 5e-7)
    with pytest.raises(ValueError):
        skew.settle_residue_pct(step, step, VDD, 2e-6)
