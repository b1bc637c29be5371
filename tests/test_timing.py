from pathlib import Path

import numpy as np
import pytest

from linkchan import measure, timing

CASE = Path(__file__).resolve().parent / "cases" / "flop.lib"
VDD = 1.2
STEP = 1e-12


def tables():
    return timing.read_constraints(CASE.read_text(), "case_ff")


def ramp_wave(time, edges, ramp):
    """A signal that starts low and toggles at each edge time (half supply), with linear edges whose
    0 to 100% time is ramp."""
    wave = np.zeros_like(time)
    level = 0.0
    for edge in edges:
        target = VDD - level
        start = edge - ramp / 2
        share = np.clip((time - start) / ramp, 0, 1)
        wave = np.where(time >= start, level + (target - level) * share, wave)
        level = target
    return wave


def test_table_corners_and_middle():
    setup = tables()[("setup", "rise")]
    assert setup.at(0.1, 0.1) == pytest.approx(0.20)
    assert setup.at(0.5, 0.1) == pytest.approx(0.40)
    assert setup.at(0.1, 0.5) == pytest.approx(0.10)
    assert setup.at(0.3, 0.3) == pytest.approx(0.25)


def test_table_is_held_outside_its_range():
    setup = tables()[("setup", "fall")]
    assert setup.at(0.01, 0.01) == pytest.approx(0.15)
    assert setup.at(2.0, 2.0) == pytest.approx(0.25)


def test_kinds_and_directions_are_kept_apart():
    found = tables()
    assert found[("hold", "rise")].at(0.1, 0.1) == pytest.approx(-0.02)
    assert found[("hold", "fall")].at(0.1, 0.1) == pytest.approx(0.01)
    assert found[("setup", "fall")].at(0.1, 0.1) == pytest.approx(0.15)


def test_missing_cell_or_table_fails():
    text = CASE.read_text()
    with pytest.raises(timing.LibertyError):
        timing.read_constraints(text, "no_such_ff")
    with pytest.raises(timing.LibertyError):
        timing.read_constraints(text.replace("hold_rising", "recovery_rising"), "case_ff")
    with pytest.raises(timing.LibertyError):
        timing.read_constraints(text.replace('"0.20, 0.10", \\', '"0.20", \\'), "case_ff")
    with pytest.raises(timing.LibertyError):
        timing.read_constraints(text.replace('"0.40, 0.30"', '"0.40, x"'), "case_ff")
    with pytest.raises(timing.LibertyError):
        timing.kit_constraints("nokit", "case_ff")


def test_slew_of_a_ramp():
    time = np.arange(0, 4e-9, STEP)
    wave = ramp_wave(time, [1e-9, 3e-9], 0.25e-9)
    # 20 to 80% of a linear ramp is 60% of it
    assert timing.slew(time, wave, 1e-9, "rise", VDD) == pytest.approx(0.15e-9, abs=2e-12)
    assert timing.slew(time, wave, 3e-9, "fall", VDD) == pytest.approx(0.15e-9, abs=2e-12)


def test_margins_known_answer():
    time = np.arange(0, 10e-9, STEP)
    # clk edges 0 to 100% in 1/0.6 x 0.1 ns, so its slew is 0.1 ns, as is the data's
    ramp = 0.1e-9 / 0.6
    clock = ramp_wave(time, [2e-9, 2.5e-9, 4e-9, 4.5e-9, 6e-9, 6.5e-9], ramp)
    # data rises 0.5 ns before the edge at 4 ns and falls 0.3 ns after it
    data = ramp_wave(time, [3.5e-9, 4.3e-9], ramp)
    items = timing.margins(time, clock, data, VDD, tables(), [4e-9])
    assert items[0].edge == pytest.approx(4e-9, abs=2e-12)
    assert items[0].setup == pytest.approx(0.5e-9 - 0.20e-9, abs=3e-12)
    assert items[0].hold == pytest.approx(0.3e-9 - 0.01e-9, abs=3e-12)


def test_margins_pick_the_worst_edge_in_either_order():
    time = np.arange(0, 10e-9, STEP)
    ramp = 0.1e-9 / 0.6
    clock = ramp_wave(time, [2e-9, 2.5e-9, 4e-9, 4.5e-9, 6e-9, 6.5e-9], ramp)
    data = ramp_wave(time, [1.7e-9, 3.5e-9, 5.9e-9], ramp)
    for order in ([2e-9, 4e-9, 6e-9], [6e-9, 4e-9, 2e-9]):
        setup, hold = timing.worst(timing.margins(time, clock, data, VDD, tables(), order))
        # setup: the data rises 0.1 ns before the edge at 6 ns
        assert setup == pytest.approx(0.1e-9 - 0.20e-9, abs=3e-12)
        # hold: the data falls 1.5 ns after the edge at 2 ns
        assert hold == pytest.approx(1.5e-9 - 0.01e-9, abs=3e-12)


def test_margins_need_one_edge_near_each_nominal_time():
    time = np.arange(0, 10e-9, STEP)
    ramp = 0.1e-9 / 0.6
    clock = ramp_wave(time, [2e-9, 2.5e-9], ramp)
    data = ramp_wave(time, [1e-9], ramp)
    with pytest.raises(measure.MeasureError):
        timing.margins(time, clock, data, VDD, tables(), [5e-9])
    with pytest.raises(measure.MeasureError):
        timing.worst([])


def test_a_runt_takes_the_slowest_transition_of_the_table():
    time = np.arange(0, 10e-9, STEP)
    ramp = 0.1e-9 / 0.6
    clock = ramp_wave(time, [2e-9, 2.5e-9, 4e-9, 4.5e-9], ramp)
    # a pulse to 70% of the supply that starts 1 ns before the edge at 4 ns
    runt = np.clip(1 - np.abs(time - 3.1e-9) / 0.2e-9, 0, 1) * 0.7 * VDD
    items = timing.margins(time, clock, runt, VDD, tables(), [4e-9])
    # the pulse falls through half supply at 3.1 + 0.2 x (1 - 0.5/0.7) ns; setup fall at 0.5 ns is 0.35 ns
    fall = 3.1e-9 + 0.2e-9 * (1 - 0.5 / 0.7)
    assert items[0].setup == pytest.approx(4e-9 - fall - 0.35e-9, abs=3e-12)


def test_a_data_pin_that_never_moves_fails():
    time = np.arange(0, 10e-9, STEP)
    ramp = 0.1e-9 / 0.6
    clock = ramp_wave(time, [2e-9, 2.5e-9, 4e-9, 4.5e-9], ramp)
    with pytest.raises(measure.MeasureError):
        timing.worst(timing.margins(time, clock, np.zeros_like(time), VDD, tables(), [2e-9, 4e-9]))
