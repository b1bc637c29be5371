#!/usr/bin/env python3
"""Receiver slice figures from the bench's waveforms"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linkchan import measure, pattern  # noqa: E402
from linkchan.waves import read_wrdata  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import make_slice_stimulus as stimulus  # noqa: E402

HALVES = {
    1: ("v(hd1)", "v(h11)", "v(h01)", "v(shr1)", "v(ev1)", "v(trk1)", "v(trk1_line)", "v(xa1.outd)", "v(xa1.outr)"),
    2: ("v(hd2)", "v(h12)", "v(h02)", "v(shr2)", "v(ev2)", "v(trk2)", "v(trk2_line)", "v(xa2.outd)", "v(xa2.outr)"),
}
SUPPLIES = {"clkgen_uw": "i(vclkgen)", "sa_uw": "i(vsa)", "mux_uw": "i(vmux)", "register_uw": "i(vreg)",
            "div_uw": "i(vdiv)"}


def figures(waves, vdd):
    time = waves["time"]
    symbols = stimulus.symbols()
    first = pattern.PREAMBLE_BITS
    prbs = range(first, first + pattern.PRBS_BITS)
    small = [index for index, symbol in enumerate(symbols) if symbol in ("+", "-")]
    taken = waves["v(taken_rise)"], waves["v(taken_fall)"]
    errors, _ = measure.datapath_errors(time, *taken, [symbols[index] for index in prbs], list(prbs), vdd / 2)
    small_errors, _ = measure.datapath_errors(time, *taken, [int(symbols[index] == "+") for index in small], small,
                                              vdd / 2)
    result = {"errors": errors, "errors_5mv": small_errors}

    # supply power over the PRBS bits
    start = pattern.launch_ns(first) * 1e-9
    stop = pattern.launch_ns(first + pattern.PRBS_BITS) * 1e-9
    for name, current in SUPPLIES.items():
        result[name] = measure.average_power(time, waves[current], waves["v(vclkgen)"], start, stop) * 1e6

    # hold nodes over the PRBS bits
    begin = pattern.capture_ns(first) * 1e-9
    end = (pattern.capture_ns(first + pattern.PRBS_BITS - 1) + pattern.BIT_NS) * 1e-9
    decisions, residuals, returns, margins = [], [], [], []
    for half, names in HALVES.items():
        hd, h1, h0, shr, ev, trk, line, outd, outr = (waves[name] for name in names)
        items = [item for item in measure.evaluations(time, hd, h1, h0, shr, ev, vdd)
                 if begin <= item.share_start <= end]
        decisions += items
        inside = (time >= begin) & (time <= end)
        residuals += measure.share_residuals(time[inside], h1[inside], h0[inside], ev[inside], vdd)
        returns += measure.hold_returns(time, hd, items, line, vdd)
        returns += measure.hold_returns(time, h1, items, trk, vdd)
        returns += measure.hold_returns(time, h0, items, trk, vdd)
        # half 1 samples at falling clk edges, which close the odd bits
        for index in small:
            edge = pattern.capture_ns(index) * 1e-9
            if index % 2 == half % 2:
                margins.append(measure.resolve_margin(time, outd, outr, ev, vdd, edge, edge + pattern.BIT_NS * 1e-9))
    swing = min(item.swing for item in decisions)
    result.update({
        "decisions": len(decisions),
        "drift_pct": measure.drift_percent(decisions),
        "swing_mv": swing * 1e3,
        "vd_min_mv": min(abs(item.held) for item in decisions) * 1e3,
        "share_residual_mv": max(residuals) * 1e3,
        "share_residual_pct": max(residuals) / swing * 100,
        "hold_return_mv": max(returns) * 1e3,
        "resolve_margin_ps": min(margins) * 1e12,
    })
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"reading {folder / 'rx_slice.txt'}", file=sys.stderr)
    names = [name for names in HALVES.values() for name in names]
    waves = read_wrdata(folder / "rx_slice.txt",
                        required=["v(dout)", "v(vclkgen)", "v(taken_rise)", "v(taken_fall)"] + list(SUPPLIES.values()) + names)
    for name, value in figures(waves, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
