"""Latch-up tie distance and wide-metal spacing on a GDS"""
import bisect
from dataclasses import dataclass
from pathlib import Path

import gdstk

# SG13G2 layers (layer, datatype), from the kit's layer map
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# The kit's DRC rules that the script measures (name, layers, space, width above, run above)
TIE_DISTANCE = 20.0
SPACING_RULES = [
    ("M1.e", ["Metal1"], 0.22, 0.3, 1.0),
    ("M1.f", ["Metal1"], 0.6, 10.0, 10.0),
    *((f"M{n}.e", [f"Metal{n}"], 0.24, 0.39, 1.0) for n in range(2, 6)),
    *((f"M{n}.f", [f"Metal{n}"], 0.6, 10.0, 10.0) for n in range(2, 6)),
    ("TM2.bR", ["TopMetal2"], 5.0, 5.0, 50.0),
]

PRECISION = 1e-3
ROUND_POINTS = 720


class LayoutError(RuntimeError):
    """A layout that cannot be read or measured."""


@dataclass
class Finding:
    rule: str
    text: str
    box: tuple

    def __str__(self):
        (x0, y0), (x1, y1) = self.box
        return f"{self.rule}: {self.text} at ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})"


class Layout:
    """The flattened polygons of one top cell, by layer."""

    def __init__(self, path, cell=None):
        path = Path(path)
        if not path.is_file():
            raise LayoutError(f"no layout at {path}")
        try:
            library = gdstk.read_gds(str(path))
        except OSError as error:
            raise LayoutError(f"{path} is no readable GDS: {error}") from None
        if cell is None:
            tops = library.top_level()
            if len(tops) != 1:
                raise LayoutError(f"{path} has {len(tops)} top cells; name the one to check")
            self.cell = tops[0]
        else:
            found = [one for one in library.cells if one.name == cell]
            if not found:
                raise LayoutError(f"{path} has no cell {cell}")
            self.cell = found[0]
        self.scale = library.unit / 1e-6
        self._cache = {}
        if not self.cell.get_polygons(depth=None):
            raise LayoutError(f"cell {self.cell.name} of {path} holds no shapes")

    def polygons(self, layer):
        if layer not in self._cache:
            shapes = self.cell.get_polygons(depth=None, layer=layer[0], datatype=layer[1])
            if self.scale != 1:
                shapes = [shape.scale(self.scale) for shape in shapes]
            self._cache[layer] = merge(shapes)
        return self._cache[layer]


def merge(polygons):
    return gdstk.boolean(polygons, [], "or", precision=PRECISION) if polygons else []


def subtract(polygons, cut):
    if not polygons:
        return []
    return gdstk.boolean(polygons, cut, "not", precision=PRECISION) if cut else list(polygons)


def intersect(polygons, other):
    return gdstk.boolean(polygons, other, "and", precision=PRECISION) if polygons and other else []


def box_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (float(x0), float(y0)), (float(x1), float(y1))


# Latch-up (LU.b)

def substrate_ties(layout):
    """P+ active in the substrate that a contact ties to Metal1."""
    wells = layout.polygons(NWELL) + layout.polygons(PWELL_BLOCK)
    pplus = subtract(intersect(layout.polygons(ACTIV), layout.polygons(PSD)), wells)
    tied_contacts = intersect(layout.polygons(CONT), layout.polygons(METAL1))
    return [tie for tie in pplus if intersect([tie], tied_contacts)]


def nplus_in_substrate(layout):
    wells = layout.polygons(NWELL) + layout.polygons(PWELL_BLOCK)
    nplus = subtract(layout.polygons(ACTIV), layout.polygons(PSD) + layout.polygons(NSD_BLOCK))
    return subtract(nplus, wells)


def check_ties(layout, distance=TIE_DISTANCE):
    """Every part of an N+ area outside a well must lie within distance of a substrate tie."""
    areas, ties = nplus_in_substrate(layout), substrate_ties(layout)
    reach = gdstk.offset(ties, distance, join="round", tolerance=ROUND_POINTS, precision=PRECISION, use_union=True)
    findings = []
    for piece in subtract(areas, reach):
        if piece.area() > PRECISION ** 2:
            findings.append(Finding("LU.b", f"N+ active farther than {distance:g} um from a substrate tie", box_of(piece)))
    return findings, len(areas), len(ties)


# Wide-metal spacing

@dataclass
class Edge:
    """A Manhattan edge in (along, across) terms: it runs along one axis at the position across, and its
    outside lies to the side given by facing (+1 or -1)."""

    across: float
    start: float
    stop: float
    facing: int


def edges(polygons):
    """Horizontal and vertical edges of merged polygons, with the side that faces out of the metal."""
    found = {"x": [], "y": []}
    for polygon in polygons:
        points = [tuple(map(float, point)) for point in polygon.points]
        area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
        turn = 1 if area > 0 else -1
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            if abs(y1 - y0) < PRECISION / 2 and abs(x1 - x0) >= PRECISION:
                # a horizontal edge of a counter-clockwise outline running +x has the metal above it
                facing = -turn if x1 > x0 else turn
                found["y"].append(Edge(y0, min(x0, x1), max(x0, x1), facing))
            elif abs(x1 - x0) < PRECISION / 2 and abs(y1 - y0) >= PRECISION:
                facing = turn if y1 > y0 else -turn
                found["x"].append(Edge(x0, min(y0, y1), max(y0, y1), facing))
    return found


def free_run(metal, axis, low, high, near, far):
    """Longest stretch along [low, high] where the gap between near and far (across) holds no metal."""
    if axis == "y":
        gap = gdstk.rectangle((low, near), (high, far))
    else:
        gap = gdstk.rectangle((near, low), (far, high))
    blocked = []
    for piece in intersect([gap], metal):
        if piece.area() > PRECISION ** 2:
            (x0, y0), (x1, y1) = box_of(piece)
            blocked.append((x0, x1) if axis == "y" else (y0, y1))
    best, position = 0.0, low
    for start, stop in sorted(blocked):
        best = max(best, start - position)
        position = max(position, stop)
    return max(best, high - position)


def check_spacing(layout, rule, names, space, width, run):
    """Spacing of every line wider than width to any metal, where the two run side by side for more than run."""
    findings = []
    for name in names:
        metal = layout.polygons(METALS[name])
        if not metal:
            continue
        wide = gdstk.offset(gdstk.offset(metal, -width / 2, join="miter", precision=PRECISION),
                            width / 2, join="miter", precision=PRECISION, use_union=True)
        if not wide:
            continue
        near_metal, wide_edges = edges(metal), edges(wide)
        for axis in ("x", "y"):
            others = sorted(near_metal[axis], key=lambda edge: edge.across)
            positions = [edge.across for edge in others]
            for edge in wide_edges[axis]:
                reach = edge.across + edge.facing * space
                lower, upper = sorted((edge.across, reach))
                for other in others[bisect.bisect_left(positions, lower):bisect.bisect_right(positions, upper)]:
                    distance = (other.across - edge.across) * edge.facing
                    if other.facing != -edge.facing or not PRECISION / 2 < distance < space - PRECISION / 2:
                        continue
                    low, high = max(edge.start, other.start), min(edge.stop, other.stop)
                    if high - low <= run:
                        continue
                    near, far = sorted((edge.across, other.across))
                    length = free_run(metal, "y" if axis == "y" else "x", low, high, near, far)
                    if length > run + PRECISION / 2:
                        box = ((low, near), (high, far)) if axis == "y" else ((near, low), (far, high))
                        findings.append(Finding(rule, f"{name} space {distance:.3f} um beside a line wider than "
                                                f"{width:g} um over {length:.3f} um (at least {space:g} um)", box))
    unique = {(finding.rule, tuple(map(lambda value: round(value, 3), sum(finding.box, ())))): finding for finding in findings}
    return list(unique.values())


def check(layout):
    """All findings of the script's rules, and a summary line for each rule."""
    findings, summary = [], []
    ties, areas, count = check_ties(layout)
    findings += ties
    summary.append(f"LU.b: {len(ties)} violations ({areas} N+ areas in the substrate, {count} substrate ties)")
    for rule, names, space, width, run in SPACING_RULES:
        found = check_spacing(layout, rule, names, space, width, run)
        findings += found
        summary.append(f"{rule}: {len(found)} violations ({space:g} um beside lines wider than {width:g} um, run above {run:g} um)")
    return findings, summary
