#!/usr/bin/env python3
"""Measures two of the kit's layout rules on a drawn GDS: the reach of substrate ties
(LU.b) and the space beside wide metal (M1.e, M1.f, Mn.e, Mn.f, TM2.bR).

    python3 tools/layout_rules.py build/layout/bg_core.gds [more.gds ...] [--top CELL]

Layers are looked up by name in the kit's KLayout layer properties
($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp). The derived layers follow the
kit's DRC deck (ihp-sg13g2.drc):

    pwell     = everything outside NWell.drawing and PWell.block
    N+ active = Activ.drawing in pwell, outside pSD.drawing and nSD.block
    tie       = Activ.drawing and pSD.drawing in pwell, overlapping a Cont.drawing

LU.b: every point of N+ active lies within 20 um (Euclidean) of a tie. We grow the ties by
a 128-gon whose corners lie on the 20 um circle (to the 1 nm grid), so the reach is exact
along the axes and up to 6 nm short between them. Two departures from the kit's deck make this
the stricter check: the deck flags an N+ area only when no part of it is in reach, and it
counts pSD active without a contact as a tie. The 1 nm gap that the deck cuts along the
DigiSub border is ignored. One violation is one N+ area with a part out of reach.

Wide metal: the space between a metal shape and the part of a line wider than W is at least
S wherever the two run side by side for more than R (projection metrics, as in the deck):

    rule             layer      W (um)  R (um)  S (um)
    wide_metal1      Metal1     0.3     1       0.22
    wide_metalN      Metal2..5  0.39    1       0.24
    wide10_metalN    Metal1..5  10      10      0.6
    wide_topmetal2   TopMetal2  5       50      5      (IND.drawing is not a wide line)

The wide part is the metal shrunk by W/2 and grown back. One violation is one connected
marker area between the edges that are too close.

Activ, Metal1 and Metal2 must be drawn; a missing one, a missing top cell or an unreadable
file is an error. An upper metal that is not drawn has nothing to check and is noted.
Prints `NAME = count` for every rule; exits 1 on a violation and 2 on an error.
"""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

TIE_REACH = 20.0
CIRCLE_POINTS = 128
REQUIRED = ("Activ", "Metal1", "Metal2")

# name, layer, width above, run above, space (um)
WIDE_RULES = [("wide_metal1", "Metal1", 0.3, 1.0, 0.22)]
WIDE_RULES += [(f"wide_metal{n}", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
WIDE_RULES += [(f"wide10_metal{n}", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)]
WIDE_RULES += [("wide_topmetal2", "TopMetal2", 5.0, 50.0, 5.0)]

KIT_NAMES = {"Activ": "Activ.drawing", "pSD": "pSD.drawing", "nSD_block": "nSD.block",
             "NWell": "NWell.drawing", "PWell_block": "PWell.block", "Cont": "Cont.drawing",
             "IND": "IND.drawing", "TopMetal2": "TopMetal2.drawing",
             **{f"Metal{n}": f"Metal{n}.drawing" for n in range(1, 6)}}


class LayoutError(Exception):
    pass


def kit_layers(lyp=None):
    """GDS layer and datatype of every layer used here, from the kit's layer properties."""
    if lyp is None:
        if "PDK_ROOT" not in os.environ:
            raise LayoutError("PDK_ROOT is not set")
        lyp = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    sources = {}
    for properties in ElementTree.parse(lyp).getroot().iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source:
            sources[name.strip()] = source.strip()
    layers = {}
    for name, kit_name in KIT_NAMES.items():
        source = sources.get(kit_name)
        if source is None:
            raise LayoutError(f"{lyp}: no {kit_name}")
        layer, datatype = source.split("@")[0].split("/")
        layers[name] = (int(layer), int(datatype))
    return layers


def read_top(path, top=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read: {error}") from None
    if top is None:
        tops = layout.top_cells()
        by_name = [cell for cell in tops if cell.name == Path(path).stem]
        if not by_name and len(tops) != 1:
            raise LayoutError(f"{path}: no single top cell ({len(tops)} found), name one with --top")
        return layout, (by_name or tops)[0]
    if not layout.has_cell(top):
        raise LayoutError(f"{path}: no cell {top}")
    return layout, layout.cell(top)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def circle(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(CIRCLE_POINTS)])


def lu_b(shapes, dbu):
    """N+ areas of which a part lies farther than TIE_REACH from every tie."""
    not_pwell = shapes["NWell"] + shapes["PWell_block"]
    nplus = (shapes["Activ"] - shapes["pSD"] - shapes["nSD_block"] - not_pwell).merged()
    ties = ((shapes["Activ"] & shapes["pSD"]) - not_pwell).merged().overlapping(shapes["Cont"])
    reach = ties.minkowski_sum(circle(TIE_REACH / dbu)).merged()
    return nplus.overlapping(nplus - reach).count(), nplus.count(), ties.count()


def wide_space(metal, wide_source, width, run, space, dbu):
    """Marker areas where metal comes closer than space to a line wider than width."""
    half = round(width / 2 / dbu)
    wide = wide_source.sized(-half).sized(half)
    # Shielding stays off: the metal's edges lie on those of its own wide part and shield
    # them, which hides every pair of wide lines.
    pairs = metal.separation_check(wide, round(space / dbu), metrics=db.Region.Projection,
                                   min_projection=round(run / dbu) + 1, shielded=False)
    return pairs.polygons().merged().count()


def measure(path, layers, top=None):
    """Violation count of every rule, and notes, for one GDS."""
    layout, cell = read_top(path, top)
    dbu = layout.dbu
    shapes = {name: region(layout, cell, layer) for name, layer in layers.items()}
    missing = [name for name in REQUIRED if shapes[name].is_empty()]
    if missing:
        raise LayoutError(f"{path}: {', '.join(missing)} not drawn in {cell.name}")

    counts = {}
    notes = [f"{path}: top cell {cell.name}"]
    counts["lu_b_violations"], nplus, ties = lu_b(shapes, dbu)
    notes.append(f"LU.b: {nplus} N+ areas, {ties} ties")
    for name, metal, width, run, space in WIDE_RULES:
        if shapes[metal].is_empty():
            notes.append(f"{name}: {metal} not drawn")
        wide_source = shapes[metal] - shapes["IND"] if metal == "TopMetal2" else shapes[metal]
        counts[f"{name}_violations"] = wide_space(shapes[metal], wide_source, width, run, space, dbu)
    return counts, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measures LU.b and the wide-metal spacing on drawn GDS.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--top", help="top cell (default: the cell named as the file, else the only top cell)")
    args = parser.parse_args(argv)

    status = 0
    try:
        layers = kit_layers()
        for path in args.gds:
            counts, notes = measure(path, layers, args.top)
            for note in notes:
                print(f"# {note}")
            for name, count in counts.items():
                print(f"{name} = {count}")
            if any(counts.values()):
                status = 1
    except Exception as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return status


if __name__ == "__main__":
    sys.exit(main())
