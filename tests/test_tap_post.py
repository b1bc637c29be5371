import importlib.util
from pathlib import Path

import numpy as np
import pytest

from linkchan import measure
from linkchan.waves import WaveError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("tap_post", ROOT / "benches" / "tap_post.py")
tap_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tap_post)

VDD = 1.2
PERIOD = 2.5e-9
STEP = 5e-12
HM_PEDESTAL = 30e-3


def pulse(time, starts, width):
    wave = np.zeros_like(time)
    for start in starts:
        wave[(time >= start) & (time < start + width)] = VDD
    return wave


def trim_mode(stop=300e-9, steady=0.152, start=0.140, tau=40e-9, pedestals=(-29.6e-3, -30.2e-3), bump=0.0):
    """Waveforms of a receiver in trim mode. The tap approaches `steady` from `start` with time constant
    tau, and r1 and r0 sit at 0.3 and 0 V. Each half's hd holds the tap where its tap switch opens plus
    a pedestal of its own, and the share leaves hm 30 mV below the references' midpoint. r1 moves by
    bump from 0.25 ns before to 0.05 ns after each opening."""
    time = np.arange(0, stop, STEP)
    tap = steady + (start - steady) * np.exp(-time / tau)
    r1 = np.full_like(time, 0.3)
    waves = {"time": time, "v(r1)": r1, "v(r0)": np.zeros_like(time), tap_post.TAP: tap}
    for half, pedestal in zip((1, 2), pedestals):
        opens = np.arange(0.6e-9 + (half - 1) * PERIOD / 2, stop - PERIOD, PERIOD)
        names = tap_post.HALVES[half]
        # tracks for 1 ns before each opening, shares 0.1 ns after it, evaluates from 0.3 to 1.0 ns
        switch = pulse(time, opens - 1.0e-9, 1.0e-9)
        waves[names["switch"]] = switch
        waves[names["track"]] = switch.copy()
        waves[names["shr"]] = pulse(time, opens + 0.1e-9, 0.1e-9)
        waves[names["ev"]] = pulse(time, opens + 0.3e-9, 0.7e-9)
        hd = tap.copy()
        h1 = r1.copy()
        h0 = np.zeros_like(time)
        for edge in opens:
            held = (time >= edge) & (time < edge + 1.1e-9)
            hd[held] = np.interp(edge, time, tap) + pedestal
            shared = (time >= edge + 0.15e-9) & (time < edge + 1.1e-9)
            h1[shared] = h0[shared] = 0.15 - HM_PEDESTAL
            r1[(time > edge - 0.25e-9) & (time <= edge + 0.05e-9)] += bump
        waves[names["hd"]], waves[names["h1"]], waves[names["h0"]] = hd, h1, h0
    return waves


@pytest.mark.parametrize("steady, start", [(0.152, 0.140), (0.149, 0.170)])
def test_steady_levels_of_a_known_approach(steady, start):
    result = tap_post.figures(trim_mode(steady=steady, start=start), VDD)
    assert result["tap_less_middle_mv"] == pytest.approx((steady - 0.15) * 1e3, abs=0.01)
    assert result["tap_less_hm_mv"] == pytest.approx((steady - 0.15) * 1e3 + 30, abs=0.01)
    assert result["held_less_hm_mv"] == pytest.approx((steady - 0.15) * 1e3 + 0.1, abs=0.01)
    assert result["tap_tau_ns"] == pytest.approx(40, rel=0.02)
    assert result["held_tau_ns"] == pytest.approx(40, rel=0.02)


def test_extrapolation_beyond_the_run():
    # At the last opening, 3.1 time constants from time zero, the tap is still 0.55 mV short.
    result = tap_post.figures(trim_mode(stop=220e-9, tau=70e-9), VDD)
    assert result["held_less_hm_mv"] == pytest.approx(2.1, abs=0.02)
    assert result["held_unsettled_mv"] == pytest.approx(12 * np.exp(-216.1 / 70), abs=0.02)
    assert result["held_less_hm_end_mv"] == pytest.approx(2.1 - 12 * np.exp(-212 / 70), abs=0.1)


@pytest.mark.parametrize("pedestals", [(-29.6e-3, -30.2e-3), (-30.2e-3, -29.6e-3)])
def test_each_half_keeps_its_own_level(pedestals):
    result = tap_post.figures(trim_mode(pedestals=pedestals), VDD)
    assert result["held_less_hm1_mv"] == pytest.approx(32.0 + pedestals[0] * 1e3, abs=0.01)
    assert result["held_less_hm2_mv"] == pytest.approx(32.0 + pedestals[1] * 1e3, abs=0.01)


@pytest.mark.parametrize("bump", [-0.01, 0.01])
def test_ripple_error_keeps_its_sign(bump):
    # the openings see r1 moved by bump, the average only 0.3/1.25 of it, and the midpoint is half of r1
    result = tap_post.figures(trim_mode(bump=bump), VDD)
    assert result["tap_ripple_error_mv"] == pytest.approx(-bump * 1e3 * 0.5 * (1 - 0.3 / 1.25), abs=0.05)
    # the tap is independent of the references here, so its mean against theirs moves the other way
    assert result["tap_less_middle_mv"] == pytest.approx(2.0 - bump * 1e3 * 0.5 * 0.3 / 1.25, abs=0.05)


def test_a_run_shorter_than_two_time_constants_fails():
    with pytest.raises(measure.MeasureError):
        tap_post.figures(trim_mode(stop=200e-9, tau=150e-9), VDD)


def test_a_run_that_ends_before_the_fit_fails():
    with pytest.raises(measure.MeasureError):
        tap_post.figures(trim_mode(stop=50e-9), VDD)


def test_no_tap_switch_openings_fail():
    waves = trim_mode()
    waves[tap_post.HALVES[1]["switch"]] = np.zeros_like(waves["time"])
    waves[tap_post.HALVES[2]["switch"]] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        tap_post.figures(waves, VDD)


def test_a_garbled_value_fails():
    waves = trim_mode()
    waves[tap_post.HALVES[1]["hd"]][30000] = np.nan
    with pytest.raises(measure.MeasureError):
        tap_post.figures(waves, VDD)


def test_a_missing_vector_fails(tmp_path):
    path = tmp_path / "tap.txt"
    path.write_text("time v(r1)\n0 0.3\n1e-9 0.3\n2e-9 0.3\n")
    with pytest.raises(WaveError):
        read_wrdata(path, required=tap_post.REQUIRED)
