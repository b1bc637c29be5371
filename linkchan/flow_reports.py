"""Flow report readers"""
import json
import math
import re
from pathlib import Path

DRC_METRIC = "detailedroute__route__drc_errors"
ANTENNA_METRIC = "detailedroute__antenna__violating__nets"

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
UNROUTED_LINE = re.compile(r"^unrouted_nets = (\d+)\s*$", re.MULTILINE)


class ReportError(Exception):
    """A report is missing, or does not read as the flow writes it."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def section(text, start, end):
    """Text between two marker lines, both of which must be there."""
    lines = text.splitlines()
    try:
        first = lines.index(start)
        last = lines.index(end, first + 1)
    except ValueError:
        raise ReportError(f"no section between '{start}' and '{end}'") from None
    return "\n".join(lines[first + 1:last])


def corner_slacks(text):
    """Worst setup (max) and hold (min) slack of one corner's timing log, in ns."""
    found = {}
    for side, value in WORST_SLACK.findall(text):
        if side in found:
            raise ReportError(f"worst slack {side} is reported twice")
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"worst slack {side} is not a number: {value}") from None
        if not math.isfinite(slack):
            raise ReportError(f"worst slack {side} is {value}, so nothing was timed")
        found[side] = slack
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"no worst slack {side} in the timing log")
    return {"setup": found["max"], "hold": found["min"]}


def constraint_problems(text, corner):
    """Lines that check_setup printed between the timing script's markers."""
    body = section(text, f"== {corner}: constraint check", f"== {corner}: end of constraint check")
    return [line for line in body.splitlines() if line.strip()]


def limit_violators(text, corner):
    """Pins over a slew, capacitance or fanout limit in one corner's timing log."""
    body = section(text, f"== {corner}: slew, capacitance and fanout violators", f"== {corner}: worst slack")
    return [line.split()[0] for line in body.splitlines() if line.rstrip().endswith("(VIOLATED)")]


def worst_corner(slacks, kind):
    """The corner with the least slack of one kind, and that slack."""
    if not slacks:
        raise ReportError("no corner was timed")
    corner = min(slacks, key=lambda name: slacks[name][kind])
    return corner, slacks[corner][kind]


def route_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")
    return metrics


def metric_count(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"metric {key} is missing or not a count: {value!r}")
    return value


def drc_count(report_text, metrics):
    """Detailed-route DRC violations, counted in the report and checked against the route metrics."""
    counted = sum(1 for line in report_text.splitlines() if line.strip().startswith("violation type:"))
    if counted == 0 and report_text.strip():
        raise ReportError("the DRC report has text but no 'violation type:' entry")
    expected = metric_count(metrics, DRC_METRIC)
    if counted != expected:
        raise ReportError(f"the DRC report lists {counted} violations and the route metrics {expected}")
    return counted


def antenna_count(log_text, metrics):
    """Antenna net violations from the last check of the route log, checked against the route metrics."""
    found = ANTENNA_LINE.findall(log_text)
    if not found:
        raise ReportError("no antenna check (ANT-0002) in the route log")
    last = int(found[-1])
    expected = metric_count(metrics, ANTENNA_METRIC)
    if last != expected:
        raise ReportError(f"the route log's last antenna check found {last} nets and the route metrics {expected}")
    return last


def unrouted_count(report_text):
    lines = report_text.splitlines()
    found = UNROUTED_LINE.findall(report_text)
    if len(found) != 1 or not lines or not UNROUTED_LINE.match(lines[0]):
        raise ReportError("the unrouted report does not begin with its one 'unrouted_nets = N' line")
    count = int(found[0])
    names = [line for line in lines[1:] if line.strip()]
    if len(names) != count:
        raise ReportError(f"the unrouted report counts {count} nets and names {len(names)}")
    return count


def violations(reports, logs):
    """DRC, antenna and unrouted-net counts of a routed run, read from its report and log folders."""
    reports = Path(reports)
    logs = Path(logs)
    metrics = route_metrics(logs / "5_2_route.json")
    counts = {
        "drc": drc_count(read_text(reports / "5_route_drc.rpt"), metrics),
        "antenna": antenna_count(read_text(logs / "5_2_route.log"), metrics),
        "unrouted": unrouted_count(read_text(reports / "5_route_unrouted.rpt")),
    }
    counts["total"] = counts["drc"] + counts["antenna"] + counts["unrouted"]
    return counts
