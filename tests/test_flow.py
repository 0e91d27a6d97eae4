# -----------------------------------------------------------------------------
# test_flow.py : known-answer and bad-input tests of the flow's figures
# -----------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from glostrobe import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# -----------------------------------------------------------------------------
# Route
# -----------------------------------------------------------------------------
def test_route_violations_of_clean_route():
    assert flow.read_route_violations(CASES / "flow_route.json") == 0


def test_route_violations_count_the_final_iteration():
    metrics = json.loads(case("flow_route.json"))
    metrics["detailedroute__route__drc_errors"] = 7
    assert metrics["detailedroute__route__drc_errors__iter:3"] == 8
    assert flow.route_violations(json.dumps(metrics)) == 7


def test_route_violations_without_the_metric_fail():
    metrics = json.loads(case("flow_route.json"))
    del metrics["detailedroute__route__drc_errors"]
    with pytest.raises(flow.FlowError):
        flow.route_violations(json.dumps(metrics))


@pytest.mark.parametrize("value", ['"0"', "-1", "true", "0.5", "null"])
def test_route_violations_not_a_count_fail(value):
    with pytest.raises(flow.FlowError):
        flow.route_violations('{"detailedroute__route__drc_errors": ' + value + "}")


def test_route_violations_of_garbled_file_fail():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route.json")[:200])
    with pytest.raises(flow.FlowError):
        flow.read_route_violations(CASES / "no_such_route.json")


# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------
def test_corner_slack_known_answers():
    assert flow.corner_slack(case("flow_sta_slow.rpt"), "slow") == (0.3727, 0.2739)
    assert flow.corner_slack(case("flow_sta_fast.rpt"), "fast") == (1.8024, 0.0936)


def test_negative_slack_reads_negative():
    assert flow.corner_slack(case("flow_sta_miss.rpt"), "slow") == (-0.215, 0.312)


def test_worst_slack_in_both_orders():
    slow, fast = case("flow_sta_slow.rpt"), case("flow_sta_fast.rpt")
    expected = ((0.3727, "slow"), (0.0936, "fast"))
    assert flow.worst_slack({"slow": slow, "fast": fast}) == expected
    assert flow.worst_slack({"fast": fast, "slow": slow}) == expected


def test_worst_slack_takes_a_miss():
    miss, fast = case("flow_sta_miss.rpt"), case("flow_sta_fast.rpt")
    assert flow.worst_slack({"slow": miss, "fast": fast})[0] == (-0.215, "slow")
    assert flow.worst_slack({"fast": fast, "slow": miss})[0] == (-0.215, "slow")


def test_report_of_another_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slack(case("flow_sta_slow.rpt"), "fast")


@pytest.mark.parametrize("line", ["worst slack max 0.3727", "worst slack min 0.2739"])
def test_missing_slack_fails(line):
    with pytest.raises(flow.FlowError):
        flow.corner_slack(case("flow_sta_slow.rpt").replace(line, ""), "slow")


@pytest.mark.parametrize("garbled", ["worst slack max 0.3727 ns", "worst slack max INF",
                                     "worst slack max nan", "worst slack max 0.37.27"])
def test_garbled_slack_fails(garbled):
    with pytest.raises(flow.FlowError):
        flow.corner_slack(case("flow_sta_slow.rpt").replace("worst slack max 0.3727", garbled), "slow")


def test_slack_given_twice_fails():
    text = case("flow_sta_slow.rpt") + "worst slack min 0.5000\n"
    with pytest.raises(flow.FlowError):
        flow.corner_slack(text, "slow")


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({})


# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------
def test_derate_of_final_sdc():
    assert flow.read_derate_pct(CASES / "flow_final.sdc") == pytest.approx(5.0)


def test_derate_takes_the_smaller_side():
    text = case("flow_final.sdc").replace("-early 0.9500", "-early 0.9700")
    assert flow.derate_pct(text) == pytest.approx(3.0)
    text = case("flow_final.sdc").replace("-late 1.0500", "-late 1.1000")
    assert flow.derate_pct(text) == pytest.approx(5.0)


def test_derate_swapped_sides_read_negative():
    text = case("flow_final.sdc").replace("-early 0.9500", "-early 1.0500").replace("-late 1.0500", "-late 0.9500")
    assert flow.derate_pct(text) == pytest.approx(-5.0)


def test_derate_without_early_side_is_zero():
    text = case("flow_final.sdc").replace("set_timing_derate -early 0.9500", "")
    assert flow.derate_pct(text) == pytest.approx(0.0)


def test_derate_on_cells_only_is_zero():
    text = case("flow_final.sdc").replace("-early 0.9500", "-early -cell_delay 0.9500")
    assert flow.derate_pct(text) == pytest.approx(0.0)


def test_derate_split_by_kind_and_later_command_wins():
    text = ("set_timing_derate -early -cell_delay 0.95\nset_timing_derate -early -net_delay 0.96\n"
            "set_timing_derate -late 1.08\nset_timing_derate -late -data -rise 1.06\n")
    assert flow.derate_pct(text) == pytest.approx(4.0)
    text += "set_timing_derate -early -net_delay 0.90\n"
    assert flow.derate_pct(text) == pytest.approx(5.0)


def test_weaker_derate_on_instances_counts():
    text = case("flow_final.sdc") + "set_timing_derate -late 1.0200 [get_cells {counter.gray*}]\n"
    assert flow.derate_pct(text) == pytest.approx(2.0)


def test_derate_continued_over_lines():
    assert flow.derate_pct("set_timing_derate\\\n    -late 1.06\nset_timing_derate -early\\\n 0.93\n") == pytest.approx(6.0)


def test_sdc_without_derate_fails():
    text = case("flow_final.sdc").replace("set_timing_derate", "# set_timing_derate")
    with pytest.raises(flow.FlowError):
        flow.derate_pct(text)


@pytest.mark.parametrize("command", ["set_timing_derate -early O.95", "set_timing_derate -early",
                                     "set_timing_derate -erly 0.95", "set_timing_derate 0.95",
                                     "set_timing_derate -early -late 0.95", "set_timing_derate -early 0"])
def test_garbled_derate_fails(command):
    text = case("flow_final.sdc").replace("set_timing_derate -early 0.9500", command)
    with pytest.raises(flow.FlowError):
        flow.derate_pct(text)


def test_missing_sdc_fails():
    with pytest.raises(flow.FlowError):
        flow.read_derate_pct(CASES / "no_such.sdc")
