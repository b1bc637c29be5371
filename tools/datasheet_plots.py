#!/usr/bin/env python3
"""Datasheet curves from a sign-off run"""
import argparse
import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["typ", "slow_cold", "slow_hot", "fast_hot"]
BLOCKS = ["driver_uw", "clkgen_uw", "core_uw", "mux_uw", "register_uw"]
FIGURE = {"figsize": (5.0, 3.2), "dpi": 100}


def read_values(path):
    """Rows of spec/values.csv as {row: [(where, value)]}; a missing file or an unparsed value fails."""
    if not path.is_file():
        raise SystemExit(f"missing {path}: run signoff first")
    rows = defaultdict(list)
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                rows[record["row"]].append((record["where"], float(record["value"])))
            except (KeyError, TypeError, ValueError) as error:
                raise SystemExit(f"{path}: unreadable record {record}: {error}")
    return rows


def corner_of(where):
    return where.split()[0]


def need(rows, name):
    if not rows.get(name):
        raise SystemExit(f"no values of row {name} in the run")
    return rows[name]


def eye_margin(rows, output):
    values = need(rows, "eye_margin")
    figure, axes = plt.subplots(**FIGURE)
    for position, corner in enumerate(CORNERS):
        points = [value for where, value in values if corner_of(where) == corner]
        if not points:
            raise SystemExit(f"no eye margin at {corner}")
        axes.plot([position] * len(points), points, "o", alpha=0.5, markersize=4)
    axes.axhline(30, color="red", linewidth=1, label="limit 30 mV")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("eye margin (mV)")
    axes.set_title("Eye margin, 40 samples a corner (model)")
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def condition(where):
    match = re.search(r"temp=(-?[\d.]+)", where)
    return f"1.08 V, {match.group(1)} C" if match else "1.2 V, 27 C"


def offsets(rows, output):
    groups = {"untrimmed, 1.2 V, 27 C": [value for _, value in need(rows, "offset_untrimmed")]}
    for name in ("offset_trimmed", "offset_trimmed_low_supply"):
        for where, value in need(rows, name):
            groups.setdefault(f"trimmed, {condition(where)}", []).append(value)
    figure, axes = plt.subplots(**FIGURE)
    labels = list(groups)
    axes.boxplot([groups[label] for label in labels], orientation="horizontal")
    axes.set_yticks(range(1, len(labels) + 1), labels)
    axes.axvline(5, color="red", linewidth=1)
    axes.axvline(12, color="red", linewidth=1, linestyle="--")
    axes.set_xlabel("worse sense amplifier's |offset| (mV)")
    axes.set_title("Offset, 40 samples (extracted core)")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def block_power(run, corner):
    """Power of each block from the channel bench's post log of the run."""
    path = run / "spec" / "channel" / corner / "post.log"
    if not path.is_file():
        raise SystemExit(f"missing {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in BLOCKS + ["ref_power_uw"] if name not in figures]
    if missing:
        raise SystemExit(f"{path} lacks {', '.join(missing)}")
    return figures


def power(run, output):
    figure, axes = plt.subplots(**FIGURE)
    bottoms = [0.0] * len(CORNERS)
    split = [block_power(run, corner) for corner in CORNERS]
    for block in BLOCKS:
        heights = [figures[block] for figures in split]
        axes.bar(CORNERS, heights, bottom=bottoms, label=block.removesuffix("_uw"))
        bottoms = [bottom + height for bottom, height in zip(bottoms, heights)]
    axes.axhline(600, color="red", linewidth=1, label="limit at typ")
    axes.set_ylabel("power on PRBS7 data (uW)")
    axes.set_title("Channel power by block (extracted core)")
    axes.legend(fontsize=7, ncol=3, loc="upper left")
    axes.set_ylim(0, 700)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/link"), help="signoff's run folder")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args()
    rows = read_values(arguments.run / "spec" / "values.csv")
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, draw in (("eye_margin", lambda path: eye_margin(rows, path)),
                       ("offsets", lambda path: offsets(rows, path)),
                       ("power", lambda path: power(arguments.run, path))):
        path = arguments.out / f"{name}.png"
        draw(path)
        print(f"wrote {path}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
