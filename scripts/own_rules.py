#!/usr/bin/env python3
# ---------------------------------------------------------------
# own_rules.py  latch-up tie reach and wide-line spacing
# ---------------------------------------------------------------
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as kdb

# ---------------------------------------------------------------
# Rules
# ---------------------------------------------------------------
TIE_REACH_UM = 20.0
CIRCLE_POINTS = 256

# name, layers, line wider than (um), run above (um), space (um)
WIDE_RULES = [
    ("M1.e",   ["Metal1"],                                       0.30,  1.0,  0.22),
    ("Mn.e",   ["Metal2", "Metal3", "Metal4", "Metal5"],         0.39,  1.0,  0.24),
    ("Mn.f",   ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("TM2.bR", ["TopMetal2"],                                     5.0,  50.0, 5.00),
]

LAYER_NAMES = ["Activ", "pSD", "nSD", "NWell", "Cont",
               "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]
REQUIRED = ["Activ", "Metal1"]


class RuleError(Exception):
    pass


# ---------------------------------------------------------------
# Kit layer table
# ---------------------------------------------------------------
def default_layer_table():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer table cannot be found")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def read_layer_table(path):
    """Layer and datatype of each drawing layer, and of nSD's block
    purpose, from the kit's KLayout layer properties."""
    if not os.path.isfile(path):
        raise RuleError(f"layer table {path} not found")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RuleError(f"layer table {path} unreadable: {error}")
    table = {}
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        if "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[name] = (int(layer), int(datatype))
    wanted = [f"{name}.drawing" for name in LAYER_NAMES] + ["nSD.block"]
    missing = [name for name in wanted if name not in table]
    if missing:
        raise RuleError(f"layer table {path} lacks {', '.join(missing)}")
    return {name: table[name] for name in wanted}


# ---------------------------------------------------------------
# Layout
# ---------------------------------------------------------------
def read_layout(path, layers, cell_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path} not found")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"{path} unreadable: {error}")
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise RuleError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name one with --cell")
        top = tops[0]

    regions = {}
    for key, (number, datatype) in layers.items():
        index = layout.find_layer(number, datatype)
        region = kdb.Region()
        if index is not None:
            region = kdb.Region(top.begin_shapes_rec(index))
        regions[key] = region.merged()
    missing = [name for name in REQUIRED if regions[f"{name}.drawing"].is_empty()]
    if missing:
        raise RuleError(f"{path} has no shapes on {', '.join(missing)}")
    return layout.dbu, top.name, regions


def place(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f})")


# ---------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------
def tie_reach(dbu, regions):
    """N+ outside NWell farther than TIE_REACH_UM from every substrate
    tie. The reach is a polygon inside the circle, so a diagonal reach
    comes out at most 2 nm short."""
    activ = regions["Activ.drawing"]
    psd = regions["pSD.drawing"]
    nsd = regions["nSD.drawing"]
    nwell = regions["NWell.drawing"]
    contact = regions["Cont.drawing"]

    # Activ takes N+ unless pSD or nSD's block covers it
    nplus = (activ & nsd) + (activ - psd - regions["nSD.block"])
    nplus = nplus.merged() - nwell
    ties = ((activ & psd) - nsd - nwell).interacting(contact)

    radius = TIE_REACH_UM / dbu
    circle = kdb.Polygon([
        kdb.Point(math.floor(radius * math.cos(2 * math.pi * i / CIRCLE_POINTS)),
                  math.floor(radius * math.sin(2 * math.pi * i / CIRCLE_POINTS)))
        for i in range(CIRCLE_POINTS)])
    reach = kdb.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle, False))
    far = (nplus - reach.merged()).merged()

    found = []
    for polygon in far.each():
        found.append(("LU.b", f"N+ at {place(polygon.bbox(), dbu)} lies more than "
                              f"{TIE_REACH_UM:g} um from a substrate tie"))
    return found


# ---------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------
def wide_spacing(dbu, regions):
    found = []
    for rule, names, width_um, run_um, space_um in WIDE_RULES:
        half = round(width_um / 2 / dbu)
        space = round(space_um / dbu)
        run = round(run_um / dbu) + 1
        for name in names:
            metal = regions[f"{name}.drawing"]
            if metal.is_empty():
                continue

            # opening by half the width keeps only lines strictly wider
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue

            # Wide parts are checked against each other, then against the
            # narrow rest. A check of metal against wide alone misses two
            # wide lines, because each shields the other's copy.
            narrow = metal - wide
            pairs = wide.space_check(space, False, kdb.Region.Euclidian, None, run, None)
            pairs += narrow.separation_check(
                wide, space, False, kdb.Region.Euclidian, None, run, None, True,
                kdb.Region.NoOppositeFilter, kdb.Region.NoRectFilter, False,
                kdb.Region.IgnoreProperties, kdb.Region.NeverIncludeZeroDistance)
            for pair in pairs.each():
                found.append((rule, f"{name} space {pair.distance() * dbu:.3f} um under "
                                    f"{space_um:g} um at {place(pair.bbox(), dbu)}"))
    return found


# ---------------------------------------------------------------
# Main
# ---------------------------------------------------------------
def check(path, layers, cell_name=None):
    dbu, top, regions = read_layout(path, layers, cell_name)
    return top, tie_reach(dbu, regions) + wide_spacing(dbu, regions)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing on a GDS")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--layers", help="KLayout layer properties of the kit")
    options = parser.parse_args(argv)

    total = 0
    try:
        layers = read_layer_table(options.layers or default_layer_table())
        for path in options.gds:
            top, found = check(path, layers, options.cell)
            for rule, text in found:
                print(f"{rule:7s} {top:16s} {text}")
            print(f"{top}: {len(found)} violations")
            total += len(found)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"total violations: {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
