import importlib.util
from pathlib import Path

import numpy as np
import pytest

from linkchan import measure, pattern, timing

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("channel_post", ROOT / "benches" / "channel_post.py")
channel_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(channel_post)

VDD = 1.2
STEP = 5e-12
CASE_TABLES = timing.read_constraints((ROOT / "tests" / "cases" / "flop.lib").read_text(), "case_ff")
# 0 to 100% in 1/0.6 x 0.1 ns: 20 to 80% in 0.1 ns, the first index of the case tables
RAMP = 0.1e-9 / 0.6
DECIDE_NS = 0.6
OUTPUT_NS = 0.4
TAKE_NS = 0.2


def levels(time, changes):
    """A logic signal from (time, level) changes in time order, with linear edges of RAMP."""
    wave = np.zeros_like(time)
    level = 0.0
    for when, target in changes:
        if target == level:
            continue
        share = np.clip((time - (when - RAMP / 2)) / RAMP, 0, 1)
        wave = np.where(time >= when - RAMP / 2, level + (target - level) * share, wave)
        level = target
    return wave


def synthetic(shift_bits=0, lane_ua=200.0, drift=0.0, residual=0.0, low_one=None, output_ns=OUTPUT_NS):
    """Waveforms of an ideal channel with the registered output.

    Bit `index` is sampled at edge m = index + 2, decided DECIDE_NS later, registered at edge m + 2,
    passed to dout output_ns after edge m + 3, and taken by the datapath flip-flop at edge m + 4,
    whose output follows TAKE_NS later. The lane current is split 1:2:3:4:5 over driver, clkgen, core,
    mux and register. A residual leaves h1 above h0 by that much once the share pulse ends, and
    low_one gives the data one of one frame bit.
    """
    time = np.arange(0, pattern.stop_ns() * 1e-9, STEP)
    bits = pattern.stream()
    edges = int(pattern.stop_ns() / pattern.BIT_NS) + 1
    clock = levels(time, [(m * pattern.BIT_NS * 1e-9, VDD if m % 2 == 0 else 0.0) for m in range(edges)])
    clock_b = VDD - clock
    changes = {"q1": [], "q2": [], "dout": [], "rise": [], "fall": []}
    for index, bit in enumerate(bits):
        m = pattern.edge_number(pattern.capture_ns(index + shift_bits))
        level = bit * VDD
        changes["q1" if m % 2 else "q2"].append(((m * pattern.BIT_NS + DECIDE_NS) * 1e-9, level))
        changes["dout"].append((((m + 3) * pattern.BIT_NS + output_ns) * 1e-9, level))
        changes["fall" if m % 2 else "rise"].append((((m + 4) * pattern.BIT_NS + TAKE_NS) * 1e-9, level))
    rx = np.zeros_like(time)
    for index, bit in enumerate(bits):
        level = low_one if (low_one is not None and index == pattern.PREAMBLE_BITS + 4) else 0.3
        rx[time >= pattern.launch_ns(index) * 1e-9 + 0.2e-9] = bit * level
    waves = {"time": time, "v(dout)": levels(time, sorted(changes["dout"])), "v(rx)": rx,
             "i(vref)": np.full_like(time, -50e-6), "v(vdrv)": np.full_like(time, VDD),
             "v(vref)": np.full_like(time, VDD), "v(clk)": clock, "v(clk_b)": clock_b, "v(xreg.clk1)": clock_b,
             "v(q1)": levels(time, sorted(changes["q1"])), "v(q2)": levels(time, sorted(changes["q2"])),
             "v(taken_rise)": levels(time, sorted(changes["rise"])),
             "v(taken_fall)": levels(time, sorted(changes["fall"]))}
    for share, current in zip((1, 2, 3, 4, 5), channel_post.BLOCKS.values()):
        waves[current] = np.full_like(time, -lane_ua * share / 15 * 1e-6)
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


def figures(waves):
    return channel_post.figures(waves, VDD, CASE_TABLES)


def test_ideal_channel_has_no_errors():
    result = figures(synthetic())
    assert result["errors"] == 0 and result["bits_compared"] == 128
    assert result["power_uw"] == pytest.approx(240.0, rel=1e-3)
    assert result["ref_power_uw"] == pytest.approx(60.0, rel=1e-3)
    assert result["swing_mv"] == pytest.approx(300.0, abs=1)
    assert result["vd_min_mv"] == pytest.approx(150.0, abs=1)
    assert result["one_mv"] == pytest.approx(300.0, abs=1)
    assert result["one_mean_mv"] == pytest.approx(300.0, abs=1e-3)
    assert result["one_spread_mv"] == pytest.approx(0.0, abs=1e-3)
    assert result["share_residual_mv"] == pytest.approx(0.0, abs=1e-3)


def test_flop_margins_known_answer():
    result = figures(synthetic())
    # registers: q settles 0.6 ns after its sampling edge, two edges before the register's, and the
    # next decision of that half comes 0.6 ns after it; case setup 0.20 (rise), hold 0.01 (fall)
    assert result["register_setup_ps"] == pytest.approx(2 * 1250 - 600 - 200, abs=3)
    assert result["register_hold_ps"] == pytest.approx(600 - 10, abs=3)
    # datapath: dout moves 0.4 ns after the edge before the taking edge, and again 0.4 ns after it
    assert result["take_setup_ps"] == pytest.approx(1250 - 400 - 200, abs=3)
    assert result["take_hold_ps"] == pytest.approx(400 - 10, abs=3)
    assert result["clk_to_dout_min_ns"] == pytest.approx(0.4, abs=0.005)
    assert result["clk_to_dout_max_ns"] == pytest.approx(0.4, abs=0.005)


def test_late_dout_eats_setup_and_early_dout_eats_hold():
    late = figures(synthetic(output_ns=0.9))
    assert late["take_setup_ps"] == pytest.approx(1250 - 900 - 200, abs=3)
    early = figures(synthetic(output_ns=0.05))
    assert early["take_hold_ps"] == pytest.approx(50 - 10, abs=3)
    assert early["register_setup_ps"] == pytest.approx(figures(synthetic())["register_setup_ps"], abs=1)


def test_one_taking_flop_sees_half_the_bits():
    waves = synthetic()
    waves["v(taken_fall)"] = np.zeros_like(waves["time"])
    result = figures(waves)
    bits = pattern.frame()
    odd = [bit for bit, index in zip(bits, pattern.frame_range()) if pattern.edge_number(pattern.capture_ns(index)) % 2]
    assert result["errors"] == sum(odd) > 20
    assert result["bits_compared"] == 128


def test_block_power_is_split_by_supply():
    result = figures(synthetic(lane_ua=150.0))
    assert result["driver_uw"] == pytest.approx(12.0, rel=1e-3)
    assert result["clkgen_uw"] == pytest.approx(24.0, rel=1e-3)
    assert result["core_uw"] == pytest.approx(36.0, rel=1e-3)
    assert result["mux_uw"] == pytest.approx(48.0, rel=1e-3)
    assert result["register_uw"] == pytest.approx(60.0, rel=1e-3)
    assert result["power_uw"] == pytest.approx(180.0, rel=1e-3)


def test_share_residual_reads_in_millivolts_and_percent():
    result = figures(synthetic(residual=0.015))
    assert result["share_residual_mv"] == pytest.approx(15.0, abs=0.01)
    assert result["share_residual_pct"] == pytest.approx(5.0, abs=0.01)


def test_one_spread_finds_a_low_one():
    bits = pattern.frame()
    assert bits[4] == 1
    result = figures(synthetic(low_one=0.24))
    assert result["one_spread_mv"] == pytest.approx(60.0, abs=0.01)
    assert result["one_mean_mv"] < 300.0
    assert result["one_spread_pct"] > 15.0


def test_one_bit_of_latency_shows_errors():
    assert figures(synthetic(shift_bits=1))["errors"] > 20


def test_drift_reads_in_percent_of_swing():
    assert figures(synthetic(drift=0.015))["drift_pct"] == pytest.approx(5.0, abs=0.1)


def test_power_scales_with_current():
    assert figures(synthetic(lane_ua=400.0))["power_uw"] == pytest.approx(480.0, rel=1e-3)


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
        figures(waves)
