#!/usr/bin/env python3
"""Reference ripple seen by the trim tap, from the tap bench's waveforms"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linkchan import measure  # noqa: E402
from linkchan.waves import read_wrdata  # noqa: E402

TRACKS = ("v(xlane.xrx.trk1)", "v(xlane.xrx.trk2)")
SETTLE_NS = 25.0


def figures(waves, vdd):
    """The tap follows the time average of (r1 + r0)/2, and hm takes its value where the reference
    switches open. tap_ripple_error_mv is the first less the mean of the second over whole periods
    after the settling time, so it adds to the tap error that the offset slice reads with steady
    references."""
    time = waves["time"]
    middle = (waves["v(r1)"] + waves["v(r0)"]) / 2
    opens = []
    for track in TRACKS:
        edges = measure.crossings(time, waves[track], vdd / 2, "fall")
        opens.append(edges[edges > SETTLE_NS * 1e-9])
    if min(len(edges) for edges in opens) < 3:
        raise measure.MeasureError(f"fewer than 3 openings of a reference switch after {SETTLE_NS} ns")
    first = opens[0]
    start, stop = first[0], first[-1]
    sampled = np.concatenate([edges[(edges >= start) & (edges < stop)] for edges in opens])
    window = (time >= start) & (time <= stop)
    average = np.trapezoid(middle[window], time[window]) / (time[window][-1] - time[window][0])
    values = np.interp(sampled, time, middle)
    return {
        "tap_ripple_error_mv": float(average - values.mean()) * 1e3,
        "sampled_midpoint_mv": float(values.mean()) * 1e3,
        "sampled_midpoint_spread_mv": float(values.max() - values.min()) * 1e3,
        "ripple_samples": len(values),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"reading {folder / 'tap.txt'}", file=sys.stderr)
    waves = read_wrdata(folder / "tap.txt", required=["v(r1)", "v(r0)", *TRACKS])
    for name, value in figures(waves, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
