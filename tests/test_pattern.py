import pytest

from linkchan import pattern


def test_prbs7_first_bits():
    # hand-stepped register from all ones: seven ones out, then the feedback of stages 7 and 6
    assert pattern.prbs7(24) == [1] * 7 + [0] * 6 + [1] + [0] * 5 + [1, 1] + [0] * 3


def test_prbs7_recurrence_and_period():
    bits = pattern.prbs7(300)
    for n in range(7, 300):
        assert bits[n] == bits[n - 6] ^ bits[n - 7]
    assert bits[:127] == bits[127:254]
    assert sum(bits[:127]) == 64


def test_prbs7_rejects_zero_seed():
    import pytest
    with pytest.raises(ValueError):
        pattern.prbs7(8, seed=0)


def test_frame_layout():
    bits = pattern.frame()
    assert len(bits) == 128
    assert bits[:64] == pattern.prbs7(64)
    assert bits[64:96] == [1] * 32 and bits[96:] == [0] * 32


def test_timing_orders_launch_before_capture():
    for index in (0, 5, 100):
        assert abs(pattern.capture_ns(index) - pattern.launch_ns(index) - (pattern.BIT_NS - pattern.LAUNCH_NS)) < 1e-9
    assert pattern.stream()[pattern.frame_range().start:pattern.frame_range().stop] == pattern.frame()


def test_prbs_window_spans_the_64_prbs_bits():
    start, stop = pattern.prbs_window_ns()
    assert start == pytest.approx(21.35)
    assert stop == pytest.approx(101.35)
    assert stop - start == pytest.approx(pattern.PRBS_BITS * pattern.BIT_NS)
