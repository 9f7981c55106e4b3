import json

import pytest

from measure import flow

FINAL = """read_db
setup_slack slow {setup_slow}
hold_slack slow {hold_slow}
setup_slack fast {setup_fast}
hold_slack fast {hold_fast}
Startpoint: rst_n (input port clocked by ref_clk)
unrouted_nets {unrouted}
"""

ROUTE_LOG = """[INFO DRT-0195] Start 3rd guides tiles iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 6.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = """violation type: Short
  srcs: net12 net40
  bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
  srcs: net7 net9
  bbox = ( 1.0, 2.0 ) - ( 1.2, 2.1 ) on Layer met2
"""

METRICS = {
    "finish__design__instance__count__stdcell": 138,
    "finish__design__instance__count__class:tap_cell": 28,
    "finish__design__instance__area__stdcell": 1152.36,
    "finish__design__instance__area__class:tap_cell": 35.03,
    "finish__design__core__area": 2233.39,
}


def final_log(setup_slow=4.1, hold_slow=1.3, setup_fast=9.1, hold_fast=0.3, unrouted=0):
    return FINAL.format(setup_slow=setup_slow, hold_slow=hold_slow, setup_fast=setup_fast, hold_fast=hold_fast,
                        unrouted=unrouted)


def write_work(root, final, route_log, drc_report, metrics):
    logs = root / "logs" / flow.STAGES
    reports = root / "reports" / flow.STAGES
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "final_checks.log").write_text(final)
    (logs / "5_2_route.log").write_text(route_log)
    (reports / "5_route_drc.rpt").write_text(drc_report)
    (logs / "6_report.json").write_text(json.dumps(metrics))
    return root


# SLACK
def test_worst_slack_is_read_at_each_corner():
    slacks = flow.worst_slacks(final_log())
    assert slacks == {"setup": {"slow": 4.1, "fast": 9.1}, "hold": {"slow": 1.3, "fast": 0.3}}


@pytest.mark.parametrize("slow, fast", [(-0.2, 0.5), (0.5, -0.2)])
def test_worst_over_corners_in_both_orders(tmp_path, slow, fast):
    text = final_log(setup_slow=slow, setup_fast=fast, hold_slow=fast, hold_fast=slow)
    work = write_work(tmp_path, text, ROUTE_LOG.format(last=0), "", METRICS)
    result = flow.figures(work)
    assert result["setup_slack_ns"] == -0.2
    assert result["hold_slack_ns"] == -0.2


def test_negative_slack_keeps_its_sign():
    assert flow.worst_slacks(final_log(hold_fast=-1.5))["hold"]["fast"] == -1.5


def test_missing_corner_fails():
    text = final_log().replace("setup_slack fast 9.1\n", "")
    with pytest.raises(flow.FlowError, match="setup slack printed at"):
        flow.worst_slacks(text)


@pytest.mark.parametrize("value", ["INF", "1e+30", "-1e+30", "nan", "garbled"])
def test_untimed_or_garbled_slack_fails(value):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(final_log(hold_slow=value))


# ROUTING
def test_route_violations_add_drc_and_unrouted_nets():
    assert flow.route_violations(ROUTE_LOG.format(last=0), "", final_log(unrouted=3)) == 3
    assert flow.route_violations(ROUTE_LOG.format(last=2), DRC_REPORT, final_log(unrouted=1)) == 3


@pytest.mark.parametrize("last, report, expected", [(0, DRC_REPORT, 2), (5, "", 5)])
def test_larger_drc_count_wins_in_both_orders(last, report, expected):
    assert flow.route_violations(ROUTE_LOG.format(last=last), report, final_log()) == expected


def test_route_log_without_final_count_fails():
    with pytest.raises(flow.FlowError, match="no final count"):
        flow.route_log_violations("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.FlowError, match="no final count"):
        flow.route_log_violations("")


def test_missing_unrouted_count_fails():
    with pytest.raises(flow.FlowError, match="unrouted"):
        flow.unrouted_nets(final_log().replace("unrouted_nets 0\n", ""))


# SIZE AND FILES
def test_size_leaves_out_tap_cells():
    cells, area, core = flow.size(METRICS)
    assert cells == 110
    assert area == pytest.approx(1117.33)
    assert core == pytest.approx(2233.39)


def test_missing_metric_fails():
    with pytest.raises(flow.FlowError, match="core__area"):
        flow.size({key: value for key, value in METRICS.items() if "core" not in key})


def test_missing_report_fails(tmp_path):
    work = write_work(tmp_path, final_log(), ROUTE_LOG.format(last=0), "", METRICS)
    (work / "reports" / flow.STAGES / "5_route_drc.rpt").unlink()
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.figures(work)
