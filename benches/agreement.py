#!/usr/bin/env python3
"""Model against transistors on the smallest sampled differential"""
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from linkchan import model, timing  # noqa: E402
from linkchan.ngspice import Session, kit_osdi  # noqa: E402
from linkchan.waves import read_wrdata  # noqa: E402
import channel_post  # noqa: E402
import model as model_bench  # noqa: E402
import offset  # noqa: E402

CHANNEL = ROOT / "benches" / "channel.sp"
# the drawn core comes from the run's netlist, extracted
OWN_INCLUDES = ("circuits/rx_core.sp", "circuits/rx_reg.sp")


def channel_deck(header, netlist):
    """The channel bench with the run's models and cells in place of its own includes."""
    lines = CHANNEL.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include") and line.split()[1].replace("$ROOT/", "") in OWN_INCLUDES:
            continue
        body.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(["* channel for the agreement run", f".include {header}", f".include {offset.STDCELLS}",
                      f".include {netlist}"] + body)


def run_channel(folder, header, netlist, vdd):
    """Transistor run of the whole channel in its own ngspice, read as the channel bench reads it."""
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       + "".join(f"osdi {path}\n" for path in kit_osdi()))
    deck = folder / "channel.sp"
    deck.write_text(channel_deck(header, netlist))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with (folder / "channel.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    text = (folder / "channel.log").read_text()
    if result.returncode or "channel_done = 1" not in text:
        raise SystemExit(f"the channel run failed (exit {result.returncode}); see {folder / 'channel.log'}")
    waves = read_wrdata(folder / "channel.txt", required=channel_post.REQUIRED)
    return channel_post.figures(waves, vdd, timing.kit_constraints(os.environ["SIGNOFF_PROCESS"], channel_post.FLOP_CELL))


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    started = time.process_time()

    print(f"model at {vdd} V, {temp} C", flush=True)
    with (folder / "ngspice.log").open("w") as log:
        session = Session(log=log)
        ones, zeros, anchor, anchor_vd, swing = model_bench.vd_parameters(session, header, netlist, vdd, temp)
        slope = offset.with_retry(lambda read_after_ns: model_bench.gain(
            offset.Slice(session, header, netlist, vdd, temp, read_after_ns=read_after_ns,
                         receiver="leaves"),
            float(np.mean(ones)), float(np.mean(zeros))))
    # offset and noise play no part in vd
    parameters = model.Parameters(swing=swing, anchor=anchor, anchor_vd=anchor_vd, gain=slope, ones=ones,
                                  zeros=zeros, offsets=(0.0,), noise=1e-3)
    predicted = model.smallest_vd(parameters)
    print(f"  smallest vd {predicted * 1e3:.2f} mV (gain {slope:.4f})", flush=True)

    print("channel on transistors", flush=True)
    figures = run_channel(folder, header, netlist, vdd)
    measured = figures["vd_min_mv"] * 1e-3
    print(f"  smallest vd {measured * 1e3:.2f} mV, {figures['errors']} errors", flush=True)

    print(f"model_vd_min_mv = {predicted * 1e3:.5g}")
    print(f"channel_vd_min_mv = {measured * 1e3:.5g}")
    print(f"model_swing_mv = {swing * 1e3:.5g}")
    print(f"channel_swing_mv = {figures['swing_mv']:.5g}")
    print(f"error_pct = {model.error_pct(predicted, measured):.4g}")
    print(f"cpu_s = {time.process_time() - started + os.times().children_user:.3g}")


if __name__ == "__main__":
    main()
