#!/usr/bin/env python3
"""Baseline figures from the bench's waveforms"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linkchan import measure, pattern  # noqa: E402
from linkchan.waves import read_wrdata  # noqa: E402

# a flip-flop's output is read this long after the edge that captured the bit
READ_AFTER_NS = 0.6
BLOCKS = {"driver": "i(vdrv)", "flops": "i(vrx)"}


def figures(waves, vdd):
    time = waves["time"]
    bits = pattern.frame()
    indices = list(pattern.frame_range())
    errors = 0
    for bit, index in zip(bits, indices):
        edge = index + 2
        output = waves["v(q_rise)"] if pattern.clock_high(edge) else waves["v(q_fall)"]
        when = (pattern.capture_ns(index) + READ_AFTER_NS) * 1e-9
        errors += (measure.value_at(time, output, when) > vdd / 2) != bit

    # power over the 64 PRBS7 bits only
    start, stop = (edge * 1e-9 for edge in pattern.prbs_window_ns())
    supply = waves["v(vdrv)"]
    blocks = {name: measure.average_power(time, waves[current], supply, start, stop)
              for name, current in BLOCKS.items()}
    result = {"errors": errors, "bits_compared": len(bits), "power_uw": sum(blocks.values()) * 1e6,
              "energy_fj_bit": sum(blocks.values()) * pattern.BIT_NS * 1e-9 * 1e15,
              "one_mv": max(measure.value_at(time, waves["v(rx)"], pattern.capture_ns(index) * 1e-9)
                            for index in indices) * 1e3}
    for name, power in blocks.items():
        result[f"{name}_uw"] = power * 1e6
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"reading {folder / 'baseline.txt'}", file=sys.stderr)
    waves = read_wrdata(folder / "baseline.txt", required=["v(q_rise)", "v(q_fall)", "v(rx)", "v(vdrv)"]
                        + list(BLOCKS.values()))
    for name, value in figures(waves, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
