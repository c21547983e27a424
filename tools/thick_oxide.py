#!/usr/bin/env python3
# ============================================================================
# thick_oxide.py       spacing of thin diffusion to the thick-oxide marker
# ============================================================================
# The kit's KLayout deck that the sign-off command runs holds no rule on the
# thick-oxide marker (hvi, 75/20) against diffusion. Magic's rules space thin
# diffusion from thick diffusion (0.36 um for n diffusion, 0.27 um for a p
# tap) and not from the marker that Magic draws 0.185 um round thick
# diffusion, so a tap 0.16 um from the marker passes both. This check stands in for two
# rules of the kit's periphery rule table:
#
#   diff/tap.23   diff or tap outside hvi to hvi               >= 0.18 um
#   hvntm.4-6a    diff or tap outside hvi to hvntm (125/20)    >= 0.185 um
#
# hvntm.4-6a is applied to every diff and tap outside hvi; the rule table
# leaves out an n tap and a tap's edge that butts diffusion (hvntm.6b), which
# this check does not.
#
# Every spacing under its rule is listed with its place in the cell's own um.
# Exit 0 when none is, 1 when one is, 2 when a layout can't be read.
#
#   thick_oxide.py GDS [GDS ...]

import sys
from pathlib import Path

import klayout.db as db

DIFF  = (65, 20)
TAP   = (65, 44)
HVI   = (75, 20)
HVNTM = (125, 20)

RULES = [
    # name, marker layer, least spacing in um
    ("diff/tap.23", HVI,   0.180),
    ("hvntm.4-6a",  HVNTM, 0.185),
]


class LayoutError(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def misses(gds):
    """Each spacing under its rule in one layout: (rule, um, x, y, limit)."""
    gds = Path(gds)
    if not gds.is_file():
        raise LayoutError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LayoutError(f"{gds}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{gds}: one top cell expected, {len(tops)} found")
    top = tops[0]
    dbu = layout.dbu

    hvi = region(layout, top, HVI)
    thin = (region(layout, top, DIFF) + region(layout, top, TAP)).merged() - hvi
    found = []
    for name, layer, limit in RULES:
        marker = region(layout, top, layer)
        pairs = marker.separation_check(thin, round(limit / dbu), False, db.Metrics.Euclidian)
        for pair in pairs.each():
            box = pair.bbox().to_dtype(dbu)
            centre = box.center()
            found.append((name, pair.distance() * dbu, centre.x, centre.y, limit))
    return top.name, not hvi.is_empty(), found


def main(paths):
    if not paths:
        print("usage: thick_oxide.py GDS [GDS ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            cell, marked, found = misses(path)
        except LayoutError as error:
            print(f"thick_oxide: {error}", file=sys.stderr)
            return 2
        if not marked:
            print(f"{cell}: no thick-oxide marker, nothing to judge")
            continue
        for name, spacing, x, y, limit in found:
            print(f"{cell}: {name}: {spacing:.3f} um at ({x:.3f}, {y:.3f}) against {limit:.3f} um")
        print(f"{cell}: {len(found)} spacings under the thick-oxide rules")
        if found:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
