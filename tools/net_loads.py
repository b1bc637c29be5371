#!/usr/bin/env python3
"""Loads of the core's sensitive nets, extracted against schematic"""
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linkchan.net_loads import (NetlistError, device_capacitance, device_terms, flatten,  # noqa: E402
                                junctions, subcircuits, wiring)

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CIRCUITS = ["rx_core", "sampler", "strongarm", "trim_caps", "rx_mux"]
NETS = ["hd1", "h11", "h01", "xp1", "xn1", "xa1_outd", "xa1_outr", "q1", "xa1_tail", "xa1_evb",
        "hd2", "h12", "h02", "xp2", "xn2", "xa2_outd", "xa2_outr", "q2", "xa2_tail", "xa2_evb"]
# Static inputs of the operating point: both halves tracking, sense amplifiers in reset, trim code 0
BIAS = {"rx": 0.3, "r1": 0.3, "r0": 0.0, "tap": 0.15, "trk1": "vdd", "trk1_line": "vdd", "trk1_tap": 0,
        "shr1": 0, "ev1": 0, "trk2": "vdd", "trk2_line": "vdd", "trk2_tap": 0, "shr2": 0, "ev2": 0, "sel": 0}


def operating_point(devices, text):
    """Operating-point capacitances of the given devices, from one ngspice run of the schematic at typ."""
    core = subcircuits(text)["rx_core"][0]
    sources = [f"Vdd vdd 0 1.2", "Vmux vdd_mux 0 1.2"]
    for port in core:
        if port in BIAS:
            level = BIAS[port]
            sources.append(f"V{port} {port} 0 {1.2 if level == 'vdd' else level}")
        elif port not in ("vdd", "vdd_mux", "vss", "q1", "q2", "dout"):
            sources.append(f"V{port} {port} 0 0")
    pins = " ".join("0" if port == "vss" else port for port in core)
    prints = []
    for device in devices:
        path = ".".join(device.path)
        if device.model.startswith("sg13_"):
            base = f"@n.xcore.{path}.n{device.model}"
            prints += [f"echo op {device.name} {name} $&{base}[{name}]"
                       for name in ("cgg", "cdd", "css", "cgdol", "cgsol", "cjd", "cjs")]
        elif device.model == "cap_cmim":
            prints.append(f"echo op {device.name} c $&@c.xcore.{path}.c1[capacitance]")
    deck = "\n".join([
        "net loads operating point",
        f".lib {PDK}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        f".lib {PDK}/libs.tech/ngspice/models/cornerCAP.lib cap_typ",
        f".include {PDK}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        text, *sources, f"Xcore {pins} rx_core", ".nodeset v(q1)=0 v(q2)=0 v(dout)=0", ".temp 27",
        ".control", "set num_threads=1", "op", *prints, ".endc", ".end", ""])
    with tempfile.TemporaryDirectory(prefix="net_loads_") as folder:
        folder = Path(folder)
        osdi = PDK / "libs.tech" / "ngspice" / "osdi"
        (folder / ".spiceinit").write_text("".join(f"osdi '{osdi / name}'\n" for name in ("psp103.osdi",)))
        (folder / "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=600)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "rror" in output:
        raise NetlistError(f"ngspice failed on the operating point:\n{output[-2000:]}")
    readings = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "op":
            readings.setdefault(fields[1], {})[fields[2]] = float(fields[3])
    return readings


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", nargs="?", default=str(ROOT / "build/extracted/rx_core.spice"))
    parser.add_argument("--nets", nargs="+", default=NETS)
    args = parser.parse_args(argv)

    # read both netlists
    print(f"net_loads: reading {args.extracted}", flush=True)
    try:
        extracted_text = Path(args.extracted).read_text()
        layout = flatten(subcircuits(extracted_text), "rx_core")
        added = wiring(extracted_text)
        schematic_text = "\n".join((ROOT / f"circuits/{name}.sp").read_text() for name in CIRCUITS)
        schematic = flatten(subcircuits(schematic_text), "rx_core")
        print("net_loads: operating point of the schematic at typ", flush=True)
        loading = {device.name: device for net in args.nets for device, _ in device_terms(schematic, net)}
        readings = operating_point(list(loading.values()), schematic_text)
        rows = []
        for net in args.nets:
            terms = device_terms(schematic, net)
            if not terms:
                raise NetlistError(f"no device of the schematic on {net}")
            mos = [(device, terminal) for device, terminal in terms if terminal != "c"]
            hold = [(device, terminal) for device, terminal in terms if terminal == "c"]
            rows.append((net, device_capacitance(mos, readings), device_capacitance(hold, readings),
                         added.get(net, 0.0), junctions(schematic, net), junctions(layout, net)))
    except (OSError, NetlistError) as error:
        print(f"net_loads: error: {error}", file=sys.stderr)
        return 2

    # one row a net
    print("| Net | Devices, schematic (fF) | Hold units (fF) | Wiring, extracted (fF) | "
          "Junction area, schematic / layout (um2) |")
    print("|---|---|---|---|---|")
    for net, devices, hold, extra, (area, _), (layout_area, _) in rows:
        print(f"| {net} | {devices * 1e15:.2f} | {hold * 1e15:.1f} | {extra * 1e15:.2f} | "
              f"{area * 1e12:.3f} / {layout_area * 1e12:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
