"""Small layouts for the rule script's tests"""
import gdstk

ACTIV, CONT, METAL1, PSD, NWELL = (1, 0), (6, 0), (8, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "top2": (134, 0)}


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def write(path, cell):
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return path


def substrate_tie(cell, x, y, contact=True):
    box(cell, ACTIV, x, y, x + 0.78, y + 0.78)
    box(cell, PSD, x - 0.03, y - 0.03, x + 0.81, y + 0.81)
    if contact:
        box(cell, CONT, x + 0.31, y + 0.31, x + 0.47, y + 0.47)
        box(cell, METAL1, x + 0.26, y + 0.26, x + 0.52, y + 0.52)


def latchup(path, gap, contact=True, in_well=False):
    """An N+ area 2 um long and a substrate tie gap um beyond its end."""
    cell = gdstk.Cell("latchup")
    box(cell, ACTIV, 0, 0, 2, 1)
    if in_well:
        box(cell, NWELL, -0.5, -0.5, 2.5, 1.5)
    substrate_tie(cell, 2 + gap, 0.1, contact)
    return write(path, cell)


def parallel_lines(path, metal, width, space, run, other=0.2, vertical=False, mirrored=False):
    """A line of the given width beside a narrower one, space apart over run."""
    cell = gdstk.Cell("lines")
    length = run + 4
    shapes = [(0, 0, length, width), (2, width + space, 2 + run, width + space + other)]
    if mirrored:
        shapes = [(x0, -y1, x1, -y0) for x0, y0, x1, y1 in shapes]
    for x0, y0, x1, y1 in shapes:
        if vertical:
            x0, y0, x1, y1 = y0, x0, y1, x1
        box(cell, METAL[metal], x0, y0, x1, y1)
    return write(path, cell)
