#!/usr/bin/env python3
"""Receiver core layout"""
import argparse
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# SG13G2 layers (layer, datatype), from the kit's layer map
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
MIM, VMIM = (36, 0), (129, 0)
LABEL = 25

GRID = 0.005
CONTACT, VIA_SIZE, TOP_VIA = 0.16, 0.19, 0.42
M1_WIDTH, WIRE = 0.21, 0.2
PITCH = 0.42


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    """A cell under construction, with helpers for boxes, wires and vias."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        """A square of exactly size centred near (x, y), on the grid."""
        left, bottom = snap(x - size / 2), snap(y - size / 2)
        self.box(layer, left, bottom, left + size, bottom + size)

    def hwire(self, level, y, x0, x1, width=WIRE, end=0.0):
        """Horizontal wire on a metal level, centred on y, extended by end beyond x0 and x1."""
        x0, x1 = sorted((x0, x1))
        self.box(METAL[level], x0 - end, y - width / 2, x1 + end, y + width / 2)

    def vwire(self, level, x, y0, y1, width=WIRE, end=0.0):
        y0, y1 = sorted((y0, y1))
        self.box(METAL[level], x - width / 2, y0 - end, x + width / 2, y1 + end)

    def via(self, level, x, y, horizontal=(True, True)):
        """Via from metal level to level + 1, with pads that meet both enclosures. horizontal says for
        each metal whether its endcaps lie along x."""
        half = VIA_SIZE / 2
        self.square(VIA[level], x, y, VIA_SIZE)
        for metal, along_x in zip((level, level + 1), horizontal):
            side = 0.01 if metal == 1 else 0.005
            long, short = half + 0.05, half + side
            if along_x:
                self.box(METAL[metal], x - long, y - short, x + long, y + short)
            else:
                self.box(METAL[metal], x - short, y - long, x + short, y + long)

    def stack(self, x, y, low, high):
        """Vias from metal low up to metal high, with square pads of the minimum area between."""
        for level in range(low, high):
            self.square(VIA[level], x, y, VIA_SIZE)
        for level in range(low, high + 1):
            half = 0.2 if low < level < high else 0.145
            self.box(METAL[level], x - half, y - half, x + half, y + half)

    def contacts(self, x0, y0, x1, y1, space=0.18):
        """Rows and columns of contacts centred in a box."""
        columns = max(1, int((x1 - x0 - CONTACT) / (CONTACT + space) + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - CONTACT) / (CONTACT + space) + 1e-6) + 1)
        left = snap((x0 + x1) / 2 - ((columns - 1) * (CONTACT + space) + CONTACT) / 2)
        bottom = snap((y0 + y1) / 2 - ((rows - 1) * (CONTACT + space) + CONTACT) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * (CONTACT + space), bottom + row * (CONTACT + space)
                self.box(CONT, x, y, x + CONTACT, y + CONTACT)

    def label(self, level, text, x, y):
        layer = METAL[level]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL))
        self.pins[text] = (snap(x), snap(y))

    def place(self, other, x, y, mirror=False, rotation=0):
        self.cell.add(gdstk.Reference(other.cell if isinstance(other, Sheet) else other, (snap(x), snap(y)),
                                      rotation=rotation, x_reflection=mirror))


# Transistor rows

@dataclass
class Row:
    """A row of transistors that share diffusion. sd and gates hold x centres, and gate_y is the height
    of the gate contacts beside the row."""

    sd: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    bottom: float = 0.0
    top: float = 0.0
    right: float = 0.0
    gate_y: float = 0.0


def mos_row(sheet, x, y, kind, width, length, gates, gate_side="below", spans=(0, 0), implant=True):
    """Draw a row of gates of one size, with diffusion shared between neighbours. The channel runs from
    y to y + width. Each diffusion gets a Metal1 strap over its contacts, and each gate a contact below
    or above the row. A narrow row gets contact pads 0.30 um wide. spans widens the outer and inner
    diffusions, so that rows of different widths can share gate columns."""
    narrow = width < 0.3
    pad = 0.3 if narrow else width
    row = Row(bottom=y + (width - pad) / 2)
    row.top = row.bottom + pad
    outer, middle = max(spans[0], 0.37 if narrow else 0.34), max(spans[1], 0.44 if narrow else 0.38)

    # diffusions and gates from left to right
    position, edges = x, []
    for index in range(gates + 1):
        span = outer if index in (0, gates) else middle
        if narrow:
            left = position if index == 0 else position + span - 0.3 if index == gates else position + (span - 0.3) / 2
            sheet.box(ACTIV, left, row.bottom, left + 0.3, row.top)
            centre = left + 0.15
        else:
            centre = position + (0.15 if index == 0 else span - 0.15 if index == gates else span / 2)
        sheet.contacts(centre - CONTACT / 2, row.bottom + 0.07, centre + CONTACT / 2, row.top - 0.07)
        low, high = row.bottom + 0.02, row.top - 0.02
        if high - low < 0.43:
            low, high = (low, low + 0.43) if gate_side == "below" else (high - 0.43, high)
        sheet.box(METAL[1], centre - M1_WIDTH / 2, low, centre + M1_WIDTH / 2, high)
        row.sd.append(snap(centre))
        position += span
        if index < gates:
            row.gates.append(snap(position + length / 2))
            edges.append(position)
            position += length
    row.right = position
    sheet.box(ACTIV, x, y, position, y + width)

    # gate contacts beside the row
    row.gate_y = row.bottom - 0.40 if gate_side == "below" else row.top + 0.40
    for centre, left in zip(row.gates, edges):
        sheet.box(GATPOLY, left, y - 0.18, left + length, y + width + 0.18)
        half = max(length, 0.3) / 2
        sheet.box(GATPOLY, centre - half, row.gate_y - 0.15, centre + half, row.gate_y + 0.15)
        sheet.box(GATPOLY, left, row.gate_y, left + length, y + width / 2)
        sheet.square(CONT, centre, row.gate_y, CONTACT)
        low, high = (row.gate_y - 0.30, row.gate_y + 0.13) if gate_side == "below" else (row.gate_y - 0.13, row.gate_y + 0.30)
        sheet.box(METAL[1], centre - M1_WIDTH / 2, low, centre + M1_WIDTH / 2, high)

    # implant and well of a PMOS row
    if kind == "p" and implant:
        sheet.box(PSD, x - 0.3, row.bottom - 0.3, position + 0.3, row.top + 0.3)
        sheet.box(NWELL, x - 0.31, row.bottom - 0.31, position + 0.31, row.top + 0.31)
    return row


def tie(sheet, kind, x0, y0, x1, y1):
    """Substrate (kind "p") or well (kind "n") tie: active with contacts under a Metal1 strip."""
    sheet.box(ACTIV, x0, y0, x1, y1)
    sheet.contacts(x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
    sheet.box(METAL[1], x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)
    if kind == "p":
        sheet.box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    else:
        sheet.box(NWELL, x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)


# MIM capacitors

def mim(sheet, x, y, size, landing):
    """cap_cmim of size x size with its lower left corner at (x, y). The bottom plate is Metal5, which the
    caller draws around the capacitor. The top plate leaves through TopMetal1 towards landing (x, y),
    where a TopVia1 takes it down to a Metal5 island."""
    sheet.box(MIM, x, y, x + size, y + size)
    sheet.box(METAL[6], x + 0.1, y + 0.1, x + size - 0.1, y + size - 0.1)
    count = max(1, int((size - 2 * 0.52 - TOP_VIA) / 1.26 + 1e-6) + 1)
    start = x + size / 2 - ((count - 1) * 1.26 + TOP_VIA) / 2
    for column in range(count):
        for row in range(count):
            vx, vy = start + column * 1.26, y + size / 2 - ((count - 1) * 1.26 + TOP_VIA) / 2 + row * 1.26
            sheet.square(VMIM, vx + TOP_VIA / 2, vy + TOP_VIA / 2, TOP_VIA)

    # strap to the landing, which lies straight below or above the capacitor
    lx, ly = landing
    half = 0.82
    sheet.box(METAL[6], lx - half, min(ly - half, y + size / 2), lx + half, max(ly + half, y + size / 2))
    sheet.square(VIA[5], lx, ly, TOP_VIA)
    sheet.box(METAL[5], lx - 0.31, ly - 0.31, lx + 0.31, ly + 0.31)


# Wiring

def route(sheet, taps, column=None, reach=(), columns=()):
    """Join the pins of one net. Each tap (x, y, track) climbs on Metal1 from its pin at (x, y) to a
    Metal2 track at height track. The tracks run to the net's Metal3 column at x = column, which also
    runs to every height in reach. columns adds more Metal3 columns as (x, reach)."""
    columns = list(columns) + ([(column, list(reach))] if column is not None else [])
    tracks = {}
    for x, y, track in taps:
        low, high = (y, track + 0.145) if track > y else (track - 0.145, y)
        sheet.vwire(1, x, low, high, M1_WIDTH)
        tracks.setdefault(track, []).append(x)
    for track, xs in tracks.items():
        xs.sort()
        # Pins closer than a via pitch share one via, joined on Metal1.
        kept = [xs[0]]
        for x in xs[1:]:
            if x - kept[-1] < 0.5:
                sheet.hwire(1, track, kept[-1], x, 0.29, end=M1_WIDTH / 2)
            else:
                kept.append(x)
        for x in kept:
            sheet.via(1, x, track, horizontal=(False, True))
        ends = xs + [x for x, _ in columns]
        low, high = min(ends), max(ends)
        if high - low < 0.45:
            low, high = (low + high) / 2 - 0.225, (low + high) / 2 + 0.225
        sheet.hwire(2, track, low, high, end=0.145)
    for x, more in columns:
        for track in tracks:
            sheet.via(2, x, track, horizontal=(True, False))
        heights = list(tracks) + list(more)
        sheet.vwire(3, x, min(heights), max(heights), end=0.145)


def rail(sheet, kind, x0, x1, y, taps, net):
    """Supply rail on Metal1 over a tie, with the diffusion straps in taps (x, y) joined to it."""
    tie(sheet, kind, x0, y - 0.15, x1, y + 0.15)
    sheet.hwire(1, y, x0, x1, 0.4)
    for x, pin in taps:
        sheet.vwire(1, x, pin, y, M1_WIDTH)
    sheet.label(1, net, (x0 + x1) / 2, y)


def tie_dummy(sheet, row, index, kind):
    """Join a dummy gate to the diffusions on both its sides, which carry its own net."""
    gate, left, right = row.gates[index], row.sd[index], row.sd[index + 1]
    if kind == "p":
        sheet.box(METAL[1], gate - M1_WIDTH / 2, row.gate_y - 0.30, gate + M1_WIDTH / 2, row.bottom + 0.15)
        sheet.box(METAL[1], left - M1_WIDTH / 2, row.bottom - 0.05, right + M1_WIDTH / 2, row.bottom + 0.15)
    else:
        sheet.box(METAL[1], gate - M1_WIDTH / 2, row.top - 0.15, gate + M1_WIDTH / 2, row.gate_y + 0.30)
        sheet.box(METAL[1], left - M1_WIDTH / 2, row.top - 0.15, right + M1_WIDTH / 2, row.top + 0.05)


def track_heights(entries, base, step, downwards=False):
    """Track height of every net. An entry is a net, a tuple of nets that share one track side by side, or
    None for a spare track."""
    heights = {}
    for index, entry in enumerate(entries):
        y = base + step * ((len(entries) - 1 - index) if downwards else index)
        for net in (entry if isinstance(entry, tuple) else (entry,)):
            if net:
                heights[net] = y
    return heights


def row_span(half, spans=(0, 0)):
    """Length of a row of transistors as mos_row draws it."""
    width, length, nets, gates = half
    narrow = width < 0.3
    outer, middle = max(spans[0], 0.37 if narrow else 0.34), max(spans[1], 0.44 if narrow else 0.38)
    return 2 * outer + middle * (len(gates) - 1) + length * len(gates)


def logic_block(name, groups, middle, outer, columns, ports, gap=0.6, centred=False, wider=None):
    """PMOS devices in a row over NMOS devices, as in a standard cell but with routing channels: the
    gate tracks (middle, top to bottom) between the rows, and the drain tracks (outer) above the PMOS
    row and below the NMOS row. Each group is a PMOS and an NMOS row, either of which may be None,
    given as (width, length, diffusion nets, gate nets). Rows of the same gate count and length share
    gate columns, and centred puts the narrower row of a group under the middle of the wider one. columns
    gives each net's Metal3 column, and ports the edge ("top", "bottom" or "both") to which a port's
    column runs, where it is labelled."""
    sheet = Sheet(name)
    pins = {}
    step = PITCH
    bottom_rail = 0.0
    low_tracks = track_heights(outer, bottom_rail + 0.6, step, downwards=True)
    nmos_top = max(low_tracks.values(), default=0.3) + 0.75
    gate_tracks = track_heights(middle, nmos_top + 0.85, step, downwards=True)
    pmos_bottom = max(gate_tracks.values()) + 0.85
    tallest = max(max(pmos[0], 0.3) for pmos, _ in groups if pmos)
    high_tracks = track_heights(outer, pmos_bottom + tallest + 0.75, step)
    top_rail = max(high_tracks.values()) + 0.6

    # devices, group by group
    x = 0.6
    sheet.groups = []
    for pmos, nmos in groups:
        halves = [half for half in (pmos, nmos) if half]
        narrow = min(half[0] for half in halves) < 0.3
        aligned = len(halves) == 2 and len(pmos[3]) == len(nmos[3]) and pmos[1] == nmos[1]
        spans = (0.37, 0.44) if narrow and aligned else (0, 0)
        rows = []
        extents = {kind: row_span(half, spans) for kind, half in (("p", pmos), ("n", nmos)) if half}
        for kind, half in (("p", pmos), ("n", nmos)):
            if not half:
                continue
            width, length, nets, gates = half
            shift = snap((max(extents.values()) - extents[kind]) / 2) if centred else 0.0
            y = pmos_bottom + (max(width, 0.3) - width) / 2 if kind == "p" else \
                nmos_top - max(width, 0.3) + (max(width, 0.3) - width) / 2
            row = mos_row(sheet, x + shift, y, kind, width, length, len(gates), "below" if kind == "p" else "above",
                          spans, implant=False)
            for sd, net in zip(row.sd, nets):
                pins.setdefault(net, []).append((kind, "sd", sd, row.top - 0.02 if kind == "p" else row.bottom + 0.02))
            for index, (gate, net) in enumerate(zip(row.gates, gates)):
                if net == nets[index] == nets[index + 1]:
                    tie_dummy(sheet, row, index, kind)
                else:
                    pins.setdefault(net, []).append((kind, "gate", gate, row.gate_y))
            rows.append(row)
        right = max(row.right for row in rows)
        sheet.groups.append((x, right))
        x = right + (wider or {}).get(len(sheet.groups) - 1, gap)
    width = x - gap + 0.6

    # well, implant and rails
    sheet.box(PSD, 0.3, pmos_bottom - 0.3, width - 0.3, pmos_bottom + tallest + 0.3)
    sheet.box(NWELL, 0.0, pmos_bottom - 0.6, width, top_rail + 0.39)
    rail(sheet, "n", 0.3, width - 0.3, top_rail,
         [(x, y) for kind, what, x, y in pins.pop("vdd")], "vdd")
    rail(sheet, "p", 0.3, width - 0.3, bottom_rail,
         [(x, y) for kind, what, x, y in pins.pop("vss")], "vss")
    sheet.rails = (bottom_rail, top_rail)

    # every other net on its tracks
    for net, found in pins.items():
        if len(found) < 2 and net not in ports:
            continue
        taps = []
        for kind, what, x, y in found:
            if what == "gate":
                track = gate_tracks[net]
            else:
                track = high_tracks[net] if kind == "p" else low_tracks[net]
            taps.append((x, y, track))
        side = ports.get(net)
        edges = {"top": [top_rail + 0.3], "bottom": [bottom_rail - 0.3],
                 "both": [top_rail + 0.3, bottom_rail - 0.3]}.get(side, [])
        route(sheet, taps, columns.get(net), edges)
        if edges:
            sheet.label(3, net, columns[net], edges[0])
    sheet.size = (width, top_rail + 0.39)
    sheet.net_pins = pins
    sheet.tracks = {"gate": gate_tracks, "low": low_tracks, "high": high_tracks}
    return sheet


# Output mux

MUX_GROUPS = [
    ((0.6, 0.13, ["vdd", "sel_b"], ["sel"]), (0.3, 0.13, ["vss", "sel_b"], ["sel"])),
    ((0.9, 0.13, ["vdd", "f1_high", "hold", "f2_high", "vdd"], ["f1", "sel_b", "sel", "f2"]), None),
    (None, (0.3, 0.13, ["vss", "f1_low", "hold", "f2_low", "vss"], ["f1", "sel", "sel_b", "f2"])),
    ((0.6, 0.13, ["vdd", "dout"], ["hold"]), (0.3, 0.13, ["vss", "dout"], ["hold"])),
    ((0.15, 0.5, ["vdd", "hold"], ["dout"]), (0.15, 1.0, ["vss", "hold"], ["dout"])),
]
# The tristate stacks are split into a PMOS group and an NMOS group, because sel and sel_b reach the
# gates of one column in opposite order in the two rows.
MUX_MIDDLE = [("sel_b", "hold"), ("f1", "dout"), "f2", "sel"]
MUX_OUTER = [("sel_b", "hold"), "dout"]
# Columns between the groups, or over a drain or a gate of their own net
MUX_COLUMNS = {"sel": 0.7, "sel_b": 1.26, "f1": 2.215, "f2": 3.745, "hold": 7.0, "dout": 7.95}


def rx_mux():
    return logic_block("rx_mux", MUX_GROUPS, MUX_MIDDLE, MUX_OUTER, MUX_COLUMNS,
                       {"f1": "top", "f2": "top", "sel": "bottom", "dout": "bottom"}, gap=0.4)


# Sampler

# The share switch and its dummy (3/0.13 um) are drawn as two fingers each, which keeps the switch row low.
SAMPLER = {"switch": (1.35, 0.6), "share": (3.0 / 2, 0.13), "hold": 6.47, "cap_space": 1.56, "margin": 0.6}
# Rows from the outer edge inwards. Every hold unit has one switch that samples and one open copy beside it.
SAMPLER_ROWS = [
    ("switch", ["r1", "h1", "r1"], ["trk", "vss"]),
    ("share", ["h1", "h0", "h1"], ["shr", "shr"]),
    ("switch", ["r0", "h0", "r0"], ["vss", "trk"]),
    ("share", ["hd", "hd", "hd"], ["shr", "shr"]),
    ("switch", ["rx", "hd", "tap", "hd", "rx"], ["trk_line", "trk_tap", "trk_tap", "trk_line"]),
]
# hd on the diagonal, so its two units share the centroid of h1 and h0: (column, row, landing x). The
# landings sit at the inner corners, near the switches and the columns down to the sense amplifier.
SAMPLER_CAPS = [("hd", 0, 0, 6.0), ("h0", 1, 0, 9.45), ("h1", 0, 1, 4.5), ("hd", 1, 1, 11.1)]
# Only the hold nodes run below the switches, from the row downwards
SAMPLER_HOLD = ["h1", "hd", "h0"]
# Tracks above the switches from the row upwards. shr keeps a spare track from trk, which falls just
# before shr rises, and the inputs keep one from the phases.
SAMPLER_TRACKS = ["shr", None, "trk", "trk_tap", "trk_line", None, "r1", "r0", "tap", "rx"]
# Columns that take the hold nodes down to the sense amplifier, hd between h1 and h0, a track apart
SAMPLER_DROPS = {"h1": 6.85, "hd": 7.85, "h0": 8.85}


def sampler():
    sheet = Sheet("sampler")
    size, margin = SAMPLER["hold"], SAMPLER["margin"]
    pitch = size + SAMPLER["cap_space"]
    width = 2 * margin + pitch + size
    plate = size + 2 * margin

    # heights from the bottom up
    low_plate = (0.0, plate)
    low_landing = plate + 0.6 + 0.31
    hold_tracks = track_heights(SAMPLER_HOLD, low_landing + 0.62, PITCH, downwards=True)
    row_y = max(hold_tracks.values()) + 0.32
    tallest = max(SAMPLER[kind][0] for kind, *_ in SAMPLER_ROWS)
    tracks = track_heights(SAMPLER_TRACKS, row_y + tallest + 0.40 + 0.30 + 0.35, PITCH)
    tie_y = max(tracks.values()) + 0.6
    high_landing = tie_y + 0.7
    high_plate = (high_landing + 0.31 + 0.6, high_landing + 0.31 + 0.6 + plate)

    # switches, bottoms aligned, gate contacts above
    pins = {}
    x = 1.4
    for kind, nets, gates in SAMPLER_ROWS:
        device_width, length = SAMPLER[kind]
        row = mos_row(sheet, x, row_y, "n", device_width, length, len(gates), "above")
        for sd, net in zip(row.sd, nets):
            if net in hold_tracks:
                pins.setdefault(net, []).append((sd, row.bottom + 0.02, hold_tracks[net]))
            else:
                pins.setdefault(net, []).append((sd, row.top - 0.02, tracks[net]))
        for gate, net in zip(row.gates, gates):
            if net == "vss":
                sheet.vwire(1, gate, row.gate_y, tie_y, M1_WIDTH)
            else:
                pins.setdefault(net, []).append((gate, row.gate_y, tracks[net]))
        x = row.right + 0.6

    # substrate tie above the tracks
    tie(sheet, "p", 0.3, tie_y - 0.15, width - 0.3, tie_y + 0.15)
    sheet.hwire(1, tie_y, 0.3, width - 0.3, 0.4)
    sheet.label(1, "vss", width / 2, tie_y)

    # hold capacitors on two Metal5 plates, joined to the tie along the outer edge
    landings = {}
    for net, column, level, landing_x in SAMPLER_CAPS:
        x0 = margin + column * pitch
        y0 = (low_plate if level == 0 else high_plate)[0] + margin
        landing_y = low_landing if level == 0 else high_landing
        mim(sheet, x0, y0, size, (landing_x, landing_y))
        sheet.stack(landing_x, landing_y, 3, 5)
        landings.setdefault(net, []).append((landing_x, landing_y))
    for y0, y1 in (low_plate, high_plate):
        sheet.box(METAL[5], 0.0, y0, width, y1)
    sheet.box(METAL[5], 0.0, low_plate[1], 0.62, high_plate[0])
    sheet.stack(0.31, tie_y, 1, 5)

    # hold nodes: tracks, landings and the columns down to the lower edge
    for net in ("h1", "hd", "h0"):
        columns = [(x, [y]) for x, y in landings[net]]
        columns.append((SAMPLER_DROPS[net], [0.0]))
        route(sheet, pins[net], columns=columns)
        sheet.label(3, net, SAMPLER_DROPS[net], 0.0)

    # inputs leave on their tracks at the inner edge, phases at the outer edge
    for net in ("r1", "r0", "tap", "rx"):
        route(sheet, pins[net])
        sheet.hwire(2, tracks[net], min(x for x, _, _ in pins[net]), width)
        sheet.label(2, net, width - 0.1, tracks[net])
    for net in ("shr", "trk", "trk_tap", "trk_line"):
        route(sheet, pins[net])
        sheet.hwire(2, tracks[net], 0.0, max(x for x, _, _ in pins[net]))
        sheet.label(2, net, 0.1, tracks[net])
    sheet.size = (width, high_plate[1])
    sheet.rails = {"vss": [(0.3, tie_y)]}
    return sheet


# Trim capacitors

TRIM = {"unit": (0.15, 0.2), "pitch": 0.51, "order": [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]}
# Via landings on the kit cells' pins, with the output under "out"
KIT_PINS = {"sg13g2_inv_1": {"A": (0.47, 1.685), "out": (0.97, 2.6), "width": 1.44},
            "sg13g2_and2_1": {"A": (0.44, 0.68), "B": (0.975, 1.65), "out": (2.025, 2.65), "width": 2.4}}
# The PMOS units share one well with the kit cells' own, which ties it to vdd.
KIT_WELL_BOTTOM = 1.75
ROW_HEIGHT = 3.78
# Trim code buses below the gates, from the row downwards
TRIM_BUSES = ["s", "sb", "b0", "b1", "b2", "b3"]


def kit_cells():
    """The kit's standard cells that the core places, read from the PDK."""
    library = gdstk.read_gds(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS))
    return {cell.name: cell for cell in library.cells if cell.name in KIT_PINS}


def pin_stack(sheet, x, y):
    """Via1 and Via2 over a kit cell's pin, with a Metal2 pad of the minimum area."""
    sheet.via(1, x, y, horizontal=(False, False))
    sheet.via(2, x, y, horizontal=(False, False))
    sheet.square(METAL[2], x, y, 0.4)


def unit_row(sheet, x, y, count):
    """Trim units along one horizontal gate, each on an active island of its own, with the source and
    drain pads below and above the gate. Returns the x centre of every island."""
    width, length = TRIM["unit"]
    centres = []
    for index in range(count):
        left = x + index * TRIM["pitch"]
        centre = left + width / 2
        sheet.box(ACTIV, left, y - 0.37, left + width, y + length + 0.37)
        for pad in (y - 0.37, y + length + 0.07):
            sheet.box(ACTIV, centre - 0.15, pad, centre + 0.15, pad + 0.3)
            sheet.square(CONT, centre, pad + 0.15, CONTACT)
        centres.append(snap(centre))
    sheet.box(GATPOLY, x - 0.18, y, x + (count - 1) * TRIM["pitch"] + width + 0.18, y + length)
    return centres


def trim_caps(kit, contact=2.49):
    """The trim array, with the gate contacts of xp and xn contact um either side of the centre."""
    sheet = Sheet("trim_caps")
    bits = sorted(set(TRIM["order"]))
    units = len(TRIM["order"])

    # logic row: the ANDs of the xp side, the sign inverter, and the ANDs of the xn side mirrored
    cells = [("sg13g2_and2_1", "cp", bit, False) for bit in reversed(bits)]
    cells += [("sg13g2_inv_1", "sb", None, False)]
    cells += [("sg13g2_and2_1", "cn", bit, True) for bit in bits]
    x, pins = 0.0, {}
    for name, net, bit, mirror in cells:
        width = KIT_PINS[name]["width"]
        if mirror:
            sheet.place(kit[name], x + width, 0.0, mirror=True, rotation=math.pi)
        else:
            sheet.place(kit[name], x, 0.0)
        for pin in ("A", "B", "out"):
            if pin in KIT_PINS[name]:
                px, py = KIT_PINS[name][pin]
                pins[net, bit, pin] = (snap(x + (width - px if mirror else px)), py)
        x += width
    row_width = x
    centre = row_width / 2

    # buses below the row
    buses = {net: -0.6 - PITCH * index for index, net in enumerate(TRIM_BUSES)}
    inputs = {("sb", None, "A"): "s", ("sb", None, "out"): "sb"}
    for bit in bits:
        inputs.update({("cp", bit, "A"): f"b{bit}", ("cp", bit, "B"): "s",
                       ("cn", bit, "A"): f"b{bit}", ("cn", bit, "B"): "sb"})
    reach = {}
    for key, net in inputs.items():
        px, py = pins[key]
        pin_stack(sheet, px, py)
        sheet.via(2, px, buses[net], horizontal=(True, False))
        sheet.vwire(3, px, buses[net], py, end=0.145)
        reach.setdefault(net, []).append(px)
    for net, xs in reach.items():
        right = max(xs)
        sheet.hwire(2, buses[net], 0.0 if net != "sb" else min(xs), right, end=0.145)
        if net != "sb":
            sheet.label(2, net, 0.0, buses[net])

    # unit rows over the gates, xp on the left and xn on the right, with the control tracks between
    tracks = {bit: ROW_HEIGHT + 0.65 + PITCH * index for index, bit in enumerate(bits)}
    gate_y = max(tracks.values()) + 0.145 + 0.4 + 0.37
    reach_x = (0.0, row_width)
    for net, control, side in (("xp", "cp", -1), ("xn", "cn", 1)):
        end = snap(centre + side * contact)
        left = snap(end + 0.6 - TRIM["unit"][0] / 2 if side > 0 else end - 0.6 - TRIM["unit"][0] / 2
                    - (units - 1) * TRIM["pitch"])
        centres = unit_row(sheet, left, gate_y, units)
        for bit, x in zip(TRIM["order"], centres):
            sheet.vwire(1, x, tracks[bit] - 0.145, gate_y + TRIM["unit"][1] + 0.07 + 0.28, 0.26)
            sheet.via(1, x, tracks[bit], horizontal=(False, True))
        for bit in bits:
            xs = [x for b, x in zip(TRIM["order"], centres) if b == bit]
            px, py = pins[control, bit, "out"]
            pin_stack(sheet, px, py)
            sheet.via(2, px, tracks[bit], horizontal=(True, False))
            sheet.vwire(3, px, py, tracks[bit], end=0.145)
            sheet.hwire(2, tracks[bit], min(xs + [px]), max(xs + [px]), end=0.145)

        # implant of the PMOS units
        sheet.box(PSD, centres[0] - 0.45, gate_y - 0.67, centres[-1] + 0.45, gate_y + TRIM["unit"][1] + 0.67)
        reach_x = (min(reach_x[0], centres[0] - 0.15), max(reach_x[1], centres[-1] + 0.15))

        # gate contact at the inner end, towards the centre
        low, high = sorted((end, centres[-1] if net == "xp" else centres[0]))
        sheet.box(GATPOLY, low, gate_y, high, gate_y + TRIM["unit"][1])
        middle = gate_y + TRIM["unit"][1] / 2
        sheet.box(GATPOLY, end - 0.15, middle - 0.15, end + 0.15, middle + 0.15)
        sheet.square(CONT, end, middle, CONTACT)
        sheet.box(METAL[1], end - 0.13, gate_y - 0.15, end + 0.13, gate_y + 0.28)
        sheet.label(1, net, end, middle)

    # one well over the unit rows and the cells' own wells
    sheet.box(NWELL, reach_x[0] - 0.31, KIT_WELL_BOTTOM, reach_x[1] + 0.31,
              gate_y + TRIM["unit"][1] + 0.37 + 0.31)

    # supplies on the cells' own rails
    sheet.label(1, "vss", 0.5, 0.0)
    sheet.label(1, "vdd", 0.5, ROW_HEIGHT)
    sheet.size = (row_width, gate_y + 1.0)
    sheet.unit_top = gate_y + TRIM["unit"][1] + 0.37 + 0.31
    sheet.rails = {"vss": [(0.0, 0.0)], "vdd": [(0.0, ROW_HEIGHT)]}
    return sheet


# Sense amplifier

# Input devices of 1.35/0.35 um, each drawn as two fingers in a common-centroid quad of two rows that is
# point-symmetric, so xp and xn see the same diffusion and the same wiring
STRONGARM_INPUT = {"w": 1.35, "l": 0.35, "fingers": 2}
STRONGARM_QUAD = [(["xp", "tail", "xn", "tail", "xp"], ["hd", "h1", "h0", "hd"]),
                  (["xn", "tail", "xp", "tail", "xn"], ["h1", "hd", "hd", "h0"])]
# Gate tracks between the rows, top to bottom, hd on both sides of h1 and h0
STRONGARM_HOLD = ["hd", "h1", "h0", "hd"]
# Drain tracks from each row outwards, the lower set the upper one turned by 180 degrees
STRONGARM_DRAINS = (["xp", "xn", "tail"], ["xn", "xp", "tail"])
# The rest mirrored about the tail, with the latch at the inner end beside the mux. The tail device and
# its reset are drawn as two fingers each, which keeps the row symmetric.
STRONGARM_GROUPS = [
    ((1.2, 0.13, ["vdd", "evb"], ["ev"]), (0.6, 0.13, ["vss", "evb"], ["ev"])),
    ((0.3, 0.13, ["vdd", "setd"], ["outd"]), (0.15, 0.13, ["vss", "setd"], ["outd"])),
    (None, (0.3, 0.13, ["outd", "vss"], ["evb"])),
    (None, (0.6, 0.13, ["xp", "vss"], ["evb"])),
    ((1.0, 0.13, ["xp", "outd"], ["outr"]), (0.6, 0.35, ["vss", "outd"], ["outr"])),
    ((1.5 / 2, 0.13, ["vdd", "tail", "vdd"], ["evb", "evb"]), (1.0 / 2, 0.13, ["vss", "tail", "vss"], ["evb", "evb"])),
    ((1.0, 0.13, ["outr", "xn"], ["outd"]), (0.6, 0.35, ["outr", "vss"], ["outd"])),
    (None, (0.6, 0.13, ["vss", "xn"], ["evb"])),
    (None, (0.3, 0.13, ["vss", "outr"], ["evb"])),
    ((0.3, 0.13, ["setr", "vdd"], ["outr"]), (0.15, 0.13, ["setr", "vss"], ["outr"])),
    ((0.3, 0.13, ["vdd", "q", "vdd"], ["setr", "qb"]), (0.3, 0.13, ["q", "nq", "vss"], ["setr", "qb"])),
    ((0.3, 0.13, ["vdd", "qb", "vdd"], ["q", "setd_latch"]), (0.3, 0.13, ["vss", "nqb", "qb"], ["q", "setd_latch"])),
]
# Gate tracks, top to bottom. setd crosses the whole block from its buffer to the latch, so it is routed
# in two parts (setd at the buffer, setd_latch at the latch) joined over the block on Metal4. outd and
# outr each have a spare track on one side and short nets on the other.
STRONGARM_MIDDLE = [("setr", "setd_latch"), ("q", "ev"), "outd", None, "evb", None, "outr", "qb"]
STRONGARM_OUTER = [("outd", "tail", "outr"), ("xp", "xn"), ("evb", "setr", "q"), ("setd", "qb")]
STRONGARM_PORTS = {"xp": "both", "xn": "both", "tail": "top", "ev": "bottom", "q": "bottom"}
STRONGARM_GAP = 0.4
# The gate of the latch beside outr's buffer and the ev gate beside outd's sit this far from the
# buffers' gates, because the latch gate (setr) swings against outr in regeneration.
STRONGARM_WIDER = {0: 1.4, 9: 1.4}
# Metal3 columns, as offsets from the tail column. xp and xn run on through the input devices to the trim
# arrays below, so each has one straight column.
STRONGARM_COLUMNS = {"ev": -7.79, "evb": -7.33, "setd": -5.06, "xp": -2.49, "outd": -1.32, "tail": 0.0,
                     "outr": 1.32, "xn": 2.49, "setr": 5.06, "q": 7.84, "qb": 9.56, "setd_latch": 10.16}
# Hold-node columns into the input devices, hd between h1 and h0, and the tail columns between them and
# the xp and xn columns
STRONGARM_HOLD_COLUMNS = {"h1": -1.0, "hd": 0.0, "h0": 1.0}
STRONGARM_TAIL_COLUMNS = (-1.75, 1.75)


def strongarm_rows(columns):
    return logic_block("strongarm_core", STRONGARM_GROUPS, STRONGARM_MIDDLE, STRONGARM_OUTER, columns,
                       STRONGARM_PORTS, gap=STRONGARM_GAP, centred=True, wider=STRONGARM_WIDER)


def strongarm():
    # device rows, with the columns placed from the tail group
    probe = strongarm_rows({net: 0.0 for net in STRONGARM_COLUMNS})
    centre = snap(sum(probe.groups[5]) / 2)
    columns = {net: snap(centre + offset) for net, offset in STRONGARM_COLUMNS.items()}
    core = strongarm_rows(columns)
    sheet = Sheet("strongarm")
    sheet.place(core, 0.0, 0.0)
    top_rail = core.rails[1]

    # setd over the block on Metal4, at the height of the latch's gate track
    bridge = core.tracks["gate"]["setd_latch"]
    for net in ("setd", "setd_latch"):
        sheet.via(3, columns[net], bridge, horizontal=(False, True))
    sheet.vwire(3, columns["setd_latch"], bridge - 0.4, bridge + 0.4)
    sheet.hwire(4, bridge, columns["setd"], columns["setd_latch"], end=0.145)

    # evb's gate track runs on past the last reset gate to the mirror of its column, so that outd and
    # outr run beside the same length of it
    sheet.hwire(2, core.tracks["gate"]["evb"], centre, 2 * centre - columns["evb"], end=0.145)

    # heights of the input quad from the bottom up
    width, length = STRONGARM_INPUT["w"] / STRONGARM_INPUT["fingers"], STRONGARM_INPUT["l"]
    lower = {net: top_rail + 0.7 + PITCH * (2 - index) for index, net in enumerate(STRONGARM_DRAINS[1])}
    low_row = max(lower.values()) + 0.45
    low_gate = low_row + width + 0.40
    hold = {}
    for index, net in enumerate(reversed(STRONGARM_HOLD)):
        hold.setdefault(net, []).append(low_gate + 0.5 * (index + 1))
    high_gate = low_gate + 0.5 * (len(STRONGARM_HOLD) + 1)
    high_row = high_gate + 0.40
    upper = {net: high_row + width + 0.5 + PITCH * index for index, net in enumerate(STRONGARM_DRAINS[0])}
    top = max(upper.values()) + 0.5

    # input rows and their dummies. A dummy tied to tail would load tail with its gate and junctions, so
    # the dummies are tied to vdd through one Metal1 strap on each side, down to the rail.
    span = row_span((width, length, None, STRONGARM_QUAD[0][1]))
    left = snap(centre - span / 2)
    pins = {}
    for (nets, gates), y, side, tracks in ((STRONGARM_QUAD[0], high_row, "below", upper),
                                           (STRONGARM_QUAD[1], low_row, "above", lower)):
        row = mos_row(sheet, left, y, "p", width, length, len(gates), side)
        edge = row.top - 0.02 if side == "below" else row.bottom + 0.02
        for sd, net in zip(row.sd, nets):
            pins.setdefault(net, []).append((sd, edge, tracks[net]))
        for gate, net in zip(row.gates, gates):
            pins.setdefault(net, []).append((gate, row.gate_y, None))
        straps = []
        for x in (left - 0.3 - row_span((width, length, None, [None])), row.right + 0.3):
            dummy = mos_row(sheet, x, y, "p", width, length, 1, side)
            tie_dummy(sheet, dummy, 0, "p" if side == "below" else "n")
            straps.append(dummy.sd[0] if x < left else dummy.sd[1])
            top_strap = dummy.top - 0.02
    for x in straps:
        sheet.vwire(1, x, top_rail, top_strap, M1_WIDTH)
    sheet.box(NWELL, centre - 3.9, top_rail, centre + 3.9, top + 0.1)

    # hold nodes on the tracks between the rows, up to the upper edge
    for net in ("h1", "hd", "h0"):
        x = snap(centre + STRONGARM_HOLD_COLUMNS[net])
        taps = []
        for gate, gate_y, _ in pins[net]:
            above = gate_y > low_gate + 0.01
            track = max(hold[net]) if above else min(hold[net])
            taps.append((gate, gate_y, track))
        route(sheet, taps, x, [top])
        sheet.label(3, net, x, top)

    # drains: xp and xn on the straight columns from the rows below, tail at both ends
    route(sheet, pins["xp"], columns["xp"], [top_rail + 0.3])
    route(sheet, pins["xn"], columns["xn"], [top_rail + 0.3])
    route(sheet, pins["tail"], columns=[(snap(centre + x), []) for x in STRONGARM_TAIL_COLUMNS])
    sheet.vwire(3, columns["tail"], top_rail + 0.3, lower["tail"], end=0.145)
    sheet.via(2, columns["tail"], lower["tail"], horizontal=(True, False))

    # ports of the block
    for net in ("xp", "xn", "ev", "q"):
        x, y = core.pins[net]
        sheet.label(3, net, x, y)
    for net in ("vdd", "vss"):
        x, y = core.pins[net]
        sheet.label(1, net, x, y)
    sheet.size = (core.size[0], top)
    sheet.centre = centre
    sheet.rails = {"vss": [(0.3, core.rails[0])], "vdd": [(0.3, core.rails[1])]}
    sheet.bottoms = {net: core.rails[0] - 0.3 for net in ("xp", "xn")}
    return sheet


# Receiver core

# Half 1 is drawn with its inner edge on the right, half 2 is its mirror image. Gaps in um.
CORE = {"middle": 0.8, "sampler": 0.8, "trim": 0.3, "mux": 1.6, "straps": {"vss": -2.3, "vdd": -3.3},
        "buses": {"vss": 0.6, "vdd": 1.6}}
PHASES = ["trk", "trk_line", "trk_tap", "shr"]
SHARED = ["rx", "r1", "r0", "tap"]


def rx_core(sampler, strongarm, trim, mux):
    top = Sheet("rx_core")
    centre_strongarm = strongarm.centre

    # half 1, with the sense amplifier at the origin
    origins = {"strongarm": (0.0, 0.0)}
    origins["sampler"] = (centre_strongarm - SAMPLER_DROPS["hd"], strongarm.size[1] + CORE["sampler"])
    trim_centre = trim.size[0] / 2
    origins["trim"] = (centre_strongarm - trim_centre, -0.2 - CORE["trim"] - trim.unit_top)
    blocks = {"sampler": sampler, "strongarm": strongarm, "trim": trim}
    inner = max(origins[name][0] + block.extent[1] for name, block in blocks.items())
    centre = inner + CORE["middle"] / 2

    def at(half, x):
        return x if half == 1 else 2 * centre - x

    def pin(half, name, net):
        x, y = blocks[name].pins[net]
        return snap(at(half, origins[name][0] + x)), snap(origins[name][1] + y)

    # mux below the trim arrays, in the middle
    mux_y = origins["trim"][1] + trim.extent[2] - CORE["mux"] - mux.size[1]
    mux_x = snap(centre - mux.size[0] / 2)
    top.place(mux, mux_x, mux_y)

    def mux_pin(net):
        x, y = mux.pins[net]
        return snap(mux_x + x), snap(mux_y + y)

    buses = {net: mux_y - offset for net, offset in CORE["buses"].items()}
    for half in (1, 2):
        for name, block in blocks.items():
            x, y = origins[name]
            top.place(block, at(half, x), y, mirror=half == 2, rotation=math.pi if half == 2 else 0)

        # hold nodes straight down from the sampler into the sense amplifier
        for net in ("h1", "hd", "h0"):
            x, y0 = pin(half, "strongarm", net)
            _, y1 = pin(half, "sampler", net)
            top.vwire(3, x, y0, y1)

        # xp and xn straight down onto the trim gates
        for net in ("xp", "xn"):
            x, y = pin(half, "trim", net)
            top.stack(x, y, 1, 3)
            top.vwire(3, x, y, origins["strongarm"][1] + strongarm.bottoms[net], end=0.145)

        # decision out of the core on Metal4, registered outside it
        x, y = pin(half, "strongarm", "q")
        top.via(3, x, y, horizontal=(False, False))
        top.box(METAL[4], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        top.label(4, f"q{half}", x, y)

        # ports of the half
        for net in PHASES:
            x, y = pin(half, "sampler", net)
            name = net.replace("trk", f"trk{half}") if net.startswith("trk") else f"{net}{half}"
            top.label(2, name, x, y)
        x, y = pin(half, "strongarm", "ev")
        top.label(3, f"ev{half}", x, y)
        for net in ("s", "b0", "b1", "b2", "b3"):
            x, y = pin(half, "trim", net)
            top.label(2, f"s{half}" if net == "s" else f"b{half}_{net[1]}", x, y)

        # supply straps on Metal4 at the outer edge, fed by every rail of the half
        for net, offset in CORE["straps"].items():
            strap = at(half, offset)
            highest = buses[net]
            for name, block in blocks.items():
                for rail in block.rails.get(net, []):
                    ry = origins[name][1] + rail[1]
                    rx = at(half, origins[name][0] + rail[0])
                    top.hwire(1, ry, strap, rx, 0.4)
                    top.stack(strap, ry, 1, 4)
                    highest = max(highest, ry)
            top.vwire(4, strap, buses[net], highest + 0.2, 0.6)

    # shared inputs across both samplers
    for net in SHARED:
        x, y = pin(1, "sampler", net)
        top.hwire(2, y, x, at(2, x))
        top.label(2, net, centre, y)

    # mux ports, and its supplies: vss to the core's bus, vdd_mux a port of its own
    for net in ("sel", "dout", "f1", "f2"):
        x, y = mux_pin(net)
        top.label(3, net, x, y)
    for net, y in buses.items():
        top.hwire(4, y, at(1, CORE["straps"][net]) - 0.3, at(2, CORE["straps"][net]) + 0.3, 0.6)
        top.label(4, net, centre, y)
    rail_y = mux_y + mux.rails[0]
    top.hwire(1, rail_y, mux_x - 0.8, mux_x + mux.size[0] + 0.8, 0.4)
    for x in (mux_x - 0.6, mux_x + mux.size[0] + 0.6):
        top.stack(x, rail_y, 1, 4)
        top.vwire(4, x, buses["vss"], rail_y, 0.6)
    x, y = mux_pin("vdd")
    top.label(1, "vdd_mux", x, y)
    return top


def bounds(sheet):
    (x0, y0), (x1, y1) = sheet.cell.bounding_box()
    return x0, y0, x1, y1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default=str(ROOT / "build/layout/rx_core.gds"))
    parser.add_argument("--cell", help="write this block alone, as the top cell")
    args = parser.parse_args(argv)

    # draw the blocks
    library = gdstk.Library("rx_core", unit=1e-6, precision=1e-9)
    kit = kit_cells()
    drawn = {"sampler": sampler(), "trim_caps": trim_caps(kit, STRONGARM_COLUMNS["xn"]), "strongarm": strongarm(),
             "rx_mux": rx_mux()}
    for sheet in drawn.values():
        x0, y0, x1, y1 = bounds(sheet)
        sheet.extent = (x0, x1, y0)
    drawn["rx_core"] = rx_core(drawn["sampler"], drawn["strongarm"], drawn["trim_caps"], drawn["rx_mux"])
    for name in drawn:
        print(f"rx_core.py: drew {name}", flush=True)
    top = drawn[args.cell or "rx_core"].cell
    for cell in [top] + top.dependencies(True):
        library.add(cell)

    # write the layout
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    print(f"rx_core.py: wrote {output}")


if __name__ == "__main__":
    main()
