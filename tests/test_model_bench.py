"""Levels of the model bench"""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

from linkchan import measure, pattern  # noqa: E402


def test_completed_run_repeats_each_half():
    levels = [0.028, 0.022, -0.0023, -0.0034, -0.00465, -0.00496, -0.00465, -0.00496]
    run = model_bench.completed_run(levels, 12)
    assert run[:8] == levels
    assert run[8:] == [-0.00465, -0.00496, -0.00465, -0.00496]


def test_completed_run_waits_for_the_repeat():
    # the last pair still moves by 0.1 mV, so the run must go on
    assert model_bench.completed_run([0.028, 0.022, -0.0023, -0.0034, -0.0045, -0.0049], 32) is None
    assert model_bench.completed_run([0.001, 0.002, 0.003, 0.002, 0.00303], 32) is None


def test_completed_run_of_full_length_is_kept():
    levels = list(np.linspace(0.0, 0.01, 32))
    assert model_bench.completed_run(levels, 32) == pytest.approx(levels)


@pytest.mark.parametrize("levels", [[0.0, 0.0, 0.0], [0.0, float("nan"), 0.0, 0.0]])
def test_completed_run_refuses_too_few_or_garbled_levels(levels):
    with pytest.raises(measure.MeasureError):
        model_bench.completed_run(levels, 32)


def synthetic_halves(indices, delay_ns=0.2, vdd=1.2):
    """trk of each half falls delay_ns after the capture edges of its bits; hd of half h holds
    h/10 + index/1000 V around each fall."""
    time_s = np.arange(0.0, 200e-9, 5e-12)
    trk = {1: np.full_like(time_s, vdd), 2: np.full_like(time_s, vdd)}
    hold = {1: np.zeros_like(time_s), 2: np.zeros_like(time_s)}
    for index in indices:
        half = 2 if pattern.clock_high(index + 2) else 1
        fall = (pattern.capture_ns(index) + delay_ns) * 1e-9
        window = (time_s > fall - 0.3e-9) & (time_s < fall + 0.3e-9)
        trk[half][(time_s >= fall) & (time_s < fall + 0.5e-9)] = 0.0
        hold[half][window] = half / 10 + index / 1000
    return time_s, trk, hold


def test_held_levels_read_each_bit_from_its_own_half():
    indices = range(16, 24)
    time_s, trk, hold = synthetic_halves(indices)
    held = model_bench.held_levels(time_s, trk, hold, indices, 1.2)
    expected = [(2 if pattern.clock_high(index + 2) else 1) / 10 + index / 1000 for index in indices]
    assert held == pytest.approx(expected, abs=1e-9)
    assert len(set(round(value, 1) for value in held)) == 2


def test_held_levels_fail_when_a_sampler_does_not_open():
    indices = range(16, 24)
    time_s, trk, hold = synthetic_halves(indices, delay_ns=0.8)
    with pytest.raises(measure.MeasureError):
        model_bench.held_levels(time_s, trk, hold, indices, 1.2)
