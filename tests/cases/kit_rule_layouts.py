#!/usr/bin/env python3
import random
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
LOWER_METALS = (METAL2, METAL3, METAL4, METAL5)

DBU = 0.001


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell("TOP")

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def tie(self, x, y, size=1.0):
        """Contacted p+ Activ with its lower left corner at (x, y)."""
        self.box(ACTIV, x, y, x + size, y + size)
        self.box(PSD, x - 0.15, y - 0.15, x + size + 0.15, y + size + 0.15)
        middle_x, middle_y = x + size / 2, y + size / 2
        self.box(CONT, middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)

    def write(self, path):
        self.layout.write(str(path))


# LU.B CASES
def lu_strip(far_end):
    """Tie at the origin and an N+ strip from x = 3 um out to the given far end."""
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(ACTIV, 3.0, 0, far_end, 1.0)
    return drawing


def lu_two_strips():
    """Two strips that both fail, each reported at its own far end."""
    drawing = lu_strip(21.1)
    drawing.box(ACTIV, 3.0, 5.0, 22.0, 6.0)   # far corner (22, 6) is 21.587 um from the tie corner (1, 1)
    return drawing


def lu_long_strip():
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(ACTIV, 1.5, 0, 22.0, 1.0)   # centre 10.75 um from the tie, far end 21.0 um
    return drawing


def lu_diagonal(offset):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(ACTIV, offset, offset, offset + 1.0, offset + 1.0)   # far corner offset * sqrt(2) from the tie
    return drawing


def lu_between(gap):
    """N+ strip between two ties whose facing edges are the given gap apart."""
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.tie(1.0 + gap, 0)
    drawing.box(ACTIV, 3.0, 0, gap - 1.0, 1.0)
    return drawing


def lu_in_nwell():
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(NWELL, 2.0, -1.0, 41.0, 2.0)
    drawing.box(ACTIV, 3.0, 0, 40.0, 1.0)
    return drawing


def lu_tie_in_nwell():
    """The near p+ sits in an NWell, so the tie 25 um away is the nearest."""
    drawing = Drawing()
    drawing.box(ACTIV, 0, 0, 1.0, 1.0)
    drawing.box(NWELL, 2.0, -1.0, 6.0, 2.0)
    drawing.tie(3.0, 0)
    drawing.tie(-26.0, 0)
    return drawing


def lu_tie_without_contact():
    drawing = Drawing()
    drawing.box(ACTIV, 0, 0, 1.0, 1.0)
    drawing.box(ACTIV, 3.0, 0, 4.0, 1.0)
    drawing.box(PSD, 2.85, -0.15, 4.15, 1.15)
    drawing.tie(-23.0, 0)
    return drawing


def lu_not_nplus():
    """Activ under pSD and under nSD:block is not N+."""
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(ACTIV, 40.0, 0, 45.0, 1.0)
    drawing.box(PSD, 39.85, -0.15, 45.15, 1.15)
    drawing.box(ACTIV, 0, 40.0, 1.0, 45.0)
    drawing.box(NSD_BLOCK, -0.2, 39.8, 1.2, 45.2)
    return drawing


def lu_guard_ring(inner_half):
    """Tie ring 1 um wide, contacted on one side, around a 2 um N+ square.

    The centre of the square, not its corner, is the point farthest from the ring.
    """
    drawing = Drawing()
    outer = inner_half + 1.0
    sides = ((-outer, -outer, outer, -inner_half), (-outer, inner_half, outer, outer),
             (-outer, -inner_half, -inner_half, inner_half), (inner_half, -inner_half, outer, inner_half))
    for x1, y1, x2, y2 in sides:
        drawing.box(ACTIV, x1, y1, x2, y2)
        drawing.box(PSD, x1 - 0.15, y1 - 0.15, x2 + 0.15, y2 + 0.15)
    drawing.box(CONT, -inner_half - 0.58, -0.08, -inner_half - 0.42, 0.08)
    drawing.box(ACTIV, -1.0, -1.0, 1.0, 1.0)
    return drawing


def lu_no_tie():
    drawing = Drawing()
    drawing.box(ACTIV, 0, 0, 5.0, 1.0)
    return drawing


# WIDE-METAL SPACING CASES
def pair(layer, width, space, run, neighbour_width=0.16, drawing=None, x=0.0, neighbour_run=None):
    """A line of the given width and a narrow neighbour, parallel over the given run."""
    drawing = drawing or Drawing()
    drawing.box(layer, x, 0, x + width, run)
    start = x + width + space
    extra = 0.0 if neighbour_run is None else (neighbour_run - run) / 2
    drawing.box(layer, start, -extra, start + neighbour_width, run + extra)
    return drawing


def m1_notch():
    """U of two 0.31 um arms around a 0.21 um notch 1.5 um deep."""
    drawing = Drawing()
    drawing.box(METAL1, 0, 0, 0.83, 0.3)
    drawing.box(METAL1, 0, 0, 0.31, 1.8)
    drawing.box(METAL1, 0.52, 0, 0.83, 1.8)
    return drawing


def m1_merged():
    """Two abutting 0.2 um strips form one 0.4 um line beside a narrow neighbour."""
    drawing = Drawing()
    drawing.box(METAL1, 0, 0, 0.2, 2.0)
    drawing.box(METAL1, 0.2, 0, 0.4, 2.0)
    drawing.box(METAL1, 0.1, 0.5, 0.3, 1.5)
    drawing.box(METAL1, 0.61, 0, 0.77, 2.0)
    return drawing


def m1_hierarchy():
    """One 0.31 um line in a subcell placed twice with 0.21 um between the copies."""
    drawing = Drawing()
    line = drawing.layout.create_cell("LINE")
    drawing.box(METAL1, 0, 0, 0.31, 1.1, cell=line)
    for x in (0.0, 0.52):
        drawing.top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(x, 0.0)))
    return drawing


def m1_wrong_layers():
    """Metal1 violations drawn on Metal1 pin and TopMetal1 only."""
    drawing = pair(METAL1_PIN, 0.31, 0.21, 1.1)
    pair(TOPMETAL1, 0.31, 0.21, 1.1, drawing=drawing, x=5.0)
    drawing.box(METAL1, 20.0, 0, 20.16, 1.0)
    return drawing


def m1_m2_thresholds():
    """Figures that pass on their own layer and fail under the other layer's rule."""
    drawing = pair(METAL1, 0.40, 0.23, 1.1)
    pair(METAL2, 0.35, 0.21, 1.1, neighbour_width=0.2, drawing=drawing, x=5.0)
    return drawing


def lower_metals(width, space, run=1.1):
    drawing = Drawing()
    for position, layer in enumerate(LOWER_METALS):
        pair(layer, width, space, run, neighbour_width=0.2, drawing=drawing, x=20.0 * position)
    return drawing


def tm2(width, space, run):
    return pair(TOPMETAL2, width, space, run, neighbour_width=2.0)


# DAMAGED FILES
def write_garbled(path):
    generator = random.Random(7)
    path.write_bytes(bytes(generator.randrange(256) for _ in range(512)))


def write_truncated(path):
    whole = path.with_name(path.stem + "_whole.gds")
    lu_strip(20.9).write(whole)
    data = whole.read_bytes()
    whole.unlink()
    path.write_bytes(data[:len(data) // 2])


def write_no_cell(path):
    layout = db.Layout()
    layout.dbu = DBU
    layout.write(str(path))


def write_two_tops(path):
    drawing = pair(METAL1, 0.31, 0.22, 1.1)
    other = drawing.layout.create_cell("OTHER")
    drawing.box(METAL1, 0, 0, 0.31, 1.1, cell=other)
    drawing.write(path)


def write_empty_top(path):
    Drawing().write(path)


def write_empty(path):
    path.write_bytes(b"")


LAYOUTS = {
    "lu_strip_19p9": lambda: lu_strip(20.9),
    "lu_strip_20p1": lambda: lu_strip(21.1),
    "lu_strip_21": lu_long_strip,
    "lu_two_strips": lu_two_strips,
    "lu_diagonal_19p94": lambda: lu_diagonal(14.1),
    "lu_diagonal_20p08": lambda: lu_diagonal(14.2),
    "lu_between_19p9": lambda: lu_between(39.8),
    "lu_between_20p1": lambda: lu_between(40.2),
    "lu_in_nwell": lu_in_nwell,
    "lu_tie_in_nwell": lu_tie_in_nwell,
    "lu_tie_without_contact": lu_tie_without_contact,
    "lu_not_nplus": lu_not_nplus,
    "lu_guard_ring_19p9": lambda: lu_guard_ring(19.9),
    "lu_guard_ring_20p1": lambda: lu_guard_ring(20.1),
    "lu_no_tie": lu_no_tie,
    "m1_space_0p21": lambda: pair(METAL1, 0.31, 0.21, 1.1),
    "m1_space_0p22": lambda: pair(METAL1, 0.31, 0.22, 1.1),
    "m1_width_0p30": lambda: pair(METAL1, 0.30, 0.19, 1.1),
    "m1_run_1p0": lambda: pair(METAL1, 0.31, 0.21, 1.0, neighbour_run=2.0),
    "m1_wide10_0p59": lambda: pair(METAL1, 10.1, 0.59, 10.1),
    "m1_wide10_0p60": lambda: pair(METAL1, 10.1, 0.60, 10.1),
    "m1_wide10_run10": lambda: pair(METAL1, 10.1, 0.30, 10.0, neighbour_run=14.0),
    "m1_width10_0p59": lambda: pair(METAL1, 10.0, 0.59, 12.0),
    "m1_notch": m1_notch,
    "m1_merged": m1_merged,
    "m1_hierarchy": m1_hierarchy,
    "m1_wrong_layers": m1_wrong_layers,
    "m1_m2_thresholds": m1_m2_thresholds,
    "mn_space_0p23": lambda: lower_metals(0.40, 0.23),
    "mn_space_0p24": lambda: lower_metals(0.40, 0.24),
    "mn_width_0p39": lambda: lower_metals(0.39, 0.23),
    "mn_wide10_0p59": lambda: lower_metals(10.1, 0.59, run=10.1),
    "tm2_space_4p9": lambda: tm2(5.1, 4.9, 50.1),
    "tm2_space_5p0": lambda: tm2(5.1, 5.0, 50.1),
    "tm2_run_50": lambda: tm2(5.1, 4.9, 50.0),
    "tm2_width_5p0": lambda: tm2(5.0, 4.9, 50.1),
}

DAMAGED = {
    "garbled": write_garbled,
    "truncated": write_truncated,
    "no_cell": write_no_cell,
    "two_tops": write_two_tops,
    "empty_top": write_empty_top,
    "empty": write_empty,
}


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, build in LAYOUTS.items():
        paths[name] = folder / f"{name}.gds"
        build().write(paths[name])
    for name, write in DAMAGED.items():
        paths[name] = folder / f"{name}.gds"
        write(paths[name])
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: kit_rule_layouts.py FOLDER")
    for path in write_all(sys.argv[1]).values():
        print(path)
