#!/usr/bin/env python3
"""Trim tap against the sampled midpoint, from the tap bench's waveforms"""
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linkchan import measure  # noqa: E402
from linkchan.waves import read_wrdata  # noqa: E402

RECEIVER = "v(xlane.xrx."
CORE = "v(xlane.xrx.xcore."
HALVES = {
    half: {"hd": f"{CORE}hd{half})", "h1": f"{CORE}h1{half})", "h0": f"{CORE}h0{half})",
           "shr": f"{RECEIVER}shr{half})", "ev": f"{RECEIVER}ev{half})", "switch": f"{RECEIVER}trk{half}_tap)",
           "track": f"{RECEIVER}trk{half})"}
    for half in (1, 2)
}
TAP = f"{RECEIVER}tap)"
REQUIRED = ["v(r1)", "v(r0)", TAP] + [name for names in HALVES.values() for name in names.values()]

# The references reach their loaded level within about 50 ns at slow_cold (startup bench), so the tap's
# own approach is fitted from here on.
FIT_START_NS = 60.0
# the fit must see this many time constants of the approach
MIN_SPAN_TAUS = 2.0
LAST_DECISIONS = 8
PERIOD = 2.5e-9
FIGURES = {"held": "held_less_hm", "tap": "tap_less_hm", "divider": "tap_less_middle"}


@dataclass
class Approach:
    """An exponential approach shared by both halves: each half's values tend to its own level."""
    levels: tuple
    amplitude: float
    tau: float
    start: float
    stop: float
    rms: float

    def remaining(self):
        """Distance of the exponential from its end at the last decision fitted."""
        return abs(self.amplitude) * math.exp(-(self.stop - self.start) / self.tau)


def fit_approach(when, values, halves, start):
    """Fit values = level[half] + amplitude * exp(-(when - start) / tau) to the points from start on,
    one level for each half and one time constant. tau is searched from 1 ns up to the span of the
    points, and the span must hold MIN_SPAN_TAUS time constants."""
    when, values, halves = (np.asarray(item) for item in (when, values, halves))
    keep = when >= start
    when, values, halves = when[keep], values[keep], halves[keep]
    names = sorted(set(halves.tolist()))
    if len(names) < 1 or any(np.count_nonzero(halves == name) < 4 for name in names):
        raise measure.MeasureError(f"too few decisions after {start * 1e9:.1f} ns to fit the tap's approach")
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("a decision's value is not finite")
    span = when.max() - start
    columns = [(halves == name).astype(float) for name in names]

    def solve(tau):
        matrix = np.column_stack(columns + [np.exp(-(when - start) / tau)])
        solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
        return solution, float(np.sum((matrix @ solution - values) ** 2))

    grid = np.geomspace(1e-9, span, 400)
    errors = [solve(tau)[1] for tau in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    for _ in range(60):
        third = (high - low) / 3
        if solve(low + third)[1] < solve(high - third)[1]:
            high -= third
        else:
            low += third
    tau = (low + high) / 2
    solution, error = solve(tau)
    if span < MIN_SPAN_TAUS * tau:
        raise measure.MeasureError(f"the decisions span {span * 1e9:.0f} ns, under {MIN_SPAN_TAUS:g} time "
                                   f"constants of {tau * 1e9:.0f} ns")
    return Approach(tuple(float(level) for level in solution[:-1]), float(solution[-1]), float(tau), float(start),
                    float(when.max()), math.sqrt(error / len(values)))


def running_integral(time, wave):
    steps = np.diff(time) * (wave[1:] + wave[:-1]) / 2
    return np.concatenate([[0.0], np.cumsum(steps)])


def decisions(waves, vdd):
    """Each decision of both halves in trim mode: its time (start of the share), its half, the held
    v(hd) - hm that the sense amplifier sees, the mean of v(tap) over the period before the half's tap
    switch opened less hm, and that mean less the mean of (r1 + r0)/2 over the same period."""
    time = waves["time"]
    tap = running_integral(time, waves[TAP])
    middle = running_integral(time, (waves["v(r1)"] + waves["v(r0)"]) / 2)
    rows = []
    for half, names in HALVES.items():
        items = measure.evaluations(time, waves[names["hd"]], waves[names["h1"]], waves[names["h0"]],
                                    waves[names["shr"]], waves[names["ev"]], vdd)
        opens = measure.crossings(time, waves[names["switch"]], vdd / 2, "fall")
        for item in items:
            before = opens[(opens < item.share_start) & (opens >= time[0] + PERIOD)]
            if not len(before):
                continue
            window = np.array([before[-1] - PERIOD, before[-1]])
            tap_mean = float(np.diff(np.interp(window, time, tap))[0]) / PERIOD
            middle_mean = float(np.diff(np.interp(window, time, middle))[0]) / PERIOD
            hm = measure.value_at(time, (waves[names["h1"]] + waves[names["h0"]]) / 2, item.share_end)
            rows.append((item.share_start, half, item.held, tap_mean - hm, tap_mean - middle_mean))
    if not rows:
        raise measure.MeasureError("no decision follows a whole period and an opening of a tap switch")
    rows.sort()
    return tuple(np.array(column) for column in zip(*rows))


def ripple_error(waves, vdd, since):
    """Time average of (r1 + r0)/2 over whole periods after `since` less its mean where the halves'
    reference switches open: the part of tap less hm that ripple on the references alone explains."""
    time = waves["time"]
    middle = (waves["v(r1)"] + waves["v(r0)"]) / 2
    opens = []
    for names in HALVES.values():
        edges = measure.crossings(time, waves[names["track"]], vdd / 2, "fall")
        opens.append(edges[edges > since])
    if min(len(edges) for edges in opens) < 3:
        raise measure.MeasureError(f"fewer than 3 openings of a reference switch after {since * 1e9:.1f} ns")
    first = opens[0]
    start, stop = first[0], first[-1]
    sampled = np.concatenate([edges[(edges >= start) & (edges < stop)] for edges in opens])
    window = (time >= start) & (time <= stop)
    average = np.trapezoid(middle[window], time[window]) / (time[window][-1] - time[window][0])
    return float(average - np.interp(sampled, time, middle).mean())


def figures(waves, vdd, start_ns=FIT_START_NS):
    for name in ["time"] + REQUIRED:
        if name not in waves:
            raise measure.MeasureError(f"no vector {name}")
        if not np.all(np.isfinite(waves[name])):
            raise measure.MeasureError(f"{name} holds a value that is not finite")
    when, halves, held, tap, divider = decisions(waves, vdd)
    start = start_ns * 1e-9
    if when[-1] <= start:
        raise measure.MeasureError(f"the run ends before {start_ns:g} ns")
    result = {}
    for name, values in (("held", held), ("tap", tap), ("divider", divider)):
        approach = fit_approach(when, values, halves, start)
        label = FIGURES[name]
        result[f"{label}_mv"] = float(np.mean(approach.levels)) * 1e3
        result[f"{label}_end_mv"] = float(np.mean(values[-LAST_DECISIONS:])) * 1e3
        result[f"{name}_unsettled_mv"] = approach.remaining() * 1e3
        result[f"{name}_tau_ns"] = approach.tau * 1e9
        result[f"{name}_fit_rms_mv"] = approach.rms * 1e3
        for half, level in enumerate(approach.levels, start=1):
            result[f"{label}{half}_mv"] = level * 1e3
    result["tap_ripple_error_mv"] = ripple_error(waves, vdd, when[-1] - 50e-9) * 1e3
    result["decisions"] = len(when)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"reading {folder / 'tap.txt'}", file=sys.stderr)
    waves = read_wrdata(folder / "tap.txt", required=REQUIRED)
    for name, value in figures(waves, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
