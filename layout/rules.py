"""Latch-up tie distance (LU.b) and the space beside a wide line, measured on the drawn core."""

import math
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "dawlet_core"
GDS = os.path.join(ROOT, "build", "gds", "dawlet_core.gds")

# LAYERS
# (layer, datatype) of the kit's layer map, drawing purpose as its DRC deck reads them
LAYER = {
    "Activ": (1, 0), "nSD.block": (7, 21), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "IND": (27, 0), "Metal3": (30, 0), "NWell": (31, 0), "PWell.block": (46, 21), "Metal4": (50, 0),
    "DigiSub": (60, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}
EXPECTED = ("Activ", "pSD", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")

# RULES
LU_B = 20.0
CIRCLE = 256                    # vertices of the reach disc: 1.5 nm short of 20 um between them
# (rule, layer, wider than, run above, space) in um, as the kit's deck defines them
WIDE_SPACE = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
WIDE_SPACE += [rule for n in range(2, 6) for rule in ((f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
                                                      (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6))]
WIDE_SPACE += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]


class RulesError(Exception):
    """The rules cannot be measured on this input."""


# READING
def read(path, cell=CELL):
    """The layout in `path` and its cell named `cell`."""
    if not os.path.isfile(path):
        raise RulesError(f"{path}: no such file (make gds writes it)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RulesError(f"{path}: unreadable: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise RulesError(f"{path}: no cell {cell}")
    return layout, top


def layer(layout, cell, name):
    """One layer of the cell, flattened and merged."""
    index = layout.find_layer(*LAYER[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(value, dbu):
    return int(round(value / dbu))


# LATCH-UP
def latchup_layers(layout, cell):
    """N+ active outside the N-well and the substrate ties, derived as the kit's deck does."""
    activ, psd, nwell, nsd_block, pwell_block, digisub = (
        layer(layout, cell, name) for name in ("Activ", "pSD", "NWell", "nSD.block", "PWell.block", "DigiSub"))
    pwell = db.Region(cell.bbox()) - pwell_block - nwell - (digisub - digisub.sized(-1))
    nplus = (activ - (psd + nsd_block)) & pwell
    ties = (activ & psd) & pwell
    return nplus, ties


def reach(region, radius):
    """Every point within `radius` (dbu) of the region."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE))) for k in range(CIRCLE)]
    return region.minkowski_sum(db.Polygon(points)).merged()


def lu_b(nplus, ties, dbu=0.001, limit=LU_B):
    """N+ beyond `limit` um of every tie, and the worst distance (um) from N+ to its nearest tie."""
    if ties.is_empty():
        return nplus.merged(), math.inf
    bound = um(limit, dbu)
    far = (nplus - reach(ties, bound)).merged()
    if (nplus - ties).is_empty():
        return far, 0.0
    low, high = (0, bound) if far.is_empty() else (bound, 2 * bound)
    while not (nplus - reach(ties, high)).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return far, high * dbu


# SPACE BESIDE A WIDE LINE
def wide_space(metal, wider, run, space, dbu=0.001, exclude=None):
    """Edge pairs closer than `space` between a part of the metal wider than `wider` and any metal,
    over a parallel run above `run` (um); `exclude` is kept out of the wide part."""
    metal = metal.merged()
    half = um(wider / 2, dbu)
    body = metal if exclude is None else metal - exclude
    wide = body.sized(-half).sized(half) & body
    edges = metal.edges()
    wide_edges = edges & wide
    other_edges = edges - wide_edges
    args = (um(space, dbu), False, db.Edges.Projection, None, um(run, dbu) + 1, None)
    pairs = wide_edges.space_check(*args)
    pairs += wide_edges.separation_check(other_edges, *args)
    return pairs


def wide_space_rules(name, metal, dbu=0.001, inductor=None):
    """[(rule, edge pairs)] of each wide-space rule on the layer `name`."""
    exclude = inductor if name == "TopMetal2" else None
    return [(rule, wide_space(metal, wider, run, space, dbu, exclude))
            for rule, layer_name, wider, run, space in WIDE_SPACE if layer_name == name]


# REPORT
def measure(layout, cell, expected=EXPECTED):
    """The figures as (name, value) pairs and the plain remarks, for one cell."""
    dbu = layout.dbu
    figures, remarks = [], []
    regions = {name: layer(layout, cell, name) for name in LAYER}
    empty = [name for name in expected if regions[name].is_empty()]
    if empty:
        raise RulesError(f"{cell.name}: no shapes on {', '.join(empty)}")

    nplus, ties = latchup_layers(layout, cell)
    if nplus.is_empty():
        raise RulesError(f"{cell.name}: no N+ active outside the N-well, LU.b has nothing to measure")
    if ties.is_empty():
        raise RulesError(f"{cell.name}: no substrate tie, all {nplus.count()} N+ areas violate LU.b")
    far, worst = lu_b(nplus, ties, dbu)
    figures += [("lu_b_violations", far.count()), ("lu_b_worst_um", round(worst, 3)),
                ("lu_b_nplus_shapes", nplus.count()), ("lu_b_nplus_area_um2", round(nplus.area() * dbu ** 2, 3)),
                ("lu_b_tie_shapes", ties.count()), ("lu_b_tie_area_um2", round(ties.area() * dbu ** 2, 3))]

    total = 0
    for name in dict.fromkeys(rule[1] for rule in WIDE_SPACE):
        key = name.lower()
        metal = regions[name]
        if metal.is_empty():
            remarks.append(f"{name} is not drawn in the core: its wide-space rule was not measured")
            continue
        count = 0
        for rule, pairs in wide_space_rules(name, metal, dbu, regions["IND"]):
            figures.append((f"wide_space_{key}_{rule.split('.')[1].lower()}_violations", pairs.count()))
            count += pairs.count()
        figures += [(f"wide_space_{key}_violations", count), (f"{key}_shapes", metal.count()),
                    (f"{key}_area_um2", round(metal.area() * dbu ** 2, 3))]
        total += count
    figures.append(("wide_space_violations", total))
    return figures, remarks


def main(argv):
    path = argv[1] if len(argv) > 1 else GDS
    try:
        layout, cell = read(path)
        figures, remarks = measure(layout, cell)
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for text in remarks:
        print(text)
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
