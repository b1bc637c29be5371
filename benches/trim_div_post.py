#!/usr/bin/env python3
"""Trim divider figures from the bench's waveforms"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linkchan import measure  # noqa: E402
from linkchan.waves import read_wrdata  # noqa: E402

HALVES = {1: ("v(hd1)", "v(h11)", "v(h01)", "v(shr1)", "v(ev1)", "v(rhd1)", "v(rh11)", "v(rh01)", "v(rshr1)", "v(rev1)"),
          2: ("v(hd2)", "v(h12)", "v(h02)", "v(shr1)", "v(ev2)", "v(rhd2)", "v(rh12)", "v(rh02)", "v(rshr1)", "v(rev2)")}


def held(time, hd, h1, h0, shr, ev, vdd):
    """Held differential at the end of each share, with the time it was taken."""
    items = measure.evaluations(time, hd, h1, h0, shr, ev, vdd)
    return np.array([item.share_off for item in items]), np.array([item.held for item in items])


def figures(waves, vdd):
    time = waves["time"]
    errors = []
    for names in HALVES.values():
        hd, h1, h0, shr, ev, rhd, rh1, rh0, rshr, rev = (waves[name] for name in names)
        when, trimmed = held(time, hd, h1, h0, shr, ev, vdd)
        where, line = held(time, rhd, rh1, rh0, rshr, rev, vdd)
        count = min(len(when), len(where))
        errors.append((when[-count:], trimmed[-count:] - line[-count:]))
    when = np.concatenate([item[0] for item in errors])
    error = np.concatenate([item[1] for item in errors])
    order = np.argsort(when)
    when, error = when[order], error[order]

    # steady state over the last eight decisions, and the time constant of the approach to it
    final = float(np.mean(error[-8:]))
    tau = settling_time_constant(when, error, final)
    tail = time >= time[-1] - 20e-9
    return {
        "tap_error_mv": final * 1e3,
        "tap_spread_mv": float(np.ptp(error[-8:])) * 1e3,
        "tau_ns": tau * 1e9,
        "current_ua": -float(np.mean(waves["i(vleg)"][tail])) * 1e6,
    }


def settling_time_constant(when, error, final, floor=0.05e-3):
    """Time constant of an exponential approach of error to final, fitted on the points that are
    more than floor away from it and have the sign of the first of them."""
    distance = error - final
    usable = np.abs(distance) > floor
    if usable.sum() < 4:
        raise measure.MeasureError("too few decisions away from the final value to fit a time constant")
    sign = np.sign(distance[usable][0])
    usable &= np.sign(distance) == sign
    slope, _ = np.polyfit(when[usable], np.log(np.abs(distance[usable])), 1)
    if slope >= 0:
        raise measure.MeasureError("the tap does not settle")
    return -1 / slope


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["v(tap)", "i(vleg)"] + [name for names in HALVES.values() for name in names]
    waves = read_wrdata(folder / "trim_div.txt", required=names)
    for name, value in figures(waves, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
