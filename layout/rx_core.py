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


def logic_block(name, groups, middle, outer, columns, ports, gap=0.6):
    """PMOS devices in a row over NMOS devices, as in a standard cell but with routing channels: the
    gate tracks (middle, top to bottom) between the rows, and the drain tracks (outer) above the PMOS
    row and below the NMOS row. Each group is a PMOS and an NMOS row, either of which may be None,
    given as (width, length, diffusion nets, gate nets). Rows of the same gate count and length share
    gate columns. columns gives each net's Metal3 column, and ports the edge ("top" or "bottom") to
    which a port's column runs, where it is labelled."""
    sheet = Sheet(name)
    pins = {}
    step = PITCH
    bottom_rail = 0.0
    low_tracks = {net: bottom_rail + 0.6 + step * (len(outer) - 1 - index) for index, net in enumerate(outer)}
    nmos_top = max(low_tracks.values(), default=0.3) + 0.75
    gate_tracks = {net: nmos_top + 0.85 + step * (len(middle) - 1 - index) for index, net in enumerate(middle)}
    pmos_bottom = max(gate_tracks.values()) + 0.85
    tallest = max(max(pmos[0], 0.3) for pmos, _ in groups if pmos)
    high_tracks = {net: pmos_bottom + tallest + 0.75 + step * index for index, net in enumerate(outer)}
    top_rail = max(high_tracks.values()) + 0.6

    # devices, group by group
    x = 0.6
    for pmos, nmos in groups:
        halves = [half for half in (pmos, nmos) if half]
        narrow = min(half[0] for half in halves) < 0.3
        aligned = len(halves) == 2 and len(pmos[3]) == len(nmos[3]) and pmos[1] == nmos[1]
        spans = (0.37, 0.44) if narrow and aligned else (0, 0)
        rows = []
        for kind, half in (("p", pmos), ("n", nmos)):
            if not half:
                continue
            width, length, nets, gates = half
            y = pmos_bottom + (max(width, 0.3) - width) / 2 if kind == "p" else \
                nmos_top - max(width, 0.3) + (max(width, 0.3) - width) / 2
            row = mos_row(sheet, x, y, kind, width, length, len(gates), "below" if kind == "p" else "above",
                          spans, implant=False)
            for sd, net in zip(row.sd, nets):
                pins.setdefault(net, []).append((kind, "sd", sd, row.top - 0.02 if kind == "p" else row.bottom + 0.02))
            for index, (gate, net) in enumerate(zip(row.gates, gates)):
                if net == nets[index] == nets[index + 1]:
                    tie_dummy(sheet, row, index, kind)
                else:
                    pins.setdefault(net, []).append((kind, "gate", gate, row.gate_y))
            rows.append(row)
        x = max(row.right for row in rows) + gap
    width = x

    # well, implant and rails
    sheet.box(PSD, 0.3, pmos_bottom - 0.3, width - 0.3, pmos_bottom + tallest + 0.3)
    sheet.box(NWELL, 0.0, pmos_bottom - 0.6, width, top_rail + 0.39)
    rail(sheet, "n", 0.3, width - 0.3, top_rail,
         [(x, y) for kind, what, x, y in pins.pop("vdd")], "vdd")
    rail(sheet, "p", 0.3, width - 0.3, bottom_rail,
         [(x, y) for kind, what, x, y in pins.pop("vss")], "vss")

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
        edge = {"top": top_rail + 0.3, "bottom": bottom_rail - 0.3}.get(ports.get(net))
        route(sheet, taps, columns.get(net), [edge] if edge is not None else [])
        if edge is not None:
            sheet.label(3, net, columns[net], edge)
    return sheet


# Output mux

MUX_GROUPS = [
    ((0.3, 0.13, ["vdd", "sel_b"], ["sel"]), (0.15, 0.13, ["vss", "sel_b"], ["sel"])),
    ((0.3, 0.13, ["vdd", "sel_late"], ["sel_b"]), (0.15, 0.13, ["vss", "sel_late"], ["sel_b"])),
    ((0.3, 0.13, ["vdd", "pass1_b", "vdd"], ["sel", "sel_late"]),
     (0.3, 0.13, ["vss", "pass1_b_mid", "pass1_b"], ["sel", "sel_late"])),
    ((0.6, 0.13, ["vdd", "pass1"], ["pass1_b"]), (0.3, 0.13, ["vss", "pass1"], ["pass1_b"])),
    ((0.6, 0.13, ["vdd", "pass2_mid", "pass2"], ["sel", "sel_late"]),
     (0.15, 0.13, ["vss", "pass2", "vss"], ["sel", "sel_late"])),
    ((0.6, 0.13, ["vdd", "pass2_b"], ["pass2"]), (0.3, 0.13, ["vss", "pass2_b"], ["pass2"])),
    ((0.9, 0.13, ["vdd", "q1_high", "hold", "q2_high", "vdd"], ["q1", "pass1_b", "pass2_b", "q2"]),
     (0.3, 0.13, ["vss", "q1_low", "hold", "q2_low", "vss"], ["q1", "pass1", "pass2", "q2"])),
    ((0.6, 0.13, ["vdd", "dout"], ["hold"]), (0.3, 0.13, ["vss", "dout"], ["hold"])),
    ((0.15, 0.5, ["vdd", "hold"], ["dout"]), (0.15, 1.0, ["vss", "hold"], ["dout"])),
]
MUX_MIDDLE = ["pass1_b", "pass2_b", "sel", "sel_b", "sel_late", "q1", "q2", "hold", "dout", "pass1", "pass2"]
MUX_OUTER = ["sel_b", "sel_late", "pass1_b", "pass1", "pass2", "pass2_b", "hold", "dout"]
MUX_COLUMNS = {"sel": 0.8, "sel_b": 1.8, "sel_late": 3.3, "pass1_b": 5.3, "pass1": 6.6, "pass2": 8.6,
               "pass2_b": 9.9, "q1": 10.45, "q2": 12.0, "hold": 12.9, "dout": 14.5}


def rx_mux():
    return logic_block("rx_mux", MUX_GROUPS, MUX_MIDDLE, MUX_OUTER, MUX_COLUMNS,
                       {net: "bottom" for net in ("q1", "q2", "sel", "dout")})


# Sampler

SAMPLER = {"switch": (1.25, 0.75), "share": (0.6, 0.13), "hold": 5.24, "cap_pitch": 6.8}
SAMPLER_DEVICES = [
    ("switch", ["rx", "hd", "tap", "hd", "rx"], ["trk_line", "trk_tap", "trk_tap", "trk_line"]),
    ("switch", ["r1", "h1"], ["trk"]),
    ("share", ["h1", "h0"], ["shr"]),
    ("switch", ["h0", "r0"], ["trk"]),
    ("share", ["hd", "hd"], ["shr"]),
]
SAMPLER_CAPS = ["hd", "h1", "h0", "hd"]
# shr keeps a spare track from the other phases, which fall just before it rises.
SAMPLER_GATES = ["trk_line", "trk_tap", "trk", None, "shr"]
SAMPLER_DRAINS = ["rx", "tap", "r1", "h1", "hd", "h0", "r0"]
SAMPLER_COLUMNS = {"rx": 1.3, "tap": 2.0, "r1": 5.0, "trk_line": 6.0, "trk_tap": 7.0, "trk": 8.0,
                   "shr": 12.0, "r0": 19.0}


def sampler():
    sheet = Sheet("sampler")
    gate_tracks = {net: 0.6 + PITCH * index for index, net in enumerate(SAMPLER_GATES)}
    row_y = max(gate_tracks.values()) + 0.85
    tallest = max(SAMPLER[kind][0] for kind, *_ in SAMPLER_DEVICES)
    drain_tracks = {net: row_y + tallest + 0.75 + PITCH * index for index, net in enumerate(SAMPLER_DRAINS)}
    landing_y = max(drain_tracks.values()) + 0.8
    cap_y = landing_y + 1.21
    size, pitch = SAMPLER["hold"], SAMPLER["cap_pitch"]
    edge = -0.3

    # switches
    pins = {}
    x = 0.6
    for kind, nets, gates in SAMPLER_DEVICES:
        width, length = SAMPLER[kind]
        row = mos_row(sheet, x, row_y, "n", width, length, len(gates))
        for sd, net in zip(row.sd, nets):
            pins.setdefault(net, []).append((sd, row.top - 0.02, drain_tracks[net]))
        for gate, net in zip(row.gates, gates):
            pins.setdefault(net, []).append((gate, row.gate_y, gate_tracks[net]))
        x = row.right + 0.6

    # hold capacitors on one Metal5 plate, hd as two units beside h1 and h0
    landings = {}
    for index, net in enumerate(SAMPLER_CAPS):
        x = 0.6 + index * pitch
        landing = (snap(x + size / 2), landing_y)
        mim(sheet, x, cap_y, size, landing)
        sheet.stack(landing[0], landing_y, 3, 5)
        landings.setdefault(net, []).append(landing[0])
    width = 0.6 + (len(SAMPLER_CAPS) - 1) * pitch + size + 0.6
    sheet.box(METAL[5], 0.0, cap_y - 0.6, width, cap_y + size + 0.6)

    # plate to the rail
    sheet.box(METAL[5], 0.0, 0.0, 0.62, cap_y)
    sheet.stack(0.31, 0.0, 1, 5)
    rail(sheet, "p", 0.3, width - 0.3, 0.0, [], "vss")

    # nets, each with a Metal3 column to the lower edge
    for net, taps in pins.items():
        if net in landings:
            first, *more = landings[net]
            columns = [(first, [landing_y, edge])] + [(x, [landing_y]) for x in more]
            route(sheet, taps, columns=columns)
            sheet.label(3, net, first, edge)
        else:
            route(sheet, taps, SAMPLER_COLUMNS[net], [edge])
            sheet.label(3, net, SAMPLER_COLUMNS[net], edge)
    return sheet


# Trim capacitors

TRIM = {"unit": (0.15, 0.245), "order": [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]}
KIT_PINS = {"sg13g2_inv_1": {"A": (0.47, 1.685), "Y": (0.97, 0.9), "width": 1.44},
            "sg13g2_nor2_1": {"A": (0.455, 1.685), "B": (1.475, 1.685), "Y": (0.975, 0.9), "Yhigh": (1.41, 2.7),
                              "width": 1.92}}
ROW_HEIGHT = 3.78


def kit_cells():
    """The kit's standard cells that the core places, read from the PDK."""
    library = gdstk.read_gds(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS))
    return {cell.name: cell for cell in library.cells if cell.name in KIT_PINS}


def pin_stack(sheet, x, y):
    """Via1 and Via2 over a kit cell's pin, with a Metal2 pad of the minimum area."""
    sheet.via(1, x, y, horizontal=(False, False))
    sheet.via(2, x, y, horizontal=(False, False))
    sheet.square(METAL[2], x, y, 0.4)


def link(sheet, x, start, stop):
    """Metal3 from a pin stack at height start to a Metal2 track at height stop."""
    sheet.via(2, x, stop, horizontal=(True, False))
    sheet.vwire(3, x, start, stop, end=0.145)


def trim_caps(kit):
    sheet = Sheet("trim_caps")
    width, length = TRIM["unit"]
    bits = sorted(set(TRIM["order"]))
    step = PITCH

    # heights from the bottom up
    edge = 0.0
    xn_bar = 0.5
    xn_row = 0.8
    gn_tracks = {bit: xn_row + 0.3 + 0.4 + 0.85 + step * index for index, bit in enumerate(bits)}
    buses = {name: max(gn_tracks.values()) + step * (index + 1) for index, name in enumerate(["bb", "sb", "s"])}
    cell_y = buses["s"] + 1.0
    gp_tracks = {bit: cell_y + ROW_HEIGHT + 0.6 + step * index for index, bit in enumerate(reversed(bits))}
    xp_row = max(gp_tracks.values()) + 0.85 + 0.4
    xp_bar = xp_row + 0.3 + 0.45 + 0.1

    # logic row: the sign inverter, then each bit's NOR, inverter and NOR
    cells = [("sg13g2_inv_1", "s", None)]
    for bit in bits:
        cells += [("sg13g2_nor2_1", "p", bit), ("sg13g2_inv_1", "b", bit), ("sg13g2_nor2_1", "n", bit)]
    x, pins = 0.0, []
    for name, role, bit in cells:
        sheet.place(kit[name], x, cell_y)
        pins.append((name, role, bit, x))
        x += KIT_PINS[name]["width"]
    row_width = x

    def pin(x0, name, which):
        px, py = KIT_PINS[name][which]
        pin_stack(sheet, x0 + px, cell_y + py)
        return x0 + px, cell_y + py

    # unit rows, xp above the logic and xn below it, in the same order
    units = len(TRIM["order"])
    span = 0.37 * 2 + 0.44 * (units - 1) + length * units
    left = snap((row_width - span) / 2)
    rows = {"xp": mos_row(sheet, left, xp_row, "n", width, length, units, "below"),
            "xn": mos_row(sheet, left, xn_row, "n", width, length, units, "above")}
    for net, row in rows.items():
        bar = xp_bar if net == "xp" else xn_bar
        end = row_width + 0.8 if net == "xp" else -0.8
        for sd in row.sd:
            sheet.vwire(1, sd, row.bottom + 0.3, bar, M1_WIDTH)
        sheet.hwire(1, bar, min(row.sd[0], end), max(row.sd[-1], end), 0.3, end=0.105)
        sheet.stack(end, bar, 1, 3)
        sheet.vwire(3, end, bar, xp_bar + 0.6, end=0.145)
        sheet.label(3, net, end, xp_bar + 0.6)

    # wire the logic
    taps = {("p", bit): [] for bit in bits}
    taps.update({("n", bit): [] for bit in bits})
    for index, bit in enumerate(TRIM["order"]):
        taps["p", bit].append((rows["xp"].gates[index], rows["xp"].gate_y, gp_tracks[bit]))
        taps["n", bit].append((rows["xn"].gates[index], rows["xn"].gate_y, gn_tracks[bit]))
    bus_columns = {"s": [], "sb": []}
    for name, role, bit, x0 in pins:
        if role == "s":
            ax, ay = pin(x0, name, "A")
            sheet.vwire(3, ax, edge, ay, end=0.145)
            sheet.via(2, ax, buses["s"], horizontal=(True, False))
            sheet.label(3, "s", ax, edge)
            bus_columns["s"].append(ax)
            yx, yy = pin(x0, name, "Y")
            link(sheet, yx, yy, buses["sb"])
            bus_columns["sb"].append(yx)
        elif role == "b":
            ax, ay = pin(x0, name, "A")
            sheet.vwire(3, ax, edge, ay, end=0.145)
            sheet.label(3, f"b{bit}", ax, edge)
            yx, yy = pin(x0, name, "Y")
            link(sheet, yx, yy, buses["bb"])
            bb = [yx]
        else:
            ax, ay = pin(x0, name, "A")
            if role == "p":
                link(sheet, ax, ay, buses["bb"])
                bb_start = ax
            else:
                link(sheet, ax, ay, buses["bb"])
                sheet.hwire(2, buses["bb"], bb_start, ax, end=0.145)
            bx, by = pin(x0, name, "B")
            link(sheet, bx, by, buses["sb" if role == "p" else "s"])
            bus_columns["sb" if role == "p" else "s"].append(bx)
            yx, yy = pin(x0, name, "Yhigh" if role == "p" else "Y")
            route(sheet, taps[role, bit], yx, [yy])
    for name, xs in bus_columns.items():
        sheet.hwire(2, buses[name], min(xs), max(xs), end=0.145)

    # supplies on the cells' own rails
    sheet.label(1, "vss", row_width / 2, cell_y)
    sheet.label(1, "vdd", row_width / 2, cell_y + ROW_HEIGHT)
    return sheet


# Sense amplifier

STRONGARM_INPUT = (1.7, 0.13)
STRONGARM_GROUPS = [
    ((0.45, 0.13, ["vdd", "qb", "vdd"], ["setd", "q"]), (0.3, 0.13, ["qb", "nqb", "vss"], ["setd", "q"])),
    ((0.45, 0.13, ["vdd", "setd"], ["outd"]), (0.3, 0.13, ["vss", "setd"], ["outd"])),
    ((2.0, 0.13, ["xp", "outd"], ["outr"]), (1.0, 0.35, ["vss", "outd"], ["outr"])),
    (None, (0.3, 0.13, ["vss", "outd"], ["evb"])),
    ((2.0, 0.13, ["vdd", "evb"], ["ev"]), (1.0, 0.13, ["vss", "evb"], ["ev"])),
    ((2.0, 0.13, ["vdd", "tail"], ["evb"]), (2.0, 0.13, ["vss", "tail"], ["evb"])),
    ((*STRONGARM_INPUT, ["xn"] * 4, ["xn", "hd", "hd"]), (2.0, 0.13, ["vss", "xn"], ["evb"])),
    ((*STRONGARM_INPUT, ["tail", "tail", "xp", "tail", "xn", "tail", "xn", "tail", "xp", "tail", "tail"],
      ["tail", "hd", "hd", "h1", "h0", "h0", "h1", "hd", "hd", "tail"]), None),
    ((*STRONGARM_INPUT, ["xp"] * 5, ["h1", "h0", "h0", "h1"]), (2.0, 0.13, ["vss", "xp"], ["evb"])),
    ((*STRONGARM_INPUT, ["xn"] * 4, ["hd", "hd", "xn"]), None),
    (None, (0.3, 0.13, ["vss", "outr"], ["evb"])),
    ((2.0, 0.13, ["xn", "outr"], ["outd"]), (1.0, 0.35, ["vss", "outr"], ["outd"])),
    ((0.45, 0.13, ["vdd", "setr"], ["outr"]), (0.3, 0.13, ["vss", "setr"], ["outr"])),
    ((0.45, 0.13, ["vdd", "q", "vdd"], ["setr", "qb"]), (0.3, 0.13, ["q", "nq", "vss"], ["setr", "qb"])),
]
# Keep the hold nodes on neighbouring tracks, hd between h1 and h0, with a spare track below them. A switching
# net beside hd alone (xn was there once) couples into the held differential during evaluation.
STRONGARM_MIDDLE = ["h1", "hd", "h0", None, "ev", "evb", "outd", "outr", "setd", "setr", "q", "qb"]
STRONGARM_OUTER = ["tail", "xp", "xn", "evb", "outd", "outr", "setd", "setr", "q", "qb"]
STRONGARM_COLUMNS = {"qb": 0.45, "setd": 2.2, "outd": 3.7, "xp": 5.0, "evb": 6.6, "ev": 7.1, "tail": 9.5,
                     "xn": 10.9, "hd": 12.3, "h1": 14.0, "h0": 17.8, "outr": 24.7, "setr": 26.5, "q": 28.0}
STRONGARM_PORTS = {"hd": "top", "h1": "top", "h0": "top", "ev": "bottom", "xp": "bottom", "xn": "bottom", "q": "bottom"}


def strongarm():
    return logic_block("strongarm", STRONGARM_GROUPS, STRONGARM_MIDDLE, STRONGARM_OUTER, STRONGARM_COLUMNS,
                       STRONGARM_PORTS)


# Receiver core

MUX_SUPPLY_Y = -1.5
CORE = {"left": 3.0, "trim_shift": 2.0, "centre": 35.0, "track": 0.5, "straps": {"vss": 1.0, "vdd": 2.0}}
# hd runs between h1 and h0 here too, a spare track away from shr.
SAMPLER_TRACKS = ["h1", "hd", "h0", None, "shr", "trk", "trk_tap", "trk_line", "r0", "r1", "tap", "rx"]
SAMPLER_OUTER = {"trk_line", "trk_tap", "trk", "shr"}
SHARED = {"rx", "r1", "r0", "tap"}


def bounds(sheet):
    (x0, y0), (x1, y1) = sheet.cell.bounding_box()
    return x0, y0, x1, y1


def rx_core(sampler, strongarm, trim, mux):
    top = Sheet("rx_core")
    step, centre, left = CORE["track"], CORE["centre"], CORE["left"]

    def at(half, x):
        return x if half == 1 else 2 * centre - x

    def tracks(base, names):
        return {name: base + step * index for index, name in enumerate(names)}

    def drop(half, block, origin, net, track):
        """Take a block's port column to a Metal4 track."""
        x, y = block.pins[net]
        x, y = at(half, origin[0] + x), origin[1] + y
        top.vwire(3, x, y, track, end=0.145)
        top.via(3, x, track, horizontal=(False, True))
        return x

    def port(x, y, name):
        """A labelled Metal4 stub on a port's column. The stub is kept short, since every fF on a phase
        narrows clkgen's pulses."""
        top.hwire(4, y, x - 0.4, x + 0.4)
        top.label(4, name, x, y)

    def place(half, block, x, y):
        top.place(block, at(half, x), y, mirror=half == 2, rotation=math.pi if half == 2 else 0)

    # heights from the bottom up
    buses = {"vss": 0.0, "vdd": 1.0}
    mux_tracks = tracks(2.0, ["dout", "sel", "q2", "q1"])
    mux_y = mux_tracks["q1"] + 1.2
    mux_top = mux_y + bounds(mux)[3]
    bit_tracks = tracks(mux_top + 1.0, ["b3", "b2", "b1", "b0", "s"])
    trim_y = bit_tracks["s"] + 1.0
    trim_top = trim_y + bounds(trim)[3]
    middle_tracks = tracks(trim_top + 0.8, ["xp", "xn", "q", "ev"])
    strongarm_y = middle_tracks["ev"] + 1.2
    strongarm_top = strongarm_y + bounds(strongarm)[3]
    sampler_tracks = tracks(strongarm_top + 0.8, SAMPLER_TRACKS)
    sampler_y = sampler_tracks["rx"] + 1.2
    origins = {"sampler": (left, sampler_y), "strongarm": (left, strongarm_y),
               "trim": (left + CORE["trim_shift"], trim_y)}
    blocks = {"sampler": sampler, "strongarm": strongarm, "trim": trim}
    mux_x = centre - (bounds(mux)[2] - bounds(mux)[0]) / 2
    top.place(mux, mux_x, mux_y)

    shared = {net: [] for net in SHARED}
    for half in (1, 2):
        for name, block in blocks.items():
            place(half, block, *origins[name])

        # samplers to sense amplifiers, and the sampler ports
        for net in filter(None, SAMPLER_TRACKS):
            x = drop(half, sampler, origins["sampler"], net, sampler_tracks[net])
            if net in SHARED:
                shared[net].append(x)
            elif net in SAMPLER_OUTER:
                name = net.replace("trk", f"trk{half}") if net.startswith("trk") else f"{net}{half}"
                port(x, sampler_tracks[net], name)
            else:
                other = drop(half, strongarm, origins["strongarm"], net, sampler_tracks[net])
                top.hwire(4, sampler_tracks[net], x, other, end=0.145)

        # sense amplifiers to trim arrays, evaluation phase and decision
        for net in ("xp", "xn"):
            a = drop(half, strongarm, origins["strongarm"], net, middle_tracks[net])
            b = drop(half, trim, origins["trim"], net, middle_tracks[net])
            top.hwire(4, middle_tracks[net], a, b, end=0.145)
        x = drop(half, strongarm, origins["strongarm"], "ev", middle_tracks["ev"])
        port(x, middle_tracks["ev"], f"ev{half}")
        x = drop(half, strongarm, origins["strongarm"], "q", middle_tracks["q"])
        down = at(half, centre - 0.75)
        top.hwire(4, middle_tracks["q"], x, down, end=0.145)
        top.via(4, down, middle_tracks["q"], horizontal=(True, False))
        top.via(4, down, mux_tracks[f"q{half}"], horizontal=(True, False))
        top.vwire(5, down, mux_tracks[f"q{half}"], middle_tracks["q"], 0.3, end=0.145)
        other = drop(1, mux, (mux_x, mux_y), f"q{half}", mux_tracks[f"q{half}"])
        top.hwire(4, mux_tracks[f"q{half}"], down, other, end=0.145)
        top.label(4, f"q{half}", down, mux_tracks[f"q{half}"])

        # trim codes
        for net in ("s", "b0", "b1", "b2", "b3"):
            x = drop(half, trim, origins["trim"], net, bit_tracks[net])
            port(x, bit_tracks[net], f"s{half}" if net == "s" else f"b{half}_{net[1]}")

        # supply straps on Metal5, fed by every rail of the half
        for net, strap in CORE["straps"].items():
            strap = at(half, strap)
            rails = [(origins[name], block.pins[net]) for name, block in blocks.items() if net in block.pins]
            highest = buses[net]
            for (ox, oy), (_, ry) in rails:
                y = oy + ry
                top.hwire(1, y, strap, at(half, ox + 0.5), 0.4)
                top.stack(strap, y, 1, 5)
                highest = max(highest, y)
            top.vwire(5, strap, buses[net], highest, 0.6)
            top.via(4, strap, buses[net], horizontal=(True, False))

    # shared inputs across both samplers
    for net, xs in shared.items():
        top.hwire(4, sampler_tracks[net], min(xs), max(xs), end=0.145)
        top.label(4, net, centre, sampler_tracks[net])

    # mux ports and supplies
    for net in ("sel", "dout"):
        x = drop(1, mux, (mux_x, mux_y), net, mux_tracks[net])
        port(x, mux_tracks[net], net)
    for net, offset in (("vss", 1.0), ("vdd", 2.0)):
        strap = mux_x - offset
        y = mux_y + mux.pins[net][1]
        top.hwire(1, y, strap, mux_x + 0.5, 0.4)
        top.stack(strap, y, 1, 5)
        if net == "vss":
            top.vwire(5, strap, buses[net], y, 0.6)
            top.via(4, strap, buses[net], horizontal=(True, False))
        else:
            # The mux has a supply of its own: its strap passes over both buses to a port below them.
            top.vwire(5, strap, MUX_SUPPLY_Y, y, 0.6)
            top.label(5, "vdd_mux", strap, MUX_SUPPLY_Y)
    for net, y in buses.items():
        top.hwire(4, y, CORE["straps"][net] - 0.3, at(2, CORE["straps"][net]) + 0.3, 0.6)
        top.label(4, net, centre, y)
    return top


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default=str(ROOT / "build/layout/rx_core.gds"))
    args = parser.parse_args(argv)

    # draw the blocks
    library = gdstk.Library("rx_core", unit=1e-6, precision=1e-9)
    kit = kit_cells()
    for cell in kit.values():
        library.add(cell)
    blocks = [sampler(), strongarm(), trim_caps(kit), rx_mux()]
    for block in blocks + [rx_core(*blocks)]:
        print(f"rx_core.py: drew {block.cell.name}", flush=True)
        library.add(block.cell)

    # write the layout
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    print(f"rx_core.py: wrote {output}")


if __name__ == "__main__":
    main()
