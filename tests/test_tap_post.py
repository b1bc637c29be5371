import importlib.util
from pathlib import Path

import numpy as np
import pytest

from linkchan import measure

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("tap_post", ROOT / "benches" / "tap_post.py")
tap_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tap_post)

VDD = 1.2


def synthetic(error_one=0.002, error_two=0.004, tap_slope=0.0, tap_offset=0.0):
    """Trim-mode waveforms: each half holds hd this far above the shared midpoint of 0.15 V."""
    time = np.arange(0, 60e-9, 5e-12)
    waves = {"time": time, tap_post.TAP: 0.15 + tap_offset + tap_slope * (time - 30e-9),
             "v(r1)": np.full_like(time, 0.3), "v(r0)": np.zeros_like(time)}
    for phase, error in ((1, error_one), (2, error_two)):
        hd, h1, h0, shr, ev = (np.zeros_like(time) for _ in range(5))
        h1 += 0.3
        offset = 0.0 if phase == 1 else 1.25e-9
        for cycle in range(24):
            edge = cycle * 2.5e-9 + offset
            share = (time > edge + 0.1e-9) & (time < edge + 0.2e-9)
            after = (time > edge + 0.1e-9) & (time < edge + 1.2e-9)
            shr[share] = VDD
            ev[(time > edge + 0.3e-9) & (time < edge + 1.2e-9)] = VDD
            h1[after] = 0.15
            h0[after] = 0.15
            hd[after] = 0.15 + error
        for name, wave in zip(tap_post.PHASES[phase], (hd, h1, h0, shr, ev)):
            waves[name] = wave
    return waves


def test_tap_error_is_the_mean_held_differential():
    result = tap_post.figures(synthetic(), VDD)
    assert result["tap_error_mv"] == pytest.approx(3.0, abs=0.05)
    assert result["tap_error_worst_mv"] == pytest.approx(4.0, abs=0.05)
    assert result["tap_drift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["tap_offset_mv"] == pytest.approx(0.0, abs=1e-6)


def test_tap_error_keeps_its_sign_and_worst_in_either_order():
    result = tap_post.figures(synthetic(-0.004, -0.002), VDD)
    assert result["tap_error_mv"] == pytest.approx(-3.0, abs=0.05)
    assert result["tap_error_worst_mv"] == pytest.approx(4.0, abs=0.05)


def test_tap_drift_reads_the_change_over_the_window():
    result = tap_post.figures(synthetic(tap_slope=0.1 / 1e-6), VDD)
    assert result["tap_drift_mv"] == pytest.approx(2.5, abs=0.1)
    assert result["tap_offset_mv"] == pytest.approx(1.5, abs=0.05)


def test_tap_offset_keeps_its_sign():
    assert tap_post.figures(synthetic(tap_offset=-0.002), VDD)["tap_offset_mv"] == pytest.approx(-2.0, abs=1e-3)


def test_no_decisions_fails():
    waves = synthetic()
    for names in tap_post.PHASES.values():
        waves[names[3]] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        tap_post.figures(waves, VDD)
