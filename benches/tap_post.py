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
SETTLE_NS = 10.0
WINDOW_NS = 5.0


def figures(waves, vdd):
    """Held differential vd = v(hd) - hm of every decision after the settling time, in trim mode."""
    time = waves["time"]
    errors = []
    for hd, h1, h0, shr, ev in PHASES.values():
        errors += [item.held for item in measure.evaluations(time, waves[hd], waves[h1], waves[h0],
                                                             waves[shr], waves[ev], vdd)
                   if item.share_start > SETTLE_NS * 1e-9]
    if len(errors) < 4:
        raise measure.MeasureError(f"only {len(errors)} trim-mode decisions after {SETTLE_NS} ns")
    first = (time >= time[0]) & (time <= time[0] + WINDOW_NS * 1e-9)
    last = time >= time[-1] - WINDOW_NS * 1e-9
    tap = waves[TAP]
    return {
        "tap_error_mv": float(np.mean(errors)) * 1e3,
        "tap_error_worst_mv": float(np.max(np.abs(errors))) * 1e3,
        "tap_drift_mv": float(tap[last].mean() - tap[first].mean()) * 1e3,
        "tap_decisions": len(errors),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"reading {folder / 'tap.txt'}", file=sys.stderr)
    waves = read_wrdata(folder / "tap.txt", required=[TAP] + [name for names in PHASES.values() for name in names])
    for name, value in figures(waves, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
