import numpy as np
import pytest

from linkchan import measure


def square(time, period, high, delay=0.0):
    return np.where(((time - delay) % period) < period / 2, high, 0.0)


def test_crossings_distinguish_edges():
    time = np.linspace(0, 10e-9, 10001)
    wave = square(time, 4e-9, 1.2, delay=1e-9)
    rises = measure.crossings(time, wave, 0.6, "rise")
    falls = measure.crossings(time, wave, 0.6, "fall")
    assert np.allclose(rises, [1e-9, 5e-9, 9e-9], atol=2e-12)
    assert np.allclose(falls, [3e-9, 7e-9], atol=2e-12)


def test_error_count_known_answer():
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    time = np.linspace(0, 8e-9, 8001)
    dout = np.repeat(np.array(bits, float) * 1.2, 1000)
    dout = np.append(dout, 0.0)
    centres = [(k + 0.5) * 1e-9 for k in range(8)]
    assert measure.count_errors(time, dout, bits, centres, 0.6) == (0, 8)
    flipped = [1 - bit for bit in bits]
    assert measure.count_errors(time, dout, flipped, centres, 0.6) == (8, 8)
    # a one-bit shift in latency shows up as errors
    late = [(k + 1.5) * 1e-9 for k in range(7)]
    assert measure.count_errors(time, dout, bits[:7], late, 0.6)[0] == 5


def test_error_count_needs_samples_inside_wave():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.count_errors(time, time, [1], [2e-9], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.count_errors(time, time, [], [], 0.5)


def test_average_power_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    voltage = np.full_like(time, 1.2)
    current = np.where(time < 5e-9, -100e-6, -300e-6)
    assert measure.average_power(time, current, voltage, 0, 5e-9) == pytest.approx(120e-6, rel=5e-3)
    assert measure.average_power(time, current, voltage, 5e-9, 10e-9) == pytest.approx(360e-6, rel=5e-3)
    assert measure.average_power(time, current, voltage, 0, 10e-9) == pytest.approx(240e-6, rel=1e-2)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, current, voltage, 0, 11e-9)


def hold_waves(steps):
    """Piecewise waveforms of one evaluation with a chosen drift of v(hd)."""
    time = np.linspace(0, 2e-9, 20001)
    shr = np.where((time > 0.2e-9) & (time < 0.4e-9), 1.2, 0.0)
    ev = np.where((time > 0.5e-9) & (time < 1.5e-9), 1.2, 0.0)
    h1 = np.where(time < 0.2e-9, 0.30, 0.15)
    h0 = np.where(time < 0.2e-9, 0.0, 0.15)
    hd = np.full_like(time, 0.05)
    for start, value in steps:
        hd = np.where(time >= start, value, hd)
    return time, hd, h1, h0, shr, ev


def test_evaluation_known_answer():
    time, hd, h1, h0, shr, ev = hold_waves([(0.8e-9, 0.062)])
    (item,) = measure.evaluations(time, hd, h1, h0, shr, ev, 1.2)
    assert item.swing == pytest.approx(0.30, abs=1e-6)
    assert item.held == pytest.approx(-0.10, abs=1e-6)
    assert item.drift == pytest.approx(0.012, abs=1e-6)
    assert measure.drift_percent([item]) == pytest.approx(4.0, abs=1e-3)


def test_residual_at_the_start_of_evaluation():
    time, hd, h1, h0, shr, ev = hold_waves([])
    h1 = np.where(time >= 0.5e-9, 0.16, h1)
    h0 = np.where(time >= 0.5e-9, 0.14, h0)
    (item,) = measure.evaluations(time, hd, h1, h0, shr, ev, 1.2)
    assert item.residual == pytest.approx(0.02, abs=1e-6)
    assert measure.residual_percent([item]) == pytest.approx(20 / 3, abs=1e-3)


def test_residual_picks_worst_in_either_order():
    small = measure.Evaluation(0, 0, 0, 0.3, 0.3, 0.1, 0.0, 0.003)
    large = measure.Evaluation(0, 0, 0, 0.2, 0.3, 0.1, 0.0, 0.010)
    assert measure.residual_percent([small, large]) == pytest.approx(5.0)
    assert measure.residual_percent([large, small]) == pytest.approx(5.0)


def test_spread_known_answer():
    mean, width, departure = measure.spread([0.30, 0.27, 0.33])
    assert mean == pytest.approx(0.30)
    assert width == pytest.approx(0.06)
    assert departure == pytest.approx(10.0)
    assert measure.spread([0.33, 0.30, 0.27])[1] == pytest.approx(0.06)
    with pytest.raises(measure.MeasureError):
        measure.spread([])
    with pytest.raises(measure.MeasureError):
        measure.spread([-0.1, -0.2])


def test_drift_ignores_change_after_evaluation():
    time, hd, h1, h0, shr, ev = hold_waves([(1.7e-9, 0.3)])
    (item,) = measure.evaluations(time, hd, h1, h0, shr, ev, 1.2)
    assert item.drift == pytest.approx(0.0, abs=1e-9)


def test_drift_picks_worst_in_either_order():
    small = measure.Evaluation(0, 0, 0, 0.3, 0.3, 0.1, 0.003)
    large = measure.Evaluation(0, 0, 0, 0.2, 0.3, 0.1, 0.010)
    assert measure.drift_percent([small, large]) == pytest.approx(5.0)
    assert measure.drift_percent([large, small]) == pytest.approx(5.0)


def test_evaluation_needs_a_share_pulse():
    time = np.linspace(0, 1e-9, 101)
    flat = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.evaluations(time, flat, flat, flat, flat, flat, 1.2)
