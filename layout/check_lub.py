#!/usr/bin/env python3
# Latch-up substrate tie distance

import argparse
import math
import sys

import klayout.db as db

from gds_cell import LayoutError, flat_region, load_cell

# SG13G2 layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# LU.b limit
MAX_DISTANCE_UM = 20.0

# The tie region is grown by a polygon inscribed in the circle, so grown edges along the axes
# and at 45 degrees land exactly and other directions fall short by at most 0.03 %. A point
# can therefore be flagged slightly early, never late.
DISK_POINTS = 128

NO_TIE_UM = 1e3


def progress(message):
    print(f"check_lub: {message}", file=sys.stderr)


def disk(radius):
    """Regular polygon of DISK_POINTS corners inscribed in a circle of radius dbu."""
    corners = []
    for step in range(DISK_POINTS):
        angle = 2 * math.pi * step / DISK_POINTS
        corners.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(corners)


def beyond(areas, ties, radius):
    """Parts of the areas farther than radius dbu from every tie."""
    if radius <= 0:
        return areas - ties
    return areas - ties.minkowski_sum(disk(radius))


def worst_distance(areas, ties):
    """Largest distance in dbu from any point of the areas to the nearest tie."""
    if beyond(areas, ties, 0).is_empty():
        return 0

    # Bisect between zero and a radius that must cover everything
    extent = areas.bbox() + ties.bbox()
    low = 0
    high = math.ceil(math.hypot(extent.width(), extent.height()) / math.cos(math.pi / DISK_POINTS)) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(areas, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_lub(path, cell_name=None):
    """Return the number of N+ areas that break LU.b and the worst distance in um."""
    layout, cell = load_cell(path, cell_name)
    progress(f"checking cell {cell.name} of {path}")

    # Read the layers
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    if activ.is_empty():
        raise LayoutError(f"cell {cell.name} has no Activ {ACTIV[0]}/{ACTIV[1]} shapes")
    if psd.is_empty():
        raise LayoutError(f"cell {cell.name} has no pSD {PSD[0]}/{PSD[1]} shapes")
    nwell = flat_region(layout, cell, NWELL)
    nsd_block = flat_region(layout, cell, NSD_BLOCK)
    pwell_block = flat_region(layout, cell, PWELL_BLOCK)

    # Derive N+ in PWell and the substrate ties as the kit deck does
    pwell_excluded = nwell + pwell_block
    n_active = (activ - (psd + nsd_block)) - pwell_excluded
    ties = (activ & psd) - pwell_excluded
    areas = n_active.merged()
    progress(f"{areas.count()} N+ areas outside NWell, {ties.merged().count()} substrate ties")
    if areas.is_empty():
        progress("no N+ active outside NWell, nothing to check")
        return 0, 0.0
    if ties.is_empty():
        progress(f"no substrate tie at all, worst distance reported as {NO_TIE_UM:g}")
        return areas.count(), NO_TIE_UM

    # Flag every N+ area with a part beyond the limit
    # The kit deck only flags N+ areas that no grown tie touches at all. Here every part of
    # the area must be covered, which also catches the far end of a long strip.
    limit = round(MAX_DISTANCE_UM / layout.dbu)
    far_parts = beyond(areas, ties, limit)
    violations = areas.interacting(far_parts).count()
    for box in (part.bbox() for part in far_parts.each()):
        progress(f"LU.b: N+ beyond {MAX_DISTANCE_UM:g} um of a tie near "
                 f"({box.center().x * layout.dbu:.3f}, {box.center().y * layout.dbu:.3f}) um")

    progress("searching the worst distance")
    worst = worst_distance(areas, ties) * layout.dbu
    return violations, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check rule LU.b (N+ active within 20 um of a substrate tie).")
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    args = parser.parse_args(argv)

    try:
        violations, worst = check_lub(args.gds, args.cell)
    except LayoutError as error:
        print(f"check_lub: error: {error}", file=sys.stderr)
        return 2

    progress(f"{violations} violation(s), worst distance {worst:.3f} um")
    print(f"lub_violations = {violations}")
    print(f"lub_worst_um = {worst:.6g}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
