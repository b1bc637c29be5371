#!/usr/bin/env python3
"""Channel figures from the bench's waveforms"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linkchan import measure, pattern  # noqa: E402
from linkchan.waves import read_wrdata  # noqa: E402

# dout is read this long after the clk source edge that closes the bit's sampler: 1 7/8 bit plus the clock buffer
LATENCY_NS = 2.4

CORE = "v(xlane.xrx.xcore."
PHASES = {
    1: (CORE + "hd1)", CORE + "h11)", CORE + "h01)", "v(xlane.xrx.shr1)", "v(xlane.xrx.ev1)"),
    2: (CORE + "hd2)", CORE + "h12)", CORE + "h02)", "v(xlane.xrx.shr2)", "v(xlane.xrx.ev2)"),
}


def figures(waves, vdd):
    time = waves["time"]
    bits = pattern.frame()
    indices = list(pattern.frame_range())
    samples = [(pattern.capture_ns(index) + LATENCY_NS) * 1e-9 for index in indices]
    errors, compared = measure.count_errors(time, waves["v(dout)"], bits, samples, vdd / 2)

    # power over the 64 PRBS7 bits only
    start = pattern.launch_ns(indices[0]) * 1e-9
    stop = pattern.launch_ns(indices[0] + pattern.PRBS_BITS) * 1e-9
    lane = measure.average_power(time, waves["i(vlane)"], waves["v(vlane)"], start, stop)
    references = measure.average_power(time, waves["i(vref)"], waves["v(vlane)"], start, stop)

    # hold-node figures over the frame
    first = pattern.capture_ns(indices[0]) * 1e-9
    last = (pattern.capture_ns(indices[-1]) + pattern.BIT_NS) * 1e-9
    decisions = []
    for hd, h1, h0, shr, ev in PHASES.values():
        decisions += [item for item in measure.evaluations(time, waves[hd], waves[h1], waves[h0],
                                                           waves[shr], waves[ev], vdd)
                      if first <= item.share_start <= last]
    if len(decisions) < len(bits) - 2:
        raise measure.MeasureError(f"only {len(decisions)} decisions found in the frame")
    decisions.sort(key=lambda item: item.share_start)
    early = [item.reference_one for item in decisions[:8]]
    late = [item.reference_one for item in decisions[-8:]]
    return {
        "errors": errors,
        "bits_compared": compared,
        "power_uw": lane * 1e6,
        "ref_power_uw": references * 1e6,
        "drift_pct": measure.drift_percent(decisions),
        "vd_min_mv": min(abs(item.held) for item in decisions) * 1e3,
        "swing_mv": min(item.swing for item in decisions) * 1e3,
        "one_mv": max(measure.value_at(time, waves["v(xlane.rx)"], pattern.capture_ns(index) * 1e-9)
                      for index in indices) * 1e3,
        "r1_lift_mv": (sum(late) / len(late) - sum(early) / len(early)) * 1e3,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"reading {folder / 'channel.txt'}", file=sys.stderr)
    waves = read_wrdata(folder / "channel.txt", required=["v(dout)", "v(xlane.rx)", "i(vlane)", "i(vref)"]
                        + [name for names in PHASES.values() for name in names])
    for name, value in figures(waves, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
