"""Latch-up tie distance (LU.b) and wide-line spacing on a GDS, measured apart from the kit's deck."""

import math
import sys
from pathlib import Path

import klayout.db as db

from .records import RecordError

# layer, datatype
ACTIV, CONT, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (6, 0), (7, 21), (14, 0), (31, 0), (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_DISTANCE = 20.0

# (metal, wider than, parallel run above, least space), all in um
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
WIDE_RULES += [(name, 0.39, 1.0, 0.24) for name in ("Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_RULES += [(name, 10.0, 10.0, 0.6) for name in ("Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_RULES += [("TopMetal2", 5.0, 50.0, 5.0)]


def load(path):
    """The only top cell of a GDS and its layout."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RecordError(f"{path} has {len(tops)} top cells, not one")

    # an empty cell would read as clean on every rule
    if all(region(layout, tops[0], layer).is_empty() for layer in (ACTIV, *METALS.values())):
        raise RecordError(f"{path} holds no active area and no metal")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


def tie_distance(layout, top, limit=TIE_DISTANCE):
    """N+ active outside a well that lies farther than limit from every contacted substrate tie.
    Returns (pieces, area in um2)."""
    activ, well = region(layout, top, ACTIV), region(layout, top, NWELL)
    blocked = region(layout, top, PWELL_BLOCK)
    psd = region(layout, top, PSD)
    n_active = activ - psd - region(layout, top, NSD_BLOCK) - well - blocked
    ties = ((activ & psd) - well - blocked).interacting(region(layout, top, CONT))

    # a circle drawn inside the true one, so the reach is never overstated
    radius = limit / layout.dbu
    sides = 64
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                  round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)])
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    far = n_active - reach
    return far.count(), far.area() * layout.dbu ** 2


def wide_spacing(layout, top, metal, width, run, space):
    """Places where a line wider than width lies closer than space to other metal over a parallel
    run above run (um)."""
    shapes = region(layout, top, METALS[metal])
    half = round(width / 2 / layout.dbu)
    wide = shapes.sized(-half).sized(half)
    if wide.is_empty():
        return 0
    # no shielding, because the wide part lies on its own line and would shield every edge
    found = shapes.separation_check(wide, round(space / layout.dbu), False, db.Region.Projection, None,
                                    round(run / layout.dbu) + 1, None, False)
    # both lines of a pair may be wide, so each gap is counted once
    return found.polygons().merged().count()


def check(path):
    """Every count, by name. All must be zero."""
    layout, top = load(path)
    pieces, area = tie_distance(layout, top)
    counts = {"lu_b_pieces": pieces, "lu_b_area_um2": area}
    for metal, width, run, space in WIDE_RULES:
        counts[f"{metal.lower()}_wide_{width:g}_space"] = wide_spacing(layout, top, metal, width, run, space)
    return counts


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m measure.kit_rules LAYOUT.gds ...", file=sys.stderr)
        return 2
    failed = False
    for path in argv[1:]:
        try:
            counts = check(path)
        except RecordError as error:
            print(f"kit rules: {error}", file=sys.stderr)
            return 1
        for name, count in counts.items():
            print(f"{Path(path).stem}: {name} = {count:g}")
        failed |= any(count > 0 for count in counts.values())
    print("kit rules: " + ("VIOLATED" if failed else "clean"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
