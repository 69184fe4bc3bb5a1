#!/usr/bin/env python3
"""Latch-up and wide-line spacing on a GDS layout."""
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layers of the SG13G2 layer map (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LU_B_UM = 20.0

# Wide-line rules: (rule, layer name, layer, width above, run above, space) in um
WIDE_RULES = [
    ("M1.e", "Metal1", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.6),
] + [
    rule
    for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))
    for rule in (
        (f"M{number}.e", f"Metal{number}", layer, 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", layer, 10.0, 10.0, 0.6),
    )
] + [
    ("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0),
]

NO_WIDE_MARGIN_UM = 1000.0

# Corners of the disc that grows the ties; 512 keeps the chord error under 0.5 nm at 20 um
DISC_CORNERS = 512


class CannotRun(Exception):
    pass


def progress(text):
    print(f"kit_rules: {text}", flush=True)


def figure(name, value):
    if isinstance(value, int):
        print(f"{name} = {value}", flush=True)
    else:
        print(f"{name} = {value:.4f}", flush=True)


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise CannotRun(f"{path}: the file is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CannotRun(f"{path}: not a readable layout ({str(error).splitlines()[0]})")

    if cell_name:
        if not layout.has_cell(cell_name):
            raise CannotRun(f"{path}: no cell named {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if not tops:
        raise CannotRun(f"{path}: the layout holds no cell")
    if len(tops) > 1:
        names = sorted(cell.name for cell in tops)
        shown = ", ".join(names[:4]) + (f" and {len(names) - 4} more" if len(names) > 4 else "")
        raise CannotRun(f"{path}: {len(names)} top cells ({shown}), name one with --cell")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, microns):
    return max(1, round(microns / layout.dbu))


def disc(radius):
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / DISC_CORNERS)),
                 round(radius * math.sin(2 * math.pi * k / DISC_CORNERS)))
        for k in range(DISC_CORNERS)
    ]
    return db.Polygon(points)


def grown(region, radius):
    if radius <= 0:
        return region.dup()
    return region.minkowski_sum(disc(radius))


def uncovered(area, ties, radius):
    return area - grown(ties, radius)


# Derive N+ areas and substrate ties
#
# The derivation follows the deck's general derivations pwell, nactiv, pactiv,
# ptap and nact_fet and its rule LU.b. It departs from the deck in two ways.
# A tie must carry a Cont, because uncontacted p+ Activ does not bias the
# substrate. The deck's LU.b flags an N+ region only when no part of it comes
# within 20 um of a tie, so here the farthest point of each merged N+ region
# is measured instead.
def latchup_layers(layout, cell):
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    nsd_block = flat_region(layout, cell, NSD_BLOCK)
    nwell = flat_region(layout, cell, NWELL)
    pwell_block = flat_region(layout, cell, PWELL_BLOCK)
    digisub = flat_region(layout, cell, DIGISUB)
    cont = flat_region(layout, cell, CONT)

    chip = db.Region(cell.bbox())
    digisub_gap = digisub - digisub.sized(-1)
    pwell = chip - pwell_block - nwell - digisub_gap

    nactiv = activ - (psd + nsd_block)
    pactiv = activ & psd
    ptap = pactiv & pwell
    ties = ptap.overlapping(cont)
    ties.merge()
    n_plus = nactiv & pwell
    n_plus.merge()
    return n_plus, ties


def farthest_from_ties(n_plus, ties):
    """Smallest growth of the ties that covers every N+ point, in dbu."""
    box = n_plus.bbox() + ties.bbox()
    low, high = 0, box.width() + box.height()
    if uncovered(n_plus, ties, low).is_empty():
        return 0
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(n_plus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def metal_layers(layout, cell):
    layers = {}
    for _, name, layer, *_ in WIDE_RULES:
        if name not in layers:
            layers[name] = flat_region(layout, cell, layer)
    return layers


# Refuse a layout that has none of the layers a check reads, since that
# usually means a different layer map rather than a clean layout
def require_layers(layout, cell):
    if flat_region(layout, cell, ACTIV).is_empty():
        raise CannotRun("no shape on Activ (1/0), so LU.b cannot run")
    if all(region.is_empty() for region in metal_layers(layout, cell).values()):
        raise CannotRun("no shape on Metal1 to Metal5 or TopMetal2, so the wide-line spacing check cannot run")


def check_latchup(layout, cell):
    n_plus, ties = latchup_layers(layout, cell)
    regions = n_plus.count()
    progress(f"LU.b: {regions} N+ regions outside NWell, {ties.count()} contacted substrate ties")

    # Judge an empty N+ set as passing
    if regions == 0:
        progress("LU.b: no N+ Activ outside NWell, nothing to judge, worst distance given as 0")
        figure("lu_b_violations", 0)
        figure("lu_b_worst_um", 0.0)
        return True

    # Fail every region when there is no tie to measure from
    if ties.is_empty():
        progress("LU.b: no contacted substrate tie anywhere, every N+ region fails and no distance exists")
        figure("lu_b_violations", regions)
        return False

    limit = to_dbu(layout, LU_B_UM)
    far_parts = uncovered(n_plus, ties, limit)
    violations = n_plus.overlapping(far_parts).count()
    worst = farthest_from_ties(n_plus, ties) * layout.dbu
    progress(f"LU.b: farthest N+ point is {worst:.3f} um from a tie, limit {LU_B_UM:g} um")
    figure("lu_b_violations", violations)
    figure("lu_b_worst_um", worst)
    return True


# Turn shielding off, because the wide part lies on its own line's edges and
# would shield every pair. The kit deck's M1.e, Mn.f and TM2.bR keep shielding
# on and, with KLayout 0.30, report nothing even on a 0.2 um gap between two
# wide Metal1 lines.
def wide_pairs(metal, wide, probe, run):
    return metal.separation_check(wide, probe, min_projection=run, shielded=False)


def closest_pair(layout, metal, wide, run, space):
    """Closest qualifying pair, searched with a growing probe; None if there is none."""
    limit = 2 * (metal.bbox().width() + metal.bbox().height()) + 1
    probe = to_dbu(layout, space) + to_dbu(layout, 2.0)
    while True:
        pairs = wide_pairs(metal, wide, probe, run)
        if not pairs.is_empty():
            return pairs, min(pair.distance() for pair in pairs.each())
        if probe > limit:
            return None, None
        probe *= 4


def check_wide_spacing(layout, cell):
    layers = metal_layers(layout, cell)
    inductor = flat_region(layout, cell, IND)

    worst = None
    violations = 0
    for name, metal in layers.items():
        if metal.is_empty():
            continue
        markers = db.Region()
        for rule, layer_name, _, width, run, space in WIDE_RULES:
            if layer_name != name:
                continue
            half = to_dbu(layout, width) // 2

            # Leave TopMetal2 inside IND out of the wide part, as the deck's TM2.bR does
            source = metal - inductor if rule == "TM2.bR" else metal
            wide = source.sized(-half).sized(half)
            if wide.is_empty():
                progress(f"{rule}: no {name} line wider than {width:g} um")
                continue

            # Require a run strictly above the limit, one dbu past it as the deck does
            pairs, distance = closest_pair(layout, metal, wide, to_dbu(layout, run) + 1, space)
            if pairs is None:
                progress(f"{rule}: no neighbour of a wide {name} line over a run above {run:g} um")
                continue
            margin = distance * layout.dbu - space
            progress(f"{rule}: closest space {distance * layout.dbu:.3f} um, required {space:g} um, margin {margin:.3f} um")
            worst = margin if worst is None else min(worst, margin)

            # Collect markers of every space below the rule
            required = to_dbu(layout, space)
            for pair in pairs.each():
                if pair.distance() < required:
                    markers.insert(pair.polygon(0))
        markers.merge()
        if not markers.is_empty():
            progress(f"{name}: {markers.count()} wide-line spacing violations")
        violations += markers.count()

    figure("wide_space_violations", violations)
    if worst is None:
        progress(f"no wide-line pair on any metal, margin given as {NO_WIDE_MARGIN_UM:g} um")
        worst = NO_WIDE_MARGIN_UM
    figure("wide_space_worst_margin_um", worst)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a GDS layout.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    args = parser.parse_args(argv)

    try:
        progress(f"reading {args.layout}")
        layout, cell = load(args.layout, args.cell)
        progress(f"checking cell {cell.name}, database unit {layout.dbu:g} um")
        require_layers(layout, cell)
        measured = check_latchup(layout, cell)
        check_wide_spacing(layout, cell)
    except CannotRun as error:
        print(f"kit_rules: error: {error}", file=sys.stderr, flush=True)
        return 1
    if not measured:
        print("kit_rules: error: LU.b has N+ area but no substrate tie", file=sys.stderr, flush=True)
        return 1
    progress("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
