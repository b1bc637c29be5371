import math

import pytest

from linkchan.ngspice import Session, SpiceError


def test_paused_transient_follows_an_altered_source():
    session = Session()
    session.load("* rc\nV1 a 0 dc 0.1\nR1 a b 1k\nC1 b 0 1p\n.end")
    session.transient(10e-12, 20e-9, 5e-9)
    assert session.now("time") == pytest.approx(5e-9, rel=1e-9)
    assert session.now("v(b)") == pytest.approx(0.1, abs=1e-6)
    assert {"a", "b"} <= set(session.names())

    # a step of 0.4 V through 1 ns gives 0.1 + 0.4 (1 - e^-2) after 2 ns
    session.command("alter v1 dc = 0.5")
    session.resume(7e-9)
    assert session.now("v(b)") == pytest.approx(0.1 + 0.4 * (1 - math.exp(-2)), abs=2e-3)

    # a pause beyond the end of the transient fails
    with pytest.raises(SpiceError):
        session.resume(30e-9)
    with pytest.raises(SpiceError):
        session.vector("v(nothing)")
