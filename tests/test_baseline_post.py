import importlib.util
from pathlib import Path

import numpy as np
import pytest

from linkchan import pattern
from linkchan.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("baseline_post", ROOT / "benches" / "baseline_post.py")
baseline_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(baseline_post)

VDD = 1.2
STEP = 5e-12


def synthetic(flip=None, swap=False, driver_ua=100.0, flops_ua=20.0):
    """Ideal flip-flop outputs: each holds the bit captured at its own edges for a clock period."""
    time = np.arange(0, pattern.stop_ns() * 1e-9, STEP)
    rise = np.zeros_like(time)
    fall = np.zeros_like(time)
    for index, bit in enumerate(pattern.stream()):
        if index == flip:
            bit = 1 - bit
        edge = index + 2
        output = rise if pattern.clock_high(edge) else fall
        output[time >= (pattern.capture_ns(index) + 0.15) * 1e-9] = bit * VDD
    if swap:
        rise, fall = fall, rise
    return {"time": time, "v(q_rise)": rise, "v(q_fall)": fall, "v(rx)": rise,
            "v(vdrv)": np.full_like(time, VDD), "i(vdrv)": np.full_like(time, -driver_ua * 1e-6),
            "i(vrx)": np.full_like(time, -flops_ua * 1e-6)}


def test_ideal_receiver_has_no_errors_and_known_power():
    result = baseline_post.figures(synthetic(), VDD)
    assert result["errors"] == 0
    assert result["bits_compared"] == 128
    assert result["power_uw"] == pytest.approx(144.0, rel=1e-3)
    assert result["driver_uw"] == pytest.approx(120.0, rel=1e-3)
    assert result["energy_fj_bit"] == pytest.approx(180.0, rel=1e-3)


def test_one_wrong_bit_is_counted_once():
    assert baseline_post.figures(synthetic(flip=pattern.PREAMBLE_BITS + 3), VDD)["errors"] == 1


def test_swapped_flip_flops_give_errors():
    assert baseline_post.figures(synthetic(swap=True), VDD)["errors"] > 20


def test_missing_trace_fails(tmp_path):
    path = tmp_path / "baseline.txt"
    path.write_text("time v(q_rise)\n0 0\n1e-9 1.2\n")
    with pytest.raises(Exception):
        read_wrdata(path, required=["v(q_rise)", "v(q_fall)", "v(vdrv)", "i(vdrv)", "i(vrx)"])
