import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("offset", ROOT / "benches" / "offset.py")
offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset)


def test_distance_is_exact_for_one_exponential():
    settled, start, tau, period = 0.1535, 0.1500, 50.0, 2.5
    levels = [settled + (start - settled) * math.exp(-k * period / tau) for k in range(8)]
    for k in range(1, 8):
        distance = offset.distance_to_steady(levels[k] - levels[k - 1], period, tau)
        assert distance == pytest.approx(abs(levels[k] - settled), rel=1e-9)


def test_distance_ignores_the_direction_and_grows_with_tau():
    assert offset.distance_to_steady(-1e-4) == offset.distance_to_steady(1e-4)
    assert offset.distance_to_steady(1e-4, tau_ns=100.0) > 1.9 * offset.distance_to_steady(1e-4, tau_ns=50.0)


def test_state_keeps_circuit_nodes_only():
    names = ["time", "tap", "xdiv.hf", "n.xdiv.xr1.nr1#i1", "vdd", "clk_src", "r1_src", "i(vdd)",
             "xs1.xcd1.1", "vclk#branch"]
    assert offset.state_nodes(names) == ["tap", "xdiv.hf", "xs1.xcd1.1"]


def test_state_file_is_committed_and_complete():
    text = offset.STATE.read_text()
    assert text.startswith("* Periodic steady state")
    lines = [line for line in text.splitlines() if line.startswith(".ic ")]
    assert any(line.startswith(".ic v(tap)=") for line in lines)
    assert len(lines) > 100
