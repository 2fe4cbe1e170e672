"""The project's own checks of two IHP SG13G2 rules on a GDS: LU.b and the wide-metal spacing rules.

    python3 layout/rules.py GDS [--top CELL]

prints `lub_worst_um = D` (the farthest point of any N+ area outside an n-well from the nearest substrate tie, in
um; LU.b allows 20) and `wide_space_violations = N` (edge pairs closer than the space a wide line needs), notes on
stderr. On a missing or unreadable file, a missing cell, or a layout with no N+ area or no substrate tie, it prints
the reason on stderr, no figure, and exits 1.

Layers and derived areas follow the kit's KLayout deck (libs.tech/klayout/tech: sg13g2.lyp, drc/ihp-sg13g2.drc):
N+ Activ is Activ outside pSD and outside nSD's block; the p-well is everything outside NWell and PWell's block;
a substrate tie is p+ Activ (Activ and pSD) in the p-well, and the N+ areas LU.b speaks of are N+ Activ there.
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "nSD_block": (7, 21), "pSD": (14, 0), "NWell": (31, 0), "PWell_block": (46, 21),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_UM = 20.0
LUB_TOL_UM = 0.005  # the bisection stops when the bracket is this narrow
DISC_SIDES = 256  # the disc grown round the ties is a polygon about the circle: distances read at most 0.008% short

# (layer, wider than, parallel run above, least space), all in um: M1.e, M1.f, Mn.e, Mn.f, TM2.bR
WIDE_RULES = [("Metal1", 0.30, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.60)]
for _m in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_RULES += [(_m, 0.39, 1.0, 0.24), (_m, 10.0, 10.0, 0.60)]
WIDE_RULES.append(("TopMetal2", 5.0, 50.0, 5.0))


class RuleError(Exception):
    """A layout that cannot be checked."""


def load(path, top=None):
    """(layout, top cell) from a GDS file; RuleError for a missing or unreadable file or cell."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file (build it first: make layout)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout: {str(error).splitlines()[0]}") from None
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"{path}: no cell {top}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells; name one with --top")
    return layout, tops[0]


def region(layout, cell, name):
    """The merged shapes of a layer (by its name in LAYERS) in the cell and everything below it."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def substrate(layout, cell):
    """(N+ Activ in the p-well, substrate ties) as regions."""
    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    pwell = db.Region(cell.bbox()) - region(layout, cell, "NWell") - region(layout, cell, "PWell_block")
    nplus = (activ - psd - region(layout, cell, "nSD_block")) & pwell
    ties = (activ & psd) & pwell
    return nplus, ties


def disc(radius):
    """A polygon inscribed in the circle of this radius (database units) about the origin."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISC_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / DISC_SIDES))) for k in range(DISC_SIDES)]
    return db.Polygon(points)


def farthest(nplus, ties, dbu):
    """(distance in um, (x, y) in um): the point of nplus farthest from the nearest tie, by bisection on d with
    nplus inside (ties grown by a disc of radius d). RuleError with no N+ area or no tie."""
    if nplus.is_empty():
        raise RuleError("no N+ area outside an n-well: nothing for LU.b to measure (wrong layers?)")
    if ties.is_empty():
        raise RuleError("N+ areas outside an n-well but no substrate tie at all")
    if (nplus - ties).is_empty():
        return 0.0, None
    box = nplus.bbox() + ties.bbox()
    lo, hi = 0.0, math.hypot(box.width(), box.height()) * dbu + 1.0
    tol = LUB_TOL_UM
    left = None
    while hi - lo > tol:
        mid = (lo + hi) / 2
        uncovered = nplus - ties.minkowski_sum(disc(mid / dbu / math.cos(math.pi / DISC_SIDES)))
        if uncovered.is_empty():
            hi = mid
        else:
            lo, left = mid, uncovered
    where = None
    if left is not None:
        centre = left.bbox().center()
        where = (centre.x * dbu, centre.y * dbu)
    return hi, where


def wide_space(layout, cell):
    """[(rule text, violations)] for WIDE_RULES: edge pairs of the layer closer than the space to a part of it
    wider than the width, facing it over a parallel run longer than the run (as the kit's deck checks M1.e)."""
    dbu = layout.dbu
    counts = []
    for name, width, run, space in WIDE_RULES:
        metal = region(layout, cell, name)
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        found = 0
        if not wide.is_empty():
            pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None,
                                           round(run / dbu) + 1, None)
            found = pairs.count()
        counts.append((f"{name} wider than {width:g} um over a run above {run:g} um: space {space:g} um", found))
    return counts


def check(path, top=None):
    """{'lub_worst_um': D, 'wide_space_violations': N} and notes."""
    layout, cell = load(path, top)
    nplus, ties = substrate(layout, cell)
    worst, where = farthest(nplus, ties, layout.dbu)
    notes = []
    if where is not None:
        notes.append(f"note: the farthest N+ point from a substrate tie is near ({where[0]:.2f}, {where[1]:.2f}) um")
    counts = wide_space(layout, cell)
    notes += [f"note: {text}: {n} violation(s)" for text, n in counts if n]
    return {"lub_worst_um": worst, "wide_space_violations": sum(n for _, n in counts)}, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/rules.py", description=__doc__.split("\n")[0])
    parser.add_argument("gds")
    parser.add_argument("--top", help="the cell to check (default: the layout's only top cell)")
    args = parser.parse_args(argv)
    try:
        figures, notes = check(args.gds, args.top)
    except RuleError as error:
        print(f"layout/rules.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(notes), file=sys.stderr)
    print(f"lub_worst_um = {figures['lub_worst_um']:.4f}")
    print(f"wide_space_violations = {figures['wide_space_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
