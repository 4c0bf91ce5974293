import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

# Rule text followed: LU.b, M1.e, M1.f, Mn.e, Mn.f and TM2.bR of the kit's KLayout DRC deck

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
INDUCTOR = (27, 0)

# WIDE-METAL TIERS
# Each tier is (width above, parallel run above, least space), all in um.
METALS = {
    "metal1": ((8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    "metal2": ((10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "metal3": ((30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "metal4": ((50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "metal5": ((67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "topmetal2": ((134, 0), [(5.0, 50.0, 5.0)]),
}

COARSE_SIDES = 8
PEN_SHORTFALL_UM = 0.005
BISECTION_STOP_UM = 0.002


class LayoutError(Exception):
    pass


def read_top(path):
    if not Path(path).is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read layout ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    if tops[0].bbox().empty():
        raise LayoutError(f"{path}: top cell {tops[0].name} holds no shapes")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# SUBSTRATE TIES

def substrate_regions(layout, cell):
    """N+ Activ and substrate ties, both in the PWell (everything outside NWell and PWell:block)."""
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    wells = flat(layout, cell, NWELL) + flat(layout, cell, PWELL_BLOCK)
    nplus = activ - psd - flat(layout, cell, NSD_BLOCK) - wells
    # The deck takes any P+ Activ in the PWell as a tie, with or without Cont, and so does this.
    ties = (activ & psd) - wells
    return nplus, ties


def pen(radius, sides):
    """Polygon inscribed in a circle of the given radius, in database units."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                       round(radius * math.sin(2 * math.pi * k / sides)))
              for k in range(sides)]
    return db.Polygon(points)


def bisect(nplus, ties, low, high, sides, share, stop):
    """Narrow a bracket whose high end covers nplus and whose low end does not."""
    while high - low > max(stop, high * share):
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(pen(middle, sides))).is_empty():
            high = middle
        else:
            low = middle
    return low, high


def worst_tie_distance(nplus, ties, dbu):
    """Largest distance in um from a point of nplus to the nearest tie.

    A pen inscribed in its circle makes a covering radius an upper bound, and a radius that
    leaves part of nplus bare a lower bound once scaled by cos(pi / sides). An octagon brackets
    the distance to 1 %, which is cheap at large radii. The fine pen then has enough sides to
    fall short of its circle by under 5 nm. The figure is the covering end, so it reads high by
    at most 2 nm of bisection, 5 nm of pen and 1 nm of grid rounding.
    """
    stop = max(1, round(BISECTION_STOP_UM / dbu))
    box = nplus.bbox() + ties.bbox()
    high = int(math.hypot(box.width(), box.height()) / math.cos(math.pi / COARSE_SIDES)) + 2
    low, high = bisect(nplus, ties, 0, high, COARSE_SIDES, 0.01, stop)

    low = max(0, int(low * math.cos(math.pi / COARSE_SIDES)) - 1)
    reach = 2 * high  # bounds every radius of the fine bisection
    sides = max(COARSE_SIDES, math.ceil(math.pi / math.acos(1 - PEN_SHORTFALL_UM / dbu / reach)))
    high = int(high / math.cos(math.pi / sides)) + 2
    if not (nplus - ties.minkowski_sum(pen(high, sides))).is_empty():
        raise LayoutError("LU.b bisection lost its covering radius")
    low, high = bisect(nplus, ties, low, high, sides, 0, stop)
    return high * dbu


# WIDE-METAL SPACING CHECK

def spacing_markers(metal, tiers, dbu, exclude=None):
    markers = db.Region()
    candidates = metal - exclude if exclude is not None else metal
    for width, run, space in tiers:
        half = round(width / 2 / dbu)
        wide = candidates.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # Shielding is off because with it a wide line hides the wide line beside it, and the gap
        # between two wide lines would go unflagged. Overlapping markers are merged into one below.
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian, None,
                                       round(run / dbu) + 1, None, False)
        markers += pairs.polygons()
    return markers.merged()


def spacing_violations(layout, cell):
    dbu = layout.dbu
    inductor = flat(layout, cell, INDUCTOR)
    counts = {}
    for name, (layer, tiers) in METALS.items():
        exclude = inductor if name == "topmetal2" else None  # wide TopMetal2 under IND is exempt
        counts[name] = spacing_markers(flat(layout, cell, layer), tiers, dbu, exclude).count()
    return counts


# MAIN

def measure(path):
    layout, cell = read_top(path)
    nplus, ties = substrate_regions(layout, cell)
    if nplus.is_empty():
        raise LayoutError(f"{path}: no N+ Activ outside NWell, so LU.b has nothing to measure")
    if ties.is_empty():
        raise LayoutError(f"{path}: N+ Activ outside NWell but no substrate tie")
    # The deck flags only N+ areas that reach no sized tie at all, so the far part of a long area
    # can pass there and still read above 20 um here.
    worst = worst_tie_distance(nplus, ties, layout.dbu)
    counts = spacing_violations(layout, cell)
    return worst, counts


def check_netlist(path, netlist):
    """The layout measured must be the cell whose extraction the sign-off simulates."""
    _, top = read_top(path)
    if not Path(netlist).is_file():
        raise LayoutError(f"{netlist}: no such netlist")
    defined = re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())
    if top.name.lower() not in (name.lower() for name in defined):
        raise LayoutError(f"{path}: top cell {top.name} is not a subcircuit of {netlist}")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 layout/rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        if os.environ.get("SIGNOFF_NETLIST"):
            check_netlist(argv[1], os.environ["SIGNOFF_NETLIST"])
        worst, counts = measure(argv[1])
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    print(f"lub_worst_um = {worst:.3f}")
    print(f"spacing_violations = {sum(counts.values())}")
    for name, count in counts.items():
        print(f"spacing_{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
