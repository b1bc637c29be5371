"""Setup and hold of kit flip-flops on simulated waveforms"""
import bisect
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from linkchan.measure import MeasureError, crossings

LIBRARY_FOLDER = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
# The kit has Liberty at one condition a process corner, so each run takes the one of its process.
LIBRARIES = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# Liberty's slew thresholds in the kit, in share of the supply
SLEW_LOW, SLEW_HIGH = 0.2, 0.8


class LibertyError(ValueError):
    """A constraint table that is missing or cannot be read."""


@dataclass(frozen=True)
class Table:
    """A constraint table: index_1 is the data pin's transition, index_2 the clock's, in ns."""
    data_slews: tuple
    clock_slews: tuple
    values: tuple

    def at(self, data_slew, clock_slew):
        """Bilinear value in ns, held at the edges of the table."""
        return float(_interpolate(self.data_slews, self.clock_slews, np.array(self.values), data_slew, clock_slew))


def _interpolate(rows, columns, values, row, column):
    def weights(axis, value):
        value = min(max(value, axis[0]), axis[-1])
        upper = min(max(bisect.bisect_right(axis, value), 1), len(axis) - 1)
        lower = upper - 1
        share = (value - axis[lower]) / (axis[upper] - axis[lower])
        return lower, upper, share

    r0, r1, rs = weights(rows, row)
    c0, c1, cs = weights(columns, column)
    top = values[r0, c0] * (1 - cs) + values[r0, c1] * cs
    bottom = values[r1, c0] * (1 - cs) + values[r1, c1] * cs
    return top * (1 - rs) + bottom * rs


def _block(text, start):
    """The text between the brace that opens at or after start and its match."""
    opening = text.find("{", start)
    if opening < 0:
        raise LibertyError("unterminated group")
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise LibertyError("unterminated group")


def _group(text, kind, name):
    match = re.search(rf"\b{kind}\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{", text)
    if not match:
        raise LibertyError(f"no {kind} {name}")
    return _block(text, match.start())


def _numbers(text, name):
    match = re.search(rf"\b{name}\s*\((.*?)\)\s*;", text, re.S)
    if not match:
        raise LibertyError(f"no {name}")
    rows = re.findall(r'"([^"]*)"', match.group(1))
    if not rows:
        raise LibertyError(f"{name} holds no quoted numbers")
    try:
        return [[float(field) for field in row.replace(",", " ").split()] for row in rows]
    except ValueError as error:
        raise LibertyError(f"{name}: {error}") from None


def read_constraints(text, cell, pin="D", related="CLK"):
    """Setup and hold tables of a flip-flop's data pin, keyed by ("setup" or "hold", "rise" or
    "fall"), the direction of the data edge."""
    body = _group(_group(text, "cell", cell), "pin", pin)
    tables = {}
    for match in re.finditer(r"\btiming\s*\(\s*\)\s*\{", body):
        timing = _block(body, match.start())
        kind = re.search(r"timing_type\s*:\s*\"?(\w+)\"?\s*;", timing)
        clock = re.search(r"related_pin\s*:\s*\"?(\w+)\"?\s*;", timing)
        if not kind or not clock or clock.group(1) != related:
            continue
        kind = {"setup_rising": "setup", "hold_rising": "hold"}.get(kind.group(1))
        if kind is None:
            continue
        for direction in ("rise", "fall"):
            found = re.search(rf"\b{direction}_constraint\s*\(\s*\w*\s*\)\s*\{{", timing)
            if not found:
                raise LibertyError(f"{cell}/{pin}: {kind} has no {direction}_constraint")
            group = _block(timing, found.start())
            data_slews, = _numbers(group, "index_1")
            clock_slews, = _numbers(group, "index_2")
            values = _numbers(group, "values")
            if len(values) != len(data_slews) or any(len(row) != len(clock_slews) for row in values):
                raise LibertyError(f"{cell}/{pin}: {kind} {direction} table does not match its indices")
            tables[(kind, direction)] = Table(tuple(data_slews), tuple(clock_slews),
                                              tuple(tuple(row) for row in values))
    missing = [key for key in [(k, d) for k in ("setup", "hold") for d in ("rise", "fall")] if key not in tables]
    if missing:
        raise LibertyError(f"{cell}/{pin}: no {', '.join(' '.join(key) for key in missing)} constraint")
    return tables


def kit_constraints(process, cell):
    """Constraint tables of a kit flip-flop from the kit's Liberty of that process corner."""
    if process not in LIBRARIES:
        raise LibertyError(f"no kit Liberty for process {process!r}")
    path = LIBRARY_FOLDER / LIBRARIES[process]
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    return read_constraints(path.read_text(), cell)


def slew(time, wave, when, direction, vdd):
    """20 to 80% transition time of the edge that crosses half supply at `when`."""
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    first, second = (low, high) if direction == "rise" else (high, low)
    before = crossings(time, wave, first, direction)
    after = crossings(time, wave, second, direction)
    before, after = before[before <= when], after[after >= when]
    if not len(before) or not len(after):
        raise MeasureError(f"the {direction} edge at {when:.4g} s does not span 20 to 80% of the supply")
    return float(after[0] - before[-1])


def data_slew(time, wave, when, direction, vdd, table):
    """Transition time of a data edge in ns. A runt that crosses half supply without spanning 20 to
    80% is given the slowest transition of the table, whose constraint is the largest of its row."""
    try:
        return slew(time, wave, when, direction, vdd) * 1e9
    except MeasureError:
        return table.data_slews[-1]


def transitions(time, wave, vdd):
    """Half-supply crossings of a signal, as (time, "rise" or "fall"), in time order."""
    edges = [(float(t), "rise") for t in crossings(time, wave, vdd / 2, "rise")]
    edges += [(float(t), "fall") for t in crossings(time, wave, vdd / 2, "fall")]
    return sorted(edges)


@dataclass(frozen=True)
class Margin:
    edge: float
    setup: float
    hold: float


def margins(time, clock, data, vdd, tables, nominal, within=0.4e-9):
    """Setup and hold margin of a flip-flop at each of its clock edges, in seconds: the time from the
    last data transition to the rising clock edge less the setup time, and from the edge to the next
    data transition less the hold time, both from the tables at the measured transitions. nominal
    lists the times near which the edges are expected. A data pin that does not move on one side of
    an edge gives an infinite margin there."""
    rises = crossings(time, clock, vdd / 2, "rise")
    moves = transitions(time, data, vdd)
    moments = [t for t, _ in moves]
    result = []
    for expected in nominal:
        near = rises[np.abs(rises - expected) <= within]
        if len(near) != 1:
            raise MeasureError(f"{len(near)} rising clock edges within {within * 1e9:.2f} ns of "
                               f"{expected * 1e9:.3f} ns")
        edge = float(near[0])
        clock_slew = slew(time, clock, edge, "rise", vdd) * 1e9
        index = bisect.bisect_left(moments, edge)
        setup = hold = float("inf")
        if index > 0:
            when, direction = moves[index - 1]
            table = tables[("setup", direction)]
            setup = edge - when - table.at(data_slew(time, data, when, direction, vdd, table), clock_slew) * 1e-9
        if index < len(moves):
            when, direction = moves[index]
            table = tables[("hold", direction)]
            hold = when - edge - table.at(data_slew(time, data, when, direction, vdd, table), clock_slew) * 1e-9
        result.append(Margin(edge, setup, hold))
    if not result:
        raise MeasureError("no clock edges to time")
    return result


def worst(items):
    """Smallest setup and smallest hold margin of a list of margins, in seconds."""
    if not items:
        raise MeasureError("no margins")
    setup, hold = min(item.setup for item in items), min(item.hold for item in items)
    if not (np.isfinite(setup) and np.isfinite(hold)):
        raise MeasureError("the data pin does not move on both sides of any clock edge")
    return setup, hold
