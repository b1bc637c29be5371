import importlib.util
from pathlib import Path

import numpy as np
import pytest

from linkchan import measure

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("trim_div_post", ROOT / "benches" / "trim_div_post.py")
trim_div_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_div_post)


@pytest.mark.parametrize("start", [3e-3, -3e-3])
def test_time_constant_of_a_known_approach(start):
    when = np.linspace(0, 400e-9, 200)
    error = 0.3e-3 + start * np.exp(-when / 50e-9)
    assert trim_div_post.settling_time_constant(when, error, 0.3e-3) == pytest.approx(50e-9, rel=1e-3)


def test_a_tap_that_drifts_away_fails():
    when = np.linspace(0, 400e-9, 200)
    error = 1e-3 * np.exp(when / 200e-9)
    with pytest.raises(measure.MeasureError):
        trim_div_post.settling_time_constant(when, error, 0.0)


def test_a_tap_already_settled_fails():
    when = np.linspace(0, 400e-9, 200)
    with pytest.raises(measure.MeasureError):
        trim_div_post.settling_time_constant(when, np.full_like(when, 0.2e-3), 0.2e-3)
