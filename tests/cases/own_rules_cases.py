# ---------------------------------------------------------------
# own_rules_cases.py  draws the rule cases at test time
# ---------------------------------------------------------------
import os

import klayout.db as kdb

# Kit layer numbers typed from the SG13G2 layer table, apart from the
# script under test, which reads them from the kit.
ACTIV     = (1, 0)
PSD       = (14, 0)
NSD       = (7, 0)
NSD_BLOCK = (7, 21)
NWELL     = (31, 0)
CONT      = (6, 0)
GATPOLY   = (5, 0)
METAL     = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
             "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

DBU = 0.001


class Drawing:
    def __init__(self, name="case", base=True):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        if base:
            self.tie(-200, -200)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))

    def tie(self, x, y, size=1.0):
        """A ptap: P+ Activ with a contact and Metal1."""
        self.box(ACTIV, x, y, x + size, y + size)
        self.box(PSD, x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)
        self.box(CONT, x + size / 2 - 0.08, y + size / 2 - 0.08, x + size / 2 + 0.08, y + size / 2 + 0.08)
        self.box(METAL["Metal1"], x, y, x + size, y + size)

    def write(self, folder, name):
        path = os.path.join(folder, name + ".gds")
        self.layout.write(path)
        return path


# ---------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------
# Tie from x = 0 to 1, so an N+ box ending at 1 + reach has its far
# edge exactly reach away.
def latchup(reach, **options):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(ACTIV, 3, 0, 1 + reach, 1)
    if options.get("nsd"):
        drawing.box(NSD, 2.8, -0.2, 1.2 + reach, 1.2)
    if options.get("nwell"):
        drawing.box(NWELL, 2, -1, 2 + reach, 2)
    if options.get("psd"):
        drawing.box(PSD, 2.8, -0.2, 1.2 + reach, 1.2)
    if options.get("nsd_block"):
        drawing.box(NSD_BLOCK, 2.8, -0.2, 1.2 + reach, 1.2)
    return drawing


def latchup_diagonal(reach):
    """N+ corner placed diagonally from the tie corner at (1, 1)."""
    drawing = Drawing()
    drawing.tie(0, 0)
    step = reach / 2 ** 0.5
    drawing.box(ACTIV, 1 + step - 0.5, 1 + step - 0.5, 1 + step, 1 + step)
    return drawing


def latchup_uncontacted(reach):
    """P+ Activ outside NWell without a contact is no tie."""
    drawing = Drawing()
    drawing.box(ACTIV, 0, 0, 1, 1)
    drawing.box(PSD, -0.2, -0.2, 1.2, 1.2)
    drawing.box(ACTIV, 3, 0, 1 + reach, 1)
    return drawing


def latchup_tie_in_well(reach):
    """A contacted P+ box inside NWell is a pMOS terminal, not a tie."""
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(NWELL, -1, -1, 2, 2)
    drawing.box(ACTIV, 3, 0, 1 + reach, 1)
    return drawing


def latchup_well_edge(edge):
    """N+ from x = 3 to 31 that enters NWell at x = edge, so only the
    part left of the edge must lie within reach of the tie."""
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(ACTIV, 3, 0, 31, 1)
    drawing.box(NWELL, edge, -1, 35, 2)
    return drawing


def latchup_two(reach):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(ACTIV, 3, 0, 1 + reach, 1)
    drawing.box(ACTIV, -reach, 0, -3, 1)
    return drawing


# ---------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------
# A line of the given width and a 0.5 um partner beside it, facing it
# over the run, at the given space.
def spacing(layer, width, run, space, partner=0.5):
    drawing = Drawing()
    length = max(run, 1.0) + 4
    drawing.box(METAL[layer], 0, 0, length, width)
    start = (length - run) / 2
    drawing.box(METAL[layer], start, width + space, start + run, width + space + partner)
    return drawing


def spacing_swapped(layer, width, run, space, partner=0.5):
    """The wide line above its partner, to catch a one-sided check."""
    drawing = Drawing()
    length = max(run, 1.0) + 4
    start = (length - run) / 2
    drawing.box(METAL[layer], start, 0, start + run, partner)
    drawing.box(METAL[layer], 0, partner + space, length, partner + space + width)
    return drawing


def notch(layer, width, run, space):
    """One polygon: a wide bar and an arm folded back beside it."""
    drawing = Drawing()
    index = drawing.layout.layer(*METAL[layer])
    arm = 0.5
    points = [(0, 0), (run + 2, 0), (run + 2, width + space + arm), (0, width + space + arm),
              (0, width + space), (run + 2 - 1, width + space), (run + 2 - 1, width), (0, width)]
    drawing.top.shapes(index).insert(kdb.DPolygon([kdb.DPoint(x, y) for x, y in points]))
    return drawing


# ---------------------------------------------------------------
# Input faults
# ---------------------------------------------------------------
def no_layers():
    drawing = Drawing(base=False)
    drawing.box(GATPOLY, 0, 0, 1, 1)
    return drawing


def garbled(folder):
    path = os.path.join(folder, "garbled.gds")
    with open(path, "wb") as handle:
        handle.write(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    return path


def truncated(folder):
    """A valid GDS cut in half."""
    path = spacing("Metal1", 0.5, 5, 0.3).write(folder, "whole")
    with open(path, "rb") as handle:
        data = handle.read()
    cut = os.path.join(folder, "truncated.gds")
    with open(cut, "wb") as handle:
        handle.write(data[: len(data) // 2])
    return cut


def two_tops(folder):
    layout = kdb.Layout()
    layout.dbu = DBU
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*ACTIV)).insert(kdb.DBox(0, 0, 1, 1))
        cell.shapes(layout.layer(*METAL["Metal1"])).insert(kdb.DBox(0, 0, 1, 1))
    path = os.path.join(folder, "two_tops.gds")
    layout.write(path)
    return path


def hierarchy(folder, reach):
    """The N+ box sits in a child cell, placed by a transformation."""
    drawing = Drawing("parent")
    drawing.tie(0, 0)
    child = drawing.layout.create_cell("child")
    child.shapes(drawing.layout.layer(*ACTIV)).insert(kdb.DBox(0, 0, reach - 2, 1))
    drawing.top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(kdb.DVector(3, 0))))
    return drawing.write(folder, f"hierarchy_{reach}")


def tee(layer, width, stub):
    """A narrow stub leaving a wide bar, which is no space at all."""
    drawing = Drawing()
    drawing.box(METAL[layer], 0, 0, 6, width)
    drawing.box(METAL[layer], 3, width, 3 + stub, width + 3)
    drawing.box(METAL[layer], 6, 0, 9, stub)
    return drawing
