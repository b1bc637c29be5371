#!/usr/bin/env python3
"""Trim tap figures from the tap bench's waveforms"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linkchan import measure  # noqa: E402
from linkchan.waves import read_wrdata  # noqa: E402

RECEIVER = "v(xlane.xrx."
PHASES = {
    1: (RECEIVER + "xcore.hd1)", RECEIVER + "xcore.h11)", RECEIVER + "xcore.h01)", RECEIVER + "shr1)",
        RECEIVER + "ev1)"),
    2: (RECEIVER + "xcore.hd2)", RECEIVER + "xcore.h12)", RECEIVER + "xcore.h02)", RECEIVER + "shr2)",
        RECEIVER + "ev2)"),
}
TAP = RECEIVER + "tap)"
SETTLE_NS = 30.0
EDGE_NS = 5.0


def figures(waves, vdd):
    """Held differential vd = v(hd) - hm of every decision after the settling time, in trim mode.

    The offset is the tap's average less the midpoint of the averaged references over the same
    time, and the drift is the change of the tap's average from the first to the last 5 ns of it.
    """
    time = waves["time"]
    errors = []
    for hd, h1, h0, shr, ev in PHASES.values():
        errors += [item.held for item in measure.evaluations(time, waves[hd], waves[h1], waves[h0],
                                                             waves[shr], waves[ev], vdd)
                   if item.share_start > SETTLE_NS * 1e-9]
    if len(errors) < 4:
        raise measure.MeasureError(f"only {len(errors)} trim-mode decisions after {SETTLE_NS} ns")
    window = time >= SETTLE_NS * 1e-9
    first = window & (time <= (SETTLE_NS + EDGE_NS) * 1e-9)
    last = time >= time[-1] - EDGE_NS * 1e-9
    tap = waves[TAP]
    midpoint = (waves["v(r1)"][window].mean() + waves["v(r0)"][window].mean()) / 2
    return {
        "tap_error_mv": float(np.mean(errors)) * 1e3,
        "tap_error_worst_mv": float(np.max(np.abs(errors))) * 1e3,
        "tap_offset_mv": float(tap[window].mean() - midpoint) * 1e3,
        "tap_drift_mv": float(tap[last].mean() - tap[first].mean()) * 1e3,
        "tap_decisions": len(errors),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"reading {folder / 'tap.txt'}", file=sys.stderr)
    waves = read_wrdata(folder / "tap.txt", required=[TAP, "v(r1)", "v(r0)"]
                        + [name for names in PHASES.values() for name in names])
    for name, value in figures(waves, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
