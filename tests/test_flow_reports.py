import json

import pytest

from linkchan import flow_reports
from linkchan.flow_reports import ReportError
from tests.cases import flow_reports as cases


def route_tree(tmp_path, drc=cases.DRC_TWO, log=cases.ROUTE_LOG, unrouted=cases.UNROUTED_THREE,
               metrics=None):
    """Report and log folders of a routed run, as the flow lays them out."""
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    if metrics is None:
        metrics = {flow_reports.DRC_METRIC: 2, flow_reports.ANTENNA_METRIC: 1}
    (reports / "5_route_drc.rpt").write_text(drc)
    (reports / "5_route_unrouted.rpt").write_text(unrouted)
    (logs / "5_2_route.log").write_text(log)
    (logs / "5_2_route.json").write_text(json.dumps(metrics))
    return reports, logs


# slack

def test_corner_slacks_known_answer():
    assert flow_reports.corner_slacks(cases.TIMING_SLOW) == {"setup": 0.1755, "hold": 0.3068}


def test_corner_slacks_keeps_a_negative_sign():
    assert flow_reports.corner_slacks(cases.TIMING_FAST_FAILING)["hold"] == pytest.approx(-0.042)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_both_orders(order):
    values = {"slow": {"setup": 0.1755, "hold": 0.3068}, "fast": {"setup": 0.8909, "hold": 0.1096}}
    slacks = {name: values[name] for name in order}
    assert flow_reports.worst_corner(slacks, "setup") == ("slow", 0.1755)
    assert flow_reports.worst_corner(slacks, "hold") == ("fast", 0.1096)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_with_the_values_swapped(order):
    values = {"slow": {"setup": 0.8909, "hold": -0.042}, "fast": {"setup": -0.2, "hold": 0.3068}}
    slacks = {name: values[name] for name in order}
    assert flow_reports.worst_corner(slacks, "setup") == ("fast", -0.2)
    assert flow_reports.worst_corner(slacks, "hold") == ("slow", -0.042)


def test_worst_corner_needs_a_corner():
    with pytest.raises(ReportError):
        flow_reports.worst_corner({}, "setup")


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 0.1755\n",
    "worst slack min 0.3068\n",
    "worst slack max 0.17.55\nworst slack min 0.3068\n",
    "worst slack max INF\nworst slack min 0.3068\n",
    "worst slack max 0.1755\nworst slack max 0.2\nworst slack min 0.3068\n",
    cases.TIMING_SLOW[:-30],
])
def test_corner_slacks_refuses_a_missing_or_garbled_log(text):
    with pytest.raises(ReportError):
        flow_reports.corner_slacks(text)


def test_constraint_check_clean_and_dirty():
    assert flow_reports.constraint_problems(cases.TIMING_SLOW, "slow") == []
    assert len(flow_reports.constraint_problems(cases.UNCONSTRAINED, "slow")) == 3


def test_constraint_check_needs_its_markers():
    with pytest.raises(ReportError):
        flow_reports.constraint_problems(cases.TIMING_SLOW, "fast")


def test_limit_violators_clean_and_dirty():
    assert flow_reports.limit_violators(cases.TIMING_SLOW, "slow") == []
    assert flow_reports.limit_violators(cases.FANOUT_VIOLATOR, "slow") == ["clkbuf_0_clk/X"]


def test_limit_violators_need_their_markers():
    with pytest.raises(ReportError):
        flow_reports.limit_violators(cases.TIMING_FAST_FAILING, "fast")


# violations

def test_violations_known_answer(tmp_path):
    counts = flow_reports.violations(*route_tree(tmp_path))
    assert counts == {"drc": 2, "antenna": 1, "unrouted": 3, "total": 6}


def test_clean_run_counts_zero(tmp_path):
    log = "[INFO ANT-0002] Found 0 net violations.\n"
    tree = route_tree(tmp_path, drc="", log=log, unrouted="unrouted_nets = 0\n",
                      metrics={flow_reports.DRC_METRIC: 0, flow_reports.ANTENNA_METRIC: 0})
    assert flow_reports.violations(*tree)["total"] == 0


def test_antenna_count_takes_the_last_check():
    metrics = {flow_reports.ANTENNA_METRIC: 1}
    assert flow_reports.antenna_count(cases.ROUTE_LOG, metrics) == 1


@pytest.mark.parametrize("missing", ["5_route_drc.rpt", "5_2_route.log", "5_route_unrouted.rpt", "5_2_route.json"])
def test_missing_report_fails(tmp_path, missing):
    reports, logs = route_tree(tmp_path)
    folder = reports if missing.endswith(".rpt") else logs
    (folder / missing).unlink()
    with pytest.raises(ReportError):
        flow_reports.violations(reports, logs)


@pytest.mark.parametrize("change", [
    {"drc": "DRC report truncated\n"},
    {"drc": cases.DRC_TWO.split("violation type: Metal")[0]},
    {"log": "[INFO DRT-0199]   Number of violations = 0.\n"},
    {"log": cases.ROUTE_LOG.replace("Found 1 net", "Found 5 net")},
    {"unrouted": "unrouted nets: 3\n"},
    {"unrouted": "unrouted_nets = 3\n_101_\n"},
    {"unrouted": "_101_\nunrouted_nets = 1\n"},
    {"metrics": {flow_reports.DRC_METRIC: 2}},
    {"metrics": {flow_reports.DRC_METRIC: "2", flow_reports.ANTENNA_METRIC: 1}},
    {"metrics": {flow_reports.DRC_METRIC: -1, flow_reports.ANTENNA_METRIC: 1}},
])
def test_garbled_report_fails(tmp_path, change):
    with pytest.raises(ReportError):
        flow_reports.violations(*route_tree(tmp_path, **change))


def test_metrics_that_are_not_json_fail(tmp_path):
    reports, logs = route_tree(tmp_path)
    (logs / "5_2_route.json").write_text("{\"detailedroute__route__drc_errors\": 2,")
    with pytest.raises(ReportError):
        flow_reports.violations(reports, logs)
