#!/usr/bin/env python3
"""Two of the kit's layout rules measured on a GDS: LU.b and the spacing beside wide metal lines.

LU.b: every part of an N+ area outside NWell lies within 20 um of a substrate tie (Activ with pSD
outside NWell). The kit's own deck flags an N+ area only where none of it is that close, so this
check is the stricter of the two.

Wide metal: the space beside a line wider than a width, over a parallel run longer than a length.
"""

import argparse
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
LU_B_UM = 20.0

METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)

# layer, name, width above, run above, least space (um)
WIDE_RULES = [(METAL1, "Metal1", 0.30, 1.0, 0.22)]
WIDE_RULES += [(layer, name, 0.39, 1.0, 0.24) for layer, name in
               ((METAL2, "Metal2"), (METAL3, "Metal3"), (METAL4, "Metal4"), (METAL5, "Metal5"))]
WIDE_RULES += [(layer, name, 10.0, 10.0, 0.6) for layer, name in
               ((METAL1, "Metal1"), (METAL2, "Metal2"), (METAL3, "Metal3"), (METAL4, "Metal4"), (METAL5, "Metal5"))]
WIDE_RULES += [(TOPMETAL2, "TopMetal2", 5.0, 50.0, 5.0)]


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def latch_up(layout, cell):
    """N+ parts farther than LU_B_UM from every substrate tie, as a Region."""
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    reach = int(round(LU_B_UM / layout.dbu))
    # the largest octagon inside a circle of the reach, so a corner never counts as nearer than it is
    covered = ties.sized(int(reach * 0.9239), int(reach * 0.9239), 2) if not ties.is_empty() else db.Region()
    return nplus - covered


def wide_spacing(layout, cell):
    """Each wide-line rule's violations as (rule text, edge pairs)."""
    found = []
    for layer, name, width, run, space in WIDE_RULES:
        metal = region(layout, cell, layer)
        if metal.is_empty():
            continue
        half = int(round(width / 2 / layout.dbu)) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        wide_edges = wide.edges()
        pairs = metal.space_check(int(round(space / layout.dbu)), False, db.Metrics.Euclidian, None,
                                  int(round(run / layout.dbu)) + 1, None)
        minimum_run = run / layout.dbu
        bad = db.EdgePairs()
        for pair in pairs.each():
            for edge in (pair.first, pair.second):
                along = (db.Edges([edge]) & wide_edges).length()
                if along > minimum_run:
                    bad.insert(pair)
                    break
        if not bad.is_empty():
            found.append((f"{name} space {space} um beside lines wider than {width} um over a run above {run} um", bad))
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="the cell to check (default: the only top cell)")
    options = parser.parse_args(arguments)
    try:
        layout, cell = load(options.gds, options.cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    far = latch_up(layout, cell)
    for polygon in far.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        print(f"LU.b: N+ area at ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um lies over {LU_B_UM:g} um from a substrate tie")
    wide = wide_spacing(layout, cell)
    count = 0
    for rule, pairs in wide:
        for pair in pairs.each():
            box = pair.bbox().to_dtype(layout.dbu)
            print(f"wide metal: {rule}: ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um")
            count += 1

    print(f"{cell.name}: lu_b_violations = {far.count()}")
    print(f"{cell.name}: wide_space_violations = {count}")
    return 1 if far.count() or count else 0


if __name__ == "__main__":
    sys.exit(main())
