#!/usr/bin/env python3
# Wide metal spacing

import argparse
import math
import sys
from collections import namedtuple

import klayout.db as db

from gds_cell import LayoutError, flat_region, load_cell

# SG13G2 layers (layer, datatype)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}
IND = (27, 0)

# Rules in um, each space applies beside lines wider than width over runs longer than run
Rule = namedtuple("Rule", "name metal space width run exempt", defaults=(None,))

RULES = [
    Rule("M1.e", "metal1", 0.22, 0.3, 1.0),
    Rule("M1.f", "metal1", 0.6, 10.0, 10.0),
]
for number in range(2, 6):
    RULES += [
        Rule(f"M{number}.e", f"metal{number}", 0.24, 0.39, 1.0),
        Rule(f"M{number}.f", f"metal{number}", 0.6, 10.0, 10.0),
    ]
# Inductors (IND) are exempt from TM2.bR
RULES.append(Rule("TM2.bR", "topmetal2", 5.0, 5.0, 50.0, exempt=IND))

# Spaces up to twice the largest rule of a metal are measured for its figure
SEARCH_FACTOR = 2.0
NONE_FOUND_UM = 1e3


def progress(message):
    print(f"check_wide_space: {message}", file=sys.stderr)


def wide_line_spaces(metal, rule, search, dbu, exempt):
    """Edge pairs from the wide lines of a rule to any metal closer than search um."""
    half_width = round(rule.width / 2 / dbu)
    lines = metal - exempt
    wide = lines.sized(-half_width).sized(half_width)

    # Require a run strictly above the limit, as the kit deck does
    min_run = round(rule.run / dbu) + 1

    # Shielding must stay off. The wide lines are also part of the metal, so a shielded check
    # hides the space between two wide lines (the kit deck misses that case for this reason).
    return metal.separation_check(wide, round(search / dbu),
                                  metrics=db.Region.Projection, min_projection=min_run, shielded=False)


def check_wide_space(path, cell_name=None):
    """Return the number of wide-line space violations and the smallest space per metal in um."""
    layout, cell = load_cell(path, cell_name)
    dbu = layout.dbu
    progress(f"checking cell {cell.name} of {path}")

    # Read the metals
    metals = {name: flat_region(layout, cell, layer) for name, layer in METALS.items()}
    if all(region.is_empty() for region in metals.values()):
        raise LayoutError(f"cell {cell.name} has no shapes on any checked metal layer")

    violations = 0
    smallest = dict.fromkeys(METALS, math.inf)
    for rule in RULES:
        metal = metals[rule.metal]
        if metal.is_empty():
            continue

        # Measure and flag the spaces beside wide lines
        search = SEARCH_FACTOR * max(other.space for other in RULES if other.metal == rule.metal)
        exempt = flat_region(layout, cell, rule.exempt) if rule.exempt else db.Region()
        pairs = wide_line_spaces(metal, rule, search, dbu, exempt)
        for pair in pairs.each():
            smallest[rule.metal] = min(smallest[rule.metal], pair.distance())
        markers = pairs.with_distance(0, round(rule.space / dbu), False).polygons().merged()
        for marker in markers.each():
            center = marker.bbox().center()
            progress(f"{rule.name}: space under {rule.space:g} um beside a line wider than "
                     f"{rule.width:g} um near ({center.x * dbu:.3f}, {center.y * dbu:.3f}) um")
        violations += markers.count()

    # Report each metal
    figures = {}
    for name, region in metals.items():
        if region.is_empty():
            progress(f"{name}: no shapes, figure set to {NONE_FOUND_UM:g}")
        elif smallest[name] == math.inf:
            progress(f"{name}: no space beside a wide line within the search range, figure set to {NONE_FOUND_UM:g}")
        figures[name] = NONE_FOUND_UM if smallest[name] == math.inf else smallest[name] * dbu
    return violations, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the space beside wide metal lines.")
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    args = parser.parse_args(argv)

    try:
        violations, figures = check_wide_space(args.gds, args.cell)
    except LayoutError as error:
        print(f"check_wide_space: error: {error}", file=sys.stderr)
        return 2

    progress(f"{violations} violation(s)")
    print(f"wide_space_violations = {violations}")
    for name, value in figures.items():
        print(f"{name}_wide_space_um = {value:.6g}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
