import numpy as np
import pytest

from linkchan import measure

VDD = 1.2
STEP = 1e-12


def pulse(time, start, stop, high=VDD):
    return np.where((time >= start) & (time < stop), high, 0.0)


def one_decision(residual=0.0, kick=0.0, back=0.0):
    """hd, h1, h0, shr, ev and the switch phase of one decision with known answers."""
    time = np.arange(0, 3e-9, STEP)
    trk = pulse(time, 0, 0.2e-9) + pulse(time, 2.5e-9, 3e-9)
    shr = pulse(time, 0.3e-9, 0.5e-9)
    ev = pulse(time, 0.6e-9, 1.8e-9)
    hd = np.full_like(time, 0.10)
    hd[(time >= 0.6e-9) & (time < 1.8e-9)] += kick
    hd[time >= 1.8e-9] += back
    h1 = np.where(time < 0.3e-9, 0.28, 0.14 + residual / 2)
    h0 = np.where(time < 0.3e-9, -0.02, 0.14 - residual / 2)
    return time, hd, h1, h0, shr, ev, trk


def test_share_residual_read_when_evaluation_starts():
    time, hd, h1, h0, shr, ev, trk = one_decision(residual=4e-3)
    assert measure.share_residuals(time, h1, h0, ev, VDD) == pytest.approx([4e-3], abs=1e-6)


def test_share_residual_needs_an_evaluation():
    time, hd, h1, h0, shr, ev, trk = one_decision()
    with pytest.raises(measure.MeasureError):
        measure.share_residuals(time, h1, h0, np.zeros_like(ev), VDD)


@pytest.mark.parametrize("back", [0.0, 2e-3, -5e-3])
def test_hold_return_ignores_the_kick_and_keeps_what_is_left(back):
    time, hd, h1, h0, shr, ev, trk = one_decision(kick=30e-3, back=back)
    items = measure.evaluations(time, hd, h1, h0, shr, ev, VDD)
    assert measure.hold_returns(time, hd, items, trk, VDD) == pytest.approx([abs(back)], abs=1e-6)


def test_hold_return_needs_the_switch_to_close():
    time, hd, h1, h0, shr, ev, trk = one_decision()
    items = measure.evaluations(time, hd, h1, h0, shr, ev, VDD)
    with pytest.raises(measure.MeasureError):
        measure.hold_returns(time, hd, items, np.where(time < 0.2e-9, VDD, 0.0), VDD)


def test_resolve_margin_known_and_unresolved():
    time = np.arange(0, 3e-9, STEP)
    ev = pulse(time, 0.6e-9, 1.6e-9)
    outd = np.clip((time - 1.0e-9) * 4e9, 0, VDD)
    outr = np.zeros_like(time)
    assert measure.resolve_margin(time, outd, outr, ev, VDD, 0, 1e-9) == pytest.approx(0.45e-9, abs=2e-12)
    # swapped outputs part the same way
    assert measure.resolve_margin(time, outr, outd, ev, VDD, 0, 1e-9) == pytest.approx(0.45e-9, abs=2e-12)
    assert measure.resolve_margin(time, outr, outr, ev, VDD, 0, 1e-9) == pytest.approx(-1.0e-9, abs=2e-12)
    with pytest.raises(measure.MeasureError):
        measure.resolve_margin(time, outd, outr, ev, VDD, 2e-9, 3e-9)
