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
HALF = 1.25e-9


def synthetic(bump=-0.01):
    """r1 moves by bump from 0.25 ns before to 0.05 ns after each opening of a reference switch; the
    switches of the two halves open in turn every 1.25 ns."""
    time = np.arange(0, 50e-9, 5e-12)
    r1 = np.full_like(time, 0.3)
    tracks = [np.zeros_like(time), np.zeros_like(time)]
    for index in range(40):
        edge = 0.6e-9 + index * HALF
        r1[(time > edge - 0.25e-9) & (time <= edge + 0.05e-9)] += bump
        track = tracks[index % 2]
        track[(time > edge - 1.0e-9) & (time <= edge)] = VDD
    return {"time": time, "v(r1)": r1, "v(r0)": np.zeros_like(time),
            tap_post.TRACKS[0]: tracks[0], tap_post.TRACKS[1]: tracks[1]}


def test_ripple_error_known_answer():
    # the sampled midpoint is 5 mV low and the average 5 mV x 0.3/1.25 low
    result = tap_post.figures(synthetic(-0.01), VDD)
    assert result["tap_ripple_error_mv"] == pytest.approx(3.8, abs=0.05)
    assert result["sampled_midpoint_mv"] == pytest.approx(145.0, abs=0.1)


def test_ripple_error_keeps_its_sign():
    assert tap_post.figures(synthetic(+0.01), VDD)["tap_ripple_error_mv"] == pytest.approx(-3.8, abs=0.05)


def test_steady_references_give_no_error():
    assert tap_post.figures(synthetic(0.0), VDD)["tap_ripple_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_no_switch_openings_fail():
    waves = synthetic()
    waves[tap_post.TRACKS[1]] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        tap_post.figures(waves, VDD)
