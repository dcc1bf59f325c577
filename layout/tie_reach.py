"""Farthest distance from N+ active in p-well to a substrate tie, against the kit's LU.b (20 um).

LU.b: "Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie is 20.00 um".
The kit's KLayout deck flags only an N+ active shape that no part of the grown ties touches, so
a long device can pass it with its far end out of reach. This check grows the ties by a circle
(a 64-gon inside it, so the distance it reports is never short) and finds by bisection the least
growth that covers every part of every N+ active shape.

    tie_reach.py LAYOUT [LIMIT_UM]

Prints one line, "tie reach: worst D um at (X, Y), limit L um", with the middle of each part
(up to three) that the ties grown by just under D leave uncovered. Exits 1 where D is over the
limit, and 2 where the layout can't be read or holds no N+ active in p-well or no tie.
"""

import math
import sys

import klayout.db as db

# Kit layers (layer, datatype), as the kit's deck reads them
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

SIDES = 64
STEP = 5  # bisection stops within 5 database units (5 nm in the kit's 1 nm grid)


def fail(message):
    print(f"tie reach: {message}")
    sys.exit(2)


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius_dbu):
    # Vertices on the circle, so every point of the polygon is within the radius.
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / SIDES)),
                       round(radius_dbu * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return db.Polygon(points)


def uncovered(nfet, ties, radius_dbu):
    grown = ties.minkowski_sum(circle(radius_dbu)) if radius_dbu > 0 else ties
    return nfet - grown.merged()


def main():
    if len(sys.argv) not in (2, 3):
        fail("usage: tie_reach.py LAYOUT [LIMIT_UM]")
    try:
        limit_um = float(sys.argv[2]) if len(sys.argv) == 3 else 20.0
    except ValueError:
        fail(f"limit {sys.argv[2]!r} is not a number")
    layout = db.Layout()
    try:
        layout.read(sys.argv[1])
    except RuntimeError as error:
        fail(f"can't read {sys.argv[1]}: {error}")
    if len(layout.top_cells()) != 1:
        fail(f"{sys.argv[1]} has {len(layout.top_cells())} top cells, not one")
    top = layout.top_cell()
    activ = region(layout, top, ACTIV)
    pwell = db.Region(top.bbox()) - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)
    nfet = ((activ - region(layout, top, PSD) - region(layout, top, NSD_BLOCK)) & pwell).merged()
    ties = ((activ & region(layout, top, PSD)) & pwell).merged()
    if nfet.is_empty():
        fail("no N+ active in p-well")
    if ties.is_empty():
        fail("no substrate tie")

    dbu = layout.dbu
    low = 0
    high = round(max(top.bbox().width(), top.bbox().height()) * 1.5)
    if not uncovered(nfet, ties, high).is_empty():
        fail("the grown ties never cover the N+ active")
    if uncovered(nfet, ties, 0).is_empty():
        high = 0
    while high - low > STEP:
        middle = (low + high) // 2
        if uncovered(nfet, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    worst_um = high * dbu
    places = "inside a tie"
    if high > 0:
        centres = sorted((part.bbox().center().x, part.bbox().center().y)
                         for part in uncovered(nfet, ties, low).each())
        places = ", ".join(f"({x * dbu:.2f}, {y * dbu:.2f})" for x, y in centres[:3])
        if len(centres) > 3:
            places += f" and {len(centres) - 3} more"
    print(f"tie reach: worst {worst_um:.2f} um at {places}, limit {limit_um:.1f} um")
    sys.exit(1 if worst_um > limit_um else 0)


if __name__ == "__main__":
    main()
