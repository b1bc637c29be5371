import importlib.util
from pathlib import Path

import numpy as np
import pytest

from linkchan import measure, pattern

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("channel_post", ROOT / "benches" / "channel_post.py")
channel_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(channel_post)

VDD = 1.2
STEP = 5e-12


def synthetic(shift_bits=0, lane_ua=200.0, drift=0.0, residual=0.0, low_one=None):
    """Waveforms of an ideal channel: dout carries the stream at the bench's latency.

    The lane current is split 1:2:3:4 over driver, clkgen, core and mux. A residual leaves h1 above
    h0 by that much once the share pulse ends, and low_one gives the data one of one frame bit.
    """
    time = np.arange(0, pattern.stop_ns() * 1e-9, STEP)
    bits = pattern.stream()
    dout = np.zeros_like(time)
    rx = np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = (pattern.read_ns(index + shift_bits) - pattern.BIT_NS / 2) * 1e-9
        dout[time >= start] = bit * VDD
        level = low_one if (low_one is not None and index == pattern.PREAMBLE_BITS + 4) else 0.3
        rx[time >= pattern.launch_ns(index) * 1e-9 + 0.2e-9] = bit * level
    waves = {"time": time, "v(dout)": dout, "v(rx)": rx, "i(vref)": np.full_like(time, -50e-6),
             "v(vdrv)": np.full_like(time, VDD), "v(vref)": np.full_like(time, VDD)}
    for share, current in zip((1, 2, 3, 4), channel_post.BLOCKS.values()):
        waves[current] = np.full_like(time, -lane_ua * share / 10 * 1e-6)
    for phase, names in channel_post.PHASES.items():
        hd, h1, h0, shr, ev = (np.zeros_like(time) for _ in range(5))
        h1 += 0.3
        for index, bit in enumerate(bits):
            edge = pattern.capture_ns(index) * 1e-9
            if (index % 2 == 0) != (phase == 2):
                continue
            share = (time > edge + 0.1e-9) & (time < edge + 0.2e-9)
            evaluate = (time > edge + 0.3e-9) & (time < edge + 1.2e-9)
            shr[share] = VDD
            ev[evaluate] = VDD
            hold = (time > edge) & (time < edge + 1.2e-9)
            hd[hold] = bit * 0.3
            hd[evaluate] += drift
            after = (time > edge + 0.1e-9) & (time < edge + 1.2e-9)
            h1[after] = 0.15 + residual / 2
            h0[after] = 0.15 - residual / 2
        for name, wave in zip(names, (hd, h1, h0, shr, ev)):
            waves[name] = wave
    return waves


def test_ideal_channel_has_no_errors():
    result = channel_post.figures(synthetic(), VDD)
    assert result["errors"] == 0 and result["bits_compared"] == 128
    assert result["read_margin_ns"] == pytest.approx(pattern.BIT_NS / 2, abs=0.01)
    assert result["power_uw"] == pytest.approx(240.0, rel=1e-3)
    assert result["ref_power_uw"] == pytest.approx(60.0, rel=1e-3)
    assert result["swing_mv"] == pytest.approx(300.0, abs=1)
    assert result["vd_min_mv"] == pytest.approx(150.0, abs=1)
    assert result["one_mv"] == pytest.approx(300.0, abs=1)
    assert result["one_mean_mv"] == pytest.approx(300.0, abs=1e-3)
    assert result["one_spread_mv"] == pytest.approx(0.0, abs=1e-3)
    assert result["share_residual_mv"] == pytest.approx(0.0, abs=1e-3)


def test_block_power_is_split_by_supply():
    result = channel_post.figures(synthetic(lane_ua=100.0), VDD)
    assert result["driver_uw"] == pytest.approx(12.0, rel=1e-3)
    assert result["clkgen_uw"] == pytest.approx(24.0, rel=1e-3)
    assert result["core_uw"] == pytest.approx(36.0, rel=1e-3)
    assert result["mux_uw"] == pytest.approx(48.0, rel=1e-3)
    assert result["power_uw"] == pytest.approx(120.0, rel=1e-3)


def test_share_residual_reads_in_millivolts_and_percent():
    result = channel_post.figures(synthetic(residual=0.015), VDD)
    assert result["share_residual_mv"] == pytest.approx(15.0, abs=0.01)
    assert result["share_residual_pct"] == pytest.approx(5.0, abs=0.01)


def test_one_spread_finds_a_low_one():
    bits = pattern.frame()
    assert bits[4] == 1
    result = channel_post.figures(synthetic(low_one=0.24), VDD)
    assert result["one_spread_mv"] == pytest.approx(60.0, abs=0.01)
    assert result["one_mean_mv"] < 300.0
    assert result["one_spread_pct"] > 15.0


def test_one_bit_of_latency_shows_errors():
    assert channel_post.figures(synthetic(shift_bits=1), VDD)["errors"] > 20


def test_late_dout_narrows_the_read_margin():
    late = synthetic()
    late["time"] = late["time"] + 0.4e-9
    late["time"][0] = 0.0
    assert channel_post.figures(late, VDD)["read_margin_ns"] == pytest.approx(pattern.BIT_NS / 2 - 0.4, abs=0.01)


def test_drift_reads_in_percent_of_swing():
    assert channel_post.figures(synthetic(drift=0.015), VDD)["drift_pct"] == pytest.approx(5.0, abs=0.1)


def test_power_scales_with_current():
    assert channel_post.figures(synthetic(lane_ua=400.0), VDD)["power_uw"] == pytest.approx(480.0, rel=1e-3)


def test_missing_vector_fails(tmp_path):
    from linkchan.waves import WaveError, read_wrdata
    path = tmp_path / "channel.txt"
    path.write_text(" time v(dout)\n 0 0\n 1e-9 1\n")
    with pytest.raises(WaveError):
        read_wrdata(path, required=["v(rx)"])


def test_frame_without_decisions_fails():
    waves = synthetic()
    for names in channel_post.PHASES.values():
        waves[names[3]] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        channel_post.figures(waves, VDD)
