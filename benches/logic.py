#!/usr/bin/env python3
"""lane_ctrl against its reference model, and its reset test, in Icarus"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from linkchan.pattern import frame  # noqa: E402

RTL = ROOT / "rtl" / "lane_ctrl.sv"
TESTS = ROOT / "tests" / "logic"
MODEL = TESTS / "lane_ctrl_model.sv"
TIMEOUT_S = 600

# Each run: testbench, its sources after the testbench, and its parameters. The 4-bit count makes
# the saturation reachable, which 128 bits never reach in 8 bits.
RUNS = [
    ("lane_ctrl_tb", [MODEL, RTL], {"LATENCY": 1, "ERROR_BITS": 8, "SEED": 1}),
    ("lane_ctrl_tb", [MODEL, RTL], {"LATENCY": 0, "ERROR_BITS": 4, "SEED": 2}),
    ("lane_ctrl_tb", [MODEL, RTL], {"LATENCY": 4, "ERROR_BITS": 8, "SEED": 3}),
    ("lane_ctrl_reset_tb", [RTL], {"LATENCY": 1, "ERROR_BITS": 8, "SEED": 7}),
]

SUMMARY = re.compile(r"SUMMARY (\S+) cycles (\d+) checks (\d+) failures (\d+)")


class BenchError(Exception):
    pass


def parse_summary(text, testbench):
    """Failures from a testbench's log. A missing, garbled or empty summary raises BenchError."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("SUMMARY")]
    if not lines:
        raise BenchError(f"{testbench} printed no summary")
    if len(lines) > 1:
        raise BenchError(f"{testbench} printed {len(lines)} summaries")
    match = SUMMARY.fullmatch(lines[0])
    if not match:
        raise BenchError(f"{testbench} summary unreadable: {lines[0]!r}")
    name, cycles, checks, failures = match.group(1), int(match.group(2)), int(match.group(3)), int(match.group(4))
    if name != testbench:
        raise BenchError(f"summary of {name} where {testbench} was run")
    if cycles == 0 or checks == 0:
        raise BenchError(f"{testbench} checked nothing ({cycles} cycles, {checks} checks)")

    # A failure line under a clean summary means that the count is wrong.
    reported = sum(1 for line in text.splitlines() if line.startswith("FAIL"))
    if reported > failures:
        raise BenchError(f"{testbench} shows {reported} failure lines but counts {failures}")
    return failures


def frame_hex():
    """The frame as one hex number, its first bit in the least significant place."""
    return format(sum(bit << index for index, bit in enumerate(frame())), "032x")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found")
    return path


def run_one(work, index, testbench, sources, parameters, iverilog, vvp):
    label = f"latency {parameters['LATENCY']}, {parameters['ERROR_BITS']}-bit count, seed {parameters['SEED']}"
    print(f"logic: compiling {testbench} ({label})", flush=True)
    image = work / f"{testbench}_{index}.vvp"
    command = [iverilog, "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)]
    command += [f"-P{testbench}.{key}={value}" for key, value in parameters.items()]
    command += [str(TESTS / f"{testbench}.sv")] + [str(source) for source in sources]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    (work / f"{testbench}_{index}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog failed on {testbench} (exit {compiled.returncode})")

    print(f"logic: running {testbench}", flush=True)
    simulated = subprocess.run([vvp, "-n", str(image), f"+frame={frame_hex()}"], capture_output=True,
                               text=True, timeout=TIMEOUT_S)
    log = work / f"{testbench}_{index}.log"
    log.write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp stopped on {testbench} (exit {simulated.returncode}), see {log}")
    failures = parse_summary(simulated.stdout, testbench)
    for line in simulated.stdout.splitlines():
        if line.startswith(("FAIL", "random:")):
            print(f"  {line}", flush=True)
    print(f"logic: {testbench} ({label}) has {failures} failures", flush=True)
    return failures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    try:
        iverilog, vvp = tool("iverilog"), tool("vvp")
        total = sum(run_one(work, index, testbench, sources, parameters, iverilog, vvp)
                    for index, (testbench, sources, parameters) in enumerate(RUNS))
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic: ERROR {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
