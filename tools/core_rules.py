# ------------------------------------------------------------------------------
# core_rules.py   Latch-up tie distance and wide-line spacing of a GDS
# ------------------------------------------------------------------------------
# python3 tools/core_rules.py GDS [CELL]    (any Python with the klayout module)
# Prints "name = number" for each measure; exits 1 on a violation or an unread GDS.
import math
import sys

import klayout.db as db


# ---- IHP SG13G2 layers (GDS layer, datatype) --------------------------------------

ACTIV  = (1, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
CONT   = (6, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
          "metal5": (67, 0), "topmetal2": (134, 0)}

# ---- limits -------------------------------------------------------------------------

LU_B_UM = 20.0      # N+ Activ outside NWell to a pSD tie (LU.b)

# layer: (wider than, parallel run above, least space), in um
WIDE_RULES = {
    "metal1":    [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)],     # M1.e, M1.f
    "metal2":    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],     # M2.e, M2.f
    "metal3":    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "metal4":    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "metal5":    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "topmetal2": [(5.0, 50.0, 5.0)],                          # TM2.bR
}

# an inscribed 64-gon: sums with it reach at most the radius (the distance is not understated)
CIRCLE_SIDES = 64


# ---- reading --------------------------------------------------------------------------

def read_cell(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:           # klayout raises RuntimeError on a bad stream
        raise SystemExit(f"core_rules.py: cannot read {path}: {error}")
    if cell_name:
        if not layout.has_cell(cell_name):
            raise SystemExit(f"core_rules.py: no cell {cell_name} in {path}")
        cell = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise SystemExit(f"core_rules.py: {path} has {len(tops)} top cells, name one")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ---- LU.b: N+ Activ outside NWell to the nearest substrate tie ----------------------

def circle(radius_dbu):
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def uncovered(nplus, ties, radius_dbu):
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle(radius_dbu), False))
    return nplus - reach.merged()


def tie_distance(layout, cell):
    """Largest distance from any N+ Activ outside NWell to a pSD tie with contacts (um);
    None when there is no N+ Activ, inf when there is no tie."""
    activ, psd, nwell, cont = (region(layout, cell, l) for l in (ACTIV, PSD, NWELL, CONT))
    outside = activ - nwell
    nplus = outside - psd
    ties = (outside & psd).interacting(cont)
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf
    dbu = layout.dbu
    low, high = 0, 1
    while not uncovered(nplus, ties, high).is_empty():
        high *= 2
        if high * dbu > 1e4:
            return math.inf
    while high - low > 1:               # to one database unit
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


# ---- wide-line spacing ------------------------------------------------------------------

def wide_spaces(layout, cell, layer, wider, run, reach):
    """Edge pairs closer than reach with a parallel run above run, one edge on a part of
    the metal wider than wider."""
    metal = region(layout, cell, layer)
    if metal.is_empty():
        return []
    dbu = layout.dbu
    half = int(round(wider / dbu)) // 2 + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    pairs = metal.space_check(int(round(reach / dbu)), False, db.Metrics.Euclidian, None,
                              int(round(run / dbu)) + 1)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            if not (db.Edges([edge]) & wide_edges).is_empty():
                found.append(pair.distance() * dbu)
                break
    return found


# ---- report -----------------------------------------------------------------------------

def main(argv):
    if len(argv) < 2:
        print("usage: core_rules.py GDS [CELL]", file=sys.stderr)
        return 2
    layout, cell = read_cell(argv[1], argv[2] if len(argv) > 2 else None)
    failed = []

    distance = tie_distance(layout, cell)
    if distance is None:
        print(f"lu_b_um = 0  (no N+ Activ outside NWell; limit <= {LU_B_UM:g}: met)")
    else:
        verdict = "met" if distance <= LU_B_UM else "VIOLATED"
        print(f"lu_b_um = {distance:.3f}  (limit <= {LU_B_UM:g}: {verdict})")
        if distance > LU_B_UM:
            failed.append(f"LU.b: N+ Activ {distance:.3f} um from a substrate tie (at most {LU_B_UM})")

    for name, rules in WIDE_RULES.items():
        layer = METALS[name]
        for wider, run, least in rules:
            spaces = wide_spaces(layout, cell, layer, wider, run, max(2 * least, 1.0))
            label = f"{name}_space_w{wider:g}_um"
            if not spaces:
                print(f"{label} = none  (no wide line with a neighbour within reach; "
                      f"limit >= {least:g}: met)")
                continue
            smallest = min(spaces)
            verdict = "met" if smallest >= least - 1e-6 else "VIOLATED"
            print(f"{label} = {smallest:.3f}  (limit >= {least:g}: {verdict})")
            if smallest < least - 1e-6:
                failed.append(f"{name}: {smallest:.3f} um beside a line wider than {wider:g} um "
                              f"over a run above {run:g} um (at least {least})")

    for reason in failed:
        print(f"core_rules.py: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
