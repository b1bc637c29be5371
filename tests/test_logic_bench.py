import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

GOOD = """lane_ctrl_tb: latency 1, 8-bit count, seed 1
trim: complete load and update
FAIL at 40000 ps: pins unchanged before the update
FAIL at 47500 ps: tm stays high while shifting
SUMMARY lane_ctrl_tb cycles 20695 checks 41479 failures 3
lane_ctrl_tb.sv:473: $finish called at 51742500 (1ps)
"""


def test_good_summary_gives_its_failures():
    assert logic.parse_summary(GOOD, "lane_ctrl_tb") == 3


def test_clean_summary_gives_zero():
    text = "SUMMARY lane_ctrl_reset_tb cycles 5003 checks 15021 failures 0\n"
    assert logic.parse_summary(text, "lane_ctrl_reset_tb") == 0


def test_missing_summary_fails():
    text = GOOD.replace("SUMMARY lane_ctrl_tb cycles 20695 checks 41479 failures 3\n", "")
    with pytest.raises(logic.BenchError):
        logic.parse_summary(text, "lane_ctrl_tb")


def test_empty_log_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_summary("", "lane_ctrl_tb")


@pytest.mark.parametrize("line", [
    "SUMMARY lane_ctrl_tb cycles 20695 checks 41479 failures",
    "SUMMARY lane_ctrl_tb cycles 20695 checks 41479 failures x3",
    "SUMMARY lane_ctrl_tb cycles 20695 checks 41479 failures -3",
    "SUMMARY lane_ctrl_tb cycles 20695 checks 41479 failures 3 more",
    "SUMMARY lane_ctrl_tb cycles 20695 failures 3",
    "SUMMARY lane_ctrl_tb cycles 20695 checks 41479 failu",
])
def test_garbled_summary_fails(line):
    with pytest.raises(logic.BenchError):
        logic.parse_summary(line + "\n", "lane_ctrl_tb")


def test_two_summaries_fail():
    with pytest.raises(logic.BenchError):
        logic.parse_summary(GOOD + GOOD, "lane_ctrl_tb")


def test_summary_of_another_testbench_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_summary(GOOD, "lane_ctrl_reset_tb")


def test_bench_that_checked_nothing_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_summary("SUMMARY lane_ctrl_tb cycles 100 checks 0 failures 0\n", "lane_ctrl_tb")


def test_failure_lines_beyond_the_count_fail():
    text = GOOD.replace("failures 3", "failures 1")
    with pytest.raises(logic.BenchError):
        logic.parse_summary(text, "lane_ctrl_tb")


def test_frame_hex_known_answer():
    # PRBS7 of x^7 + x^6 + 1 from all ones starts 1111111 0000001 0000011, and the frame ends in 32
    # ones and 32 zeros. The first bit sits in the least significant place.
    text = logic.frame_hex()
    value = int(text, 16)
    bits = [(value >> index) & 1 for index in range(128)]
    assert len(text) == 32
    assert bits[:21] == [1] * 7 + [0] * 6 + [1] + [0] * 5 + [1, 1]
    assert text[:16] == "00000000ffffffff"


@pytest.fixture
def icarus(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda name: f"/opt/icarus/bin/{name}")


def fake_runs(logs):
    """subprocess.run stand-in: every compile passes, and each vvp run prints the next log."""
    outputs = iter(logs)

    def run(command, **_):
        if Path(command[0]).name == "vvp":
            return subprocess.CompletedProcess(command, 0, next(outputs), "")
        return subprocess.CompletedProcess(command, 0, "", "")
    return run


def summaries(failures):
    return [f"SUMMARY {testbench} cycles 10 checks 20 failures {count}\n"
            for (testbench, _, _), count in zip(logic.RUNS, failures)]


def test_main_adds_the_failures_of_every_run(icarus, monkeypatch, capsys):
    monkeypatch.setattr(logic.subprocess, "run", fake_runs(summaries([2, 0, 1, 4])))
    assert logic.main() == 0
    assert capsys.readouterr().out.splitlines()[-1] == "failures = 7"


def test_main_prints_no_figure_when_a_summary_is_missing(icarus, monkeypatch, capsys):
    logs = summaries([0, 0, 0, 0])
    logs[2] = "lane_ctrl_tb: latency 4, 8-bit count, seed 3\n"
    monkeypatch.setattr(logic.subprocess, "run", fake_runs(logs))
    assert logic.main() != 0
    assert "failures =" not in capsys.readouterr().out


def test_main_prints_no_figure_when_the_simulator_crashes(icarus, monkeypatch, capsys):

    def run(command, **_):
        code = 134 if Path(command[0]).name == "vvp" else 0
        return subprocess.CompletedProcess(command, code, summaries([0])[0], "")
    monkeypatch.setattr(logic.subprocess, "run", run)
    assert logic.main() != 0
    assert "failures =" not in capsys.readouterr().out


def test_main_prints_no_figure_when_compilation_fails(icarus, monkeypatch, capsys):

    def run(command, **_):
        return subprocess.CompletedProcess(command, 2, "", "syntax error")
    monkeypatch.setattr(logic.subprocess, "run", run)
    assert logic.main() != 0
    assert "failures =" not in capsys.readouterr().out


def test_main_prints_no_figure_without_icarus(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    assert logic.main() != 0
    assert "failures =" not in capsys.readouterr().out
