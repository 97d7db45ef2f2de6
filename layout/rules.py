# checks two of the kit's layout rules on a GDS, which the kit's KLayout deck as the sign-off runs
# it does not report on a drawing of this core that breaks them (doc/failures.rst, "Rules the
# kit's deck did not report"); run with python3 layout/rules.py GDS (needs klayout.db).
# Prints every hit and its count, and exits 1 on any hit or on a file it cannot read.
#
# TM2.bR: min. space of TopMetal2 beside a line wider than 5 um, over a parallel run of more
#   than 50 um, is 5 um. Read here as any space or notch under 5 um, inside one polygon too,
#   with a run over 50 um and a side wider than 5 um. Inductor areas (IND) are left out, as the
#   kit's deck leaves them out.
# LU.b: max. space from any portion of N+ Activ in PWell to a pSD-PWell tie is 20 um. Read
#   here as every part of each such active, with the distance measured as a circle.
import math
import os
import sys

import klayout.db as db

TM2, IND = (134, 0), (27, 0)
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
TM2_SPACE, TM2_WIDE, TM2_RUN = 5.0, 5.0, 50.0
LU_B = 20.0


def region(layout, cell, key):
    return db.Region(cell.begin_shapes_rec(layout.layer(*key))).merged()


def tm2_br(layout, cell):
    """Edge pairs closer than 5 um over more than 50 um with a line wider than 5 um beside."""
    um = 1 / layout.dbu
    metal = region(layout, cell, TM2) - region(layout, cell, IND)
    half = round(TM2_WIDE / 2 * um)
    wide = metal.sized(-half).sized(half) & metal
    pairs = metal.space_check(round(TM2_SPACE * um), False, db.Metrics.Euclidian, None,
                              round(TM2_RUN * um) + 1, None)
    hits = []
    for pair in pairs.each():
        if any(beside_wide(edge, wide) for edge in (pair.first, pair.second)):
            hits.append(pair)
    return hits


def beside_wide(edge, wide):
    """True where the metal just inside the edge's middle belongs to a line wider than 5 um."""
    dx, dy = edge.d().x, edge.d().y
    length = math.hypot(dx, dy)
    middle = edge.bbox().center()
    # a polygon's hull runs clockwise, so its inside lies to the right of each edge
    x, y = middle.x + round(dy / length * 50), middle.y - round(dx / length * 50)
    return not (wide & db.Region(db.Box(x - 5, y - 5, x + 5, y + 5))).is_empty()


def lu_b(layout, cell):
    """Parts of N+ Activ in PWell more than 20 um from every pSD-PWell tie."""
    um = 1 / layout.dbu
    activ = region(layout, cell, ACTIV)
    pwell = db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL)
    nact = (activ - (region(layout, cell, PSD) + region(layout, cell, NSD_BLOCK))) & pwell
    tie = activ & region(layout, cell, PSD) & pwell
    reach = round(LU_B * um)
    # a 64-gon inside the circle: reach is never overstated
    disc = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), 64)
    covered = tie.minkowski_sum(disc) if not tie.is_empty() else db.Region()
    return list((nact - covered).each())


def main(gds):
    if not os.path.isfile(gds):
        sys.exit(f"rules: no file {gds}")
    layout = db.Layout()
    layout.read(gds)
    cells = list(layout.each_top_cell())
    if len(cells) != 1:
        sys.exit(f"rules: {gds} has {len(cells)} top cells, not one")
    cell = layout.cell(cells[0])
    failed = 0
    for name, hits in (("TM2.bR", tm2_br(layout, cell)), ("LU.b", lu_b(layout, cell))):
        for hit in hits:
            print(f"{name}: {hit.bbox().to_dtype(layout.dbu)}")
        print(f"{name}: {len(hits)} hits")
        failed += len(hits)
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/rules.py GDS")
    sys.exit(main(sys.argv[1]))
