#!/usr/bin/env python3
"""Write the GDS cases of tools/rule_check.py into a folder (never committed)."""

import os
import re
import sys
from pathlib import Path

import gdstk

# The layer numbers come from the kit's DRC deck, a different table from the one that
# rule_check.py reads, so that a wrong entry there shows up here.
DECK = "libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"
NAMES = {
    "activ": "activ_drw", "psd": "psd_drw", "cont": "cont_drw", "nwell": "nwell_drw",
    "metal1": "metal1_drw", "metal2": "metal2_drw", "metal3": "metal3_drw", "metal4": "metal4_drw",
    "metal5": "metal5_drw", "topmetal2": "topmetal2_drw",
}


def kit_layers():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    text = (kit / DECK).read_text()
    found = dict(re.findall(r"^(\w+) = get_polygons\((\d+, \d+)\)", text, re.M))
    layers = {}
    for short, name in NAMES.items():
        layer, datatype = found[name].split(", ")
        layers[short] = (int(layer), int(datatype))
    return layers


LAYERS = kit_layers()


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def tie(cell, x0, y0, x1, y1, contact=True):
    box(cell, "activ", x0, y0, x1, y1)
    box(cell, "psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    if contact:
        xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
        box(cell, "cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)


def n_active(cell, x0, y0, x1, y1):
    box(cell, "activ", x0, y0, x1, y1)


def tied_device(cell):
    """A small N+ area 1 um from its tie, for the spacing cases."""
    tie(cell, -2.0, -4.0, -1.0, -3.0)
    n_active(cell, 0.0, -4.0, 1.0, -3.0)


def write(folder, name, cell):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(Path(folder) / f"{name}.gds"))


# LU.b
def lu_case(far, far_on_right):
    """Tie at x = -1 to 0; the far corner of the far N+ area lies `far` um from it, a near
    area 5 um away on the other side. An untied P+ area beside the far one must not count, nor
    an N+ tap 40 um away inside an NWell."""
    cell = gdstk.Cell("top")
    tie(cell, -1.0, 0.0, 0.0, 2.0)
    sign = 1 if far_on_right else -1
    edge = 0.0 if far_on_right else -1.0

    def span(start, end):
        a, b = edge + sign * start, edge + sign * end
        return min(a, b), max(a, b)

    x0, x1 = span(far - 2.0, far)
    n_active(cell, x0, 0.0, x1, 2.0)
    x0, x1 = span(3.0, 5.0)
    n_active(cell, x0, 0.0, x1, 2.0)
    x0, x1 = span(far + 0.5, far + 1.5)
    tie(cell, x0, 0.0, x1, 2.0, contact=False)
    x0, x1 = span(38.0, 40.0)
    n_active(cell, x0, 0.0, x1, 2.0)
    box(cell, "nwell", x0 - 1.0, -1.0, x1 + 1.0, 3.0)
    return cell


def lu_diagonal_case():
    """The far corner lies 14 um away in x and y, so 19.80 um from the tie's corner."""
    cell = gdstk.Cell("top")
    tie(cell, -1.0, -1.0, 0.0, 0.0)
    n_active(cell, 12.0, 12.0, 14.0, 14.0)
    return cell


# WIDE METAL
def pair(cell, layer, y, width_a, width_b, space, run):
    box(cell, layer, 0.0, y, run, y + width_a)
    box(cell, layer, 0.0, y + width_a + space, run, y + width_a + space + width_b)


def metal1_case(space):
    cell = gdstk.Cell("top")
    tied_device(cell)
    pair(cell, "metal1", 0.0, 0.4, 0.2, space, 5.0)
    pair(cell, "metal1", 5.0, 0.3, 0.3, 0.18, 5.0)   # neither wider than 0.3 um
    pair(cell, "metal1", 10.0, 0.4, 0.4, 0.18, 0.9)  # run under 1 um
    return cell


def metaln_case(space):
    cell = gdstk.Cell("top")
    tied_device(cell)
    for layer in ("metal2", "metal3", "metal4", "metal5"):
        pair(cell, layer, 0.0, 0.5, 0.2, space, 5.0)
        pair(cell, layer, 5.0, 0.39, 0.39, 0.21, 5.0)  # neither wider than 0.39 um
        pair(cell, layer, 10.0, 0.5, 0.5, 0.21, 1.0)   # run of exactly 1 um
    return cell


def metaln_long_case(space):
    cell = gdstk.Cell("top")
    tied_device(cell)
    for layer in ("metal2", "metal3", "metal4", "metal5"):
        pair(cell, layer, 0.0, 10.5, 0.5, space, 11.0)
        pair(cell, layer, 20.0, 10.5, 10.5, 0.3, 9.9)   # run under 10 um
        pair(cell, layer, 50.0, 10.0, 10.0, 0.3, 11.0)  # neither wider than 10 um
    return cell


def topmetal2_case(space):
    cell = gdstk.Cell("top")
    tied_device(cell)
    pair(cell, "topmetal2", 0.0, 5.5, 2.0, space, 51.0)
    pair(cell, "topmetal2", 20.0, 5.5, 5.5, 2.0, 49.0)  # run under 50 um
    pair(cell, "topmetal2", 40.0, 5.0, 5.0, 2.0, 60.0)  # neither wider than 5 um
    return cell


CASES = {
    "lu_pass_right": lambda: lu_case(19.0, True),
    "lu_pass_left": lambda: lu_case(19.0, False),
    "lu_fail_right": lambda: lu_case(21.0, True),
    "lu_fail_left": lambda: lu_case(21.0, False),
    "lu_diagonal": lu_diagonal_case,
    "metal1_pass": lambda: metal1_case(0.22),
    "metal1_fail": lambda: metal1_case(0.21),
    "metaln_pass": lambda: metaln_case(0.24),
    "metaln_fail": lambda: metaln_case(0.23),
    "metaln_long_pass": lambda: metaln_long_case(0.6),
    "metaln_long_fail": lambda: metaln_long_case(0.58),
    "topmetal2_pass": lambda: topmetal2_case(5.0),
    "topmetal2_fail": lambda: topmetal2_case(4.9),
}


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, build in CASES.items():
        write(folder, name, build())
    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file" * 4)
    return folder


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else "build/rule_cases")
