#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings and write doc/crossings.md"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
CORNERS = ["slow_cold", "fast_hot_low", "fast_wcs", "slow_bcs"]
OUTPUT = ROOT / "doc" / "crossings.md"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

# block, bench, figures and the budget each is read against
BENCHES = [
    ("vtdrv, line", "vtdrv", [("one_mean_mv", "0.20 to 0.40 V"), ("one_deviation_pct", "at most 10"),
                              ("overshoot_mv", "at most 100"), ("rise_ns", "at most 0.35 at slow_hot"),
                              ("fall_ns", "at most 0.5 at slow_hot"), ("hold_ua", "at most 10 at typ")]),
    ("vtdrv, refpair", "loop", [("data_margin_deg", "at least 60"), ("reference_margin_deg", "at least 60"),
                                ("reference_divider_margin_deg", "at least 60"), ("phase_margin_deg", "at least 45")]),
    ("refpair, refload", "startup", [("settle_ns", "at most 100"), ("static_mv", ""), ("loaded_mv", ""),
                                     ("r1_ripple_mv", ""), ("r0_error_mv", "")]),
    ("clkgen", "clkgen", [("min_gap1_ps", "at least 40"), ("min_gap2_ps", "at least 40"), ("power_uw", "")]),
    ("sampler, strongarm", "rx_slice", [("errors", "0"), ("errors_5mv", "0"), ("drift_pct", "at most 10"),
                                        ("share_residual_pct", "at most 5"), ("hold_return_mv", ""),
                                        ("resolve_margin_ps", "above 0")]),
    ("trim_caps", "trim_caps", [("lsb_mv", "at most 2"), ("range_pos_mv", ""), ("range_neg_mv", "")]),
    ("trim_div", "trim_div", [("tap_error_mv", "within 1"), ("tau_ns", ""), ("current_ua", "under 2")]),
    ("rx_mux, rx_reg", "output", [("errors", "0"), ("glitches", "0"), ("margin_ps", "")]),
    ("lane, extracted core", "channel", [("errors", "0"), ("register_setup_ps", "at least 100"),
                                         ("register_hold_ps", "at least 100"), ("take_setup_ps", "at least 100"),
                                         ("take_hold_ps", "at least 100"), ("clk_to_dout_min_ns", ""),
                                         ("clk_to_dout_max_ns", ""), ("drift_pct", "at most 10")], ["fast_cold"]),
]


def figures(folder):
    """Every `name = number` line that the deck and its post script printed."""
    found = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    found[match.group(1)] = float(match.group(2))
    return found


def run(bench, jobs, corners):
    out = ROOT / "build" / "crossings" / bench
    print(f"running {bench} at {', '.join(corners)}", flush=True)
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--out", str(out),
                             "-j", str(jobs)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout[-2000:] + result.stderr[-2000:], file=sys.stderr)
    return {corner: figures(out / "spec" / bench / corner) for corner in corners}, result.returncode


def table(block, bench, wanted, values, corners):
    lines = [f"### {block} (`{bench}` bench)", "",
             "| Figure | Budget | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    missing = 0
    for name, budget in wanted:
        cells = []
        for corner in corners:
            value = values[corner].get(name)
            if value is None:
                missing += 1
                cells.append("no figure")
            else:
                cells.append(f"{value:.4g}")
        lines.append(f"| {name} | {budget} | " + " | ".join(cells) + " |")
    return lines + [""], missing


def earlier_section(block, bench, path=None):
    """The lines of a bench's section in the table as last written, or None."""
    path = OUTPUT if path is None else path
    if not path.is_file():
        return None
    heading = f"### {block} (`{bench}` bench)"
    lines = path.read_text().splitlines()
    if heading not in lines:
        return None
    start = lines.index(heading)
    end = start + 1
    while end < len(lines) and not lines[end].startswith("### "):
        end += 1
    return lines[start:end]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("benches", nargs="*", help="only rerun these benches")
    options = parser.parse_args()
    sections, failures = [], 0
    for block, bench, wanted, *only in BENCHES:
        corners = only[0] if only else CORNERS
        if options.benches and bench not in options.benches:
            # take the last run of a bench that is not rerun, or else its section as written before
            out = ROOT / "build" / "crossings" / bench
            if not out.is_dir():
                kept = earlier_section(block, bench)
                if kept is None:
                    print(f"no run and no section of {bench}", file=sys.stderr)
                    failures += 1
                else:
                    print(f"keeping the written section of {bench}", flush=True)
                    sections += kept
                continue
            print(f"reading the last run of {bench}", flush=True)
            values, status = {corner: figures(out / "spec" / bench / corner) for corner in corners}, 0
        else:
            values, status = run(bench, options.jobs, corners)
        lines, missing = table(block, bench, wanted, values, corners)
        sections += lines
        failures += missing + (status != 0)
    text = "\n".join([
        "# Block benches at the crossings",
        "",
        "Generated by `tools/crossings.py` (`make crossings`); do not edit. Every figure is simulated by",
        f"`signoff sim {CONFIG}` at the crossings of the specification's ranges, from the schematic except",
        "the trim array's and the channel's, which run on the extracted receiver core:",
        "",
        "| Crossing | Process | Supply | Temperature | Resistors and capacitors |",
        "|---|---|---|---|---|",
        "| slow_cold | ss | 1.08 V | -40 C | wcs |",
        "| fast_hot_low | ff | 1.08 V | 105 C | bcs |",
        "| fast_wcs | ff | 1.32 V | 105 C | wcs |",
        "| slow_bcs | ss | 1.08 V | -40 C | bcs |",
        "| fast_cold | ff | 1.32 V | -40 C | bcs |",
        "",
        "A cell that reads 'no figure' is a run that did not print the figure.",
        "",
    ] + sections)
    OUTPUT.write_text(text)
    print(f"wrote {OUTPUT.relative_to(ROOT)}; {failures} runs or figures missing")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
