#!/usr/bin/env python3
"""Measure LU.b and the wide-metal spacing rules on a GDS"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from linkchan.layout_rules import Layout, LayoutError, check  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--cell", help="top cell (default: the only one)")
    args = parser.parse_args(argv)

    # read the layout
    print(f"layout_rules: reading {args.gds}", flush=True)
    try:
        layout = Layout(args.gds, args.cell)
    except LayoutError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 2

    # measure every rule
    findings, summary = check(layout)
    for finding in findings:
        print(f"  {finding}")
    for line in summary:
        print(f"layout_rules: {line}")
    print(f"layout_rules: {layout.cell.name}: {'FAIL' if findings else 'PASS'}, {len(findings)} violations")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
