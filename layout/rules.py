#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS (GDS layer, datatype), as in the kit's layers_def.drc
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)

METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

CIRCLE_POINTS = 256  # vertices of the disc that grows the ties

# WIDE-METAL SPACING RULES: (figure, layer, wider than, run above, space) in um
# The kit's M1.e also asks for a parallel run above 1 um. Here Metal1 is checked beside every
# line wider than 0.3 um, whatever the run, which is stricter.
# The kit runs TM2.bR only as a recommended rule and skips IND areas. Here it runs everywhere.
SPACING_RULES = [("wide_metal1", "metal1", 0.3, None, 0.22)]
SPACING_RULES += [(f"wide_{name}", name, 0.39, 1.0, 0.24) for name in ("metal2", "metal3", "metal4", "metal5")]
SPACING_RULES += [(f"very_wide_{name}", name, 10.0, 10.0, 0.6)
                  for name in ("metal1", "metal2", "metal3", "metal4", "metal5")]
SPACING_RULES += [("wide_topmetal2", "topmetal2", 5.0, 50.0, 5.0)]


class RuleError(Exception):
    pass


def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise RuleError(f"{path}: empty file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read as a layout ({error})") from None

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise RuleError(f"{path}: no cells")
        if len(tops) > 1:
            names = " ".join(sorted(cell.name for cell in tops))
            raise RuleError(f"{path}: several top cells ({names}), choose one with --top")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def disc(radius):
    # Vertices on the circle, so the polygon lies inside it and a covered point is truly within reach
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def within(nplus, ties, radius):
    reach = ties.minkowski_sum(disc(radius))
    return (nplus - reach).is_empty()


def largest_tie_distance(nplus, ties):
    """Largest distance in dbu from a point of nplus to the nearest tie."""
    if nplus.is_empty():
        return 0
    if ties.is_empty():
        raise RuleError("N+ area outside the N-well but no substrate tie at all")

    # Bisection on the radius at which the ties, grown by a disc, cover every N+ area.
    # The polygon disc is at most 1 - cos(pi/256) smaller than the circle, so the figure
    # reads at most 0.008% high and never low.
    box = nplus.bbox() + ties.bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / CIRCLE_POINTS)) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if within(nplus, ties, middle):
            high = middle
        else:
            low = middle
    return high


def on_outline(edge, outline):
    common = db.Edges([edge]) & outline
    return any(part.length() > 0 for part in common.each())


def spacing_violations(metal, wider_than, run_above, space, dbu):
    half = round(wider_than / 2 / dbu)
    space = round(space / dbu)

    # Opening by half the width keeps exactly the parts wider than it
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0

    # Take the space of the whole layer and keep the gaps that face a wide part. A check of
    # the layer against its wide part (as the kit's deck does it) misses the gap between two
    # wide lines, because each wide edge is shielded by the coincident edge of the layer.
    min_projection = None if run_above is None else round(run_above / dbu) + 1
    pairs = metal.space_check(space, False, db.Metrics.Euclidian, None, min_projection, None)
    outline = wide.edges()
    markers = db.Region()
    for pair in pairs.each():
        if on_outline(pair.first, outline) or on_outline(pair.second, outline):
            markers.insert(pair.polygon(1))

    # Count merged markers, because a stepped edge gives one gap several edge pairs
    markers.merge()
    return markers.count()


def measure(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    nwell = region(layout, top, NWELL)
    psd = region(layout, top, PSD)
    metals = {name: region(layout, top, layer) for name, layer in METALS.items()}

    if activ.is_empty() and all(metal.is_empty() for metal in metals.values()):
        raise RuleError(f"cell {top.name} has no shapes on Activ or Metal1 to TopMetal2")

    # N+ AREA AND SUBSTRATE TIES
    # Activ is N+ wherever pSD does not cover it, as in the kit's nactiv (nSD need not be drawn).
    # The kit's LU.b also skips N+ and ties under PWell:block. Here everything outside the
    # N-well counts.
    nplus = activ - psd - region(layout, top, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell

    # With no N+ area outside the N-well nothing needs a tie: the figure is 0, and
    # lu_b_nplus_areas = 0 beside it shows why.
    distance = largest_tie_distance(nplus, ties)

    figures = {
        "lu_b_max_um": round(distance * dbu, 3),
        "lu_b_nplus_areas": nplus.count(),
        "lu_b_ties": ties.count(),
    }

    # WIDE-METAL SPACING
    total = 0
    for name, layer, wider_than, run_above, space in SPACING_RULES:
        count = spacing_violations(metals[layer], wider_than, run_above, space, dbu)
        figures[f"{name}_violations"] = count
        total += count
    figures["wide_metal_violations"] = total
    return figures


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    arguments = parser.parse_args()

    try:
        layout, top = load(arguments.gds, arguments.top)
        figures = measure(layout, top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
