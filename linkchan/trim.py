"""Production trim procedure and offset search"""
from dataclasses import dataclass

BITS = 4
MAGNITUDE_MAX = (1 << BITS) - 1

# The trim array raises the decision threshold when its sign pin is low.
RAISING_SIGN = 0


@dataclass(frozen=True)
class Code:
    sign: int
    magnitude: int

    def __post_init__(self):
        if self.sign not in (0, 1) or not 0 <= self.magnitude <= MAGNITUDE_MAX:
            raise ValueError(f"no trim code {self.sign}/{self.magnitude}")

    def signed(self):
        """Threshold shift in codes, positive where the trim raises the threshold."""
        return self.magnitude if self.sign == RAISING_SIGN else -self.magnitude

    def __str__(self):
        return f"{self.signed():+d}"


def trim_search():
    """Generator form of the trim: yields codes, is sent the decision on a zero input for each.

    The sign comes from the decision at code 0, so that trim pushes the decision away from it.
    The bits are found from the MSB down, keeping each bit that leaves the decision unflipped,
    and one neighbouring code is tried once. Returns the code.
    """
    first = yield Code(0, 0)
    sign = RAISING_SIGN if first else 1 - RAISING_SIGN
    magnitude = 0
    for bit in reversed(range(BITS)):
        trial = magnitude | (1 << bit)
        if (yield Code(sign, trial)) == first:
            magnitude = trial

    # Step one code towards the flip once, so a noisy bit decision costs at most an LSB.
    if magnitude < MAGNITUDE_MAX and (yield Code(sign, magnitude + 1)) == first:
        magnitude += 1
    return Code(sign, magnitude)


def offset_search(low=-0.04, high=0.04, resolution=0.2e-3):
    """Generator form of the offset search: yields input differentials, is sent the decisions.

    The offset is the input at which the decision flips from 0 to 1. A result pinned to either
    end of the range means the offset lies outside it, which fails.
    """
    bottom, top = low, high
    while top - bottom > resolution:
        middle = (bottom + top) / 2
        if (yield middle):
            top = middle
        else:
            bottom = middle
    if top >= high or bottom <= low:
        raise ValueError(f"offset outside {low * 1e3:+.0f} to {high * 1e3:+.0f} mV")
    return (bottom + top) / 2


def bracket_search(guess, width=2e-3, resolution=0.25e-3, low=-0.04, high=0.04):
    """Offset search that starts from a guess: yields input differentials, is sent the decisions.

    The window guess +- width is checked at both ends first and stepped by its own width towards
    the flip until it holds it, then halved down to the resolution. A flip beyond low or high fails.
    """
    bottom, top = guess - width, guess + width
    while (yield bottom):
        top = bottom
        bottom -= 2 * width
        if bottom < low:
            raise ValueError(f"offset below {low * 1e3:+.0f} mV")
    while not (yield top):
        bottom = top
        top += 2 * width
        if top > high:
            raise ValueError(f"offset above {high * 1e3:+.0f} mV")
    while top - bottom > resolution:
        middle = (bottom + top) / 2
        if (yield middle):
            top = middle
        else:
            bottom = middle
    return (bottom + top) / 2


def run(search, decide):
    """Drive one search generator with a decision function."""
    try:
        value = next(search)
        while True:
            value = search.send(decide(value))
    except StopIteration as stop:
        return stop.value


def run_together(searches, decide_all):
    """Drive several searches in lockstep: decide_all gets one request each and returns one decision each.

    A search that has finished gets None as its request, and its decision is ignored.
    """
    requests = [next(search) for search in searches]
    results = [None] * len(searches)
    done = [False] * len(searches)
    while not all(done):
        decisions = decide_all([None if finished else request for finished, request in zip(done, requests)])
        for index, search in enumerate(searches):
            if done[index]:
                continue
            try:
                requests[index] = search.send(decisions[index])
            except StopIteration as stop:
                results[index] = stop.value
                done[index] = True
    return results


def trim(decide):
    return run(trim_search(), decide)


def find_offset(decide_at, low=-0.04, high=0.04, resolution=0.2e-3):
    return run(offset_search(low, high, resolution), decide_at)
