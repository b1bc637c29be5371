"""Channel model equations"""
import math
from dataclasses import replace

import pytest
from scipy.stats import norm

from linkchan import model


def parameters(**changes):
    base = dict(swing=0.30, anchor=0.28, anchor_vd=0.13, gain=1.0, ones=(0.30, 0.28), zeros=(0.0, 0.05),
                offsets=(-0.004, 0.002), noise=0.001)
    base.update(changes)
    return model.Parameters(**base)


def test_sampled_differential_from_the_anchor():
    assert model.sampled_differential(0.30, parameters()) == pytest.approx(0.15)
    assert model.sampled_differential(0.30, parameters(gain=0.5)) == pytest.approx(0.14)
    assert model.sampled_differential(0.0, parameters()) == pytest.approx(-0.15)
    assert model.sampled_differential(0.0, parameters(gain=0.5)) == pytest.approx(-0.01)
    assert model.sampled_differential(0.28, parameters(anchor_vd=0.1)) == pytest.approx(0.1)


def test_smallest_vd_takes_the_narrower_opening():
    p = parameters()
    assert model.smallest_one(p) == pytest.approx(0.13)
    assert model.smallest_zero(p) == pytest.approx(-0.10)
    assert model.smallest_vd(p) == pytest.approx(0.10)
    flipped = parameters(ones=(0.28, 0.22), zeros=(0.05, 0.0))
    assert model.smallest_vd(flipped) == pytest.approx(0.07)


def test_eye_margin_takes_the_worse_offset_in_either_order():
    assert model.eye_margin(parameters()) == pytest.approx(0.10 - 0.004 - 0.007)
    assert model.eye_margin(parameters(offsets=(0.002, -0.004))) == pytest.approx(0.089)
    assert model.eye_margin(parameters(noise=0.002)) == pytest.approx(0.10 - 0.004 - 0.014)


def test_bit_error_signs():
    assert math.exp(model.bit_error_log(0.05, 0.0, 0.01, 1)) == pytest.approx(norm.sf(5), rel=1e-6)
    assert math.exp(model.bit_error_log(0.05, 0.01, 0.01, 1)) == pytest.approx(norm.sf(4), rel=1e-6)
    assert math.exp(model.bit_error_log(-0.05, 0.01, 0.01, 0)) == pytest.approx(norm.sf(6), rel=1e-6)
    assert math.exp(model.bit_error_log(-0.05, -0.01, 0.01, 0)) == pytest.approx(norm.sf(4), rel=1e-6)


def test_error_rate_is_the_mean_over_bits_at_the_worse_amplifier():
    p = parameters(anchor=0.15, anchor_vd=0.05, ones=(0.15,), zeros=(-0.75,), offsets=(0.0, -0.01), noise=0.01)
    expected = (norm.sf(5) + norm.sf(80)) / 2
    assert model.error_rate_log10(p) == pytest.approx(math.log10(expected), abs=1e-6)
    swapped = replace(p, offsets=(-0.01, 0.0))
    assert model.error_rate_log10(swapped) == pytest.approx(math.log10(expected), abs=1e-6)


def test_sampler_gain():
    assert model.sampler_gain(0.30, 0.0, 0.148, -0.140) == pytest.approx(0.96)
    assert model.sampler_gain(0.0, 0.30, -0.140, 0.148) == pytest.approx(0.96)
    with pytest.raises(model.ModelError):
        model.sampler_gain(0.2, 0.2, 0.1, 0.1)


def test_agreement():
    assert model.error_pct(0.090, 0.100) == pytest.approx(10)
    assert model.error_pct(0.110, 0.100) == pytest.approx(10)
    for measured in (0.0, float("nan")):
        with pytest.raises(model.ModelError):
            model.error_pct(0.1, measured)


@pytest.mark.parametrize("changes", [
    {"noise": float("nan")}, {"noise": 0.0}, {"ones": ()}, {"zeros": ("0.1",)}, {"gain": 0.0},
    {"gain": 3.0}, {"swing": -0.1}, {"offsets": (float("inf"),)}, {"anchor_vd": None},
])
def test_garbled_parameters_fail(changes):
    with pytest.raises(model.ModelError):
        parameters(**changes)


def test_missing_parameter_fails():
    with pytest.raises(TypeError):
        model.Parameters(swing=0.3, anchor=0.28, anchor_vd=0.13, gain=1.0, ones=(0.3,), zeros=(0.0,),
                         offsets=(0.0,))
