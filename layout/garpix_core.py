# ==============================================================================
# garpix_core.py : layout of the pre-amplifier and latch core
# ==============================================================================
# Every device size is read from the netlists when the script runs, so it is
# rerun after each circuit change. The kit's PCells need klayout -zz with
# KLAYOUT_PATH on the kit's klayout folder.

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import pya

# options, as klayout -rd NAME=VALUE
ROOT    = Path(globals().get("root", "."))
CIRCUIT = ROOT / globals().get("circuit", "circuit")
OUT     = ROOT / globals().get("out", "build/layout/garpix_core.gds")
TOP     = "garpix_core"
LIBRARY = "SG13_dev"


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

SCALE    = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER   = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpfa])?[a-z]*", re.I)
MOS      = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
WIRES    = {"cparasitic"}
SUPPLIES = {"vdd", "vss"}
QUIET    = {"vdd", "vss", "vbn", "vbp", "vcm", "vcml"}
FLOATING = set()   # storage nodes on the series capacitors, kept short and apart

# Differential nets, the first of each pair drawn in the left half. The right
# half is the mirror image of the left, so every pair of nets sees the same
# wiring and the same neighbours.
PAIRS = [("in", "vthr"), ("o1n", "o1p"), ("i2n", "i2p"), ("o2p", "o2n"), ("lp", "ln"),
         ("xlatch.xn", "xlatch.xp"), ("dn", "dp"), ("xlatch.dnb", "xlatch.dpb"),
         ("xlatch.setb", "xlatch.rstb"), ("xlatch.qt", "xlatch.qc"), ("xlatch.sn", "xlatch.rn")]
MIRROR   = {**dict(PAIRS), **{right: left for left, right in PAIRS}}
LEFT     = {left for left, _ in PAIRS}


@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    elements: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    model: str
    nets: dict
    w: float = 0.0
    l: float = 0.0
    ng: int = 1
    m: int = 1
    path: tuple = ()

    @property
    def kind(self):
        return MOS.get(self.model, self.model)

    @property
    def leaf(self):
        return self.name.split(".")[-1]


def evaluate(text, scope):
    expression = text.strip().strip("{}'\"")
    expression = NUMBER.sub(lambda m: repr(float(m[1] + (m[2] or "")) * SCALE.get((m[3] or "").lower(), 1.0)), expression)
    return eval(expression, {"__builtins__": {}}, dict(scope))


def cards(path):
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        line = re.sub(r"\s\$.*$|;.*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(folder):
    found, open_part = {}, None
    for path in sorted(folder.glob("*.spice")):
        for line in cards(path):
            words = re.findall(r"(?:\{[^}]*\}|'[^']*'|\S)+", re.sub(r"\s*=\s*", "=", line))
            head = words[0].lower()
            if head == ".subckt":
                open_part = Subcircuit(words[1].lower(), [w.lower() for w in words[2:] if "=" not in w],
                                       dict(w.lower().split("=", 1) for w in words[2:] if "=" in w))
            elif head == ".ends":
                if open_part:
                    found[open_part.name] = open_part
                open_part = None
            elif open_part and not head.startswith("."):
                open_part.elements.append(words)
    return found


def flatten(parts, name, prefix="", nets=None, scope=None):
    part = parts[name]
    nets = nets or {port: port for port in part.ports}
    local = {key: evaluate(value, scope or {}) for key, value in part.defaults.items()}
    local.update(scope or {})
    devices = []
    for words in part.elements:
        label = words[0].lower()
        plain = [w.lower() for w in words[1:] if "=" not in w]
        given = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        model, nodes = plain[-1], [nets.get(node, prefix + node) for node in plain[:-1]]
        if model in WIRES:
            continue
        if model in parts:
            child = parts[model]
            values = {key: evaluate(value, local) for key, value in given.items()}
            devices += flatten(parts, model, prefix + label + ".", dict(zip(child.ports, nodes)), values)
            continue
        values = {key: evaluate(value, local) for key, value in given.items() if key in ("w", "l", "ng", "m")}
        if model in MOS:
            terminals = dict(zip("dgsb", nodes))
        elif model == "cap_cmim":
            terminals = dict(zip(("plus", "minus"), nodes))
        else:
            raise LayoutError(f"{prefix + label}: no layout for model {model}")
        devices.append(Device(prefix + label, model, terminals, values.get("w", 0.0), values.get("l", 0.0),
                              int(round(values.get("ng", 1))), int(round(values.get("m", 1))),
                              tuple(prefix.rstrip(".").split(".")) if prefix else ()))
    return devices


# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "activ":     (1, 0),   "poly":      (5, 0),   "cont":      (6, 0),
    "metal1":    (8, 0),   "metal1pin": (8, 2),   "via1":      (19, 0),
    "metal2":    (10, 0),  "metal2pin": (10, 2),  "via2":      (29, 0),
    "metal3":    (30, 0),  "metal3pin": (30, 2),  "via3":      (49, 0),
    "metal4":    (50, 0),  "metal4pin": (50, 2),  "via4":      (66, 0),
    "metal5":    (67, 0),  "topvia1":   (125, 0), "topmetal1": (126, 0),
    "nwell":     (31, 0),  "mim":       (36, 0),
}
CUTS = {("metal1", "metal2"): "via1", ("metal2", "metal3"): "via2",
        ("metal3", "metal4"): "via3", ("metal4", "metal5"): "via4"}
ORDER = ["metal1", "metal2", "metal3", "metal4", "metal5"]

VIA        = 0.19    # Via1 to Via4
PAD        = 0.40    # metal pad around a via, above the 0.144 um2 minimum area
WIRE       = 0.30    # routing width, under the 0.39 um of the wide-metal spacing
TRACK      = 0.70    # channel track pitch
CAP_TRACK  = 1.50    # wider under the capacitors, whose nets are the storage nodes
SLOT       = 0.45    # riser inset from a unit's side
UNIT_MIN   = 2.20    # narrowest unit, which holds three risers
UNIT_GAP   = 0.50
UNIT_EDGE  = 0.30    # margin round a PCell inside its unit
ROW_START  = 1.00    # first unit; the tap riser runs left of it
BAR_S      = 0.60    # source bar below the active edge
BAR_D      = 1.20    # drain bar below the active edge
TAP_TOP    = 1.70    # tap active top below the active edge
TAP_HEIGHT = 1.00    # ntap1 needs 1 um for its buried layer (NBL.a)
GATE_GAP   = 0.30    # poly bar above the active edge
CONT       = 0.16
CONT_SPACE = 0.18
POLY_OVER  = 0.07
SPINE      = 0.90    # spine pitch, doubled beside a storage node
SPINE_ROOM = 10.0    # left of the array, for spines that find no room over it
MAX_UNIT   = 56.0    # longer multi-finger devices are split into parallel units
CENTER     = 2.00    # axis to the first unit of a half row
STUB       = 1.50    # axis to the end of a track that a centre unit reaches
JOG        = 0.70    # axis to the Metal3 jog of a crossing
BRIDGE     = 1.40    # axis to the Metal4 jog of a crossing
SPINE_AXIS = 2.60    # nearest spine to the axis
CAP_GAP    = 2.20    # between the two capacitors of a pair


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(pya.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.index[layer]).insert(pya.DText(name, pya.DTrans(snap(x), snap(y))))

    def stack(self, low, high, x, y, pad=PAD):
        """Vias from metal low to metal high at one point, with pads on the metals in between."""
        levels = ORDER[ORDER.index(low):ORDER.index(high) + 1]
        for lower, upper in zip(levels, levels[1:]):
            self.square(CUTS[(lower, upper)], x, y, VIA)
        for metal in levels:
            self.square(metal, x, y, pad)

    def place(self, child, x, y):
        self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(snap(x), snap(y))))


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def microns(value):
    return f"{round(value * 1e9) / 1000:g}u"


class Pcells:
    """One variant of a kit PCell for each set of parameters, with its shapes in um."""

    def __init__(self, layout):
        self.layout, self.made = layout, {}

    def get(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.made:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None:
                raise LayoutError(f"the kit has no PCell {name}")
            self.made[key] = cell
        return self.made[key]

    def boxes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()), key=lambda b: (b.left, b.bottom))


@dataclass
class Unit:
    """One drawn transistor: a whole device, a part of one, or a dummy."""
    kind: str
    w: float
    l: float
    ng: int
    nets: dict
    name: str
    cell: object = None
    width: float = 0.0
    height: float = 0.0


def check_fingers(device):
    finger = device.w / device.ng
    if finger < 0.15e-6 - 1e-12:
        raise LayoutError(f"{device.name}: finger of {finger * 1e6:.3f} um is under the 0.15 um minimum")
    if finger < 0.3e-6 and round(finger * 1e9) % 10:
        raise LayoutError(f"{device.name}: finger of {finger * 1e6:.3f} um is no multiple of 10 nm, so the PCell draws no contacts")


def whole_units(device, limit=MAX_UNIT):
    """A device as parallel units, each short enough for a row."""
    check_fingers(device)
    pitch = device.l * 1e6 + 0.38
    parts = 1
    while device.ng * pitch / parts > limit and parts < device.ng:
        parts += 1
        while device.ng % parts:
            parts += 1
    units = []
    for copy in range(device.m):
        for part in range(parts):
            units.append(Unit(device.kind, device.w / parts, device.l, device.ng // parts,
                              {key: device.nets[key] for key in "dgs"}, f"{device.name}.{copy}.{part}"))
    return units


# ------------------------------------------------------------------------------
# Mirror halves
# ------------------------------------------------------------------------------
# Only the left half is placed and routed. The right half is its mirror image
# about a vertical axis, and the p and n nets change places there by
# connectivity alone. A device that is its own image is split between the
# halves, and one that can't be split is drawn on the axis.

def image(net):
    return MIRROR.get(net, net)


def images(first, second):
    """True when second is first seen in the mirror."""
    if first.model != second.model or first.ng != second.ng or first.m != second.m:
        return False
    if abs(first.w - second.w) > 1e-12 or abs(first.l - second.l) > 1e-12:
        return False
    if first.model == "cap_cmim":
        return all(image(first.nets[key]) == second.nets[key] for key in ("plus", "minus"))
    return (image(first.nets["g"]) == second.nets["g"]
            and sorted(image(first.nets[key]) for key in "ds") == sorted(second.nets[key] for key in "ds"))


def leftness(device):
    nets = list(device.nets.values())
    return (sum(net in LEFT for net in nets) - sum(net in MIRROR and net not in LEFT for net in nets),
            nets[0] in LEFT)


def drawable(finger):
    return finger >= 0.15e-6 - 1e-12 and (finger >= 0.3e-6 or round(finger * 1e9) % 10 == 0)


def halve(devices):
    """The devices of the left half, and those drawn on the axis."""
    half, center, seen = [], [], set()
    for device in devices:
        if device.name in seen:
            continue
        partner = next((other for other in devices if other is not device and other.name not in seen
                        and images(device, other)), None)
        if partner:
            seen.update((device.name, partner.name))
            half.append(max((device, partner), key=leftness))
        elif images(device, device) and device.ng % 2 == 0 and device.m == 1:
            seen.add(device.name)
            half.append(replace(device, w=device.w / 2, ng=device.ng // 2))
        elif images(device, device) and image(device.nets["s"]) != device.nets["d"] and drawable(device.w / 2 / device.ng):
            # On the axis its source and drain would sit on one side each, so it is split in parallel halves.
            seen.add(device.name)
            half.append(replace(device, w=device.w / 2))
        else:
            seen.add(device.name)
            if device.model == "cap_cmim":
                raise LayoutError(f"{device.name}: a capacitor with no mirror image")
            center.append(device)
    return half, center


def quad_rows(first, second, ground):
    """Left half of a cross-coupled quad: a dummy and half of first in one row, a dummy and half of second in the next."""
    ng = first.ng // 2 if first.ng % 2 == 0 else first.ng
    if first.m != 1 or not drawable(first.w / 2 / ng):
        raise LayoutError(f"{first.name}: the pair can't be halved into fingers the PCell draws")
    rows = []
    for device in (first, second):
        check_fingers(device)
        nets = {key: device.nets[key] for key in "dgs"}
        rows.append([Unit(device.kind, device.w / 2, device.l, ng, {key: ground for key in "dgs"}, f"{device.name}.dummy"),
                     Unit(device.kind, device.w / 2, device.l, ng, nets, f"{device.name}.0")])
    return rows


# ------------------------------------------------------------------------------
# Floorplan by role
# ------------------------------------------------------------------------------
# Sections run from the bottom up: stage 1, stage 2, then the latch, each with
# the switches on its inputs, so that the strobe, oos2 and hit lines stay far
# from the input. Each capacitor pair sits just above the section that first
# uses its nets, which keeps the storage nodes short. A section opens with its
# switch rows and the two rows of its input quad, then holds an N band and a
# P band of items, an item being a group of units kept in its order.

@dataclass
class Section:
    lead: list
    bands: list
    centers: dict
    caps: list


def floorplan(devices, parts, limit):
    mos = [d for d in devices if d.model in MOS]
    top_kind = {element[0].lower(): [w for w in element[1:] if "=" not in w][-1].lower() for element in parts[TOP].elements}
    stages = sorted(name for name, model in top_kind.items() if model == "preamp_stage")
    latches = sorted(name for name, model in top_kind.items() if model == "latch")
    owners = stages + latches

    # a top-level device joins the first block that shares a signal net with it
    signals = [{n for d in mos if d.path[:1] == (owner,) for n in d.nets.values()} - SUPPLIES for owner in owners]
    home = {d.name: next((k for k, nets in enumerate(signals) if set(d.nets.values()) & nets), len(owners) - 1)
            for d in mos if not d.path}
    caps, _ = halve(sorted((d for d in devices if d.model == "cap_cmim"), key=lambda c: c.name))

    sections = []
    for number, owner in enumerate(owners):
        chosen = [d for d in mos if d.path[:1] == (owner,) or (not d.path and home[d.name] == number)]
        pair = sorted((d for d in chosen if d.path == (owner,) and d.leaf in ("xinp", "xinn")), key=leftness, reverse=True)
        if len(pair) != 2 or not images(*pair):
            raise LayoutError(f"{owner}: no matched input pair")
        half, center = halve([d for d in chosen if d not in pair])
        quad = quad_rows(*pair, "vss")

        # switches on the storage nodes go to the outer end of the quad row of their node
        lead = [("pmos", [])]
        rows = [("nmos", quad[0]), ("nmos", quad[1])]
        switches = [d for d in half if any(is_floating(n) for n in d.nets.values())]
        for device in switches:
            units = whole_units(device, limit)
            if device.kind == "pmos":
                lead[0][1].extend(units)
                continue
            gates = [row[1][1].nets["g"] for row in rows]
            at = next((k for k, gate in enumerate(gates) if gate in device.nets.values()), 0)
            rows[at] = ("nmos", units + rows[at][1])
        lead = [row for row in lead if row[1]] + rows

        rest = [d for d in half if d not in switches]
        bands = [(kind, [[unit] for d in rest if d.kind == kind for unit in whole_units(d, limit)]) for kind in ("nmos", "pmos")]
        centers = {kind: [unit for d in center if d.kind == kind for unit in whole_units(d)] for kind in ("nmos", "pmos")}
        nets = {n for d in chosen for n in d.nets.values()} - SUPPLIES
        placed = [c for section in sections for c in section.caps]
        mine = [c for c in caps if c not in placed and set(c.nets.values()) & nets]
        sections.append(Section(lead, bands, centers, mine))
    placed = [c for section in sections for c in section.caps]
    sections[-1].caps += [c for c in caps if c not in placed]
    return sections


# ------------------------------------------------------------------------------
# Rows of units
# ------------------------------------------------------------------------------

@dataclass
class Riser:
    net: str
    x: float
    y: float


@dataclass
class Row:
    kind: str
    units: list
    lead: bool = False
    center: object = None
    base: float = 0.0
    top: float = 0.0
    width: float = 0.0
    start: float = 0.0
    risers: list = field(default_factory=list)
    middle: list = field(default_factory=list)

    @property
    def used(self):
        return ROW_START + sum(u.width + UNIT_GAP for u in self.units)


def measure(pcells, unit):
    unit.cell = pcells.get(unit.kind, w=microns(unit.w), l=microns(unit.l), ng=str(unit.ng))
    box = unit.cell.dbbox()
    unit.width = max(snap(box.width() + 2 * UNIT_EDGE), UNIT_MIN)
    activ = pcells.boxes(unit.cell, "activ")
    unit.height = max(b.top for b in activ) - min(b.bottom for b in activ)


def band_rows(kind, items, centers, limit):
    """First fit, widest first, with a row for each unit on the axis."""
    width = lambda item: sum(u.width + UNIT_GAP for u in item)
    if centers and items:
        limit = min(limit, max(max(width(i) for i in items), sum(width(i) for i in items) / len(centers)))
    while True:
        rows = []
        for item in sorted(items, key=lambda i: -width(i)):
            row = next((r for r in rows if r.used + width(item) <= ROW_START + limit + 0.01), None)
            if row is None:
                row = Row(kind, [])
                rows.append(row)
            row.units += item
        if len(rows) <= max(1, len(centers)) or not centers:
            break
        limit += 0.5
    while len(rows) < len(centers):
        rows.append(Row(kind, []))
    for row, unit in zip(rows, centers):
        row.center = unit
    return rows


def section_rows(section, pcells, limit):
    for _, units in section.lead:
        for unit in units:
            measure(pcells, unit)
    for kind, items in section.bands:
        for item in items:
            for unit in item:
                measure(pcells, unit)
    for units in section.centers.values():
        for unit in units:
            measure(pcells, unit)
    rows = [Row(kind, units, lead=True) for kind, units in section.lead]
    for kind, items in section.bands:
        rows += band_rows(kind, [i for i in items], section.centers[kind], limit)
    return rows


def estimate(sections, plans):
    """Area of the floorplan from its row pitches, before anything is drawn."""
    height, width = 0.0, 0.0
    for rows, section in zip(sections, plans):
        for row in rows:
            units = row.units + ([row.center] if row.center else [])
            nets = {net for unit in units for net in unit.nets.values()} | {"vdd" if row.kind == "pmos" else "vss"}
            height += 6.1 + max([u.height for u in units] or [1.0]) + len(nets) * TRACK
            width = max(width, row.used - UNIT_GAP + CENTER)
        for cap in section.caps:
            height += 7.0 + 4 * CAP_TRACK + cap.l * 1e6
            width = max(width, cap.w * 1e6 + CAP_GAP / 2 + 1.0)
    return 2 * (width + SPINE_ROOM) * height


def draw_unit(canvas, pcells, unit, x0, base, split=False):
    cell = unit.cell
    box = cell.dbbox()
    activ = pcells.boxes(cell, "activ")
    bottom, top = min(b.bottom for b in activ), max(b.top for b in activ)
    dx = snap(x0 + (unit.width - box.width()) / 2 - box.left)
    dy = snap(base - bottom)
    canvas.place(cell, dx, dy)
    x1, top = x0 + unit.width, top + dy

    # gate bar
    gates = [b.moved(dx, dy) for b in pcells.boxes(cell, "poly")]
    bar = top + GATE_GAP
    left, right = min(g.left for g in gates), max(g.right for g in gates)
    if right - left < 0.5:
        middle = (left + right) / 2
        left, right = middle - 0.25, middle + 0.25
    for gate in gates:
        canvas.box("poly", gate.left, gate.top - 0.01, gate.right, bar + 0.05)
    canvas.box("poly", left, bar, right, bar + CONT + 2 * POLY_OVER)
    count = int((right - left - 2 * POLY_OVER + CONT_SPACE) / (CONT + CONT_SPACE) + 1e-9)
    start = (left + right) / 2 - (count * CONT + (count - 1) * CONT_SPACE) / 2
    for k in range(count):
        x = start + k * (CONT + CONT_SPACE)
        canvas.box("cont", x, bar + POLY_OVER, x + CONT, bar + POLY_OVER + CONT)
    gate_y = bar + POLY_OVER + CONT / 2
    gate_x = (x0 + x1) / 2
    canvas.box("metal1", min(left, gate_x - 0.2), bar + POLY_OVER - 0.05, max(right, gate_x + 0.2), bar + POLY_OVER + CONT + 0.05)
    canvas.stack("metal1", "metal2", gate_x, gate_y)

    # source and drain bars
    # A unit on the axis has one finger, and its two bars share one height so
    # that the unit is its own mirror image.
    source_y, drain_y = base - BAR_S, base - (BAR_S if split else BAR_D)
    for index, strip in enumerate(b.moved(dx, dy) for b in pcells.boxes(cell, "metal1")):
        y = source_y if index % 2 == 0 else drain_y
        x = strip.center().x
        if split:
            x += 0.1 if x > gate_x else -0.1
        canvas.box("metal1", strip.left, y - 0.18, strip.right, strip.bottom + 0.01)
        canvas.square("metal1", x, y, 0.36)
        canvas.square("via1", x, y, VIA)
    if split:
        canvas.box("metal2", x0 + SLOT - 0.2, source_y - WIRE / 2, gate_x - 0.12, source_y + WIRE / 2)
        canvas.box("metal2", gate_x + 0.12, drain_y - WIRE / 2, x1 - SLOT + 0.2, drain_y + WIRE / 2)
    else:
        for y in (source_y, drain_y):
            canvas.box("metal2", x0 + 0.1, y - WIRE / 2, x1 - 0.1, y + WIRE / 2)

    return bar + POLY_OVER + CONT + 0.05, [
        Riser(unit.nets["s"], x0 + SLOT, source_y),
        Riser(unit.nets["g"], gate_x, gate_y),
        Riser(unit.nets["d"], x1 - SLOT, drain_y),
    ]


def draw_row(canvas, middle, pcells, row, axis):
    x = row.start = axis - CENTER - sum(u.width + UNIT_GAP for u in row.units) + UNIT_GAP
    tops = []
    if row.center:
        top, row.middle = draw_unit(middle, pcells, row.center, axis - row.center.width / 2, row.base, split=True)
        tops.append(top)
    for unit in row.units:
        top, risers = draw_unit(canvas, pcells, unit, x, row.base)
        tops.append(top)
        row.risers += risers
        x += unit.width + UNIT_GAP
    row.width = axis
    row.top = max(tops, default=row.base) + 0.3

    # body tap along the half row, clear of its mirror image
    tap_bottom = row.base - TAP_TOP - TAP_HEIGHT
    tap = pcells.get("ptap1" if row.kind == "nmos" else "ntap1", w=microns((axis - 1.3) * 1e-6), l=microns(TAP_HEIGHT * 1e-6))
    canvas.place(tap, 0.1, tap_bottom)
    tap_y = tap_bottom + TAP_HEIGHT / 2
    canvas.stack("metal1", "metal2", row.start - 0.5, tap_y)
    row.risers.append(Riser("vss" if row.kind == "nmos" else "vdd", row.start - 0.5, tap_y))
    if row.kind == "pmos":
        canvas.box("nwell", -0.4, tap_bottom - 0.6, axis + 0.5, row.top + 0.3)


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

def draw_caps(canvas, pcells, caps, edge, x):
    """MIM capacitors side by side with their top edges on one line, both plates brought up on Metal4 risers."""
    risers, previous = [], None
    for cap in caps:
        if previous is not None:
            x += 1.0 if cap.name[:-1] == previous else 3.0
        w, l = cap.w * 1e6, cap.l * 1e6
        cell = pcells.get("cmim", w=microns(cap.w), l=microns(cap.l))
        canvas.place(cell, x, edge - l)

        # bottom plate tab
        tab = x + w - 1.0
        canvas.box("metal5", tab, edge + 0.3, tab + 1.0, edge + 2.2)
        for dx in (0.27, 0.73):
            for dy in (1.37, 1.83):
                canvas.square("via4", tab + dx, edge + dy, VIA)
        canvas.box("metal4", tab + 0.1, edge + 1.2, tab + 0.9, edge + 2.0)
        risers.append(Riser(cap.nets["minus"], tab + 0.5, edge + 1.6))

        # top plate strap, on the side nearer the spines
        plus_x = x + 0.8
        canvas.box("topmetal1", plus_x - 0.82, edge - min(l, 2.0), plus_x + 0.82, edge + 3.8)
        canvas.square("topvia1", plus_x, edge + 3.1, 0.42)
        canvas.box("metal5", plus_x - 0.5, edge + 2.6, plus_x + 0.5, edge + 3.6)
        for dx in (-0.23, 0.23):
            canvas.square("via4", plus_x + dx, edge + 3.1, VIA)
        canvas.box("metal4", plus_x - 0.4, edge + 2.7, plus_x + 0.4, edge + 3.5)
        risers.append(Riser(cap.nets["plus"], plus_x, edge + 3.1))

        x += w + 1.2
        previous = cap.name[:-1]
    return risers




# ------------------------------------------------------------------------------
# Channels, spines and shields
# ------------------------------------------------------------------------------

def place_spines(nets, channels, guarded, axis):
    """Spine x for each net, as near its risers as the M3 risers and the M4 shapes allow, and clear of the axis."""
    blocked = []
    for channel in channels:
        if channel.layer == "metal4":
            for riser in channel.risers:
                y = channel.track(riser.net)
                blocked.append((riser.x - 0.4, min(riser.y, y) - 0.6, riser.x + 0.4, max(riser.y, y) + 0.4))
        if guarded in channel.nets:
            inputs = [r for r in channel.risers if r.net == guarded]
            blocked.append((channel.tie - 0.2, min(r.y for r in inputs) - 1.0, channel.shield_end, channel.track(SHIELD) + 0.2))
    right = axis - SPINE_AXIS
    grid = [round(-60.0 + 0.05 * k, 2) for k in range(int((right + 60.0) / 0.05))]
    places, spans = {}, {}

    for net in nets:
        landings = [(c, c.track(n)) for c in channels for n in c.nets if n and n.replace(SHIELD, "vss") == net]
        low, high = min(y for _, y in landings) - 0.6, max(y for _, y in landings) + 0.6
        apart = SPINE * (2 if is_floating(net) else 1)

        def free(x):
            for channel, _ in landings:
                used = [r.x for r in channel.risers] if channel.layer == "metal3" else []
                used += [channel.tie] if guarded in channel.nets else []
                if any(abs(x - other) < 0.65 for other in used):
                    return False
            if any(x0 - 0.4 < x < x1 + 0.4 and y0 < high and low < y1 for x0, y0, x1, y1 in blocked):
                return False
            return not any(abs(x - ox) < max(apart, SPINE * (2 if is_floating(other) else 1)) and olow < high and low < ohigh
                           for other, (ox, olow, ohigh) in spans.items())

        def detour(x):
            total = 0.0
            for channel, _ in landings:
                xs = [r.x for r in channel.risers if r.net == net] or [x]
                total += max(0.0, min(xs) - x) + max(0.0, x - max(xs))
            return total

        x = next(x for x in sorted(grid, key=lambda x: (detour(x), -x)) if free(x))
        places[net], spans[net] = x, (x, low, high)
    return places


SHIELD     = "vss shield"
SHIELD_TIE = 1.30    # left of a row's first unit, between the array and the first spine


@dataclass
class Channel:
    bottom: float
    risers: list
    layer: str = "metal3"
    nets: list = field(default_factory=list)
    pitch: float = TRACK
    middle: list = field(default_factory=list)
    reach: dict = field(default_factory=dict)
    twists: list = field(default_factory=list)
    shield_end: float = 0.0
    tie: float = 0.0
    axis: float = 0.0

    def track(self, net):
        return self.bottom + 0.5 + self.nets.index(net) * self.pitch

    @property
    def top(self):
        return self.bottom + 0.5 + (len(self.nets) - 1) * self.pitch + 0.5


def interleaved(nets):
    """Storage nodes first and together, then each signal followed by a quiet net where one is left."""
    order = sorted(n for n in nets if is_floating(n))
    signals = sorted(n for n in nets if n not in QUIET and not is_floating(n))
    quiet = sorted(n for n in nets if n in QUIET)
    while signals or quiet:
        order += signals[:1] + quiet[:1]
        signals, quiet = signals[1:], quiet[1:]
    return order


def spaced(order):
    """An empty track or spine on each side of a storage node."""
    out = []
    for net in order:
        if is_floating(net):
            out += ([""] if out and out[-1] else []) + [net, ""]
        else:
            out.append(net)
    return out


def is_floating(net):
    return net in FLOATING


def order_nets(nets, guarded, twists):
    """The channel's own nets, then the crossing pairs, then the guarded input between vss tracks."""
    crossing = [net for pair in twists for net in pair]
    order = interleaved(set(nets) - set(crossing))
    for pair in twists:
        if guarded not in pair:
            order += ([""] if order and order[-1] else []) + list(pair)
    if guarded in nets:
        partner = [image(guarded)] if image(guarded) in crossing else []
        order = [n for n in order if n not in (guarded, "vss")] + ["vss", guarded] + partner + [SHIELD]
    return spaced(order)


def middle_nets(row):
    """Nets of the half that the unit on the axis lands on, with the end each track must reach."""
    reach = {}
    for riser in row.middle:
        if image(riser.net) == riser.net:
            reach[riser.net] = 0.0
        else:
            reach[riser.net if riser.x < row.width + 0.01 else image(riser.net)] = -STUB
    return reach


def choose_twists(channels):
    """One crossing at the axis for each pair whose nets both appear in the left half, in the nearest free channel.

    A gate on the axis can land on the crossing itself, so a channel whose only
    claim on the pair is such a gate still takes the crossing, with that net first.
    """
    present = {net for channel in channels for net in channel.nets}
    for left, right in PAIRS:
        if left not in present or right not in present:
            continue
        homes = [k for k, c in enumerate(channels) if {left, right} & set(c.nets)]
        gates = lambda c: {r.net for r in c.middle if abs(r.x - c.axis) < 0.01}
        claims = lambda c: {left, right} & set(c.reach)
        candidates = [k for k, c in enumerate(channels) if c.layer == "metal3"
                      and (not claims(c) or (len(claims(c)) == 1 and claims(c) <= gates(c)))]
        if not candidates:
            raise LayoutError(f"no channel can carry the crossing of {left} and {right}")
        rank = lambda k: (not {left, right} <= set(channels[k].nets), min(abs(k - h) for h in homes),
                          len(channels[k].twists), bool(channels[k].middle), len(channels[k].nets))
        best = channels[min(candidates, key=rank)]
        first, second = (right, left) if right in claims(best) else (left, right)
        if claims(best):
            best.twists.insert(0, (first, second))
        else:
            best.twists.append((first, second))
        best.reach[first], best.reach[second] = -JOG, -BRIDGE
        for net in (first, second):
            if net not in best.nets:
                best.nets.append(net)


def build():
    parts = read_subcircuits(CIRCUIT)
    if TOP not in parts:
        raise LayoutError(f"no .subckt {TOP} in {CIRCUIT}")
    devices = flatten(parts, TOP)
    ports = parts[TOP].ports

    # A storage node is a top plate that is no capacitor's bottom plate.
    caps = [d for d in devices if d.model == "cap_cmim"]
    FLOATING.update({c.nets["plus"] for c in caps if c.nets["minus"] not in SUPPLIES}
                    - {c.nets["minus"] for c in caps})
    guarded = "in"

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    half = layout.create_cell(TOP + "_half")
    canvas, middle, pcells = Canvas(layout, half), Canvas(layout, top), Pcells(layout)

    # row length with the smallest estimated area
    best = None
    for limit in range(16, 33, 2):
        plans = floorplan(devices, parts, min(MAX_UNIT, limit - 3.0))
        sections = [section_rows(section, pcells, limit) for section in plans]
        area = estimate(sections, plans)
        if best is None or area < best[0]:
            best = (area, sections, plans)
    _, sections, plans = best
    rows = [row for rows in sections for row in rows]
    axis = snap(max([row.used - UNIT_GAP for row in rows] + [cap.w * 1e6 + 2.0 for p in plans for cap in p.caps]) + CENTER)

    # nets of each channel, then the crossings, before anything is drawn
    for row in rows:
        row.width = axis
        if row.center:
            x0 = axis - row.center.width / 2
            row.middle = [Riser(row.center.nets["s"], x0 + SLOT, 0.0), Riser(row.center.nets["g"], axis, 0.0),
                          Riser(row.center.nets["d"], x0 + row.center.width - SLOT, 0.0)]
    plan = []
    for rows_here, section in zip(sections, plans):
        for row in sorted(rows_here, key=lambda r: (not r.lead, r.lead and r.kind != "pmos")):
            nets = {n for u in row.units for n in u.nets.values()} | {"vss" if row.kind == "nmos" else "vdd"}
            reach = middle_nets(row)
            plan.append((row, Channel(0.0, [], nets=sorted(nets | set(reach)), middle=row.middle, reach=reach, axis=axis)))
        for cap in section.caps:
            plan.append((cap, Channel(0.0, [], "metal4", nets=sorted(set(cap.nets.values())), pitch=CAP_TRACK)))
    channels = [channel for _, channel in plan]
    choose_twists(channels)
    for channel in channels:
        for net in channel.nets:
            if image(net) == net:
                channel.reach.setdefault(net, 0.0)
        if channel.layer == "metal3":
            channel.nets = order_nets(channel.nets, guarded, channel.twists)
        else:
            channel.nets = spaced(interleaved(channel.nets))
        if SHIELD in channel.nets:
            channel.reach[SHIELD] = 0.0

    # rows with their channels, each capacitor pair over its own channel
    y = 0.0
    for item, channel in plan:
        if isinstance(item, Row):
            item.base = y + TAP_TOP + TAP_HEIGHT + 1.2
            draw_row(canvas, middle, pcells, item, axis)
            channel.bottom, channel.risers = item.top, item.risers
            channel.tie = item.start - SHIELD_TIE
            channel.middle = [Riser(r.net, r.x, r.y) for r in item.middle]
        else:
            edge = y + 1.2 + item.l * 1e6
            channel.bottom = edge + 4.3
            channel.risers = draw_caps(canvas, pcells, [item], edge, axis - CAP_GAP / 2 - item.w * 1e6)
        y = channel.top + 0.3
        if guarded in channel.nets:
            inputs = [r.x for r in channel.risers if r.net == guarded]
            channel.shield_end = axis - BRIDGE - 0.8 if guarded in channel.reach else max(inputs) + 0.6

    # spines for nets that cross channels
    spread = {}
    for channel in channels:
        for net in filter(None, channel.nets):
            spread.setdefault(net.replace(SHIELD, "vss"), set()).add(channel.track(net))
    spined = [net for net in interleaved(spread) if len(spread[net]) > 1]
    spine_x = place_spines(spined, channels, guarded, axis)

    # tracks and risers of the half
    labelled = {}
    for channel in channels:
        for net in filter(None, channel.nets):
            real = net.replace(SHIELD, "vss")
            y = channel.track(net)
            xs = [r.x for r in channel.risers if r.net == real]
            if net == SHIELD or (real == "vss" and guarded in channel.nets):
                xs += [channel.tie, channel.shield_end]
            if real in spine_x:
                xs.append(spine_x[real])
                canvas.stack("metal2", "metal4", spine_x[real], y)
            end = None
            if net in channel.reach:
                end = axis + channel.reach[net]
                xs.append(end)
            if not xs or max(xs) - min(xs) < 0.01:
                continue
            right = axis if end == axis else max(xs) + 0.2
            canvas.box("metal2", min(xs) - 0.2, y - WIRE / 2, right, y + WIRE / 2)
            if net != SHIELD:
                labelled.setdefault(real, (min(xs) + 0.1, y))
        for riser in channel.risers:
            y = channel.track(riser.net)
            if channel.layer == "metal3":
                canvas.stack("metal2", "metal3", riser.x, riser.y)
                canvas.box("metal3", riser.x - WIRE / 2, riser.y - 0.2, riser.x + WIRE / 2, y + 0.2)
                canvas.stack("metal2", "metal3", riser.x, y)
            else:
                canvas.box("metal4", riser.x - WIRE / 2, riser.y, riser.x + WIRE / 2, y + 0.2)
                canvas.stack("metal2", "metal4", riser.x, y)
        if guarded in channel.nets:
            low, high = channel.track("vss"), channel.track(SHIELD)
            canvas.stack("metal2", "metal4", channel.tie, low)
            canvas.stack("metal2", "metal4", channel.tie, high)
            canvas.box("metal4", channel.tie - 0.2, low - WIRE / 2, channel.shield_end, high + WIRE / 2)

    for net, x in spine_x.items():
        ys = [channel.track(n) for channel in channels for n in channel.nets if n.replace(SHIELD, "vss") == net]
        canvas.box("metal4", x - WIRE / 2, min(ys) - 0.2, x + WIRE / 2, max(ys) + 0.2)

    # the two halves
    for trans in (pya.DTrans(), pya.DTrans(pya.DTrans.M90, pya.DVector(2 * axis, 0.0))):
        top.insert(pya.DCellInstArray(half.cell_index(), trans)).flatten(1)
    layout.delete_cell(half.cell_index())

    # units on the axis, with stubs to the half tracks they land on
    for channel in channels:
        for riser in channel.middle:
            net = riser.net
            home = net if image(net) == net or riser.x < axis + 0.01 else image(net)
            crossing = next((second for first, second in channel.twists if first == net), None)
            y = channel.track(crossing or home)
            middle.stack("metal2", "metal3", riser.x, riser.y)
            middle.box("metal3", riser.x - WIRE / 2, riser.y - 0.2, riser.x + WIRE / 2, y + 0.2)
            middle.stack("metal2", "metal3", riser.x, y)
            if image(net) == net:
                middle.box("metal2", min(riser.x, axis) - 0.2, y - WIRE / 2, max(riser.x, axis) + 0.2, y + WIRE / 2)
                labelled.setdefault(net, (riser.x, y))
            elif not crossing:
                side = axis - STUB if riser.x < axis + 0.01 else axis + STUB
                middle.box("metal2", min(riser.x, side) - 0.2, y - WIRE / 2, max(riser.x, side) + 0.2, y + WIRE / 2)

    # crossings at the axis: the first net jogs on Metal3, the second bridges on Metal4
    for channel in channels:
        for first, second in channel.twists:
            low, high = sorted((channel.track(first), channel.track(second)))
            y1, y2 = channel.track(first), channel.track(second)
            jog, bridge = axis - JOG, axis - BRIDGE
            middle.stack("metal2", "metal3", jog, y1)
            middle.stack("metal2", "metal3", jog, y2)
            middle.box("metal3", jog - WIRE / 2, low, jog + WIRE / 2, high)
            middle.box("metal2", jog - 0.2, y2 - WIRE / 2, axis + BRIDGE + 0.2, y2 + WIRE / 2)
            middle.stack("metal2", "metal4", bridge, y2)
            middle.stack("metal2", "metal4", axis + JOG, y1)
            middle.box("metal4", bridge - WIRE / 2, low - WIRE / 2, bridge + WIRE / 2, high + WIRE / 2)
            middle.box("metal4", bridge - WIRE / 2, y1 - WIRE / 2, axis + JOG + WIRE / 2, y1 + WIRE / 2)

    # port labels, on the right half for a net that only its image reaches
    for port in ports:
        if port not in labelled and image(port) in labelled:
            x, y = labelled[image(port)]
            labelled[port] = (2 * axis - x, y)
    missing = [port for port in ports if port not in labelled]
    if missing:
        raise LayoutError(f"ports with no wire: {' '.join(missing)}")
    for port in ports:
        x, y = labelled[port]
        middle.box("metal2pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        middle.text("metal2pin", port, x, y)

    return layout, top, rows, [cap for p in plans for cap in p.caps]


layout, top, rows, caps = build()
layout.cleanup()
OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
box = top.dbbox()
print(f"{TOP}: {len(rows)} half rows, {sum(len(r.units) for r in rows)} units a half, {len(caps)} capacitors a half")
print(f"{TOP}: {box.width():.2f} um x {box.height():.2f} um = {box.width() * box.height():.0f} um2, written to {OUT}")
