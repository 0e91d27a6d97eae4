# -----------------------------------------------------------------------------
# test_comparator.py : comparator offset parsing and statistics
# -----------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "comparator.py"
SPEC = importlib.util.spec_from_file_location("comparator_bench", SCRIPT)
comparator = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(comparator)


def log(low="1.25", mid="-0.5", high="2", skew="0.75"):
    return (f"Doing analysis at TEMP = 25.000000\n"
            f"offset_mv_low = {low}\noffset_mv_mid = {mid}\noffset_mv_high = {high}\n"
            f"offset_mv_skew = {skew}\n")


# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------
def test_offsets_read_from_a_log():
    assert comparator.parse_offsets(log()) == {"low": 1.25, "mid": -0.5, "high": 2.0, "skew": 0.75}


def test_skew_mode_common_mode_is_56_percent():
    assert comparator.COMMON_MODES["skew"] == pytest.approx(0.56)
    assert [comparator.COMMON_MODES[name] for name in ("low", "mid", "high")] == [0.40, 0.50, 0.60]


def test_missing_skew_offset_fails():
    with pytest.raises(ValueError, match="offset_mv_skew"):
        comparator.parse_offsets(log().replace("offset_mv_skew = 0.75\n", ""))


def test_missing_offset_fails():
    with pytest.raises(ValueError, match="offset_mv_high"):
        comparator.parse_offsets(log().replace("offset_mv_high = 2\n", ""))


def test_garbled_offset_fails():
    with pytest.raises(ValueError, match="offset_mv_mid"):
        comparator.parse_offsets(log(mid="-0.5x"))


def test_failed_measure_fails():
    # ngspice echoes an empty value when the trip was never found
    with pytest.raises(ValueError, match="offset_mv_low"):
        comparator.parse_offsets(log(low=""))


def test_offset_outside_the_ramp_fails():
    with pytest.raises(ValueError, match="outside the ramp"):
        comparator.parse_offsets(log(high="25"))


def test_repeated_offset_fails():
    with pytest.raises(ValueError, match="2 lines"):
        comparator.parse_offsets(log() + "offset_mv_low = 1.0\n")


# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------
def samples(low, mid, high, skew=None):
    skew = skew or [0.0] * len(low)
    return [{"low": a, "mid": b, "high": c, "skew": d} for a, b, c, d in zip(low, mid, high, skew)]


def test_known_mean_and_sigma():
    figures, _ = comparator.statistics(samples([1.0, 3.0, 5.0], [0.0, 0.0, 0.0], [-2.0, 2.0, 0.0]))
    assert figures["mean_mv_low"] == pytest.approx(3.0)
    assert figures["sigma_mv_low"] == pytest.approx(2.0)
    assert figures["sigma_mv_high"] == pytest.approx(2.0)
    assert figures["sigma_mv"] == pytest.approx(2.0)
    assert figures["offset_3sigma_mv"] == pytest.approx(9.0)
    assert figures["sigma_mv_skew"] == pytest.approx(0.0)


def test_skew_mode_sigma_and_worst_bound():
    figures, worst = comparator.statistics(samples([0.0, 0.0, 0.0], [0.0, 0.0, 0.0], [0.0, 0.0, 0.0],
                                                   [1.0, 1.5, 2.0]))
    assert figures["mean_mv_skew"] == pytest.approx(1.5)
    assert figures["sigma_mv_skew"] == pytest.approx(0.5)
    assert figures["sigma_mv"] == pytest.approx(0.5)
    assert figures["offset_sigma_mv_skew"] == pytest.approx(0.5)
    assert worst == "skew"
    assert figures["offset_3sigma_mv"] == pytest.approx(3.0)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_common_mode_in_both_orders(order):
    wide, narrow = [0.0, 4.0, -4.0], [0.0, 1.0, -1.0]
    values = {order[0]: wide, order[1]: narrow, "mid": [0.0, 0.0, 0.0]}
    figures, worst = comparator.statistics(samples(values["low"], values["mid"], values["high"]))
    assert worst == order[0]
    assert figures["offset_3sigma_mv"] == pytest.approx(12.0)
    assert figures["sigma_mv"] == pytest.approx(4.0)


@pytest.mark.parametrize("order", [("skew", "mid"), ("mid", "skew")])
def test_skew_against_duty_mode_in_both_orders(order):
    values = {"low": [0.0, 0.0, 0.0], "mid": [0.0, 0.0, 0.0], "high": [0.0, 0.0, 0.0], "skew": [0.0, 0.0, 0.0]}
    values[order[0]] = [0.0, 0.9, -0.9]
    values[order[1]] = [0.0, 0.6, -0.6]
    figures, worst = comparator.statistics(samples(values["low"], values["mid"], values["high"], values["skew"]))
    assert worst == order[0]
    assert figures["sigma_mv"] == pytest.approx(0.9)
    assert figures[f"sigma_mv_{order[1]}"] == pytest.approx(0.6)
    assert figures["offset_sigma_mv_skew"] == pytest.approx(0.9 if order[0] == "skew" else 0.6)
    assert figures["offset_3sigma_mv"] == pytest.approx(2.7)


def test_garbled_skew_offset_fails():
    with pytest.raises(ValueError, match="offset_mv_skew"):
        comparator.parse_offsets(log(skew="nan"))


def test_mean_counts_in_the_worst_bound():
    figures, worst = comparator.statistics(samples([5.0, 5.0], [0.0, 1.0], [0.0, 0.0]))
    assert worst == "low"
    assert figures["offset_3sigma_mv"] == pytest.approx(5.0)
    assert figures["offset_3sigma_mv"] > 3 * figures["sigma_mv_mid"]


def test_one_sample_fails():
    with pytest.raises(ValueError, match="at least two"):
        comparator.statistics(samples([1.0], [1.0], [1.0]))


def test_missing_common_mode_fails():
    with pytest.raises(KeyError):
        comparator.statistics([{"low": 1.0, "mid": 1.0, "high": 1.0}, {"low": 2.0, "mid": 2.0, "high": 2.0}])


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def test_deck_holds_one_comparator_per_common_mode():
    deck = comparator.offset_deck()
    assert deck.count(" comparator\n") == 4
    for name, share in comparator.COMMON_MODES.items():
        if name not in comparator.DIVIDED:
            assert f"{{{share}*vdd}}" in deck
        assert f'echo "offset_mv_{name} = $&offset"' in deck
        assert f"find diff{name} at=edgeup{name}" in deck


def test_skew_mode_comes_through_the_dividers():
    deck = comparator.offset_deck()
    assert comparator.DIVIDED == ("skew",)
    assert deck.count(" mon_chop\n") == 1
    # (VDD + 0.12 VDD) / 2 is the 0.56 VDD common mode; a factor of 2 or sign error breaks it
    assert "vfmskew  meanskew 0  {0.12*vdd}" in deck
    assert "{10n+tramp} {2*ramp}" in deck
    assert "xchopskew filtskew meanskew divskew vddcmp 0 inpskew cmskew divskew vddcmp 0    mon_chop" in deck
    assert "{0.56*vdd}" not in deck
    assert math.isclose(float(deck.split(".param ramp=")[1].split()[0]), comparator.RAMP)


# -----------------------------------------------------------------------------
# Input capacitance
# -----------------------------------------------------------------------------
def capacitance_log(values=None, reference="100.2"):
    values = values or {}
    lines = [f"cin_ff_reference = {reference}"]
    lines += [f"cin_ff_{tag} = {values.get(tag, '42.5')}" for tag in comparator.capacitance_tags()]
    return "Doing analysis at TEMP = 25.000000\n" + "\n".join(lines) + "\n"


def test_capacitances_read_from_a_log():
    values, reference = comparator.parse_capacitances(capacitance_log({"enabled_skew_inp": "61.25"}))
    assert reference == pytest.approx(100.2)
    assert values["enabled_skew_inp"] == pytest.approx(61.25)
    assert values["idle_low_inn"] == pytest.approx(42.5)
    assert len(values) == len(comparator.STATES) * len(comparator.COMMON_MODES) * 2


@pytest.mark.parametrize("reference", ["50", "200", "-100"])
def test_reference_off_by_a_factor_or_sign_fails(reference):
    with pytest.raises(ValueError, match="reference"):
        comparator.parse_capacitances(capacitance_log(reference=reference))


def test_missing_capacitance_fails():
    text = capacitance_log().replace("cin_ff_deciding_skew_inn = 42.5\n", "")
    with pytest.raises(ValueError, match="cin_ff_deciding_skew_inn"):
        comparator.parse_capacitances(text)


def test_garbled_capacitance_fails():
    with pytest.raises(ValueError, match="cin_ff_enabled_mid_inp"):
        comparator.parse_capacitances(capacitance_log({"enabled_mid_inp": "4x2"}))


def test_negative_capacitance_fails():
    with pytest.raises(ValueError, match="not a load"):
        comparator.parse_capacitances(capacitance_log({"idle_high_inp": "-3"}))


def test_capacitance_deck_drives_one_input_an_instance():
    deck = comparator.capacitance_deck()
    tags = comparator.capacitance_tags()
    assert deck.count(" comparator\n") == len(tags)
    assert deck.count(" ac 1") == len(tags) + 1
    assert "cref      refin    0  100.0f" in deck
    assert "vpdeciding_skew_inp  psrcdeciding_skew_inp  0  dc {0.56*vdd+0.02} ac 1" in deck
    assert "vnidle_mid_inn  nsrcidle_mid_inn  0  dc {0.5*vdd} ac 1" in deck
    assert "xidle_mid_inn   pidle_mid_inn nidle_mid_inn 0 0 " in deck
    assert "xdeciding_low_inp   pdeciding_low_inp ndeciding_low_inp vddcmp vddcmp " in deck


def test_no_parallel_runs_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert comparator.main(["--jobs", "0", "--samples", "2"]) == 1
    assert "--jobs 0" in capsys.readouterr().err
