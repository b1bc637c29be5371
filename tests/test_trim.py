import pytest

from linkchan import trim

LSB = 1.4e-3


def comparator(offset, lsb=LSB, noise=()):
    """A sense amplifier with a known offset whose trim moves the threshold by lsb a code."""
    flips = list(noise)

    def decide(code):
        shift = code.signed() * lsb
        decision = 1 if offset - shift > 0 else 0
        if flips and flips.pop(0):
            decision ^= 1
        return decision
    return decide


def residual(offset, code, lsb=LSB):
    return offset - code.signed() * lsb


@pytest.mark.parametrize("offset", [7.3e-3, -7.3e-3, 0.2e-3, -0.9e-3, 19.0e-3, -20.5e-3])
def test_trim_leaves_at_most_one_lsb(offset):
    code = trim.trim(comparator(offset))
    assert abs(residual(offset, code)) <= LSB
    assert code.signed() * offset >= 0


def test_trim_known_codes():
    assert trim.trim(comparator(7.3e-3)).signed() == 5
    assert trim.trim(comparator(-7.3e-3)).signed() == -5


def test_trim_saturates_outside_range():
    assert trim.trim(comparator(40e-3)).signed() == 15
    assert trim.trim(comparator(-40e-3)).signed() == -15


def test_neighbour_step_recovers_a_noisy_bit():
    # the decision for the LSB trial is flipped by noise; the neighbouring code repairs it
    code = trim.trim(comparator(7.3e-3, noise=[0, 0, 0, 0, 1, 0]))
    assert abs(residual(7.3e-3, code)) <= LSB


def test_find_offset_both_signs():
    for offset in (3.21e-3, -12.5e-3):
        found = trim.find_offset(lambda volts: 1 if volts > offset else 0)
        assert found == pytest.approx(offset, abs=0.2e-3)


def test_find_offset_out_of_range_fails():
    with pytest.raises(ValueError):
        trim.find_offset(lambda volts: 1 if volts > 0.08 else 0)
    with pytest.raises(ValueError):
        trim.find_offset(lambda volts: 1 if volts > -0.08 else 0)
    with pytest.raises(ValueError):
        trim.find_offset(lambda volts: 1)


def test_code_rejects_bad_values():
    with pytest.raises(ValueError):
        trim.Code(2, 0)
    with pytest.raises(ValueError):
        trim.Code(0, 16)


def test_searches_in_lockstep_match_single_runs():
    offsets = [6.1e-3, -11.3e-3]
    deciders = [comparator(offset) for offset in offsets]
    calls = []

    def decide_all(codes):
        calls.append(codes)
        return [None if code is None else decide(code) for code, decide in zip(codes, deciders)]
    together = trim.run_together([trim.trim_search(), trim.trim_search()], decide_all)
    assert together == [trim.trim(comparator(offset)) for offset in offsets]
    assert len(calls) <= 6


def test_offset_searches_in_lockstep():
    offsets = [3.3e-3, -7.9e-3]
    found = trim.run_together(
        [trim.offset_search(), trim.offset_search()],
        lambda inputs: [None if volts is None else int(volts > offset) for volts, offset in zip(inputs, offsets)])
    assert found == pytest.approx(offsets, abs=0.2e-3)


@pytest.mark.parametrize("offset", [0.3e-3, -1.7e-3, 6.4e-3, -9.1e-3, 17.0e-3])
def test_bracket_search_finds_offsets_near_and_far_from_the_guess(offset):
    asked = []

    def decide(volts):
        asked.append(volts)
        return 1 if volts > offset else 0
    found = trim.run(trim.bracket_search(0.0), decide)
    assert found == pytest.approx(offset, abs=0.125e-3)
    if abs(offset) < 2e-3:
        assert len(asked) == 6


def test_bracket_search_follows_the_guess():
    offset = -12.3e-3
    near = []
    trim.run(trim.bracket_search(-12e-3), lambda volts: near.append(volts) or int(volts > offset))
    far = []
    trim.run(trim.bracket_search(0.0), lambda volts: far.append(volts) or int(volts > offset))
    assert len(near) < len(far)


def test_bracket_search_out_of_range_fails():
    with pytest.raises(ValueError):
        trim.run(trim.bracket_search(0.0), lambda volts: 1)
    with pytest.raises(ValueError):
        trim.run(trim.bracket_search(0.0), lambda volts: 0)
