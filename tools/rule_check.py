#!/usr/bin/env python3
"""Measure the substrate-tie distance (LU.b) and the wide-metal spacing of a drawn GDS."""

import argparse
import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

CIRCLE_POINTS = 128  # inscribed, so a distance reads at most 0.03% high
TOLERANCE_UM = 0.002

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


class CheckError(Exception):
    pass


# KIT TABLES
def kit_files(kit):
    tech = Path(kit) / "libs.tech" / "klayout" / "tech"
    layers = tech / "sg13g2.lyp"
    rules = tech / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    for path in (layers, rules):
        if not path.is_file():
            raise CheckError(f"kit file {path} is missing")
    return layers, rules


def read_layers(path):
    """Layer name (Activ.drawing) to (layer, datatype), from the kit's layer properties."""
    layers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        layers[name] = (int(layer), int(datatype))
    return layers


def read_rules(path):
    with open(path) as stream:
        table = json.load(stream)["drc_rules"]
    keys = ["LU_b", "TM2_bR", "TM2_bR_w", "TM2_bR_cr"]
    keys += [f"{prefix}_{suffix}{part}" for prefix in ("M1", "Mn") for suffix in ("e", "f")
             for part in ("", "_w", "_cr")]
    rules = {}
    for key in keys:
        try:
            rules[key] = float(table[key])
        except (KeyError, ValueError) as error:
            raise CheckError(f"the kit's rule table has no number for {key}") from error
    return rules


def spacing_rules(rules):
    """(layer, rule name, width above, run above, space) for every wide-metal rule."""
    table = []
    for metal in METALS:
        prefix = "M1" if metal == "Metal1" else "Mn"
        short = "M1" if metal == "Metal1" else "M" + metal[-1]
        for suffix in ("e", "f"):
            key = f"{prefix}_{suffix}"
            table.append((metal, f"{short}.{suffix}", rules[key + "_w"], rules[key + "_cr"], rules[key]))
    table.append(("TopMetal2", "TM2.bR", rules["TM2_bR_w"], rules["TM2_bR_cr"], rules["TM2_bR"]))
    return table


# LAYOUT
def load_top(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} cannot be read: {error}") from error
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"{path} has no cell {top_name}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, name one with --top")
    return layout, tops[0]


def region(layout, top, layers, name):
    if name not in layers:
        raise CheckError(f"the kit's layer table has no {name}")
    index = layout.find_layer(*layers[name])
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# LU.b
def disk(radius_dbu):
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def uncovered(areas, ties, radius_dbu):
    reach = ties.minkowski_sum(disk(radius_dbu)) if radius_dbu > 0 else ties
    return areas - reach


def tie_distance(layout, top, layers):
    """Largest distance from any point of N+ active in the substrate to a tied P+ tap (um),
    and the place where it was found."""
    activ = region(layout, top, layers, "Activ.drawing")
    psd = region(layout, top, layers, "pSD.drawing")
    nwell = region(layout, top, layers, "NWell.drawing")
    well_block = region(layout, top, layers, "PWell.block")
    nsd_block = region(layout, top, layers, "nSD.block")
    contacts = region(layout, top, layers, "Cont.drawing")

    substrate_n = activ - psd - nsd_block - nwell - well_block
    if substrate_n.is_empty():
        raise CheckError("no N+ active outside an NWell, so LU.b has nothing to measure")
    ties = ((activ & psd) - nwell - well_block).interacting(contacts)
    if ties.is_empty():
        raise CheckError("N+ active is drawn but no substrate tie is")

    # Bisect on the radius at which the grown ties cover every N+ area.
    box = substrate_n.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 1
    place = substrate_n.bbox().center()
    if uncovered(substrate_n, ties, 0).is_empty():
        return 0.0, place
    step = max(1, round(TOLERANCE_UM / layout.dbu))
    while high - low > step:
        middle = (low + high) // 2
        left = uncovered(substrate_n, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low = middle
            place = left.bbox().center()
    return high * layout.dbu, place


# WIDE-METAL SPACING
def edge_key(edge):
    ends = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
    return tuple(ends)


def spacing_violations(layout, top, layers, table):
    """Every wide-metal spacing violation as (rule, space um, x um, y um)."""
    found = []
    dbu = layout.dbu
    for metal, rule, width, run, space in table:
        shapes = region(layout, top, layers, f"{metal}.drawing")
        if shapes.is_empty():
            continue

        # Opening by half the width keeps the parts strictly wider than it.
        half = round(width / 2 / dbu)
        wide = shapes.sized(-half).sized(half)
        if wide.is_empty():
            continue

        pairs = shapes.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None,
                                        round(run / dbu) + 1, None)

        # A wide line next to a wide line is found from both sides.
        seen = set()
        for pair in pairs.each():
            key = frozenset((edge_key(pair.first), edge_key(pair.second)))
            if key in seen:
                continue
            seen.add(key)
            center = pair.bbox().center()
            found.append((rule, pair.distance() * dbu, center.x * dbu, center.y * dbu))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, if the file has more than one")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2"),
                        help="kit folder (default $PDK_ROOT/ihp-sg13g2)")
    args = parser.parse_args(argv)

    try:
        layer_file, rule_file = kit_files(args.kit)
        layers = read_layers(layer_file)
        rules = read_rules(rule_file)
        layout, top = load_top(args.gds, args.top)

        distance, place = tie_distance(layout, top, layers)
        violations = spacing_violations(layout, top, layers, spacing_rules(rules))
    except CheckError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 1

    limit = rules["LU_b"]
    verdict = "within" if distance <= limit else "beyond"
    print(f"worst N+ point near x {place.x * layout.dbu:.3f} y {place.y * layout.dbu:.3f} um, "
          f"{verdict} the {limit:g} um of LU.b")
    for rule, space, x, y in violations:
        print(f"violation {rule}: space {space:.3f} um near x {x:.3f} y {y:.3f} um")
    print(f"tie_distance_max_um = {distance:.3f}")
    print(f"spacing_violations = {len(violations)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
