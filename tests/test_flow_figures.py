import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import figures
from figures import FigureError

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def metrics(name):
    return json.loads(case(name))


def slow_and_fast():
    return {
        "slow": figures.corner_figures(case("flow_sta_slow.rpt"), case("flow_derate.sdc"), "slow"),
        "fast": figures.corner_figures(case("flow_sta_fast.rpt"), case("flow_derate.sdc"), "fast"),
    }


# timing reports

def test_slow_corner_slacks_are_read_with_their_signs():
    found = figures.corner_figures(case("flow_sta_slow.rpt"), case("flow_derate.sdc"), "slow")
    assert found == {"setup_slack_slow_ns": 1.1611, "hold_slack_slow_ns": 0.2859, "derate_pct": 5}


def test_negative_setup_slack_stays_negative():
    found = figures.corner_figures(case("flow_sta_negative.rpt"), case("flow_derate.sdc"), "slow")
    assert found["setup_slack_slow_ns"] == -0.3125
    assert found["hold_slack_slow_ns"] == 0.0420


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_corners_keep_their_own_slacks_in_either_order(order):
    corners = slow_and_fast()
    merged = figures.merge_corners({corner: corners[corner] for corner in order})
    assert merged == {
        "setup_slack_slow_ns": 1.1611,
        "hold_slack_slow_ns": 0.2859,
        "setup_slack_fast_ns": 1.9461,
        "hold_slack_fast_ns": 0.1205,
        "derate_pct": 5,
    }


def test_a_report_from_the_other_corner_fails():
    with pytest.raises(FigureError, match="libraries loaded"):
        figures.corner_figures(case("flow_sta_fast.rpt"), case("flow_derate.sdc"), "slow")


def test_both_corners_loaded_at_once_fails():
    mixed = "library sg13g2_stdcell_fast_1p32V_m40C\n" + case("flow_sta_slow.rpt")
    with pytest.raises(FigureError, match="libraries loaded"):
        figures.corner_figures(mixed, case("flow_derate.sdc"), "slow")


def test_a_missing_corner_fails():
    with pytest.raises(FigureError, match="fast missing"):
        figures.merge_corners({"slow": slow_and_fast()["slow"]})


def test_an_unclocked_register_fails():
    with pytest.raises(FigureError, match="unclocked"):
        figures.corner_figures(case("flow_sta_unclocked.rpt"), case("flow_derate.sdc"), "slow")


def test_a_garbled_slack_fails():
    with pytest.raises(FigureError, match="not a number"):
        figures.corner_figures(case("flow_sta_garbled.rpt"), case("flow_derate.sdc"), "slow")


def test_a_missing_hold_slack_fails():
    text = case("flow_sta_slow.rpt").replace("worst slack min 0.2859\n", "")
    with pytest.raises(FigureError, match="worst slack min"):
        figures.corner_figures(text, case("flow_derate.sdc"), "slow")


def test_a_slack_printed_twice_fails():
    text = case("flow_sta_slow.rpt").replace("worst slack max 1.1611\n", "worst slack max 1.1611\nworst slack max 0.9\n")
    with pytest.raises(FigureError, match="found 2"):
        figures.corner_figures(text, case("flow_derate.sdc"), "slow")


@pytest.mark.parametrize("value", ["INF", "1e+30", "-1e+30", "nan"])
def test_an_unconstrained_slack_fails(value):
    text = case("flow_sta_slow.rpt").replace("worst slack max 1.1611", f"worst slack max {value}")
    with pytest.raises(FigureError):
        figures.corner_figures(text, case("flow_derate.sdc"), "slow")


def test_a_missing_check_setup_section_fails():
    text = case("flow_sta_slow.rpt").replace("check_setup end\n", "")
    with pytest.raises(FigureError, match="check_setup"):
        figures.corner_figures(text, case("flow_derate.sdc"), "slow")


def test_an_empty_report_fails():
    with pytest.raises(FigureError):
        figures.corner_figures("", case("flow_derate.sdc"), "slow")


# derate read back from the session

def test_derate_is_read_from_the_session_constraints():
    assert figures.derate_pct(case("flow_derate.sdc")) == 5


def test_a_ten_percent_derate_is_not_read_as_five():
    sdc = "set_timing_derate -early 0.9000\nset_timing_derate -late 1.1000\n"
    assert figures.derate_pct(sdc) == 10


def test_a_missing_derate_fails():
    sdc = "\n".join(line for line in case("flow_derate.sdc").splitlines() if "derate" not in line)
    with pytest.raises(FigureError, match="no early and late"):
        figures.derate_pct(sdc)


def test_a_late_derate_alone_fails():
    with pytest.raises(FigureError, match="no early and late"):
        figures.derate_pct("set_timing_derate -late 1.0500\n")


def test_a_derate_that_differs_by_delay_type_fails():
    with pytest.raises(FigureError, match="differ"):
        figures.derate_pct(case("flow_derate_split.sdc"))


def test_an_unequal_early_and_late_derate_fails():
    with pytest.raises(FigureError, match="symmetric"):
        figures.derate_pct("set_timing_derate -early 0.9500\nset_timing_derate -late 1.1000\n")


def test_inverted_derate_factors_fail():
    with pytest.raises(FigureError, match="symmetric"):
        figures.derate_pct("set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n")


def test_derate_differing_between_corners_fails():
    corners = slow_and_fast()
    corners["fast"]["derate_pct"] = 10
    with pytest.raises(FigureError, match="derate_pct differs"):
        figures.merge_corners(corners)


# violations

def test_violations_add_route_drc_antennas_and_final_rules():
    found = figures.violations(case("flow_route_drc.rpt"), metrics("flow_route.json"), metrics("flow_final.json"))
    assert found == 3 + 1 + 2 + 4 + 0 + 5


def test_a_clean_route_counts_zero():
    route = dict(metrics("flow_route.json"), **{
        "detailedroute__route__drc_errors": 0,
        "detailedroute__antenna__violating__nets": 0,
        "detailedroute__antenna__violating__pins": 0,
    })
    final = dict(metrics("flow_final.json"), finish__timing__drv__max_slew=0, finish__timing__drv__max_fanout=0)
    assert figures.violations("", route, final) == 0


def test_a_drc_report_that_disagrees_with_the_router_fails():
    route = dict(metrics("flow_route.json"), detailedroute__route__drc_errors=0)
    with pytest.raises(FigureError, match="lists 3"):
        figures.violations(case("flow_route_drc.rpt"), route, metrics("flow_final.json"))


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__pins"])
def test_a_missing_route_metric_fails(key):
    route = metrics("flow_route.json")
    del route[key]
    with pytest.raises(FigureError, match="not a count"):
        figures.violations(case("flow_route_drc.rpt"), route, metrics("flow_final.json"))


@pytest.mark.parametrize("value", [-1, 2.5, "N/A", None, True])
def test_a_garbled_final_metric_fails(value):
    final = dict(metrics("flow_final.json"), finish__timing__drv__max_cap=value)
    with pytest.raises(FigureError, match="not a count"):
        figures.violations(case("flow_route_drc.rpt"), metrics("flow_route.json"), final)


def test_a_garbled_metrics_file_fails(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text('{"finish__timing__drv__max_slew": 0,')
    with pytest.raises(FigureError):
        figures.read_metrics(path)


def test_a_missing_report_file_fails(tmp_path):
    with pytest.raises(FigureError):
        figures.read_text(tmp_path / "5_route_drc.rpt")


# tools

def test_a_failing_tool_fails():
    with pytest.raises(FigureError, match="exit status 1"):
        figures.run(["false"], 1, "probe")


def test_a_tool_that_overruns_is_stopped():
    with pytest.raises(FigureError, match="timed out"):
        figures.run(["sleep", "30"], 0.01, "probe")
