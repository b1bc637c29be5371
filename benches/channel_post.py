#!/usr/bin/env python3
"""Channel figures from the bench's waveforms"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linkchan import measure, pattern, timing  # noqa: E402
from linkchan.waves import read_wrdata  # noqa: E402

PHASES = {
    1: ("v(xcore.hd1)", "v(xcore.h11)", "v(xcore.h01)", "v(shr1)", "v(ev1)"),
    2: ("v(xcore.hd2)", "v(xcore.h12)", "v(xcore.h02)", "v(shr2)", "v(ev2)"),
}
BLOCKS = {"driver": "i(vdrv)", "clkgen": "i(vclk)", "core": "i(vcore)", "mux": "i(vmux)", "register": "i(vreg)"}
# flip-flop: clock, data, and the parity of the sampling edges of the bits that it times
FLOPS = {
    "register1": ("v(xreg.clk1)", "v(q1)", pattern.REGISTER_EDGES, 1),
    "register2": ("v(clk)", "v(q2)", pattern.REGISTER_EDGES, 0),
    "take_rise": ("v(clk)", "v(dout)", pattern.DATAPATH_EDGES, 0),
    "take_fall": ("v(clk_b)", "v(dout)", pattern.DATAPATH_EDGES, 1),
}
TAKEN = {0: "v(taken_rise)", 1: "v(taken_fall)"}
FLOP_CELL = "sg13g2_dfrbpq_1"
REQUIRED = (["v(dout)", "v(rx)", "v(vdrv)", "v(vref)", "i(vref)"] + list(BLOCKS.values())
            + sorted({name for clock, data, _, _ in FLOPS.values() for name in (clock, data)})
            + list(TAKEN.values()) + [name for names in PHASES.values() for name in names])


def flop_margins(waves, vdd, tables, indices):
    """Worst setup and hold margin of each flip-flop, in seconds, over the edges at which it takes a
    bit of the frame."""
    time = waves["time"]
    result = {}
    for name, (clock, data, edges, parity) in FLOPS.items():
        nominal = [(pattern.capture_ns(index) + edges * pattern.BIT_NS) * 1e-9 for index in indices
                   if pattern.edge_number(pattern.capture_ns(index)) % 2 == parity]
        result[name] = timing.worst(timing.margins(time, waves[clock], waves[data], vdd, tables, nominal))
    return result


def figures(waves, vdd, tables):
    time = waves["time"]
    bits = pattern.frame()
    indices = list(pattern.frame_range())
    errors, compared = measure.datapath_errors(time, waves[TAKEN[0]], waves[TAKEN[1]], bits, indices, vdd / 2)
    flops = flop_margins(waves, vdd, tables, indices)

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
        "register_setup_ps": min(flops[name][0] for name in ("register1", "register2")) * 1e12,
        "register_hold_ps": min(flops[name][1] for name in ("register1", "register2")) * 1e12,
        "take_setup_ps": min(flops[name][0] for name in ("take_rise", "take_fall")) * 1e12,
        "take_hold_ps": min(flops[name][1] for name in ("take_rise", "take_fall")) * 1e12,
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
    for name, (setup, hold) in flops.items():
        result[f"{name}_setup_ps"] = setup * 1e12
        result[f"{name}_hold_ps"] = hold * 1e12
    result.update(output_delays(waves, vdd, indices))
    return result


def output_delays(waves, vdd, indices):
    """Earliest and latest dout edge after the clk edge at which the mux passes a bit, in ns."""
    time = waves["time"]
    clock = np.sort(np.concatenate([measure.crossings(time, waves["v(clk)"], vdd / 2, edge) for edge in ("rise", "fall")]))
    edges = np.sort(np.concatenate([measure.crossings(time, waves["v(dout)"], vdd / 2, edge) for edge in ("rise", "fall")]))
    first = (pattern.capture_ns(indices[0]) + (pattern.DATAPATH_EDGES - 1) * pattern.BIT_NS) * 1e-9 - 0.2e-9
    last = (pattern.capture_ns(indices[-1]) + pattern.DATAPATH_EDGES * pattern.BIT_NS) * 1e-9
    edges = edges[(edges > first) & (edges < last)]
    if not len(edges):
        raise measure.MeasureError("dout has no edge in the frame")
    delays = []
    for edge in edges:
        before = clock[clock < edge]
        if not len(before):
            raise measure.MeasureError(f"no clk edge before the dout edge at {edge * 1e9:.3f} ns")
        delays.append(edge - before[-1])
    return {"clk_to_dout_min_ns": min(delays) * 1e9, "clk_to_dout_max_ns": max(delays) * 1e9}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"reading {folder / 'channel.txt'}", file=sys.stderr)
    waves = read_wrdata(folder / "channel.txt", required=REQUIRED)
    tables = timing.kit_constraints(os.environ["SIGNOFF_PROCESS"], FLOP_CELL)
    for name, value in figures(waves, vdd, tables).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
