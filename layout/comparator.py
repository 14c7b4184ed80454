#!/usr/bin/env python3
"""Draw the comparator layout from its SPICE subcircuit."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KLAYOUT = KIT / "libs.tech" / "klayout"
sys.path.insert(0, str(ROOT / "tools"))
sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

from rule_check import read_layers  # noqa: E402

PORTS = ["INP", "INN", "CLKC", "DEC", "RDY", "VDD", "VSS"]
INPUTS = ("INP", "INN")
SUPPLIES = ("VDD", "VSS")
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RESISTORS = ("rppd", "rsil", "rhigh")

# GEOMETRY (nm)
VIA = 190
STRAP = 200            # Metal2 and Metal4 straps
PAD_LENGTH = 760       # Metal2 and Metal3 landing pads, 0.152 um2 for Mn.d
TRACK = 260            # Metal3 tracks
TRACK_PITCH = 560
TRACK_SPACE = 400      # between track ends that share a track
DEVICE_GAP = 300
GATE_OFFSET = 350      # gate contact column beyond the active edge
RING_ACTIV = 400
RING_METAL = 300       # kept at 0.3 um so that M1.e does not apply
RING_CLEARANCE = 900
RING_GAP = 1800        # tie ring to well ring, active to active
CHANNEL_MARGIN = 100
CONTACT = 160
CONTACT_PITCH = 500
WELL_MARGIN = 400


class LayoutError(Exception):
    pass


# NETLIST
@dataclass
class Device:
    name: str
    model: str
    nets: dict
    w: float = 0.0         # um, all fingers
    l: float = 0.0
    ng: int = 1

    @property
    def kind(self):
        return MODELS.get(self.model, self.model)


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise LayoutError(f"cannot read the value {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def read_subcircuits(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = re.split(r"\s\$", raw)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if lines:
                lines[-1] += " " + stripped[1:]
            continue
        lines.append(stripped)

    subcircuits = {}
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = (words[1], [w for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            if current:
                subcircuits[current[0]] = current
            current = None
        elif current is not None:
            current[2].append(words)
    return subcircuits


def flatten(subcircuits, name, prefix="", mapping=None):
    if name not in subcircuits:
        raise LayoutError(f"no subcircuit {name}")
    _, ports, body = subcircuits[name]
    mapping = mapping or {port: port for port in ports}

    def net(node):
        return mapping.get(node, f"{prefix}{node}")

    devices = []
    for words in body:
        if not words[0].lower().startswith("x"):
            raise LayoutError(f"{words[0]}: only subcircuit instances can be drawn")
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        positional = [w for w in words[1:] if "=" not in w]
        model, nodes = positional[-1], positional[:-1]
        copies = int(value(params.get("m", "1")))
        for copy in range(copies):
            instance = prefix + words[0] + (f"_{copy}" if copies > 1 else "")
            if model in MODELS:
                if len(nodes) != 4:
                    raise LayoutError(f"{instance}: a MOS has four nodes")
                nets = dict(zip("dgsb", (net(n) for n in nodes)))
                devices.append(Device(instance, model, nets, value(params["w"]) * 1e6,
                                      value(params["l"]) * 1e6, int(value(params.get("ng", "1")))))
            elif model == "cap_cmim":
                nets = dict(zip("tb", (net(n) for n in nodes)))
                devices.append(Device(instance, model, nets, value(params["w"]) * 1e6,
                                      value(params["l"]) * 1e6))
            elif model in RESISTORS:
                if len(nodes) != 3 or value(params.get("b", "0")) != 0:
                    raise LayoutError(f"{instance}: only a straight resistor with three nodes can be drawn")
                nets = dict(zip("pmb", (net(n) for n in nodes)))
                devices.append(Device(instance, model, nets, value(params["w"]) * 1e6,
                                      value(params["l"]) * 1e6))
            elif model in subcircuits:
                inner_ports = subcircuits[model][1]
                inner = dict(zip(inner_ports, (net(n) for n in nodes)))
                devices += flatten(subcircuits, model, f"{instance}_", inner)
            else:
                raise LayoutError(f"{instance}: no way to draw {model}")
    return devices


# PLACEMENT UNITS
@dataclass
class Unit:
    name: str              # instance name, with a suffix where split
    kind: str
    nets: dict
    w: float               # um, this unit's fingers
    l: float
    ng: int
    gate_pitch: int = 0    # nm from the last strip to the gate column, 0 for the default


def input_units(devices):
    """Split each side of the input pair into four or more units of equal size."""
    units = []
    for side in INPUTS:
        members = [d for d in devices if d.kind in ("nmos", "pmos") and d.nets["g"] == side]
        for kind in ("nmos", "pmos"):
            group = [d for d in members if d.kind == kind]
            if len(group) == 1 and group[0].ng % 4 == 0 and group[0].ng >= 4:
                device = group[0]
                for k in range(4):
                    units.append(Unit(f"{device.name}_{k}", kind, device.nets, device.w / 4, device.l,
                                      device.ng // 4))
            else:
                for device in group:
                    units.append(Unit(device.name, kind, device.nets, device.w, device.l, device.ng))
    return units


def mirror_pairs(devices):
    """Pairs of devices that map onto each other when INP and INN are exchanged."""
    sigma = {"INP": "INN", "INN": "INP", "VDD": "VDD", "VSS": "VSS", "CLKC": "CLKC"}
    pairs, done = [], set()

    def terminals(device):
        return device.nets["d"], device.nets["g"], device.nets["s"], device.nets["b"]

    def matches(a, b):
        da, ga, sa, ba = terminals(a)
        db_, gb, sb, bb = terminals(b)
        if (a.model, a.w, a.l, a.ng) != (b.model, b.w, b.l, b.ng):
            return None
        for order in ((db_, sb), (sb, db_)):
            image = {}
            ok = True
            for mine, theirs in zip((da, ga, sa, ba), (order[0], gb, order[1], bb)):
                want = sigma.get(mine, image.get(mine))
                if want is None:
                    image[mine] = theirs
                elif want != theirs:
                    ok = False
                    break
            if ok:
                return image
        return None

    changed = True
    while changed:
        changed = False
        for a in devices:
            if a.name in done or a.kind not in ("nmos", "pmos"):
                continue
            anchored = [n for n in terminals(a)[:3] if n in sigma and n not in SUPPLIES]
            if not anchored:
                continue
            found = [(b, matches(a, b)) for b in devices
                     if b.name not in done and b.kind == a.kind and matches(a, b) is not None]
            # Parallel copies (the units of one input device) are interchangeable.
            if not found or len({tuple(sorted(b.nets.items())) for b, _ in found}) != 1:
                continue
            b, image = found[0]
            for mine, theirs in image.items():
                sigma.setdefault(mine, theirs)
                sigma.setdefault(theirs, mine)
            done.update({a.name, b.name})
            pairs.append((a, b))
            changed = True

    # Put the member on the INP side of each pair first, so that it lands on the left.
    left = {"INP"}
    ordered = []
    for a, b in pairs:
        def score(device):
            return sum(1 for n in device.nets.values() if n in left and sigma.get(n) != n)
        if score(b) > score(a):
            a, b = b, a
        left.update(n for n in a.nets.values() if sigma.get(n) != n)
        ordered.append((a, b))
    return ordered, sigma


# KIT CELLS
class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise LayoutError("the kit's PCell library SG13_dev did not load")
        table = read_layers(KLAYOUT / "tech" / "sg13g2.lyp")
        self.layers = {}
        for name in ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "NWell.drawing",
                     "Metal1.drawing", "Via1.drawing", "Metal2.drawing", "Via2.drawing", "Metal3.drawing",
                     "Via3.drawing", "Metal4.drawing", "Via4.drawing", "Metal5.drawing", "TopVia1.drawing",
                     "TopMetal1.drawing", "Metal3.pin", "Metal3.text"):
            layer, datatype = table[name]
            self.layers[name.replace(".drawing", "")] = layout.layer(layer, datatype)
        self.devices = {}

    def box(self, cell, layer, x0, y0, x1, y1):
        cell.shapes(self.layers[layer]).insert(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, cell, layer, x, y, size):
        self.box(cell, layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)

    def stack(self, cell, x, y, top, across=False):
        """Vias from Metal1 up to Metal2, Metal4 or Metal5 (top 2, 4 or 5), with landing pads
        between, laid along y or, with across, along x."""
        self.square(cell, "Via1", x, y, VIA)
        levels = (("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4"))[:top - 2]
        dx, dy = (PAD_LENGTH // 2, STRAP // 2) if across else (STRAP // 2, PAD_LENGTH // 2)
        for metal, via in levels:
            self.box(cell, metal, x - dx, y - dy, x + dx, y + dy)
            self.square(cell, via, x, y, VIA)

    def mim(self, w, l):
        """A cap_cmim with its top plate brought out on TopMetal1 to a Metal4 landing below it,
        and two Metal4 landings on the bottom plate's lower margin. Returns the cell, the
        landings and the bottom plate's box in local nm."""
        key = ("cmim", round(w * 1000), round(l * 1000))
        if key in self.devices:
            return self.devices[key]
        params = {"w": f"{w:.3f}u", "l": f"{l:.3f}u"}
        pcell = self.layout.add_pcell_variant(self.library, self.library.layout().pcell_id("cmim"), params)
        cell = self.layout.create_cell(f"cmim_w{key[1]}_l{key[2]}")
        cell.insert(pya.CellInstArray(pcell, pya.Trans()))
        plate = pya.Region(self.layout.cell(pcell).begin_shapes_rec(self.layers["Metal5"])).bbox()
        top_plate = pya.Region(self.layout.cell(pcell).begin_shapes_rec(self.layers["TopMetal1"])).bbox()

        # TOP PLATE LANDING
        # TopMetal1 leaves the plate downwards and lands on a Metal5 island 1 um clear of
        # the bottom plate, which is wider than 10 um (Mn.f). The PCell draws the top plate
        # inside the MIM below about 10 um and just beyond it above, so the strip starts on it.
        x = (plate.left + plate.right) // 2
        island_top = plate.bottom - 1000
        y = island_top - 600
        self.box(cell, "TopMetal1", x - 820, y - 820, x + 820, top_plate.bottom + 200)
        self.box(cell, "Metal5", x - 820, island_top - 1200, x + 820, island_top)
        self.square(cell, "TopVia1", x, y, 420)
        self.square(cell, "Via4", x, y, VIA)
        self.box(cell, "Metal4", x - 400, y - 400, x + 400, y + 400)

        # BOTTOM PLATE LANDINGS
        bottom = []
        for xb in (plate.left + 400, plate.right - 400):
            yb = plate.bottom + 300
            self.square(cell, "Via4", xb, yb, VIA)
            self.box(cell, "Metal4", xb - 200, yb - 200, xb + 200, yb + 200)
            bottom.append((xb, yb))
        self.devices[key] = (cell, (x, y), bottom, plate)
        return self.devices[key]

    def unit(self, unit):
        if unit.kind in RESISTORS:
            return self.resistor(unit.kind, unit.w, unit.l)
        return self.mos(unit.kind, unit.w, unit.l, unit.ng, unit.gate_pitch)

    def resistor(self, model, w, l):
        """A straight poly resistor turned to lie along x, with a Via1 on each head, so that
        both straps rise from its upper edge like those of a MOS."""
        key = (model, round(w * 1000), round(l * 1000))
        if key in self.devices:
            return self.devices[key]
        params = {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "b": 0}
        pcell = self.layout.add_pcell_variant(self.library, self.library.layout().pcell_id(model), params)
        cell = self.layout.create_cell(f"{model}_w{key[1]}_l{key[2]}")
        turn = pya.Trans(1, False, 0, 0)
        cell.insert(pya.CellInstArray(pcell, turn))
        source = self.layout.cell(pcell)
        heads = sorted((turn * s.bbox() for s in
                        pya.Region(source.begin_shapes_rec(self.layers["Metal1"])).merged().each()),
                       key=lambda box: box.left)
        if len(heads) != 2:
            raise LayoutError(f"{model} PCell {params} is not drawn as expected")
        terminals = []
        for name, head in zip("pm", heads):
            center = head.center()
            self.square(cell, "Via1", center.x, center.y, VIA)
            terminals.append((name, center.x, center.y))
        core = pya.Region()
        for name in ("GatPoly", "Metal1"):
            core += pya.Region(cell.begin_shapes_rec(self.layers[name]))
        self.devices[key] = (cell, terminals, core.bbox(), core.bbox())
        return self.devices[key]

    def mos(self, kind, w, l, ng, gate_pitch=0):
        """A MOS unit with its gate fingers joined by a poly bar below the active area and
        contacted in a column beside it. Returns the cell and its terminals in local nm."""
        key = (kind, round(w * 1000), round(l * 1000), ng, gate_pitch)
        if key in self.devices:
            return self.devices[key]
        finger = round(w * 1000) // ng
        if round(w * 1000) % ng or finger % 10 or finger < 300:
            raise LayoutError(f"{kind} finger of {w / ng:.3f} um: the PCell needs a multiple of 10 nm, at least 0.3 um")

        params = {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": ng}
        declaration = self.library.layout().pcell_id(kind)
        pcell = self.layout.add_pcell_variant(self.library, declaration, params)
        cell = self.layout.create_cell(f"{kind}_w{key[1]}_l{key[2]}_ng{ng}" + (f"_g{gate_pitch}" if gate_pitch else ""))
        cell.insert(pya.CellInstArray(pcell, pya.Trans()))

        source = self.layout.cell(pcell)
        activ = pya.Region(source.begin_shapes_rec(self.layers["Activ"])).bbox()
        gates = sorted(pya.Region(source.begin_shapes_rec(self.layers["GatPoly"])).merged().each(),
                       key=lambda p: p.bbox().left)
        strips = sorted({(s.bbox().left, s.bbox().right) for s in
                         pya.Region(source.begin_shapes_rec(self.layers["Metal1"])).merged().each()})
        if len(strips) != ng + 1 or len(gates) != ng or activ.height() != finger:
            raise LayoutError(f"{kind} PCell {params} is not drawn as expected")
        top = 4 if kind == "pmos" else 2

        # GATE
        gate_bottom = min(g.bbox().bottom for g in gates)
        x_gate = activ.right + GATE_OFFSET
        if gate_pitch:
            x_gate = (strips[-1][0] + strips[-1][1]) // 2 + gate_pitch
        y_gate = gate_bottom - 145
        self.box(cell, "GatPoly", gates[0].bbox().left, gate_bottom - 300, x_gate + 160, gate_bottom + 10)
        self.square(cell, "Cont", x_gate, y_gate, CONTACT)
        self.box(cell, "Metal1", x_gate - 150, y_gate - 155, x_gate + 150, y_gate + 155)
        self.stack(cell, x_gate, y_gate, top)
        terminals = [("g", x_gate, y_gate)]

        # SOURCE AND DRAIN
        # A net with one strip takes its via on the strip. Several drain strips are joined
        # by a Metal1 bar beyond the channel side of the active area and several source
        # strips by one over the gate bar, so that each takes one strap, not one a finger.
        centers = [(left + right) // 2 for left, right in strips]
        for name, xs in (("s", centers[0::2]), ("d", centers[1::2])):
            if len(xs) == 1:
                x, y = xs[0], activ.top - 150
                self.box(cell, "Metal1", x - 105, y - 225, x + 105, y + 225)  # 0.094 um2 for M1.d
            else:
                if name == "d":
                    y0, y1 = activ.top + 230, activ.top + 530
                    reach = (activ.top - 10, y0 + 10)
                else:
                    y0, y1 = gate_bottom - 340, gate_bottom - 40
                    reach = (y1 - 10, activ.bottom + 10)
                self.box(cell, "Metal1", xs[0] - 105, y0, xs[-1] + 105, y1)
                for x in xs:
                    self.box(cell, "Metal1", x - 80, min(reach), x + 80, max(reach))
                x, y = xs[len(xs) // 2], (y0 + y1) // 2
            self.stack(cell, x, y, top)
            terminals.append((name, x, y))

        core = pya.Region()
        for name in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3"):
            core += pya.Region(cell.begin_shapes_rec(self.layers[name]))
        self.devices[key] = (cell, terminals, core.bbox(), activ)
        return self.devices[key]


# ROWS
@dataclass
class Placed:
    unit: Unit
    cell: object
    trans: object
    terminals: list = field(default_factory=list)   # (net, x, y) in the top cell


def place_rows(kit, centers, pair_columns, single_columns):
    """Place both rows symmetric about x = 0 with the active tops on y = 0, facing the
    channel (up for NMOS; the PMOS row is flipped to face down). A column holds an NMOS
    and a PMOS unit, or mirrored pairs of them, at the same x, so the nets they share
    stay short."""
    placed = {"nmos": [], "pmos": []}

    def width(unit):
        _, _, core, _ = kit.unit(unit)
        return core.width()

    def put(unit, mirror, x_left, depth=0):
        cell, terminals, core, activ = kit.unit(unit)
        left = -core.right if mirror else core.left
        dx = x_left - left
        sx = -1 if mirror else 1
        sy = -1 if unit.kind == "pmos" else 1
        rotation = {(1, 1): (0, False), (-1, 1): (2, True), (1, -1): (0, True), (-1, -1): (2, False)}[(sx, sy)]
        trans = pya.Trans(rotation[0], rotation[1], dx, -sy * (activ.top + depth))
        item = Placed(unit, cell, trans)
        for terminal, x, y in terminals:
            point = trans * pya.Point(x, y)
            item.terminals.append((unit.nets[terminal], point.x, point.y))
        placed["pmos" if unit.kind == "pmos" else "nmos"].append(item)
        return item

    def put_first(unit, mirror, x_first, depth):
        _, terminals, core, activ = kit.unit(unit)
        gate = next(x for t, x, _ in terminals if t == "g")
        lowest = -gate if mirror else activ.left + 150     # gate column or first strip
        left = -core.right if mirror else core.left
        return put(unit, mirror, x_first - lowest + left, depth)

    # MIRRORED PAIRS
    # The pairs stand next to the axis, so that the latch and the nets that cross between
    # its halves stay short. The left member is placed against the axis side of its column
    # and its partner is its mirror image.
    left_edge, right_edge = -DEVICE_GAP // 2, DEVICE_GAP // 2
    for column in pair_columns:
        span = max(width(left) for left, _ in column)
        for left, right in column:
            put(left, False, left_edge - DEVICE_GAP - width(left))
            put(right, True, right_edge + DEVICE_GAP)
        left_edge -= DEVICE_GAP + span
        right_edge += DEVICE_GAP + span

    # SINGLE DEVICES
    # In netlist order, the first half of the width outwards on the right and the rest
    # outwards on the left, so chains stay together. They stand between the pairs and the
    # input rows: the clock inverters, the latch tail and the ready delay drive the pairs,
    # and their nets are shorter there than beyond the input rows (the extracted decision
    # at slow came 0.06 ns earlier).
    spans = [max(width(u) for u in column) for column in single_columns]
    total, running = sum(spans), 0
    for column, span in zip(single_columns, spans):
        if running < total / 2:
            for unit in column:
                put(unit, False, right_edge + DEVICE_GAP)
            right_edge += DEVICE_GAP + span
        else:
            for unit in column:
                put(unit, False, left_edge - DEVICE_GAP - width(unit))
            left_edge -= DEVICE_GAP + span
        running += span

    # INPUT ROWS
    # Each input row is split at its middle, and its halves stand outside the single
    # devices, both at the distance of the wider side, so they stay mirror images. Every
    # strap of a half stands on one grid of the strip pitch, the gate column included, and
    # a second row below the first is shifted half a pitch outwards, so that its straps
    # climb between those of the first row.
    edge = max(right_edge, -left_edge)
    for rows in centers:
        if not rows:
            continue
        sample = rows[0][0][0]
        pitch = (kit.unit(sample)[3].width() - 300) // sample.ng    # strip pitch of the PCell
        depth = max(kit.unit(u)[3].height() for u, _ in rows[0]) + 1900
        inner = edge + DEVICE_GAP + 200     # grid point nearest the axis, right half
        for index, row in enumerate(rows):
            shift = pitch // 2 if index else 0
            middle = len(row) // 2
            points = sum(u.ng + 2 for u, _ in row[:middle])
            j = 0
            for unit, mirror in row[middle:]:
                put_first(replace(unit, gate_pitch=pitch), True, inner + shift + j * pitch,
                          depth if index else 0)
                j += unit.ng + 2
            j = 0
            for unit, mirror in row[:middle]:
                put_first(replace(unit, gate_pitch=pitch), False,
                          -(inner + shift + (points - 1) * pitch) + j * pitch, depth if index else 0)
                j += unit.ng + 2
    return placed


def columns(units, related):
    """Group NMOS and PMOS entries into columns, each NMOS with the PMOS that shares most
    signal nets with it. units are in netlist order; related gives the nets compared."""
    nmos = [u for u in units if u[0] != "pmos"]
    pmos = [u for u in units if u[0] == "pmos"]
    taken = set()
    result = []
    for kind, order, entry in nmos:
        best, score = None, 0
        for k, (_, _, other) in enumerate(pmos):
            shared = len(related(entry) & related(other))
            if k not in taken and shared > score:
                best, score = k, shared
        if best is None:
            result.append((order, [entry]))
        else:
            taken.add(best)
            result.append((min(order, pmos[best][1]), [entry, pmos[best][2]]))
    result += [(order, [entry]) for k, (_, order, entry) in enumerate(pmos) if k not in taken]
    return [column for _, column in sorted(result, key=lambda item: item[0])]


def centroid_group(units, bulk):
    """The input units in common-centroid order with a dummy at each end of every row, as
    (unit, mirrored) lists: ABBA on one row, or with four or more units a side in multiples
    of four, ABBA above BAAB. The right half of each row is mirrored."""
    a_side = [u for u in units if u.nets["g"] == "INP"]
    b_side = [u for u in units if u.nets["g"] == "INN"]
    if not a_side:
        return []
    if len(a_side) != len(b_side):
        raise LayoutError("the input pair has unequal units on its two sides")
    sample = a_side[0]
    finger = sample.w / sample.ng
    dummy = dict(d=bulk, g=bulk, s=bulk, b=bulk)

    def row(first, second):
        order = []
        for k in range(len(first) // 2):
            order += [first[2 * k], second[2 * k], second[2 * k + 1], first[2 * k + 1]]
        if len(first) % 2:
            order += [first[-1], second[-1]]
        order = [Unit("dummy", sample.kind, dummy, finger, sample.l, 1)] + order + \
                [Unit("dummy", sample.kind, dummy, finger, sample.l, 1)]
        half = len(order) // 2
        return [(unit, k >= half) for k, unit in enumerate(order)]

    count = len(a_side)
    if count % 4 == 0:
        return [row(a_side[:count // 2], b_side[:count // 2]), row(b_side[count // 2:], a_side[count // 2:])]
    return [row(a_side, b_side)]


# RINGS
def ring(kit, cell, box, p_type):
    """A tap ring of Activ, contacts and Metal1 just outside box."""
    x0, y0, x1, y1 = box.left - RING_ACTIV, box.bottom - RING_ACTIV, box.right + RING_ACTIV, box.top + RING_ACTIV
    inner = pya.Region(box)
    outer = pya.Region(pya.Box(x0, y0, x1, y1))
    band = outer - inner
    cell.shapes(kit.layers["Activ"]).insert(band)
    metal_pull = (RING_ACTIV - RING_METAL) // 2
    metal = pya.Region(pya.Box(x0 + metal_pull, y0 + metal_pull, x1 - metal_pull, y1 - metal_pull)) - \
        pya.Region(box.enlarged(metal_pull, metal_pull))
    cell.shapes(kit.layers["Metal1"]).insert(metal)
    if p_type:
        cell.shapes(kit.layers["pSD"]).insert(outer.sized(100) - inner.sized(-100))

    half = RING_ACTIV // 2
    for y in (y0 + half, y1 - half):
        x = x0 + half
        while x <= x1 - half:
            kit.square(cell, "Cont", x, y, CONTACT)
            x += CONTACT_PITCH
    for x in (x0 + half, x1 - half):
        y = y0 + half + CONTACT_PITCH
        while y <= y1 - half - CONTACT_PITCH:
            kit.square(cell, "Cont", x, y, CONTACT)
            y += CONTACT_PITCH
    return pya.Box(x0, y0, x1, y1)


# TOP
def build(netlist, name, output):
    devices = flatten(read_subcircuits(netlist), name)
    mos = [d for d in devices if d.kind in ("nmos", "pmos")]
    capacitors = [d for d in devices if d.model == "cap_cmim"]
    for cap in capacitors:
        if cap.nets["t"] == "VSS":
            raise LayoutError(f"{cap.name}: a MIM is drawn with its bottom plate on VSS, not its top plate")
    resistors = [d for d in devices if d.model in RESISTORS]
    for kind, bulk in (("nmos", "VSS"), ("pmos", "VDD"), *((model, "VSS") for model in RESISTORS)):
        wrong = [d.name for d in mos + resistors if d.kind == kind and d.nets["b"] != bulk]
        if wrong:
            raise LayoutError(f"{', '.join(wrong)}: {kind} bulk must be {bulk}")

    layout = pya.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    top = layout.create_cell(name)

    inputs = input_units(mos)
    input_names = {d.name for d in mos if d.nets["g"] in INPUTS}
    others = [d for d in mos if d.name not in input_names]
    pairs, sigma = mirror_pairs(mos)
    pairs = [(a, b) for a, b in pairs if a.name not in input_names]
    paired = {d.name for pair in pairs for d in pair}

    def unit(device):
        return Unit(device.name, device.kind, device.nets, device.w, device.l, device.ng)

    # COLUMNS
    order = {d.name: k for k, d in enumerate(devices)}

    def signal_nets(entry):
        device = entry[0] if isinstance(entry, tuple) else entry
        return {n for t, n in device.nets.items() if t != "b" and n not in SUPPLIES}

    pair_entries = [("pmos" if a.kind == "pmos" else "nmos", order[a.name], (unit(a), unit(b)))
                    for a, b in pairs if a.name != b.name]
    single_devices = [d for d in others + resistors
                      if d.name not in paired or any(a.name == b.name == d.name for a, b in pairs)]
    single_entries = [("pmos" if d.kind == "pmos" else "nmos", order[d.name],
                       unit(d) if d.kind in ("nmos", "pmos") else Unit(d.name, d.model, d.nets, d.w, d.l, 1))
                      for d in sorted(single_devices, key=lambda d: order[d.name])]
    centers = [centroid_group([u for u in inputs if u.kind == kind], bulk)
               for kind, bulk in (("nmos", "VSS"), ("pmos", "VDD"))]
    rows = place_rows(kit, centers, columns(pair_entries, signal_nets), columns(single_entries, signal_nets))

    # ROW EXTENTS
    def extent(placed):
        region = pya.Region()
        for item in placed:
            _, _, core, _ = kit.unit(item.unit)
            region.insert(item.trans * core)
        return region.bbox()

    nmos_box = extent(rows["nmos"])
    pmos_local = extent(rows["pmos"])
    nets = {t[0] for row in rows.values() for item in row for t in item.terminals} | set(PORTS)
    nets |= {net for cap in capacitors for net in cap.nets.values()}

    # CAPACITOR PLACEMENT
    # The MIMs stand in the NWell beside the PMOS row, where the NMOS row leaves room, and
    # drop their plates in Metal4 straight down to their tracks. A MIM whose nets map onto
    # another's under the mirror (one on each input) stands on the right and its partner
    # at the mirrored place on the left. The MIM cell is symmetric, so a shift mirrors it.
    mims = []
    well_extent = pya.Box(pmos_local)
    cursor = {1: pmos_local.right + 1500, -1: pmos_local.left - 1500}
    placed_caps = set()
    for cap in capacitors:
        if cap.name in placed_caps:
            continue
        image = next((c for c in capacitors if c.name not in placed_caps and c is not cap
                      and (c.w, c.l) == (cap.w, cap.l)
                      and all(sigma.get(n, n) == c.nets[t] for t, n in cap.nets.items())
                      and any(sigma.get(n, n) != n for n in cap.nets.values())), None)
        cell, top_landing, bottom_landings, plate = kit.mim(cap.w, cap.l)
        start = max(cursor[1], -cursor[-1]) if image else cursor[1]
        for member, side in ((cap, 1), (image, -1)) if image else ((cap, 1),):
            left = start if side == 1 else -start - plate.width()
            trans = pya.Trans(0, False, left - plate.left, pmos_local.bottom - plate.bottom)
            mims.append((member, cell, trans, top_landing, bottom_landings))
            well_extent += trans * plate
            cursor[side] = side * (start + plate.width() + 1500)
            placed_caps.add(member.name)

    # NET SPANS
    points, sides = {}, {}
    for kind in ("nmos", "pmos"):
        for item in rows[kind]:
            for net, x, _ in item.terminals:
                points.setdefault(net, []).append(x)
                sides.setdefault(net, [0, 0])[kind == "pmos"] += 1
    for cap, _, trans, top_landing, bottom_landings in mims:
        for net, landing in [(cap.nets["t"], top_landing)] + [(cap.nets["b"], b) for b in bottom_landings]:
            points.setdefault(net, []).append((trans * pya.Point(*landing)).x)
            sides.setdefault(net, [0, 0])[1] += 1
    for net in nets:
        if net not in points:
            raise LayoutError(f"net {net} has no terminal")

    def pmos_share(net):
        count = sides.get(net, [0, 0])
        return count[1] / max(1, sum(count))

    def span(net):
        return min(points[net]), max(points[net])

    def segment(x0, x1):
        if x1 - x0 < 300:                       # 0.7 um of track for M3.d and the pin
            x0, x1 = (x0 + x1) // 2 - 150, (x0 + x1) // 2 + 150
        return x0 - 200, x1 + 200

    # MIRRORED PAIRS
    # A pair whose nets stay on their own sides of the axis shares one track, the left
    # net on the left and its partner as its mirror image. Pairs that cross the axis are
    # nested around these shared tracks (OUTN, LA and SETN, OUTP), the pair with the most
    # straps innermost and the inputs outermost, so that every net sees the mirror image
    # of its partner's neighbours. VSS shields the block.
    differential = sorted({tuple(sorted((n, m))) for n, m in sigma.items() if n != m and n in nets})
    mirrored = {n for pair in differential for n in pair}
    spans, split, crossing = {}, [], []
    for first, second in differential:
        (a0, a1), (b0, b1) = span(first), span(second)
        x0, x1 = min(a0, -b1), max(a1, -b0)
        spans[first], spans[second] = (x0, x1), (-x1, -x0)
        if segment(x0, x1)[1] + TRACK_SPACE // 2 <= 0:
            split.append((first, second))
        elif segment(x0, x1)[0] - TRACK_SPACE // 2 >= 0:
            split.append((second, first))
        else:
            crossing.append((first, second))
    plain = [n for n in nets if n not in SUPPLIES and n not in mirrored]
    for net in plain:
        spans[net] = span(net)

    # TRACK ASSIGNMENT
    # Nets whose spans do not overlap share a track (first fit, most NMOS-bound nets
    # first). Groups of tracks then stand in the order that makes the straps shortest:
    # by NMOS straps less PMOS straps over height, largest first.
    def fits(track, left, right):
        return all(right + TRACK_SPACE <= l or r + TRACK_SPACE <= left for _, l, r in track)

    def pack(names):
        tracks = []
        for net in names:
            left, right = segment(*spans[net])
            for track in tracks:
                if fits(track, left, right):
                    break
            else:
                track = []
                tracks.append(track)
            track.append((net, left, right))
            for other in ([] if net in plain else [image for n, image in split if n == net]):
                track.append((other, -right, -left))
        return tracks

    groups = [([track], False) for track in pack(sorted(plain, key=lambda n: (pmos_share(n), n)))]
    block = pack(sorted((left for left, _ in split), key=lambda n: (pmos_share(n) + pmos_share(sigma[n]), n)))
    crossing.sort(key=lambda pair: (pair[0] in INPUTS, -sum(sum(sides[n]) for n in pair)))
    # A latch output pair moves on one side only until the next decision, so its tracks
    # are shielded from their neighbours. Coupled to OUTN and DN, DEC made the latch
    # lean towards its last decision.
    shield = [("VSS", None, None)]
    for first, second in crossing:
        inner, outer = [(first, *segment(*spans[first]))], [(second, *segment(*spans[second]))]
        if first in PORTS and first not in INPUTS or second in PORTS and second not in INPUTS:
            block = [shield, inner, shield] + block + [shield, outer, shield]
        else:
            block = [inner] + block + [outer]
    if block:
        groups.append((block, True))

    def weight(group):
        tracks, _ = group
        counts = [sides.get(net, [0, 0]) for track in tracks for net, _, _ in track]
        return (sum(c[0] for c in counts) - sum(c[1] for c in counts)) / len(tracks)

    groups.sort(key=weight, reverse=True)
    tracks = [[("VSS", None, None)]]
    for k, (group, shielded) in enumerate(groups):
        if shielded and tracks[-1][0][0] not in SUPPLIES:
            tracks.append([("VSS", None, None)])
        tracks += group
        if shielded and k + 1 < len(groups):
            tracks.append([("VSS", None, None)])
    tracks.append([("VDD", None, None)])

    # VERTICAL STACK
    reach = max(nmos_box.right, well_extent.right, -nmos_box.left, -well_extent.left)
    column = reach + 700                     # supply columns, clear of every device strap
    half_width = column + 700
    tie_box = pya.Box(-half_width, nmos_box.bottom - RING_CLEARANCE, half_width, nmos_box.top + RING_CLEARANCE)

    # The Metal3 channel lies over the inner edges of both rows and over the rings, which
    # carry no Metal3, so the rows stand only as far apart as the rings need.
    channel_bottom = nmos_box.top + CHANNEL_MARGIN
    track_y = [channel_bottom + k * TRACK_PITCH + TRACK // 2 for k in range(len(tracks))]
    channel_top = channel_bottom + len(tracks) * TRACK_PITCH
    pmos_bottom = max(channel_top + CHANNEL_MARGIN, tie_box.top + 2 * RING_ACTIV + RING_GAP + RING_CLEARANCE)
    net_tracks = {}
    for y, track in zip(track_y, tracks):
        for net, _, _ in track:
            net_tracks.setdefault(net, []).append(y)
    well_inner_bottom = pmos_bottom - RING_CLEARANCE
    pmos_shift = pmos_bottom - pmos_local.bottom
    for item in rows["pmos"]:
        item.trans = pya.Trans(0, False, 0, pmos_shift) * item.trans
        item.terminals = [(n, x, y + pmos_shift) for n, x, y in item.terminals]
    pmos_box = pmos_local.moved(0, pmos_shift)
    well_box = pya.Box(-half_width, well_inner_bottom, half_width, well_extent.top + pmos_shift + RING_CLEARANCE)

    # DEVICES
    for row in rows.values():
        for item in row:
            top.insert(pya.CellInstArray(item.cell.cell_index(), item.trans))

    # RINGS AND SUPPLY COLUMNS
    # VSS climbs from the tie ring in Metal2 and VDD descends from the well ring in Metal4,
    # each with a via on every one of its own tracks.
    tie_ring = ring(kit, top, tie_box, True)
    well_ring = ring(kit, top, well_box, False)
    well = well_ring.enlarged(WELL_MARGIN, WELL_MARGIN)
    kit.box(top, "NWell", well.left, well.bottom, well.right, well.top)

    # One pSD over the PMOS row, because the PCells' own pSD left notches under 0.31 um (pSD.b).
    implant = pmos_box.enlarged(180, 180)
    kit.box(top, "pSD", implant.left, implant.bottom, implant.right, implant.top)
    supply_tracks = {net: net_tracks[net] for net in SUPPLIES}
    # VDD lands on a side of the well ring above the channel, so that its landing keeps
    # clear of the tracks that run over the ring's lower side.
    for side in (-1, 1):
        x = side * column
        y = tie_ring.top - RING_ACTIV // 2
        kit.square(top, "Via1", x, y, VIA)
        ys = supply_tracks["VSS"] + [y]
        kit.box(top, "Metal2", x - STRAP // 2, min(ys) - 145, x + STRAP // 2, max(ys) + 145)
        for yt in supply_tracks["VSS"]:
            kit.square(top, "Via2", x, yt, VIA)
        x = side * (half_width + RING_ACTIV // 2)
        y = max(channel_top + 800, well_ring.bottom + RING_ACTIV // 2)
        kit.stack(top, x, y, 4)
        ys = supply_tracks["VDD"] + [y]
        kit.box(top, "Metal4", x - STRAP // 2, min(ys) - 145, x + STRAP // 2, max(ys) + 145)
        for yt in supply_tracks["VDD"]:
            kit.square(top, "Via3", x, yt, VIA)

    # STRAPS AND TRACKS
    main_track = {net: min(ys) for net, ys in net_tracks.items()}

    # CAPACITORS
    for cap, cell, trans, top_landing, bottom_landings in mims:
        trans = pya.Trans(0, False, 0, pmos_shift) * trans
        top.insert(pya.CellInstArray(cell.cell_index(), trans))
        drops = [(cap.nets["t"], top_landing, STRAP)] + [(cap.nets["b"], b, 2 * STRAP) for b in bottom_landings]
        for net, landing, width in drops:
            point = trans * pya.Point(*landing)
            yt = max(net_tracks[net])   # nearest of its tracks
            kit.box(top, "Metal4", point.x - width // 2, yt - 145, point.x + width // 2, point.y)
            kit.square(top, "Via3", point.x, yt, VIA)

    # The straps of both nets of a mirrored pair reach the farther of their two tracks, so
    # that DP and DN carry the same strap length and crossings whatever their track order.
    for kind, metal, via in (("nmos", "Metal2", "Via2"), ("pmos", "Metal4", "Via3")):
        for item in rows[kind]:
            for net, x, y in item.terminals:
                yt = main_track[net]
                end = yt
                if net in mirrored:
                    pair = (yt, main_track[sigma[net]])
                    end = max(pair) if kind == "nmos" else min(pair)
                low, high = sorted((y, end))
                kit.box(top, metal, x - STRAP // 2, low - 145, x + STRAP // 2, high + 145)
                kit.square(top, via, x, yt, VIA)
    track_left = {}
    for y, track in zip(track_y, tracks):
        for net, left, right in track:
            if net in SUPPLIES:
                reach = half_width + RING_ACTIV if net == "VDD" else column + 200
                left, right = -reach, reach
            kit.box(top, "Metal3", left, y - TRACK // 2, right, y + TRACK // 2)
            track_left.setdefault(net, left)

    # PORT LABELS
    for net in PORTS:
        x = track_left[net]
        y = main_track[net]
        kit.box(top, "Metal3.pin", x, y - TRACK // 2, x + 600, y + TRACK // 2)
        top.shapes(kit.layers["Metal3.text"]).insert(pya.Text(net, pya.Trans(x + 300, y)))

    # Cells made only to measure a unit are dropped, so that the file has one top cell.
    for cell in layout.top_cells():
        if cell.cell_index() != top.cell_index():
            layout.prune_cell(cell.cell_index(), -1)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.bbox()
    return len(devices), box.width() / 1000, box.height() / 1000


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "ip" / "comparator.spice"))
    parser.add_argument("--cell", default="comparator")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "comparator.gds"))
    args = parser.parse_args(argv)
    try:
        count, width, height = build(args.netlist, args.cell, Path(args.out))
    except LayoutError as error:
        print(f"comparator layout: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {count} devices, {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
