#!/usr/bin/env python3
"""Lane control through the stock flow"""
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from linkchan.flow_reports import (ReportError, constraint_problems, corner_slacks,  # noqa: E402
                                   limit_violators, read_text, violations, worst_corner)

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow" / "lane_ctrl" / "config.mk"
SDC = ROOT / "flow" / "lane_ctrl" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
RTL = ROOT / "rtl" / "lane_ctrl.sv"
CORNERS = ("slow", "fast")
THREADS = "2"
STAGE = re.compile(r"^Running (\S+), stage (\S+)")


class FlowError(Exception):
    pass


def work_folder():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    return Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"


def make_command(work, *targets):
    return ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={THREADS}", *targets]


def flow_variables(work, names):
    """Values of the flow's own variables, as its Makefile sets them for this design."""
    result = subprocess.run(make_command(work, *[f"print-{name}" for name in names]) + ["-s"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make print failed: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow sets no {', '.join(missing)}")
    return values


def run_flow(work):
    """Runs the flow through the final report, printing each stage as it starts."""
    log_path = work / "flow.log"
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(make_command(work, "finish"), stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            stage = STAGE.match(line)
            if stage:
                print(f"  {time.monotonic() - start:5.0f} s  {stage.group(2)} ({stage.group(1)})", flush=True)
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {process.returncode}, see {log_path}")
    return time.monotonic() - start


def time_corner(work, corner, liberty, results):
    """Times the routed database with one corner's Liberty loaded and returns its worst slacks."""
    if len(liberty) != 1:
        raise FlowError(f"the {corner} corner has {len(liberty)} Liberty files, the timing script reads one")
    environment = dict(os.environ, TIMING_CORNER=corner, TIMING_LIBERTY=liberty[0],
                       TIMING_ODB=str(results / "6_final.odb"), TIMING_SPEF=str(results / "6_final.spef"),
                       TIMING_SDC=str(SDC))
    log_path = work / f"timing_{corner}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["openroad", "-no_init", "-threads", THREADS, "-exit", str(TIMING)],
                                stdout=log, stderr=subprocess.STDOUT, env=environment, cwd=work)
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} stopped with exit code {result.returncode}, see {log_path}")
    text = read_text(log_path)
    problems = constraint_problems(text, corner)
    if problems:
        raise FlowError(f"check_setup at {corner}: " + "; ".join(problems[:5]))
    figures = corner_slacks(text)
    figures["limits"] = limit_violators(text, corner)
    return figures


def design_size(logs):
    """Cell count and areas from the final report's metrics."""
    metrics = json.loads(read_text(logs / "6_report.json"))
    keys = {"cells": "finish__design__instance__count__stdcell",
            "cell_area_um2": "finish__design__instance__area__stdcell",
            "core_area_um2": "finish__design__core__area",
            "die_area_um2": "finish__design__die__area"}
    missing = [key for key in keys.values() if key not in metrics]
    if missing:
        raise ReportError(f"the final report has no {', '.join(missing)}")
    return {name: metrics[key] for name, key in keys.items()}


def main():
    if not RTL.is_file():
        raise FlowError(f"missing {RTL}")
    work = work_folder()

    # Start from an empty folder, so every figure comes from this run
    print(f"flow: working in {work}", flush=True)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(work, names)
    results, reports, logs = (Path(variables[name][0]) for name in names[:3])

    # Run the flow
    print(f"flow: synthesis to final report on {THREADS} threads", flush=True)
    seconds = run_flow(work)
    print(f"flow: done in {seconds:.0f} s", flush=True)

    # Time each corner alone
    slacks = {}
    for corner in CORNERS:
        print(f"timing: {corner} corner", flush=True)
        slacks[corner] = time_corner(work, corner, variables[f"{corner.upper()}_LIB_FILES"], results)
        print(f"timing: {corner} setup {slacks[corner]['setup']:.4f} ns, hold {slacks[corner]['hold']:.4f} ns, "
              f"{len(slacks[corner]['limits'])} pins over a slew, capacitance or fanout limit", flush=True)
        for pin in slacks[corner]["limits"]:
            print(f"timing: {corner} over a limit: {pin}", flush=True)

    # Count violations
    print("route: reading DRC, antenna and unrouted-net reports", flush=True)
    counts = violations(reports, logs)
    print(f"route: {counts['drc']} DRC, {counts['antenna']} antenna, {counts['unrouted']} unrouted", flush=True)
    size = design_size(logs)

    # Figures
    setup_corner, setup = worst_corner(slacks, "setup")
    hold_corner, hold = worst_corner(slacks, "hold")
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {counts['total']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")
    print(f"limit_violations = {max(len(slacks[corner]['limits']) for corner in CORNERS)}")
    print(f"drc_violations = {counts['drc']}")
    print(f"antenna_violations = {counts['antenna']}")
    print(f"unrouted_nets = {counts['unrouted']}")
    print(f"cells = {size['cells']}")
    print(f"cell_area_um2 = {size['cell_area_um2']:.1f}")
    print(f"die_area_um2 = {size['die_area_um2']:.1f}")
    print(f"flow_seconds = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, ReportError, OSError) as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
