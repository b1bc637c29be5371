#!/usr/bin/env python3
"""Channel figures from the bench's waveforms"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linkchan import measure, pattern  # noqa: E402
from linkchan.waves import read_wrdata  # noqa: E402

PHASES = {
    1: ("v(xcore.hd1)", "v(xcore.h11)", "v(xcore.h01)", "v(shr1)", "v(ev1)"),
    2: ("v(xcore.hd2)", "v(xcore.h12)", "v(xcore.h02)", "v(shr2)", "v(ev2)"),
}
BLOCKS = {"driver": "i(vdrv)", "clkgen": "i(vclk)", "core": "i(vcore)", "mux": "i(vmux)"}
REQUIRED = (["v(dout)", "v(rx)", "v(vdrv)", "v(vref)", "i(vref)"] + list(BLOCKS.values())
            + [name for names in PHASES.values() for name in names])


def figures(waves, vdd):
    time = waves["time"]
    bits = pattern.frame()
    indices = list(pattern.frame_range())
    samples = [pattern.read_ns(index) * 1e-9 for index in indices]
    errors, compared = measure.count_errors(time, waves["v(dout)"], bits, samples, vdd / 2)
    read_margin = measure.read_margin(time, waves["v(dout)"], samples, vdd / 2)

    # power over the 64 PRBS7 bits only
    start, stop = (edge * 1e-9 for edge in pattern.prbs_window_ns())
    supply = waves["v(vdrv)"]
    blocks = {name: measure.average_power(time, waves[current], supply, start, stop)
              for name, current in BLOCKS.items()}
    references = measure.average_power(time, waves["i(vref)"], waves["v(vref)"], start, stop)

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

    # line level at the sampling edge of every one in the frame
    levels = [measure.value_at(time, waves["v(rx)"], pattern.capture_ns(index) * 1e-9) for index in indices]
    one_mean, one_spread, one_departure = measure.spread([level for level, bit in zip(levels, bits) if bit])
    references_one = [item.reference_one for item in decisions]

    result = {
        "errors": errors,
        "bits_compared": compared,
        "read_margin_ns": read_margin * 1e9,
        "power_uw": sum(blocks.values()) * 1e6,
        "ref_power_uw": references * 1e6,
        "drift_pct": measure.drift_percent(decisions),
        "share_residual_mv": max(item.residual for item in decisions) * 1e3,
        "share_residual_pct": measure.residual_percent(decisions),
        "vd_min_mv": min(abs(item.held) for item in decisions) * 1e3,
        "swing_mv": min(item.swing for item in decisions) * 1e3,
        "one_mv": max(levels) * 1e3,
        "one_mean_mv": one_mean * 1e3,
        "one_spread_mv": one_spread * 1e3,
        "one_spread_pct": one_departure,
        "r1_lift_mv": (sum(late) / len(late) - sum(early) / len(early)) * 1e3,
        "r1_spread_mv": (max(references_one) - min(references_one)) * 1e3,
    }
    for name, power in blocks.items():
        result[f"{name}_uw"] = power * 1e6
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"reading {folder / 'channel.txt'}", file=sys.stderr)
    waves = read_wrdata(folder / "channel.txt", required=REQUIRED)
    for name, value in figures(waves, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
