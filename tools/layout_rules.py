"""Two of the kit's layout rules, measured as the specification reads them, on a drawn block's GDS.

LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie. The kit's deck flags an
N+ shape only where no part of it lies near a tie, so a long N+ area with one end near a tie passes there.
Here the figure is the largest distance from any point of N+ Activ in the p-well to the nearest p+ tie,
found by growing the ties by a disc until they cover all of the N+ area (bisection to 0.01 um).
    N+ Activ in the p-well: Activ not under pSD (or the nSD block), outside NWell and the PWell block
    p+ tie: Activ under pSD, outside NWell and the PWell block   (the kit's deck derives both this way)

Wide-line spacing: the space beside a line wider than W, where the facing edges run side by side for more
than R, is at least S:
    Metal1         W 0.3 um, R 1 um: S 0.22 um;  W 10 um, R 10 um: S 0.6 um
    Metal2..5      W 0.39 um, R 1 um: S 0.24 um; W 10 um, R 10 um: S 0.6 um
    TopMetal2      W 5 um, R 50 um: S 5 um
A pair of facing edges closer than S (on one shape, across a notch, or on two) counts as an error when one
of them borders the wide part of the layer (the part that survives shrinking by W/2 and growing back) over
more than R, and the two overlap by more than R along their direction.

Prints lu_b_worst_um, n_plus_um2, wide_space_errors and one line per error. Exits non-zero when the file
is missing or unreadable, has no single top cell, or has N+ Activ and no tie. With --netlist (the sign-off's
$SIGNOFF_NETLIST), the netlist must hold a subcircuit of the layout's top cell's name, so that the figures
belong to the circuit that the sign-off judges.

    python3 -m tools.layout_rules build/gds/dac.gds [--netlist NETLIST]
"""
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# layer: [(width above which a line is wide, run above which the rule holds, space), ...], in um
WIDE_RULES = {
    "Metal1": ((8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    "Metal2": ((10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "Metal3": ((30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "Metal4": ((50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "Metal5": ((67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "TopMetal2": ((134, 0), [(5.0, 50.0, 5.0)]),
}

LU_B_UM = 20.0


class LayoutError(Exception):
    """The layout can't be measured."""


def load(path):
    """The layout and its one top cell."""
    if not os.path.isfile(path):
        raise LayoutError(f"no layout file {path}")
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as err:
        raise LayoutError(f"{path} is not a readable layout: {err}") from err
    tops = ly.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, not one")
    return ly, tops[0]


def region(ly, top, layer):
    """All shapes of one layer, flattened and merged."""
    idx = ly.find_layer(layer[0], layer[1])
    if idx is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(idx)).merged()


def disc(radius_dbu, sides=64):
    """A polygon inside the disc of this radius (its corners on the circle): growing by it covers a little
    less than the disc (at most 1 - cos(pi/sides) = 0.12% of the radius), so the distance found is never
    short of the true one, and at most 0.12% long."""
    r = radius_dbu
    pts = [db.Point(round(r * math.cos(2 * math.pi * k / sides)), round(r * math.sin(2 * math.pi * k / sides)))
           for k in range(sides)]
    return db.Polygon(pts)


def lu_b_worst(nplus, ties, dbu):
    """Largest distance (um) from a point of nplus to the nearest tie; 0 where there is no N+ area."""
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        raise LayoutError("N+ Activ in the p-well and no substrate tie")

    def covered(d_um):
        grown = ties.minkowski_sum(disc(d_um / dbu)).merged() if d_um > 0 else ties
        return (nplus - grown).is_empty()

    lo, hi = 0.0, 1.0
    while not covered(hi):
        lo, hi = hi, 2 * hi
        if hi > 1e5:
            raise LayoutError("N+ Activ farther than 100 mm from every tie")
    while hi - lo > 0.01:
        mid = 0.5 * (lo + hi)
        if covered(mid):
            hi = mid
        else:
            lo = mid
    return hi


def overlap_len(e1, e2):
    """Length over which two edges lie side by side: e2's projection onto e1's line, clipped to e1."""
    dx, dy = e1.dx(), e1.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ux, uy = dx / length, dy / length

    def t(p):
        return (p.x - e1.p1.x) * ux + (p.y - e1.p1.y) * uy

    a, b = sorted((t(e2.p1), t(e2.p2)))
    return max(0.0, min(length, b) - max(0.0, a))


def wide_space_errors(metal, width_um, run_um, space_um, dbu):
    """Facing edge pairs closer than space_um where one borders the wide part over more than run_um."""
    if metal.is_empty():
        return []
    half = round(width_um / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    wide_edges = wide.edges().merged()
    run = run_um / dbu
    found = []
    for pair in metal.space_check(round(space_um / dbu)).each():
        e1, e2 = pair.first, pair.second
        if overlap_len(e1, e2) <= run or overlap_len(e2, e1) <= run:
            continue
        bordering = [(db.Edges([e]) & wide_edges).length() for e in (e1, e2)]
        if max(bordering) <= run:
            continue
        found.append((pair.distance() * dbu, e1.bbox().center().to_dtype(dbu)))
    return found


def measure(path):
    """Figures of one drawn block: (lu_b_worst_um, n_plus_um2, [(layer, space_um, required_um, where)])."""
    ly, top = load(path)
    dbu = ly.dbu
    activ = region(ly, top, ACTIV)
    psd = region(ly, top, PSD)
    outside = region(ly, top, NWELL) + region(ly, top, PWELL_BLOCK)
    pwell_activ = activ - outside
    nplus = pwell_activ - (psd + region(ly, top, NSD_BLOCK))
    ties = pwell_activ & psd
    worst = lu_b_worst(nplus, ties, dbu)
    errors = []
    for name, (layer, rules) in WIDE_RULES.items():
        metal = region(ly, top, layer)
        for width_um, run_um, space_um in rules:
            for space, where in wide_space_errors(metal, width_um, run_um, space_um, dbu):
                errors.append((name, space, space_um, where))
    return worst, nplus.area() * dbu * dbu, errors


def check_netlist(path, cell):
    """The netlist at path holds `.subckt cell` (case-insensitive)."""
    if not os.path.isfile(path):
        raise LayoutError(f"no netlist file {path}")
    with open(path, errors="replace") as fh:
        for line in fh:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
                return
    raise LayoutError(f"netlist {path} has no subcircuit {cell}, the layout's top cell")


def main(argv):
    args = argv[1:]
    netlist = None
    if len(args) == 3 and args[1] == "--netlist":
        netlist = args[2]
        args = args[:1]
    if len(args) != 1:
        print("usage: python3 -m tools.layout_rules LAYOUT.gds [--netlist NETLIST]", file=sys.stderr)
        return 2
    try:
        if netlist is not None:
            ly, top = load(args[0])
            check_netlist(netlist, top.name)
        worst, area, errors = measure(args[0])
    except LayoutError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for name, space, need, where in errors:
        print(f"wide-line space: {name} {space:.3f} um, at least {need} um, near ({where.x:.2f}, {where.y:.2f}) um")
    print(f"n_plus_um2 = {area:.3f}")
    print(f"lu_b_worst_um = {worst:.2f}")
    print(f"wide_space_errors = {len(errors)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
