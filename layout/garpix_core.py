# ==============================================================================
# garpix_core.py : layout of the pre-amplifier and latch core
# ==============================================================================
# Every device size is read from the netlists when the script runs, so it is
# rerun after each circuit change. The kit's PCells need klayout -zz with
# KLAYOUT_PATH on the kit's klayout folder.

import re
from dataclasses import dataclass, field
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


def centroid_units(first, second, ground):
    """Two matched devices as dummy, A, B, B, A, dummy, or A, B between dummies when halves can't be drawn."""
    for device in (first, second):
        check_fingers(device)
    half = first.w / 2
    halves_ok = first.m == 1 and second.m == 1 and (first.ng % 2 == 0 or (
        half / first.ng >= 0.15e-6 and (half / first.ng >= 0.3e-6 or round(half / first.ng * 1e9) % 10 == 0)))
    if halves_ok:
        ng = first.ng // 2 if first.ng % 2 == 0 else first.ng
        a = [Unit(first.kind, half, first.l, ng, {k: first.nets[k] for k in "dgs"}, f"{first.name}.{i}") for i in range(2)]
        b = [Unit(second.kind, second.w / 2, second.l, ng, {k: second.nets[k] for k in "dgs"}, f"{second.name}.{i}") for i in range(2)]
        core, size = [a[0], b[0], b[1], a[1]], (half, ng)
    else:
        core, size = [*whole_units(first), *whole_units(second)], (first.w, first.ng)
    dummy = {key: ground for key in "dgs"}
    ends = [Unit(first.kind, size[0], first.l, size[1], dict(dummy), f"{first.name}.dummy{i}") for i in range(2)]
    return [ends[0], *core, ends[1]]


# ------------------------------------------------------------------------------
# Floorplan by role
# ------------------------------------------------------------------------------
# Sections run from the bottom up: stage 1, stage 2, then the latch, each with
# the switches on its inputs, so that the strobe, oos2 and hit lines stay far
# from the input. Each capacitor pair sits just above the section that first
# uses its nets, which keeps the storage nodes short. A section holds an N band
# and a P band, a band holds items, and an item is a group of units kept in
# its order.

def floorplan(devices, parts, limit):
    mos = [d for d in devices if d.model in MOS]
    top_kind = {element[0].lower(): [w for w in element[1:] if "=" not in w][-1].lower() for element in parts[TOP].elements}
    stages = sorted(name for name, model in top_kind.items() if model == "preamp_stage")
    latches = sorted(name for name, model in top_kind.items() if model == "latch")
    taken, sections = set(), []

    def pick(test):
        chosen = [d for d in mos if d.name not in taken and test(d)]
        taken.update(d.name for d in chosen)
        return chosen

    def pair(owner):
        found = sorted(pick(lambda d: d.path == (owner,) and d.leaf in ("xinp", "xinn")), key=lambda d: d.leaf, reverse=True)
        return [centroid_units(*found, "vss")] if len(found) == 2 else items(found)

    def items(chosen):
        return [[unit] for device in chosen for unit in whole_units(device, limit)]

    def within(owner, kind):
        return lambda d: d.path[:1] == (owner,) and d.kind == kind

    # a top-level device joins the first block that shares a signal net with it
    owners = stages + latches
    signals = [{n for d in mos if d.path[:1] == (owner,) for n in d.nets.values()} - SUPPLIES for owner in owners]
    home = {d.name: next((k for k, nets in enumerate(signals) if set(d.nets.values()) & nets), len(owners) - 1)
            for d in mos if not d.path}

    for number, owner in enumerate(owners):
        local = lambda kind, k=number: (lambda d: not d.path and home[d.name] == k and d.kind == kind)
        nmos = pair(owner) + items(pick(local("nmos"))) + items(pick(within(owner, "nmos")))
        pmos = items(pick(local("pmos"))) + items(pick(within(owner, "pmos")))
        sections.append([("nmos", nmos), ("pmos", pmos)])
    sections.append([(kind, items(pick(lambda d, k=kind: d.kind == k))) for kind in ("nmos", "pmos")])
    return [[band for band in section if band[1]] for section in sections]


def cap_groups(devices, sections):
    """Capacitor pairs for each section, in name order."""
    pairs = {}
    for cap in sorted((d for d in devices if d.model == "cap_cmim"), key=lambda c: c.name):
        pairs.setdefault(cap.name[:-1], []).append(cap)
    used = [{net for _, items in section for item in items for unit in item for net in unit.nets.values()}
            for section in sections]
    groups = [[] for _ in sections]
    for pair in pairs.values():
        nets = {net for cap in pair for net in cap.nets.values()} - SUPPLIES
        where = next((k for k, found in enumerate(used) if nets & found), len(sections) - 1)
        groups[where] += pair
    return groups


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
    base: float = 0.0
    top: float = 0.0
    width: float = 0.0
    risers: list = field(default_factory=list)
    lead: bool = False

    @property
    def used(self):
        return ROW_START + sum(u.width + UNIT_GAP for u in self.units)


def measure(pcells, unit):
    unit.cell = pcells.get(unit.kind, w=microns(unit.w), l=microns(unit.l), ng=str(unit.ng))
    box = unit.cell.dbbox()
    unit.width = max(snap(box.width() + 2 * UNIT_EDGE), UNIT_MIN)
    activ = pcells.boxes(unit.cell, "activ")
    unit.height = max(b.top for b in activ) - min(b.bottom for b in activ)


def leading(item):
    """The matched pair and the switches on the storage nodes."""
    return len(item) > 1 or any(is_floating(net) for net in item[0].nets.values())


def rows_of(bands, pcells, limit):
    """First fit within each band, leading items first and in rows of their own."""
    rows = []
    for kind, items in bands:
        for item in items:
            for unit in item:
                measure(pcells, unit)
        band, held = [], {}
        for item in sorted(items, key=lambda i: (not leading(i), len(i) == 1, -sum(u.width + UNIT_GAP for u in i))):
            width = sum(u.width + UNIT_GAP for u in item)
            row = next((r for r in band if r.used + width <= limit and r.lead == leading(item)), None)
            if row is None:
                row = Row(kind, [], lead=leading(item))
                band.append(row)
                held[id(row)] = []
            row.units += item
            held[id(row)].append(item)
        for row in band:
            row.units = [unit for item in flanked(held[id(row)]) for unit in item]
        rows += band
    return rows


def flanked(items):
    """Storage switches on the outer pair net go left of the pair and the others right, so both nets span alike."""
    pairs = [item for item in items if len(item) > 1]
    if len(pairs) != 1 or not is_floating(pairs[0][1].nets["g"]):
        return items
    outer = pairs[0][1].nets["g"]
    left = [item for item in items if len(item) == 1 and outer in item[0].nets.values()]
    right = [item for item in items if len(item) == 1 and item not in left]
    return left + pairs + right


def first_rows(rows):
    """Rows of leading items come first, P before N, so the storage nodes reach both in a short spine."""
    leads = [r for r in rows if r.lead]
    return sorted(leads, key=lambda r: r.kind != "pmos") + [r for r in rows if not r.lead]


def cap_width(caps):
    return 1.0 + sum(c.w * 1e6 + 1.2 for c in caps) + 3.0 * len(caps)


def estimate(sections, groups):
    """Area of the floorplan from its row pitches, before anything is drawn."""
    height, width = 0.0, 0.0
    for rows, caps in zip(sections, groups):
        for row in rows:
            nets = {net for unit in row.units for net in unit.nets.values()} | {"vdd" if row.kind == "pmos" else "vss"}
            height += 6.1 + max(u.height for u in row.units) + len(nets) * TRACK
            width = max(width, row.used + 0.6)
        if caps:
            nets = {net for cap in caps for net in cap.nets.values()}
            height += 7.0 + len(nets) * CAP_TRACK + max(c.l * 1e6 for c in caps)
            width = max(width, cap_width(caps))
    return (width + SPINE_ROOM) * height


def draw_unit(canvas, pcells, unit, x0, base):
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
    source_y, drain_y = base - BAR_S, base - BAR_D
    for index, strip in enumerate(b.moved(dx, dy) for b in pcells.boxes(cell, "metal1")):
        y = source_y if index % 2 == 0 else drain_y
        x = strip.center().x
        canvas.box("metal1", strip.left, y - 0.18, strip.right, strip.bottom + 0.01)
        canvas.square("metal1", x, y, 0.36)
        canvas.square("via1", x, y, VIA)
    for y in (source_y, drain_y):
        canvas.box("metal2", x0 + 0.1, y - WIRE / 2, x1 - 0.1, y + WIRE / 2)

    return bar + POLY_OVER + CONT + 0.05, [
        Riser(unit.nets["s"], x0 + SLOT, source_y),
        Riser(unit.nets["g"], gate_x, gate_y),
        Riser(unit.nets["d"], x1 - SLOT, drain_y),
    ]


def draw_row(canvas, pcells, row):
    x = ROW_START
    tops = []
    for unit in row.units:
        top, risers = draw_unit(canvas, pcells, unit, x, row.base)
        tops.append(top)
        row.risers += risers
        x += unit.width + UNIT_GAP
    row.width = x - UNIT_GAP + 0.6
    row.top = max(tops) + 0.3

    # body tap along the row
    tap_bottom = row.base - TAP_TOP - TAP_HEIGHT
    tap = pcells.get("ptap1" if row.kind == "nmos" else "ntap1", w=microns((row.width - 0.2) * 1e-6), l=microns(TAP_HEIGHT * 1e-6))
    canvas.place(tap, 0.1, tap_bottom)
    tap_y = tap_bottom + TAP_HEIGHT / 2
    canvas.stack("metal1", "metal2", 0.5, tap_y)
    row.risers.append(Riser("vss" if row.kind == "nmos" else "vdd", 0.5, tap_y))
    if row.kind == "pmos":
        canvas.box("nwell", -0.4, tap_bottom - 0.6, row.width + 0.4, row.top + 0.3)


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

def draw_caps(canvas, pcells, caps, edge):
    """MIM pairs side by side with their top edges on one line, both plates brought up on Metal4 risers."""
    risers, x, previous = [], 1.0, None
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

def place_spines(nets, channels, guarded):
    """Spine x for each net, as near its risers as the M3 risers and the M4 shapes allow."""
    blocked = []
    for channel in channels:
        if channel.layer == "metal4":
            for riser in channel.risers:
                y = channel.track(riser.net)
                blocked.append((riser.x - 0.4, min(riser.y, y) - 0.6, riser.x + 0.4, max(riser.y, y) + 0.4))
        if guarded in channel.nets:
            inputs = [r for r in channel.risers if r.net == guarded]
            end = max(r.x for r in inputs) + 0.6
            blocked.append((SHIELD_TIE - 0.2, min(r.y for r in inputs) - 1.0, end, channel.track(SHIELD) + 0.2))
    right = max(r.x for channel in channels for r in channel.risers) + 2.0
    grid = [round(-60.0 + 0.05 * k, 2) for k in range(int((right + 60.0) / 0.05))]
    places, spans = {}, {}

    for net in nets:
        landings = [(c, c.track(n)) for c in channels for n in c.nets if n and n.replace(SHIELD, "vss") == net]
        low, high = min(y for _, y in landings) - 0.6, max(y for _, y in landings) + 0.6
        apart = SPINE * (2 if is_floating(net) else 1)

        def free(x):
            for channel, _ in landings:
                used = [r.x for r in channel.risers] if channel.layer == "metal3" else []
                used += [SHIELD_TIE] if guarded in channel.nets else []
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
SHIELD_TIE = -0.30   # between the array and the first spine


@dataclass
class Channel:
    bottom: float
    risers: list
    layer: str = "metal3"
    nets: list = field(default_factory=list)
    right: float = 0.0
    pitch: float = TRACK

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


def order_nets(risers, guarded):
    nets = interleaved({r.net for r in risers})
    if guarded in nets:
        nets = [n for n in nets if n not in (guarded, "vss")] + ["vss", guarded, SHIELD]
    return spaced(nets)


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
    canvas, pcells = Canvas(layout, top), Pcells(layout)

    # row length with the smallest estimated area
    best = None
    for limit in range(40, 201, 4):
        sections = floorplan(devices, parts, min(MAX_UNIT, limit - 3.0))
        groups = cap_groups(devices, sections)
        rows = [rows_of(section, pcells, limit) for section in sections]
        area = estimate(rows, groups)
        if best is None or area < best[0]:
            best = (area, rows, groups)
    _, sections, groups = best

    # rows with their channels, then each section's capacitors over their own channel
    channels, y = [], 0.0
    for rows, caps in zip(sections, groups):
        for row in first_rows(rows):
            row.base = y + TAP_TOP + TAP_HEIGHT + 1.2
            draw_row(canvas, pcells, row)
            channel = Channel(row.top, row.risers, right=row.width + 0.6)
            channel.nets = order_nets(row.risers, guarded)
            channels.append(channel)
            y = channel.top + 0.3
        if caps:
            edge = y + 1.2 + max(c.l * 1e6 for c in caps)
            channel = Channel(edge + 4.3, draw_caps(canvas, pcells, caps, edge), "metal4", pitch=CAP_TRACK)
            channel.nets = spaced(interleaved({net for cap in caps for net in cap.nets.values()}))
            channels.append(channel)
            y = channel.top + 0.3
    rows = [row for rows in sections for row in rows]
    caps = [cap for caps in groups for cap in caps]

    # spines for nets that cross channels
    spread = {}
    for channel in channels:
        for net in filter(None, channel.nets):
            spread.setdefault(net.replace(SHIELD, "vss"), set()).add(channel.track(net))
    spined = [net for net in interleaved(spread) if len(spread[net]) > 1 and net != guarded]
    spine_x = place_spines(spined, channels, guarded)

    # tracks and risers
    labelled = {}
    for channel in channels:
        for net in filter(None, channel.nets):
            real = net.replace(SHIELD, "vss")
            y = channel.track(net)
            xs = [r.x for r in channel.risers if r.net == real]
            if net == SHIELD or (real == "vss" and guarded in channel.nets):
                xs += [SHIELD_TIE, max(r.x for r in channel.risers if r.net == guarded) + 0.6]
            if real in spine_x:
                xs.append(spine_x[real])
                canvas.stack("metal2", "metal4", spine_x[real], y)
            if not xs:
                continue
            canvas.box("metal2", min(xs) - 0.2, y - WIRE / 2, max(xs) + 0.2, y + WIRE / 2)
            if real in ports and real not in labelled and net != SHIELD:
                labelled[real] = (min(xs) + 0.1, y)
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
            canvas.stack("metal2", "metal4", SHIELD_TIE, low)
            canvas.stack("metal2", "metal4", SHIELD_TIE, high)
            end = max(r.x for r in channel.risers if r.net == guarded) + 0.6
            canvas.box("metal4", SHIELD_TIE - 0.2, low - WIRE / 2, end, high + WIRE / 2)

    for net, x in spine_x.items():
        ys = [channel.track(n) for channel in channels for n in channel.nets if n.replace(SHIELD, "vss") == net]
        canvas.box("metal4", x - WIRE / 2, min(ys) - 0.2, x + WIRE / 2, max(ys) + 0.2)

    # port labels
    missing = [port for port in ports if port not in labelled]
    if missing:
        raise LayoutError(f"ports with no wire: {' '.join(missing)}")
    for port in ports:
        x, y = labelled[port]
        canvas.box("metal2pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        canvas.text("metal2pin", port, x, y)

    return layout, top, rows, caps


layout, top, rows, caps = build()
layout.cleanup()
OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
box = top.dbbox()
print(f"{TOP}: {len(rows)} rows, {sum(len(r.units) for r in rows)} transistor units, {len(caps)} capacitors")
print(f"{TOP}: {box.width():.2f} um x {box.height():.2f} um = {box.width() * box.height():.0f} um2, written to {OUT}")
