#!/usr/bin/env python3
"""Model against transistors on the smallest sampled differential"""
import hashlib
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from linkchan import model, net_loads, timing  # noqa: E402
from linkchan.ngspice import Session, kit_osdi  # noqa: E402
from linkchan.waves import read_wrdata  # noqa: E402
import channel_post  # noqa: E402
import model as model_bench  # noqa: E402
import offset  # noqa: E402

CHANNEL = ROOT / "benches" / "channel.sp"
# the drawn core comes from the run's netlist, extracted
OWN_INCLUDES = ("circuits/rx_core.sp", "circuits/rx_reg.sp")

# The transistor run of the channel is kept by the name of all that it simulates and reads: the deck,
# the circuits that it instantiates (and only those, from the run's cells), the models of the header,
# the supply and process, and the sources that turn its waveforms into figures. A run whose deck, cells
# and sources are the same takes the figures of the first, as a planted fault in a cell that the channel
# does not instantiate would. Any other change simulates anew.
MEMOS = ROOT / "build" / "channel_memos"
MEMO_SOURCES = ("benches/agreement.py", "benches/channel_post.py", "linkchan/measure.py", "linkchan/timing.py",
                "linkchan/waves.py", "linkchan/pattern.py", "linkchan/model.py")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


class MemoError(RuntimeError):
    """A memo that cannot be read, or a deck whose circuits cannot be told."""


def instance_cell(line):
    """The subcircuit that an X line instantiates: its last word before the first parameter."""
    words = line.split()
    names = [word for word in words[1:] if "=" not in word]
    if len(words) < 3 or not names or "=" in words[len(names)]:
        raise MemoError(f"no subcircuit in {line!r}")
    return names[-1].lower()


def subcircuits(text):
    """Definitions of a SPICE text by lower-case name (their logical lines), and the cells instantiated at
    its top level."""
    definitions, top, current = {}, [], None
    for line in net_loads.lines(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = line.split()
            if len(words) < 2 or current is not None:
                raise MemoError(f"a .subckt that cannot be read: {line!r}")
            current = words[1].lower()
            definitions[current] = [line]
        elif lower.startswith(".ends"):
            if current is None:
                raise MemoError(f"an .ends without its .subckt: {line!r}")
            definitions[current].append(line)
            current = None
        elif current is not None:
            definitions[current].append(line)
        elif lower.startswith("x"):
            top.append(instance_cell(line))
    if current is not None:
        raise MemoError(f"subcircuit {current} has no .ends")
    return definitions, top


def used_definitions(definitions, top):
    """The definitions that the top-level cells reach, by name; a cell that no text defines is the kit's
    (its devices come from the header's models)."""
    used, waiting = {}, list(top)
    while waiting:
        name = waiting.pop()
        if name in used or name not in definitions:
            continue
        used[name] = definitions[name]
        waiting += [instance_cell(line) for line in definitions[name][1:-1] if line.lower().startswith("x")]
    return used


def channel_digest(deck_text, vdd, process, sources=MEMO_SOURCES):
    """Name of a channel run's memo. The deck's own lines count with the project's folder left out,
    the header by its lines other than its title, a kit file by its path, and the project's includes
    and the run's cells by the subcircuits that the deck reaches."""
    digest = hashlib.sha256()
    texts, body = [], []
    for line in deck_text.splitlines():
        if line.lower().startswith(".include"):
            path = Path(line.split()[1])
            if path.is_relative_to(KIT):
                digest.update(f"kit {path}\n".encode())
                texts.append(path.read_text(errors="replace"))
            elif path.name == "header.spice":
                digest.update(b"header\n" + "\n".join(path.read_text().splitlines()[1:]).encode() + b"\n")
            else:
                texts.append(path.read_text())
        else:
            body.append(line.replace(str(ROOT), "$ROOT"))
            digest.update(body[-1].encode() + b"\n")
    definitions, top = subcircuits("\n".join(body))
    for text in texts:
        more, more_top = subcircuits(text)
        definitions.update(more)
        top += more_top
    for name, lines in sorted(used_definitions(definitions, top).items()):
        digest.update(f"{name}\n".encode() + "\n".join(lines).encode() + b"\n")
    digest.update(f"vdd {vdd!r} process {process}\n".encode())
    for name in sources:
        digest.update(b"\0" + (ROOT / name).read_bytes())
    return digest.hexdigest()[:32]


def read_memo(path):
    """The figures of a memo, or None where there is none; a garbled one fails."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        figures = json.loads(path.read_text())
        if not isinstance(figures, dict) or not figures or not all(
                isinstance(value, (int, float)) and np.isfinite(value) for value in figures.values()):
            raise ValueError("not a set of finite figures")
    except ValueError as error:
        raise MemoError(f"a garbled channel memo {path.name}: {error}") from None
    return figures


def write_memo(path, figures):
    offset.write_whole(path, json.dumps({name: float(value) for name, value in figures.items()}, indent=1) + "\n")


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


def run_channel(folder, header, netlist, vdd, memos=MEMOS):
    """Transistor run of the whole channel in its own ngspice, read as the channel bench reads it, or its
    figures from the memo of a run that simulated the same."""
    deck = folder / "channel.sp"
    deck.write_text(channel_deck(header, netlist))
    process = os.environ["SIGNOFF_PROCESS"]
    memo = Path(memos) / f"{channel_digest(deck.read_text(), vdd, process)}.json"
    figures = read_memo(memo)
    if figures is not None:
        print(f"  figures from the memo of a run of the same deck and circuits ({memo.name})", flush=True)
        return figures
    figures = simulate_channel(folder, deck, vdd, process)
    write_memo(memo, figures)
    return figures


def simulate_channel(folder, deck, vdd, process):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       + "".join(f"osdi {path}\n" for path in kit_osdi()))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with (folder / "channel.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    text = (folder / "channel.log").read_text()
    if result.returncode or "channel_done = 1" not in text:
        raise SystemExit(f"the channel run failed (exit {result.returncode}); see {folder / 'channel.log'}")
    waves = read_wrdata(folder / "channel.txt", required=channel_post.REQUIRED)
    return channel_post.figures(waves, vdd, timing.kit_constraints(process, channel_post.FLOP_CELL))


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
                         receiver="leaves", options=model_bench.SLICE_OPTIONS),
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
