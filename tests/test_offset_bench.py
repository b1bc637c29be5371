import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("offset", ROOT / "benches" / "offset.py")
offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset)

from linkchan import trim  # noqa: E402


def test_distance_is_exact_for_one_exponential():
    settled, start, tau, period = 0.1535, 0.1500, 50.0, 2.5
    levels = [settled + (start - settled) * math.exp(-k * period / tau) for k in range(8)]
    for k in range(1, 8):
        distance = offset.distance_to_steady(levels[k] - levels[k - 1], period, tau)
        assert distance == pytest.approx(abs(levels[k] - settled), rel=1e-9)


def test_distance_ignores_the_direction_and_grows_with_tau():
    assert offset.distance_to_steady(-1e-4) == offset.distance_to_steady(1e-4)
    assert offset.distance_to_steady(1e-4, tau_ns=100.0) > 1.9 * offset.distance_to_steady(1e-4, tau_ns=50.0)


def test_state_keeps_circuit_nodes_only():
    names = ["time", "tap", "xdiv.hf", "n.xdiv.xr1.nr1#i1", "vdd", "clk_src", "r1_src", "i(vdd)",
             "xs1.xcd1.1", "vclk#branch"]
    assert offset.state_nodes(names) == ["tap", "xdiv.hf", "xs1.xcd1.1"]


def test_followers_are_the_named_hold_nodes_and_nodes_at_their_voltage():
    state = {"tap": 0.1523, "hd1": 0.1302, "hd2": 0.1645, "xdiv.hf": 0.1397, "xdiv.n1": 0.1531,
             "xdiv.n0": 0.1497, "xs1.xcd1.1": 0.1302, "xdiv.xc.1": 0.1523, "near": 0.1302 + 5e-6, "q1": 1.2}
    assert offset.tap_followers(state) == ["hd1", "hd2", "tap", "xdiv.hf", "xdiv.n0", "xdiv.n1", "xdiv.xc.1",
                                           "xs1.xcd1.1"]


def test_followers_need_every_named_node():
    with pytest.raises(offset.SettleError):
        offset.tap_followers({"tap": 0.15, "hd1": 0.13, "hd2": 0.16, "xdiv.hf": 0.14, "xdiv.n1": 0.15})


def test_settling_factor_turns_a_step_into_the_rest_of_the_exponential():
    settled, start, tau, period = 0.1523, 0.1515, 50.0, 2.5
    now = settled + (start - settled) * math.exp(-period / tau)
    assert (now - start) * offset.settling_factor(tau) == pytest.approx(settled - now, rel=1e-9)
    assert offset.settling_factor(35.0) < 0.75 * offset.settling_factor(50.0)
    with pytest.raises(offset.SettleError):
        offset.settling_factor(0.0)


@pytest.mark.parametrize("distance", [0.5e-3, -0.8e-3])
def test_measured_factor_is_a_secant_step(distance):
    # a tap 35 ns from steady state, moved by a shift that overshoots, in either direction
    factor = offset.settling_factor(35.0)
    shift = -distance * 1.4
    before, after = -distance / factor, -(distance + shift) / factor
    found = offset.measured_factor(shift, before, after, offset.settling_factor())
    assert found == pytest.approx(factor, rel=1e-9)
    # the next shift from the measured factor lands on steady state
    assert distance + shift + after * found == pytest.approx(0.0, abs=1e-12)


def test_measured_factor_keeps_the_default_when_it_cannot_tell():
    default = offset.settling_factor()
    assert offset.measured_factor(1e-4, 3e-6, 3e-6, default) == default
    assert offset.measured_factor(1e-4, 3e-6, 2.9e-6, default) == default
    assert offset.measured_factor(-1e-4, 3e-6, 2e-6, default) == default
    with pytest.raises(offset.SettleError):
        offset.measured_factor(float("nan"), 3e-6, 2e-6, default)


@pytest.mark.parametrize("shift", [2e-4, -5e-4])
def test_moved_state_moves_the_followers_only(shift):
    names = ["tap", "hd1", "hd2", "xdiv.hf", "xdiv.n1", "xdiv.n0"]
    state = {name: 0.15 + 0.01 * index for index, name in enumerate(names)}
    state.update({"q1": 1.2, "xdiv.xc.1": 0.15})
    moved = offset.moved_state(state, shift)
    for name in names + ["xdiv.xc.1"]:
        assert moved[name] - state[name] == pytest.approx(shift, abs=1e-12)
    assert moved["q1"] == 1.2


def test_moved_state_refuses_a_garbled_shift():
    state = {name: 0.15 for name in ("tap", "hd1", "hd2", "xdiv.hf", "xdiv.n1", "xdiv.n0")}
    for shift in (float("nan"), float("inf")):
        with pytest.raises(offset.SettleError):
            offset.moved_state(state, shift)


def test_state_deck_keeps_its_initial_conditions_with_every_node_saved():
    state = {"tap": 0.1523, "xdiv.hf": 0.1397}
    text = offset.deck("header.spice", "cells.spice", 1.2, 27, state, save_all=True)
    assert ".ic v(tap)=0.1523" in text and ".ic v(xdiv.hf)=0.1397" in text
    assert ".save" not in text and "v(hd1)=0.15" not in text
    plain = offset.deck("header.spice", "cells.spice", 1.08, -40)
    assert ".save v(vdd) v(tap)" in plain and ".ic v(xcore.hd1)=0.15" in plain and "v(xcore.h02)" in plain
    assert plain.index(".temp -40") > plain.index(".include header.spice")
    leaves = offset.deck("header.spice", "cells.spice", 1.2, 27, receiver="leaves")
    assert ".ic v(hd1)=0.15" in leaves and "Vrx2 " in leaves and "xcore" not in leaves


def test_followers_take_the_hold_nodes_of_the_core():
    assert offset.followers("core") == ("tap", "xcore.hd1", "xcore.hd2", "xdiv.hf", "xdiv.n1", "xdiv.n0")
    assert offset.followers("leaves") == offset.TAP_FOLLOWERS


def test_reading_time_after_the_evaluation_ends():
    time_ns = np.linspace(0.0, 2.5, 2501)
    ev = np.where(time_ns < 0.30, 1.2, 0.0)
    trk = np.where(time_ns > 0.60, 1.2, 0.0)
    assert offset.reading_time(time_ns, ev, trk, 0.0, 1.2) == pytest.approx(0.35, abs=0.011)
    # the same window a period later, read from its own edge
    later = offset.reading_time(time_ns + 2.5, ev, trk, 2.5, 1.2)
    assert later == pytest.approx(0.35, abs=0.011)
    with pytest.raises(offset.SpiceError):
        offset.reading_time(time_ns, ev, np.where(time_ns > 0.33, 1.2, 0.0), 0.0, 1.2)
    with pytest.raises(offset.SpiceError):
        offset.reading_time(time_ns, np.full_like(time_ns, 1.2), trk, 0.0, 1.2)


class Comparators:
    """A stand-in session for the slice: sense amplifier 1 samples its input at each clk fall, 2 just
    after each rise, and each decides whether its input is above its offset raised by its trim code."""

    LSB = 1.8e-3

    def __init__(self, offsets, inputs=(0.0, 0.0), shared=False):
        self.offsets = offsets
        self.time = 0.0
        self.shared = shared
        self.history = {name: [(-1.0, offset.ONE_V / 2 + level)]
                        for name, level in (("vrx1", inputs[0]), ("vrx2", inputs[1]), ("vrx", inputs[0]))}
        self.reads = []

    def command(self, text):
        words = text.split()
        self.history.setdefault(words[1], [(-1.0, 0.0)]).append((self.time, float(words[-1])))

    def resume(self, seconds):
        self.time = seconds * 1e9

    def level(self, name, when):
        return [value for moment, value in self.history.get(name, [(-1.0, 0.0)]) if moment < when][-1]

    def now(self, name):
        amplifier = int(name[-2])
        if amplifier == 1:
            sampled = offset.FIRST_RISE_NS + offset.PERIOD_NS * (
                math.floor((self.time - offset.FIRST_RISE_NS) / offset.PERIOD_NS) - 0.5)
        else:
            sampled = offset.FIRST_RISE_NS + offset.PERIOD_NS * math.floor(
                (self.time - offset.FIRST_RISE_NS - offset.PERIOD_NS / 2) / offset.PERIOD_NS) + 0.23
        code = self.level(f"vs{amplifier}", sampled) > 0.6, sum(
            (self.level(f"vb{amplifier}_{bit}", sampled) > 0.6) << bit for bit in range(4))
        shift = trim.Code(int(code[0]), code[1]).signed() * self.LSB
        differential = self.level("vrx" if self.shared else f"vrx{amplifier}", sampled) - offset.ONE_V / 2
        self.reads.append((amplifier, self.time))
        return 1.2 if differential - shift > self.offsets[amplifier - 1] else 0.0


def paused_slice(session, last_read, receiver="leaves", reads=(0.41, 0.43), writes=(0.41, 0.43)):
    """A slice paused where one amplifier was read (1 or 2), 10 periods into its run."""
    slice_ = offset.Slice.__new__(offset.Slice)
    slice_.session, slice_.vdd, slice_.midpoint = session, 1.2, offset.ONE_V / 2
    slice_.receiver, slice_.prefix, slice_.pending = receiver, offset.PREFIX[receiver], {1: 0.0, 2: 0.0}
    slice_.reads, slice_.writes, slice_.periods = list(reads), list(writes), 0
    slice_.rise = offset.FIRST_RISE_NS + 10 * offset.PERIOD_NS
    if last_read == 1:
        slice_.turn, slice_.last_read = 2, 1
        session.time = slice_.rise + reads[0]
    else:
        slice_.turn, slice_.last_read = 1, 2
        session.time = slice_.rise - offset.PERIOD_NS / 2 + reads[1]
    return slice_


@pytest.mark.parametrize("last_read", [1, 2])
@pytest.mark.parametrize("offsets", [(-7.59e-3, 12.28e-3), (4.16e-3, -4.91e-3)])
def test_offset_searches_each_sample_their_own_requests(offsets, last_read):
    # The inputs start far from both offsets, so a decision on the old input would mislead the search.
    session = Comparators(offsets, inputs=(30e-3, -30e-3))
    slice_ = paused_slice(session, last_read)
    codes = [trim.Code(0, 2), trim.Code(1, 5)]
    # the second search of each amplifier starts from the first one's result
    results = slice_.offsets([[lambda found, code=code: (trim.Code(0, 0), -code.signed() * offset.LSB_GUESS),
                               lambda found, code=code: (code, found[0] + code.signed() * offset.LSB_GUESS)]
                              for code in codes])
    for amplifier, (untrimmed, trimmed) in enumerate(results):
        shift = codes[amplifier].signed() * Comparators.LSB
        assert trimmed == pytest.approx(offsets[amplifier] + shift, abs=0.125e-3)
        assert untrimmed == pytest.approx(offsets[amplifier], abs=0.125e-3)
    # reads alternate between the amplifiers, a half period apart
    assert [amplifier for amplifier, _ in session.reads[:4]] == ([2, 1, 2, 1] if last_read == 1 else [1, 2, 1, 2])


def test_trim_of_a_primed_slice_uses_every_decision():
    session = Comparators((7.3e-3, -5.2e-3))
    slice_ = paused_slice(session, 2)
    codes = slice_.trim()
    assert [code.signed() for code in codes] == [-4, 2]
    assert slice_.periods <= 6


def test_opening_time_after_the_clk_edge():
    time_ns = np.linspace(0.0, 2.5, 2501)
    trk = np.where((time_ns > 0.18) & (time_ns < 1.6), 0.0, 1.2)
    assert offset.opening_time(time_ns, trk, 0.0, 1.2) == pytest.approx(0.18, abs=0.0011)
    # the edge at 1.6 ns rises, so the next edge gives no opening within half a period
    with pytest.raises(offset.SpiceError):
        offset.opening_time(time_ns, trk, 1.25, 1.2)
    with pytest.raises(offset.SpiceError):
        offset.opening_time(time_ns, np.full_like(time_ns, 1.2), 0.0, 1.2)


@pytest.mark.parametrize("untrimmed, expected", [(-12e-3, 33e-3), (8e-3, 35e-3), (-0.1e-3, 33e-3)])
def test_reach_takes_the_largest_code_against_the_offset(untrimmed, expected):
    # thresholds at the trim condition: 2 mV at code 0, 35 mV and -33 mV at the largest codes
    thresholds = {0: 2e-3, 15: 35e-3, -15: -33e-3}
    assert offset.reach(untrimmed, thresholds) == pytest.approx(expected, abs=1e-12)
    assert offset.headroom(untrimmed, expected) == pytest.approx(expected - 1.25 * abs(untrimmed), abs=1e-12)
    # the code against a negative offset raises the threshold
    assert offset.full_code(untrimmed).signed() == (15 if untrimmed < 0 else -15)
    with pytest.raises(ValueError):
        offset.reach(untrimmed, {0: 2e-3, 15: float("nan"), -15: float("nan")})
    # a threshold that was never found is no reach
    with pytest.raises(ValueError):
        offset.reach(untrimmed, {0: 2e-3})


def test_reach_of_a_trim_that_moves_the_wrong_way_is_negative():
    assert offset.reach(-10e-3, {0: 0.0, 15: -20e-3}) == pytest.approx(-20e-3, abs=1e-12)


def test_worst_headroom_is_the_smaller_in_either_order():
    untrimmed, reaches = [-20e-3, 6e-3], [30e-3, 36e-3]
    assert offset.worst_headroom(untrimmed, reaches) == pytest.approx(5e-3, abs=1e-12)
    assert offset.worst_headroom(untrimmed[::-1], reaches[::-1]) == pytest.approx(5e-3, abs=1e-12)
    with pytest.raises(ValueError):
        offset.worst_headroom([-20e-3], [10e-3, 5e-3])


@pytest.mark.parametrize("last_read", [1, 2])
@pytest.mark.parametrize("early, caught", [(False, True), (True, False)])
def test_shared_input_waits_for_the_other_sampler(last_read, early, caught):
    # Amplifier 1 is read at 0.10 ns after the rise, before amplifier 2 samples at 0.23 ns, so its
    # request must wait until 0.25 ns. Set at the reading point, it is what amplifier 2 samples.
    offsets = (-7.59e-3, 12.28e-3)
    session = Comparators(offsets, inputs=(30e-3, 30e-3), shared=True)
    slice_ = paused_slice(session, last_read, "core", reads=(0.10, 0.43),
                          writes=(0.10, 0.43) if early else (0.25, 0.43))
    codes = [trim.Code(0, 0), trim.Code(0, 0)]
    try:
        results = slice_.offsets([[lambda found, code=code: (code, 0.0)] for code in codes])
        right = all(abs(found[0] - value) <= 0.125e-3 for found, value in zip(results, offsets))
    except ValueError:
        right = False
    assert right == caught


@pytest.mark.parametrize("receiver", ["leaves", "core"])
def test_thresholds_at_take_the_codes_each_amplifier_wants(receiver):
    offsets = (-7.59e-3, 12.28e-3)
    session = Comparators(offsets, shared=receiver == "core")
    slice_ = paused_slice(session, 1, receiver)
    wanted = [[trim.Code(0, 0), trim.Code(0, 15)], [trim.Code(1, 15)]]

    def guess(code, found):
        return (found[0] if found else 10e-3) + code.signed() * offset.LSB_GUESS

    found = offset.thresholds_at(slice_, wanted, [guess, guess])
    span = 15 * Comparators.LSB
    assert set(found[0]) == {0, 15} and set(found[1]) == {-15}
    assert found[0][0] == pytest.approx(offsets[0], abs=0.125e-3)
    assert found[0][15] == pytest.approx(offsets[0] + span, abs=0.125e-3)
    assert found[1][-15] == pytest.approx(offsets[1] - span, abs=0.125e-3)
    assert offset.reach(-20e-3, found[0]) == pytest.approx(span, abs=0.25e-3)


HEADER = """* typ sample 3
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.option seed=3 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.param line_r_mm=5.5
"""


def test_die_key_ignores_the_condition_only():
    netlist = ".subckt rx_core a b\n.ends\n"
    key = offset.die_key(HEADER, netlist, "core", 0.05)
    other_condition = HEADER.replace("typ sample 3", "typ temp=-40 vdd=1.08 sample 3").replace(
        ".temp 27", ".temp -40").replace("vdd=1.2", "vdd=1.08")
    assert offset.die_key(other_condition, netlist, "core", 0.05) == key
    # another die, another corner, other cells, another receiver or reading time: another record
    for changed in (offset.die_key(HEADER.replace("seed=3", "seed=4"), netlist, "core", 0.05),
                    offset.die_key(HEADER.replace("mos_tt", "mos_ss"), netlist, "core", 0.05),
                    offset.die_key(HEADER.replace("5.5", "7.25"), netlist, "core", 0.05),
                    offset.die_key(HEADER, netlist.replace("a b", "a c"), "core", 0.05),
                    offset.die_key(HEADER, netlist, "leaves", 0.05),
                    offset.die_key(HEADER, netlist, "core", 0.055),
                    offset.die_key(HEADER, netlist, "core", 0.05, "method=trap")):
        assert changed != key


def test_slice_options_follow_the_header():
    lines = offset.deck("header.spice", "cells.spice", 1.2, 27, options="method=trap noopiter").splitlines()
    assert lines.index(".option method=trap noopiter") == lines.index(".include header.spice") + 1
    assert not any(line.startswith(".option method") for line in offset.deck("header.spice", "cells.spice", 1.2, 27)
                   .splitlines())


def recorded_trim():
    return offset.Trimmed(codes=[trim.Code(1, 3), trim.Code(0, 0)], settle_periods=9, starts=2,
                          unsettled=0.236e-3, tap_error=-0.51e-3,
                          thresholds=[{0: 8.1e-3, -15: -37.2e-3}, {0: -1.4e-3, 15: 42.7e-3}])


def test_record_keeps_the_trim(tmp_path):
    path = tmp_path / "records" / "die.json"
    assert offset.load_record(path) is None
    offset.save_record(path, recorded_trim())
    back = offset.load_record(path)
    assert back.recorded and [code.signed() for code in back.codes] == [-3, 0]
    assert back.thresholds == recorded_trim().thresholds
    assert (back.settle_periods, back.starts) == (9, 2)
    assert back.tap_error == pytest.approx(-0.51e-3, abs=1e-15)
    assert list(path.parent.iterdir()) == [path]


@pytest.mark.parametrize("garble", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace('"codes"', '"code"'),
    lambda text: text.replace("   1,\n   3\n", "   1,\n   16\n"),
    lambda text: text.replace("0.0081", "NaN"),
    lambda text: text.replace('"thresholds_v": [', '"thresholds_v": [{}, '),
])
def test_garbled_record_fails(tmp_path, garble):
    text = offset.record_text(recorded_trim())
    path = tmp_path / "die.json"
    path.write_text(garble(text))
    assert path.read_text() != text
    with pytest.raises(offset.SettleError):
        offset.load_record(path)


def test_missing_thresholds_follow_the_offset_at_the_run():
    trimmed = recorded_trim()
    # amplifier 1 has code 0 and the code against a positive offset; amplifier 2 those against a negative one
    assert offset.missing_thresholds(trimmed, [6e-3, -2e-3]) == [[], []]
    missing = offset.missing_thresholds(trimmed, [-1e-3, 3e-3])
    assert [[code.signed() for code in codes] for codes in missing] == [[15], [-15]]
    fresh = offset.Trimmed(codes=trimmed.codes, settle_periods=9, starts=2, unsettled=0.0, tap_error=0.0)
    assert [[code.signed() for code in codes] for codes in offset.missing_thresholds(fresh, [5e-3, -5e-3])] == \
        [[0, -15], [0, 15]]
