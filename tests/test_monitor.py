# -----------------------------------------------------------------------------
# test_monitor.py : known-answer and bad-input tests of the monitor figures
# -----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy
import pytest

from glostrobe import monitor, spice

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
HALF_CODE = 10 / 31
LEVELS = [0.81, 0.90, 0.99]


def ideal_taps(vdd=VDD):
    return numpy.array([monitor.ideal_tap(code) * vdd for code in range(32)])


def ideal_transitions(offset=0.0, filter_err=0.0):
    return monitor.transitions_pct(ideal_taps(), VDD, LEVELS, [offset] * 3, filter_err)


# -----------------------------------------------------------------------------
# Ideal ladder and reading
# -----------------------------------------------------------------------------
def test_taps_span_40_to_60_percent():
    assert monitor.ideal_tap(0) == pytest.approx(0.40)
    assert monitor.ideal_tap(31) == pytest.approx(0.60)
    assert monitor.CODE_PCT == pytest.approx(0.64516, abs=1e-5)


def test_reading_is_tap_plus_half_a_code():
    assert monitor.reading_pct(0) == pytest.approx(40 + HALF_CODE)
    assert monitor.reading_pct(16) == pytest.approx(40 + 20 * 16 / 31 + HALF_CODE)


@pytest.mark.parametrize("code", [-1, 32, 3.0, None])
def test_code_outside_the_ladder_fails(code):
    with pytest.raises(ValueError):
        monitor.ideal_tap(code)


# -----------------------------------------------------------------------------
# Composition
# -----------------------------------------------------------------------------
def test_ideal_monitor_errs_by_half_a_code():
    error, _, _ = monitor.reading_error(ideal_transitions())
    assert error == pytest.approx(HALF_CODE, abs=1e-9)


def test_ideal_sar_reads_the_code_below_each_duty():
    transitions = ideal_transitions()
    assert monitor.sar_code(50.0, transitions) == 15
    assert monitor.sar_code(100 * monitor.ideal_tap(16) + 0.01, transitions) == 16
    assert monitor.sar_code(100 * monitor.ideal_tap(16) - 0.01, transitions) == 15
    assert monitor.sar_code(30.0, transitions) == 0
    assert monitor.sar_code(70.0, transitions) == 31


def test_positive_offset_moves_transitions_up_by_offset_over_vdd():
    shift = ideal_transitions(offset=5e-3) - ideal_transitions()
    assert shift == pytest.approx(numpy.full(32, 100 * 5e-3 / VDD), abs=1e-9)


def test_positive_offset_reads_low():
    duty = 100 * monitor.ideal_tap(16) + 0.1
    assert monitor.sar_code(duty, ideal_transitions(offset=5e-3)) == 15
    error, _, _ = monitor.reading_error(ideal_transitions(offset=5e-3))
    assert error == pytest.approx(HALF_CODE + 100 * 5e-3 / VDD, abs=1e-9)


def test_filter_reading_high_moves_transitions_down():
    shift = ideal_transitions(filter_err=0.2) - ideal_transitions()
    assert shift == pytest.approx(numpy.full(32, -0.2), abs=1e-9)
    duty = 100 * monitor.ideal_tap(16) - 0.1
    assert monitor.sar_code(duty, ideal_transitions(filter_err=0.2)) == 16


def test_offset_and_filter_error_of_equal_share_cancel():
    transitions = ideal_transitions(offset=3.6e-3, filter_err=0.2)
    assert transitions == pytest.approx(ideal_transitions(), abs=1e-9)


def test_offset_follows_the_common_mode_of_each_tap():
    transitions = monitor.transitions_pct(ideal_taps(), VDD, LEVELS, [-1.8e-3, 0.0, 1.8e-3], 0.0)
    shift = transitions - ideal_transitions()
    assert shift[8] == pytest.approx(100 * numpy.interp(ideal_taps()[8], LEVELS, [-1.8e-3, 0, 1.8e-3]) / VDD)
    assert shift[0] == pytest.approx(-0.1)
    assert shift[31] == pytest.approx(0.1)


def test_offset_between_common_modes_is_linear_and_flat_beyond():
    assert monitor.offset_at(LEVELS, [1e-3, 2e-3, 4e-3], 0.945) == pytest.approx(3e-3)
    assert monitor.offset_at(LEVELS, [1e-3, 2e-3, 4e-3], 0.5) == pytest.approx(1e-3)
    assert monitor.offset_at(LEVELS, [1e-3, 2e-3, 4e-3], 1.5) == pytest.approx(4e-3)


def test_one_high_tap_gives_its_error_at_either_end_of_the_window():
    for code, sign in ((8, +1), (23, -1)):
        taps = ideal_taps()
        taps[code] += sign * 9e-3
        transitions = monitor.transitions_pct(taps, VDD, LEVELS, [0.0] * 3, 0.0)
        error, where, _ = monitor.reading_error(transitions)
        assert error == pytest.approx(HALF_CODE + 0.5, abs=1e-9)
        assert where == pytest.approx(transitions[code])


def test_window_ends_count():
    transitions = ideal_transitions() + 0.3
    error, where, code = monitor.reading_error(transitions)
    assert error == pytest.approx(HALF_CODE + 0.3, abs=1e-9)
    assert monitor.WINDOW_PCT[0] <= where <= monitor.WINDOW_PCT[1]


def test_non_monotonic_ladder_reads_as_the_sar_does():
    transitions = ideal_transitions()
    transitions[16] = 52.0
    assert monitor.sar_code(51.0, transitions) == 15
    assert monitor.sar_code(51.9, transitions) == 15
    assert monitor.sar_code(52.5, transitions) == 19


def test_window_middle_at_50_percent():
    code, middle = monitor.window_middle(ideal_transitions(), 50.0)
    assert code == 15
    assert middle == pytest.approx(50.0, abs=1e-9)


def test_transitions_near_45_50_55():
    transitions = ideal_transitions(filter_err=-0.1)
    assert monitor.transition_near(transitions, 45.0) == (8, pytest.approx(100 * monitor.ideal_tap(8) + 0.1))
    assert monitor.transition_near(transitions, 55.0)[0] == 23


def test_composition_reports_the_signed_transition_errors():
    taps = ideal_taps()
    _, values = monitor.composition(taps, VDD, LEVELS, [1.8e-3] * 3, 0.0)
    assert values["transition50_err_pct"] == pytest.approx(0.1)
    assert values["error_pct"] == pytest.approx(HALF_CODE + 0.1)


@pytest.mark.parametrize("taps", [ideal_taps()[:31], numpy.append(ideal_taps()[:31], numpy.nan),
                                  numpy.append(ideal_taps()[:31], 2.0)])
def test_bad_taps_fail(taps):
    with pytest.raises(ValueError):
        monitor.transitions_pct(taps, VDD, LEVELS, [0.0] * 3, 0.0)


def test_worst_picks_largest_magnitude_in_either_order():
    assert monitor.worst([1.0, -3.0, 2.0]) == (-3.0, 1)
    assert monitor.worst([2.0, -3.0, 1.0][::-1]) == (-3.0, 1)
    assert monitor.worst([3.5, -3.0]) == (3.5, 0)
    assert monitor.worst([-3.0, 3.5]) == (3.5, 1)
    with pytest.raises(ValueError):
        monitor.worst([])


def test_design_taps_are_the_readings_taps():
    assert monitor.design_tap(0) == pytest.approx(0.40)
    assert monitor.design_tap(31) == pytest.approx(0.60)
    errors = monitor.tap_errors_mv(ideal_taps(), VDD)
    assert errors == pytest.approx(numpy.zeros(32), abs=1e-9)


def test_tap_errors_in_millivolts():
    taps = numpy.array([monitor.design_tap(code) * VDD for code in range(32)])
    taps[5] += 2e-3
    errors = monitor.tap_errors_mv(taps, VDD)
    assert errors[5] == pytest.approx(2.0)
    assert numpy.abs(numpy.delete(errors, 5)).max() < 1e-9


def test_setting_for_target_takes_the_sources_shift_off():
    assert monitor.setting_for(45.0, 50.4) == pytest.approx(44.6)
    assert monitor.setting_for(45.0, 49.6) == pytest.approx(45.4)


# -----------------------------------------------------------------------------
# Comparator offset
# -----------------------------------------------------------------------------
def test_threshold_between_last_zero_and_first_one_in_any_order():
    differences = [-4e-3, 4e-3, 0.0, -2e-3, -1e-3]
    said = [0, 1, 1, 0, 1]
    assert monitor.threshold(differences, said) == pytest.approx(-1.5e-3)
    assert monitor.threshold(differences[::-1], said[::-1]) == pytest.approx(-1.5e-3)


@pytest.mark.parametrize("differences, said", [
    ([-1e-3, 1e-3], [0, 0]),
    ([-1e-3, 1e-3], [1, 1]),
    ([-1e-3, 1e-3], [1, 0]),
    ([-1e-3, 1e-3], [0, 2]),
    ([-1e-3, 1e-3, 0.0], [0, 1]),
])
def test_threshold_fails_outside_or_inconsistent(differences, said):
    with pytest.raises(ValueError):
        monitor.threshold(differences, said)


def test_offsets_from_the_case_log():
    log = (CASES / "monitor_offset.log").read_text()
    levels, values = monitor.offsets(log, VDD)
    assert levels == pytest.approx(LEVELS)
    resolution = 2 * monitor.OFFSET_RANGE / 2 ** monitor.OFFSET_STEPS
    assert values == pytest.approx([-1.3e-3, 0.4e-3, 2.1e-3], abs=resolution / 2)


def test_offsets_fail_on_a_missing_common_mode():
    log = (CASES / "monitor_offset.log").read_text()
    cut = "\n".join(line for line in log.splitlines() if not line.startswith("decision 0.990000"))
    with pytest.raises(ValueError):
        monitor.offsets(cut, VDD)


def test_offsets_fail_on_a_short_bisection():
    log = (CASES / "monitor_offset.log").read_text()
    lines = log.splitlines()
    last = max(index for index, line in enumerate(lines) if line.startswith("decision 0.900000"))
    with pytest.raises(ValueError):
        monitor.offsets("\n".join(lines[:last] + lines[last + 1:]), VDD)


def test_offsets_fail_on_an_undecided_level():
    log = (CASES / "monitor_offset.log").read_text().replace("decision 0.900000 0 4.1e-06", "decision 0.900000 0 0.9")
    assert "decision 0.900000 0 0.9" in log
    with pytest.raises(ValueError):
        monitor.offsets(log, VDD)


# -----------------------------------------------------------------------------
# Ladder log
# -----------------------------------------------------------------------------
def test_ladder_taps_from_the_case_log():
    taps = monitor.ladder_taps((CASES / "monitor_ladder.log").read_text())
    errors = monitor.tap_errors_mv(taps, VDD)
    assert errors[16] == pytest.approx(2.0, abs=1e-6)
    assert monitor.worst(errors) == (pytest.approx(2.0, abs=1e-6), 16)
    assert errors[3] == pytest.approx(-1.0, abs=1e-6)


def test_ladder_log_missing_a_tap_fails():
    log = (CASES / "monitor_ladder.log").read_text()
    with pytest.raises(ValueError):
        monitor.ladder_taps("\n".join(line for line in log.splitlines() if not line.startswith("tap7 ")))


def test_ladder_log_with_a_tap_twice_fails():
    log = (CASES / "monitor_ladder.log").read_text()
    with pytest.raises(ValueError):
        monitor.ladder_taps(log + "tap7 = 9.0e-01\n")


def test_empty_ladder_log_fails():
    with pytest.raises(ValueError):
        monitor.ladder_taps("")


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------
def clock(time, period, duty, delay, edge=40e-12, vdd=VDD):
    """A clock with linear edges whose VDD/2 crossings give the duty exactly."""
    local = numpy.mod(time - delay + edge, period)
    rise = numpy.clip((local - edge) / edge + 0.5, 0, 1)
    fall = numpy.clip((local - edge - duty * period) / edge + 0.5, 0, 1)
    return vdd * (rise - fall)


def test_duty_and_mean_of_a_known_clock():
    time = numpy.arange(0, monitor.DUTY_STOP, 1e-12)
    waves = {"time": time, "v(ph0)": clock(time, monitor.PHASE_PERIOD, 0.47, 0.3e-9)}
    duty, mean = monitor.duty_figures(waves, VDD)
    assert duty == pytest.approx(47.0, abs=0.01)
    assert mean == pytest.approx(0.47, abs=1e-4)


def filter_waves(filt, stop=monitor.FILTER_STOP, drift=0.0, ripple=0.0):
    time = numpy.arange(0, stop, 5e-12)
    return {"time": time,
            "v(ph0)": clock(time, monitor.PHASE_PERIOD, 0.5, 0.5e-9),
            "v(ref_clk)": clock(time, monitor.REF_PERIOD, 0.5, monitor.REF_DELAY, 100e-12),
            "v(xmon.filt)": filt + drift * time / stop + ripple * numpy.sin(2 * numpy.pi * time / monitor.PHASE_PERIOD),
            "v(xmon.tap)": numpy.full(time.size, 0.95),
            "v(xmon.mux_out)": numpy.full(time.size, filt)}


def test_filter_error_sign_and_size():
    run = monitor.filter_figures(filter_waves(0.9 + 0.0036), VDD, 50.0)
    assert run.error_pct == pytest.approx(0.2, abs=1e-6)
    run = monitor.filter_figures(filter_waves(0.9 - 0.0036), VDD, 50.0)
    assert run.error_pct == pytest.approx(-0.2, abs=1e-6)


def test_filter_error_is_against_the_given_duty():
    run = monitor.filter_figures(filter_waves(0.9), VDD, 49.8)
    assert run.error_pct == pytest.approx(0.2, abs=1e-6)
    assert run.own_duty_pct == pytest.approx(50.0, abs=0.01)


def test_filter_drift_and_ripple():
    run = monitor.filter_figures(filter_waves(0.9, drift=1e-3, ripple=0.5e-3), VDD, 50.0)
    assert run.drift_mv == pytest.approx(1e3 * 1e-3 * monitor.SETTLE_CHECK / monitor.FILTER_STOP, rel=0.05)
    assert run.ripple_mv == pytest.approx(1.0 + 1e3 * 1e-3 * 4 * monitor.PHASE_PERIOD / monitor.FILTER_STOP, rel=0.05)


def test_short_filter_run_fails():
    with pytest.raises(ValueError):
        monitor.filter_figures(filter_waves(0.9, stop=60e-9), VDD, 50.0)


def reading_waves(code, decisions=(1, 0, 0, 1, 1)):
    stop = monitor.READING_STOP
    time = numpy.arange(0, stop, 20e-12)
    first = monitor.START[0] + 0.5 * monitor.REF_PERIOD + monitor.SETTLE_CYCLES * monitor.REF_PERIOD
    clocks = first + monitor.REF_PERIOD * (monitor.BIT_CYCLES * numpy.arange(5) + monitor.BIT_CYCLES - 1)
    cmp_clk = numpy.zeros(time.size)
    cmp = numpy.zeros(time.size)
    for edge, said in zip(clocks, decisions):
        cmp_clk[(time >= edge) & (time < edge + monitor.REF_PERIOD / 2)] = VDD
        cmp[(time >= edge + 1e-9) & (time < edge + monitor.REF_PERIOD)] = VDD * said
    done = numpy.where(time > clocks[-1] + 0.5 * monitor.REF_PERIOD, VDD, 0.0)
    waves = {"time": time, "v(ph0)": clock(time, monitor.PHASE_PERIOD, 0.52, 0.5e-9),
             "v(ref_clk)": clock(time, monitor.REF_PERIOD, 0.5, monitor.REF_DELAY, 100e-12),
             "v(cmp_clk)": cmp_clk, "v(cmp)": cmp, "v(xmon.filt)": numpy.full(time.size, 0.936),
             "v(xmon.tap)": numpy.full(time.size, 0.93),
             "v(mon_en)": numpy.where((time > monitor.START[0] + 0.5 * monitor.REF_PERIOD) & (time < clocks[-1] + 10e-9),
                                      VDD, 0.0),
             "v(done)": done}
    for bit in range(5):
        waves[f"v(code{bit})"] = numpy.where(time > clocks[-1] + 0.5 * monitor.REF_PERIOD, VDD * ((code >> bit) & 1), 0.0)
    return waves


def test_reading_code_and_duty():
    reading = monitor.reading_figures(reading_waves(19), VDD)
    assert reading.code == 19
    assert reading.reading_pct == pytest.approx(monitor.reading_pct(19))
    assert reading.decisions == [1, 0, 0, 1, 1]
    assert reading.duty_pct == pytest.approx(52.0, abs=0.01)


def test_reading_with_a_missing_decision_fails():
    waves = reading_waves(19)
    first = monitor.START[0] + 0.5 * monitor.REF_PERIOD + monitor.SETTLE_CYCLES * monitor.REF_PERIOD
    waves["v(cmp_clk)"][waves["time"] > first + (5 * monitor.BIT_CYCLES - 1.2) * monitor.REF_PERIOD] = 0.0
    with pytest.raises(ValueError):
        monitor.reading_figures(waves, VDD)


def test_reading_with_an_undecided_bit_fails():
    waves = reading_waves(19)
    waves["v(code2)"][-10:] = 0.9
    with pytest.raises(ValueError):
        monitor.reading_figures(waves, VDD)


def test_code_bits_most_significant_first():
    assert monitor.code_of([VDD, 0, 0, 0, VDD], VDD) == 17
    assert monitor.code_of([0, 0, 0, VDD, VDD], VDD) == 3
    with pytest.raises(ValueError):
        monitor.code_of([VDD, 0, 0, 0], VDD)


# -----------------------------------------------------------------------------
# Filter netlist
# -----------------------------------------------------------------------------
FILTER = """* a two-section filter
.subckt mon_filter in out vss
xr1 in mid vss sky130_fd_pr__res_high_po_0p35 l=25
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xr2 mid out
+ vss sky130_fd_pr__res_high_po_0p35 l=25
xc2 out vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends mon_filter
"""


def test_filter_nodes_are_its_internal_nodes():
    assert monitor.filter_nodes(FILTER) == ["mid"]


def test_filter_nodes_fail_without_the_filter_or_with_an_unknown_device():
    with pytest.raises(ValueError):
        monitor.filter_nodes(FILTER.replace("mon_filter", "other"))
    with pytest.raises(ValueError):
        monitor.filter_nodes(FILTER.replace("xc2 out", "l1 out mid 1n\nxc2 out"))


# -----------------------------------------------------------------------------
# Which sample reads in full
# -----------------------------------------------------------------------------
HEADER = """* tt_025C_1v80
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.option seed={seed} 
.temp 25
.param vdd=1.8
"""


def test_sample_seeded_1_reads_in_full():
    assert monitor.reads_in_full(HEADER.format(seed=1)) is True


def test_sample_seeded_2_does_not_read_in_full():
    assert monitor.reads_in_full(HEADER.format(seed=2)) is False
    assert monitor.reads_in_full(HEADER.format(seed=11)) is False


@pytest.mark.parametrize("header", [HEADER.replace(".option seed={seed} \n", ""),
                                   HEADER.format(seed="x1"),
                                   HEADER.format(seed=1) + ".option seed=2\n", ""])
def test_header_without_one_whole_seed_fails(header):
    with pytest.raises(ValueError):
        monitor.reads_in_full(header)


# -----------------------------------------------------------------------------
# Phase sources
# -----------------------------------------------------------------------------
def source_levels(sources):
    return {line.split()[0]: line.split()[3] for line in sources.splitlines()}


def test_only_the_selected_phase_toggles_and_the_others_sit_low():
    sources, _ = monitor.phase_sources(VDD, 45.0)
    levels = source_levels(sources)
    assert levels["vinp0"].startswith("pulse(") and levels["vinn0"].startswith("pulse(")
    for k in range(1, 8):
        assert float(levels[f"vph{k}"]) == 0.0
    held, _ = monitor.phase_sources(VDD, None)
    levels = source_levels(held)
    assert all(not level.startswith("pulse(") for level in levels.values())
    assert float(levels["vinp0"]) < float(levels["vinn0"])


def test_only_the_selected_phase_is_built_and_every_phase_has_its_tap():
    for selected, load in ((0, "div2"), (3, "div2_dummy")):
        sources, devices = monitor.phase_sources(VDD, 50.0, selected)
        cells = [line.split()[-1] for line in devices.splitlines() if line.startswith("x")]
        assert cells.count("phase_buffer") == 1 and cells.count(load) == 1
        assert cells.count(monitor.FLOP) == 1 and cells.count("phase_tap") == 8
        assert cells.count("phase_trim") == 1 and cells.count("skew_detect") == 1
        assert f"vph{selected} " not in sources and f"vinp{selected} " in sources
    with pytest.raises(ValueError):
        monitor.phase_sources(VDD, 50.0, 8)


def test_every_deck_holds_the_same_devices():
    devices = {monitor.phase_sources(VDD, duty)[1] for duty in (None, 45.0, 55.0)}
    assert len(devices) == 1


def test_the_selected_phase_takes_the_flop_that_phase_outputs_puts_on_every_phase():
    text = (spice.SPICE / "glostrobe.sp").read_text()
    body = text[text.index(".subckt phase_outputs"):text.index(".ends phase_outputs")]
    flops = [line.split()[-1] for line in body.splitlines() if line.startswith("xq")]
    taps = [line.split()[-1] for line in body.splitlines() if re.match(r"xt\d", line)]
    assert flops == [monitor.FLOP] * 8 and taps == ["phase_tap"] * 8


# -----------------------------------------------------------------------------
# Sweep of make bist
# -----------------------------------------------------------------------------
def test_sweep_targets_cover_40_to_60():
    assert monitor.sweep_targets(5) == pytest.approx([40, 45, 50, 55, 60])
    assert len(monitor.sweep_targets(0.5)) == 41
    assert monitor.sweep_targets(2.5)[-1] == pytest.approx(60)


@pytest.mark.parametrize("step", [0, -5, 3, 30, float("nan")])
def test_sweep_step_that_misses_the_ends_fails(step):
    with pytest.raises(ValueError):
        monitor.sweep_targets(step)



# -----------------------------------------------------------------------------
# Guard breakpoints before the co-simulator's input changes
# -----------------------------------------------------------------------------
def test_guard_lies_just_before_every_clock_edge_and_captured_cmp():
    stop = monitor.START[1] + 3 * monitor.REF_PERIOD
    guards = monitor.guard_times(stop)
    first_edge = monitor.REF_DELAY
    assert any(abs(g - (first_edge - monitor.GUARD)) < 1e-16 for g in guards)
    assert not any(abs(g - (first_edge + monitor.GUARD)) < 1e-16 for g in guards)
    capture = first_edge + monitor.REF_PERIOD - monitor.CAPTURE_LEAD
    assert any(abs(g - (capture + monitor.CAPTURE_DELAY - monitor.GUARD)) < 1e-16 for g in guards)
    events = monitor.logic_events(stop)
    captures = [when for when, change in events.items() if change.get("capture") == 1]
    assert len(guards) == len(events) - 1 + len(captures)
    assert monitor.GUARD == pytest.approx(1e-12)


def test_guard_source_corners_are_the_guard_times():
    text = monitor.guard_source()
    corners = [float(word[:-1]) * 1e-9 for word in text.replace("+", " ").split() if word.endswith("n")]
    assert text.startswith("vguard guard 0 pwl(0 0")
    assert numpy.allclose(corners, monitor.guard_times(), rtol=0, atol=0.06e-12)
    assert "vguard" in monitor.reading_deck(1.8, 50.0)


@pytest.mark.parametrize("stop", [0.0, monitor.START[1], float("nan")])
def test_guard_times_refuse_a_reading_that_stops_before_its_start(stop):
    with pytest.raises(ValueError):
        monitor.guard_times(stop)


# -----------------------------------------------------------------------------
# The bench's check reading
# -----------------------------------------------------------------------------
def test_reading_stop_counts_settling_decisions_and_start():
    assert monitor.READING_STOP == pytest.approx(monitor.START[0] + 43.75 * monitor.REF_PERIOD)
    assert monitor.READING_STOP - monitor.reading_stop(5) == pytest.approx(27 * monitor.REF_PERIOD)


def test_bit_cycles_are_the_sequencer_default():
    text = (spice.ROOT / "rtl/sar.sv").read_text()
    found = re.findall(r"parameter\s+int\s+BIT_CYCLES\s*=\s*(\d+)", text)
    assert found == [str(monitor.BIT_CYCLES)]
    assert monitor.BIT_CYCLES == 2


@pytest.mark.parametrize("cycles", [0, 33, 2.5, None])
def test_settling_outside_the_sequencer_timer_fails(cycles):
    with pytest.raises(ValueError):
        monitor.reading_stop(cycles)


def test_check_reading_deck_is_precharged_and_stops_after_its_own_settling():
    cells = ".subckt mon_filter in out vss\nr1 in mid 1k\nc1 mid vss 1p\nr2 mid out 1k\n.ends\n"
    text = monitor.reading_deck(VDD, 50.0, 5, (0.9, cells))
    assert ".ic v(xmon.mux_out)=0.90000 v(xmon.filt)=0.90000 v(xmon.xfilter.mid)=0.90000" in text
    assert f"tran 20p {monitor.reading_stop(5) * 1e9:.3f}n" in text
    guards = monitor.guard_times(monitor.reading_stop(5))
    assert f"{guards[-1] * 1e9:.4f}n 0" in text
    empty = monitor.reading_deck(VDD, 50.0)
    assert ".ic" not in empty and f"tran 20p {monitor.READING_STOP * 1e9:.3f}n" in empty


def test_check_reading_keeps_the_filter_run_truncation_tolerance():
    cells = ".subckt mon_filter in out vss\nr1 in mid 1k\nc1 mid vss 1p\nr2 mid out 1k\n.ends\n"
    assert "option reltol=0.0001 xtrtol=7\n" in monitor.reading_deck(VDD, 50.0)
    assert "trtol" not in monitor.filter_deck(VDD, 50.0, 0.5, cells)


def test_only_the_dc_decks_skip_the_plain_newton_run():
    cells = ".subckt mon_filter in out vss\nr1 in mid 1k\nc1 mid vss 1p\nr2 mid out 1k\n.ends\n"
    for text in (monitor.ladder_deck(VDD), monitor.offset_deck(VDD)):
        assert text.count(".options klu noopiter\n") == 1
    for text in (monitor.filter_deck(VDD, 50.0, 0.5, cells), monitor.duty_deck(VDD, 50.0, 0.5, cells),
                 monitor.reading_deck(VDD, 50.0)):
        assert ".options klu\n" in text and "noopiter" not in text


# -----------------------------------------------------------------------------
# Parts of the monitor
# -----------------------------------------------------------------------------
MONITOR = """* top
.subckt monitor a b en vdd vss
xmux a b mid vdd vss mon_mux
+ 
xfilter mid filt vss mon_filter
xchop filt tap inp inn vdd vss mon_chop
xcomparator inp inn en cmp vdd vss comparator
xladder en tap vdd vss ladder
cw_filt filt vss 5f
cw_tap tap vss 5f
cw_inp inp vss 5f
.ends monitor
"""


def element_names(text):
    return [line.split()[0] for line in text.splitlines() if line and line[0] in "xXcCrR"]


def test_parts_drop_blocks_from_the_end_and_the_wire_left_alone():
    comparator = monitor.monitor_part(MONITOR, "monitor_comparator")
    assert element_names(comparator) == ["xmux", "xfilter", "xchop", "xcomparator", "cw_filt", "cw_tap", "cw_inp"]
    assert ".subckt monitor_comparator a b en vdd vss" in comparator
    filtered = monitor.monitor_part(MONITOR, "monitor_filter")
    assert element_names(filtered) == ["xmux", "xfilter", "cw_filt"]
    assert filtered.rstrip().endswith(".ends monitor_filter")


def test_parts_of_the_top_keep_its_blocks_in_order():
    parents = (spice.SPICE / "glostrobe.sp").read_text()
    whole = parents[parents.index(".subckt monitor "):parents.index(".ends monitor")]
    order = [name for name in element_names(whole) if name.startswith("x")]
    assert order == ["xmux", "xfilter", "xselect", "xwindowmux", "xwindow", "xmean", "xchop", "xcomparator", "xladder"]
    for name, dropped in monitor.PARTS.items():
        kept = [name for name in element_names(monitor.monitor_part(parents, name)) if name.startswith("x")]
        assert kept == order[:len(order) - len(dropped)]


@pytest.mark.parametrize("parents, name", [(MONITOR, "monitor_nokit"), ("* no monitor here\n", "monitor_filter"),
                                           (MONITOR.replace("xladder", "xstring"), "monitor_filter"),
                                           (MONITOR.replace("cw_tap", "lw_tap"), "monitor_filter")])
def test_parts_fail_on_an_unknown_part_a_missing_block_or_device(parents, name):
    with pytest.raises(ValueError):
        monitor.monitor_part(parents, name)


def test_decks_take_the_part_that_their_run_needs():
    assert "0  monitor_comparator" in monitor.offset_deck(VDD)
    assert "cw_cmp" in monitor.offset_deck(VDD)
    cells = ".subckt mon_filter in out vss\nr1 in mid 1k\nc1 mid vss 1p\nr2 mid out 1k\n.ends\n"
    for text in (monitor.filter_deck(VDD, 50.0, 0.5, cells), monitor.duty_deck(VDD, 50.0, 0.5, cells)):
        assert "0  monitor_filter" in text and "cw_cmp" not in text
    assert "0  monitor\n" in monitor.ladder_deck(VDD) and "0  monitor\n" in monitor.reading_deck(VDD, 50.0)
    with pytest.raises(ValueError):
        monitor.deck("t", VDD, monitor.phase_sources(VDD, None), "", "op", "monitor_nokit")


TOP = """.subckt glostrobe a b vdd vss
xpll a vdd vss pll
xmon a b
+ en vdd vss monitor
.ends glostrobe
""" + MONITOR


def test_top_with_a_part_swaps_only_its_monitor():
    text = monitor.top_with_part(TOP, "monitor_filter")
    assert ".subckt glostrobe_monitor_filter a b vdd vss" in text
    assert "xmon a b en vdd vss monitor_filter" in text and "xpll a vdd vss pll" in text
    assert text.index(".subckt monitor_filter") < text.index(".subckt glostrobe_monitor_filter")
    assert text.rstrip().endswith(".ends glostrobe_monitor_filter")


@pytest.mark.parametrize("parents", [MONITOR, TOP.replace("en vdd vss monitor", "en vdd vss ladder"),
                                     TOP.replace("xpll a vdd vss pll", "xmon2 a b en vdd vss monitor")])
def test_top_with_a_part_fails_without_one_monitor(parents):
    with pytest.raises(ValueError):
        monitor.top_with_part(parents, "monitor_filter")


def test_idle_power_from_the_idle_run():
    assert monitor.idle_uw("op\nidle_uw = 1.2500e-03\n") == pytest.approx(1.25e-3)
    assert "let idle_uw = -1.8 * i(vip) * 1e6" in monitor.idle_deck(1.8)


@pytest.mark.parametrize("log", ["", "idle_uw = 1\nidle_uw = 2\n", "idle_uw = -0.5\n", "idle_uw = nan\n"])
def test_idle_power_missing_twice_or_negative_fails(log):
    with pytest.raises(ValueError):
        monitor.idle_uw(log)
