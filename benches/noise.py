#!/usr/bin/env python3
"""Sampler and sense-amplifier noise"""
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from linkchan import noise  # noqa: E402
from linkchan.ngspice import Session  # noqa: E402


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    one_level = float(os.environ.get("NOISE_ONE_LEVEL", noise.ONE_LEVEL))
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    print(f"estimating sampler and sense-amplifier noise from .noise at {vdd} V, {temp} C, "
          f"one level {one_level} V", flush=True)
    started = time.process_time()
    with (folder / "ngspice.log").open("w") as log:
        result = noise.estimate(Session(log=log), header, netlist, vdd, temp, one_level)
    spent = time.process_time() - started
    print(f"  trim divider makes {result.rhigh_ratio:.3f} of its thermal noise, the hd switch "
          f"{result.switch_ratio:.3f}", flush=True)

    # every figure is an estimate from .noise, not a periodic noise analysis
    figures = {
        "sigma_mv": result.sigma * 1e3,
        "ktc_hd_mv": result.ktc_hd * 1e3,
        "ktc_mid_mv": result.ktc_mid * 1e3,
        "pair_mv": result.pair * 1e3,
        "pair_flicker_mv": result.pair_flicker * 1e3,
        "hold_hd_ff": result.hold_hd * 1e15,
        "hold_mid_ff": result.hold_mid * 1e15,
        "pair_gain_us": result.pair_gain * 1e6,
        "pair_density_nv": result.pair_density * 1e9,
        "pair_bandwidth_ghz": result.pair_bandwidth * 1e-9,
        "integration_ps": result.integration_time * 1e12,
        "latch_threshold_mv": result.latch_threshold * 1e3,
        "output_ff": result.output_capacitance * 1e15,
        "output_ua": result.output_current * 1e6,
        "switch_ratio": result.switch_ratio,
        "rhigh_ratio": result.rhigh_ratio,
        "cpu_s": spent,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
