#!/usr/bin/env python3
"""Measures LU.b and the wide-line spaces of IHP SG13G2 on a GDS file, in um.

    python3 layout/rules.py GDS [CELL] [--netlist NETLIST]
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layer and datatype, from the SG13G2 Layout Rules, section 2 (Layer Table)
LAYERS = {
    "activ": (1, 0),
    "nsd_block": (7, 21),
    "psd": (14, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "ind": (27, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

GDS_HEADER = b"\x00\x06\x00\x02"

# wide-line rules: name, layer, width and run that must both be exceeded, space in um, from the
# SG13G2 Layout Rules, sections 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f) and 5.25 (TM2.bR)
WIDE_RULES = [("m1_e", "metal1", 0.3, 1.0, 0.22), ("m1_f", "metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES += [(f"m{number}_e", f"metal{number}", 0.39, 1.0, 0.24),
                   (f"m{number}_f", f"metal{number}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("tm2_br", "topmetal2", 5.0, 50.0, 5.0))

# the distance to the ties is searched on a grid this much finer than the database unit, with
# arcs of this many points per circle, which lie at most 0.12 nm outside the circle at 25 um
FINER = 10
CIRCLE_POINTS = 1024

# first search distance beyond the required space; it doubles until a neighbour is found
SEARCH_UM = 1.0


class RuleError(Exception):
    pass


def um(value):
    return format(round(value, 4), "g")


def place(point):
    return f"({format(round(point.x, 2), 'g')}, {format(round(point.y, 2), 'g')}) um"


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS: {error}") from error

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise RuleError(f"{path}: name the cell to measure (top cells: {names})")
    return layout, tops[0]


def subcircuit_ports(netlist, name):
    path = Path(netlist)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = []
            for word in words[2:]:
                if "=" in word or word.endswith(":"):
                    break
                ports.append(word)
            return ports
    raise RuleError(f"{path}: no subcircuit {name}")


def check_ports(layout, cell, netlist):
    # a port of the netlist's subcircuit without a label in the cell means that the GDS is
    # another circuit's, and its figures would not be this one's
    labels = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text_string.casefold())
    missing = [port for port in subcircuit_ports(netlist, cell.name)
               if port.casefold() not in labels]
    if missing:
        raise RuleError(f"{cell.name}: no label for the ports {' '.join(missing)} of its"
                        f" subcircuit in {netlist}, so the GDS is not that circuit's layout")


def read_layers(layout, cell):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


def derive(regions, cell):
    # as the common derivations of the kit's KLayout DRC deck give them: PWell is all that is
    # neither NWell nor PWell:block, N+ is Activ without pSD or nSD:block, and a tie is P+ in
    # PWell; section 4.2 of the SG13G2 Layout Rules also adds PWell:drawing, which is reserved
    # for internal use, and nSD:drawing, which counts only where it equals pSD (rhigh)
    pwell = db.Region(cell.bbox()) - regions["nwell"] - regions["pwell_block"]
    activ = regions["activ"]
    nplus = (activ - (regions["psd"] + regions["nsd_block"])) & pwell
    ties = activ & regions["psd"] & pwell
    return nplus, ties


def grown(pieces, radius):
    """Every point within radius of the convex pieces, the corners' arcs as polygons."""
    # sizing in mode 5 keeps every corner sharp, and rounding it with the same radius then lays
    # an arc about the piece's vertex; this is exact for convex pieces only
    sized = pieces.sized(radius, radius, 5)
    sized.merged_semantics = False
    return sized.rounded_corners(0, radius, CIRCLE_POINTS)


def farthest(targets, sources):
    """Largest distance in database units from a point of targets to sources, and where."""
    finer = db.ICplxTrans(FINER, 0, False, 0, 0)
    targets = targets.transformed(finer)
    pieces = sources.transformed(finer).decompose_convex_to_region()
    pieces.merged_semantics = False
    box = targets.bbox() + pieces.bbox()
    low, high = 0, math.ceil(1.001 * math.hypot(box.width(), box.height())) + 1

    # the N+ and tie regions never overlap, so no N+ area is covered at radius 0
    while high - low > 1:
        middle = (low + high) // 2
        if (targets - grown(pieces, middle)).is_empty():
            high = middle
        else:
            low = middle
    spot = next((targets - grown(pieces, low)).each()).bbox().center()
    return high / FINER, db.DPoint(spot.x / FINER, spot.y / FINER)


def latch_up(regions, cell, dbu):
    nplus, ties = derive(regions, cell)
    if nplus.is_empty():
        raise RuleError(f"{cell.name}: no N+ area outside a well, nothing to measure for LU.b")
    if ties.is_empty():
        raise RuleError(f"{cell.name}: N+ areas but no substrate tie, LU.b fails everywhere")

    # every point of an N+ area counts, so this is stricter than the kit's deck, which only
    # flags an N+ area that lies wholly beyond 20 um of every tie
    distance, where = farthest(nplus, ties)
    return round(distance * dbu, 3), where * dbu


def nearest_wide_space(metal, wide, run, start, limit):
    # the kit's deck checks with shielding, where the edges of a wide line hide a second wide
    # line beside it; checking without shielding counts the space between two wide lines too
    window = start
    while True:
        pairs = metal.separation_check(wide, window, False, db.Metrics.Euclidian, None, run, None,
                                       False)
        if not pairs.is_empty() or window > limit:
            break
        window *= 2
    if pairs.is_empty():
        return None
    pair = min(pairs.each(), key=lambda each: each.distance())
    return pair.distance(), pair.bbox().center()


def wide_spaces(regions, dbu):
    """Smallest space beside a wide line, in um, and where, for each rule that binds somewhere."""
    found = {}
    for name, layer, width, run, space in WIDE_RULES:
        metal = regions[layer]
        body = metal - regions["ind"] if layer == "topmetal2" else metal

        # the kit's deck finds wide lines by shrinking and regrowing by half the width, which
        # leaves exactly the parts wider than the limit
        half = round(width / 2 / dbu)
        wide = body.sized(-half).sized(half)
        if wide.is_empty():
            continue
        box = metal.bbox()
        limit = math.hypot(box.width(), box.height())
        start = round((space + SEARCH_UM) / dbu)
        nearest = nearest_wide_space(metal, wide, round(run / dbu) + 1, start, limit)
        if nearest is not None:
            distance, where = nearest
            found[name] = (distance * dbu, space, where.to_dtype(dbu))
    return found


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 layout/rules.py")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--netlist")
    try:
        arguments = parser.parse_args(argv[1:])
    except SystemExit as stop:
        return stop.code
    errors = []
    try:
        layout, cell = load(arguments.gds, arguments.cell)
        if arguments.netlist:
            check_ports(layout, cell, arguments.netlist)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    dbu = layout.dbu
    regions = read_layers(layout, cell)

    # LU.b
    try:
        distance, where = latch_up(regions, cell, dbu)
        print(f"lu_b_worst_um = {um(distance)}")
        print(f"LU.b: farthest N+ point near {place(where)}")
    except RuleError as error:
        errors.append(str(error))

    # wide-line spaces
    if all(regions[layer].is_empty() for _, layer, _, _, _ in WIDE_RULES):
        errors.append(f"{cell.name}: no metal, nothing to measure for the wide-line spaces")
    else:
        found = wide_spaces(regions, dbu)
        for name, (distance, space, where) in found.items():
            print(f"{name}_space_um = {um(distance)}")
        if found:
            worst = min(found, key=lambda name: found[name][0] - found[name][1])
            distance, space, where = found[worst]
            print(f"wide_space_margin_um = {um(distance - space)}")
            print(f"{worst}: {um(distance)} um against {um(space)} um near {place(where)}")
        else:
            print("no wide line faces a neighbour over a run that its rule binds")

    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
