import re
import subprocess
import sys
from pathlib import Path

from linkchan import pattern

ROOT = Path(__file__).resolve().parent.parent


def test_committed_stimulus_is_current():
    result = subprocess.run([sys.executable, "tools/make_stimulus.py", "--check"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_channel_deck_runs_to_the_end_of_the_stream():
    deck = (ROOT / "benches" / "channel.sp").read_text()
    stop = float(re.search(r"^tran \S+ ([0-9.]+)n", deck, re.M).group(1))
    assert abs(stop - pattern.stop_ns()) < 1e-6


def pwl_points(name):
    text = (ROOT / "benches" / "channel_stimulus.inc").read_text()
    block = text.split(f"{name} ")[1].split("+ )")[0]
    return [(float(time), float(level)) for time, level in re.findall(r"\+ ([0-9.]+)n \{(\d)\*vdd\}", block)]


def level_at(points, when):
    level = points[0][1]
    for time, value in points:
        if time <= when:
            level = value
    return level


def test_data_source_carries_the_stream_at_launch_times():
    points = pwl_points("Vdin_src")
    bits = pattern.stream()
    for index, bit in enumerate(bits):
        middle = pattern.launch_ns(index) + pattern.BIT_NS / 2
        assert level_at(points, middle) == bit, index


def test_clock_source_is_high_after_even_edges():
    points = pwl_points("Vclk_src")
    for edge in range(1, 20):
        middle = (edge + 0.5) * pattern.BIT_NS
        assert level_at(points, middle) == (1 if edge % 2 == 0 else 0)
