# ==============================================================================
# garpix_core.py : hand-placed layout of the pre-amplifier and latch core
# ==============================================================================

import re
from pathlib import Path

import pya

# options, as klayout -rd NAME=VALUE
ROOT    = Path(globals().get("root", "."))
CIRCUIT = ROOT / globals().get("circuit", "circuit")
OUT     = ROOT / globals().get("out", "build/layout/garpix_core.gds")
TOP     = "garpix_core"


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Only W, L and ng are read from the netlists. Every connection below is drawn
# by hand.

SCALE  = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[kmunpf])?[a-z]*", re.I)


def value(text, scope):
    expression = NUMBER.sub(lambda m: repr(float(m[1] + (m[2] or "")) * SCALE.get((m[3] or "").lower(), 1.0)),
                            text.strip().strip("{}'"))
    return eval(expression, {"__builtins__": {}}, dict(scope))


def read_sizes(folder):
    parts, body = {}, None
    for path in sorted(folder.glob("*.spice")):
        lines = []
        for raw in path.read_text().splitlines():
            line = re.sub(r"\$.*$", "", raw).strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            words = re.sub(r"\s*=\s*", "=", line).lower().split()
            if words[0] == ".subckt":
                body = parts[words[1]] = ({k: v for k, v in (w.split("=") for w in words[2:] if "=" in w)}, [])
            elif words[0] == ".ends":
                body = None
            elif body is not None:
                body[1].append(words)

    def walk(name, given, prefix):
        defaults, elements = parts[name]
        scope = {k: value(v, {}) for k, v in defaults.items()}
        scope.update(given)
        for words in elements:
            model = [w for w in words if "=" not in w][-1]
            params = {k: value(v, scope) for k, v in (w.split("=", 1) for w in words if "=" in w)}
            if model in parts:
                walk(model, params, prefix + words[0] + ".")
            else:
                kinds[prefix + words[0]] = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}.get(model, model)
                sizes[prefix + words[0]] = (params["w"] * 1e6, params["l"] * 1e6, int(round(params.get("ng", 1))))

    if TOP not in parts:
        raise LayoutError(f"no .subckt {TOP} in {folder}")
    sizes, kinds = {}, {}
    walk(TOP, {}, "")
    return sizes, kinds


# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0),   "poly": (5, 0),    "cont": (6, 0),    "nwell": (31, 0),  "psd": (14, 0),
    "m1":    (8, 0),   "v1":   (19, 0),   "m2":   (10, 0),   "v2":    (29, 0),
    "m3":    (30, 0),  "v3":   (49, 0),   "m4":   (50, 0),   "v4":    (66, 0),
    "m5":    (67, 0),  "tv1":  (125, 0),  "tm1":  (126, 0),
    "m1pin": (8, 2),   "m2pin": (10, 2),  "m3pin": (30, 2),  "m4pin": (50, 2),  "m5pin": (67, 2),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUT    = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4"}

VIA       = 0.19
PAD       = 0.40    # metal round a via, above the 0.144 um2 minimum area
WIRE      = 0.30
CONT      = 0.16
GATE_GAP  = 0.30    # active edge to poly bar
HEAD      = 0.08    # active edge to the head of a pair gate, for Cnt.e
BAR_S     = 0.60    # active edge to source bar
BAR_D     = 1.20    # active edge to drain bar
TAP_H     = 1.00    # ntap1 needs 1 um for its buried layer (NBL.a)
EXIT      = 1.60    # MIM edge to the top plate's TopVia1, so its Metal5 island stands well off the bottom plate


def snap(x):
    return round(x / 0.005) * 0.005


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(pya.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, low, high, x, y):
        low, high = sorted((low, high), key=METALS.index)
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in levels:
            # The end pads match the wires they join. Only the inner ones need the minimum area.
            self.square(metal, x, y, WIRE if metal in (low, high) else PAD)
        for metal in levels[:-1]:
            self.square(CUT[metal], x, y, VIA)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(pya.DText(name, pya.DTrans(snap(x), snap(y))))


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Each device is drawn in its own frame, with the lower left corner of its
# active area (or of the MIM for a capacitor) at the origin, and then placed
# with one of six orientations. Its terminals are kept as named boxes.

ORIENT = {"R0": pya.DTrans.R0, "R90": pya.DTrans.R90, "R180": pya.DTrans.R180, "R270": pya.DTrans.R270,
          "MX": pya.DTrans.M0, "MY": pya.DTrans.M90}


def um(x):
    return f"{round(x * 1000) / 1000:g}u"


class Drawing(Canvas):
    """A canvas seen through a placement transform."""

    def __init__(self, layout, cell, trans=pya.DTrans()):
        super().__init__(layout, cell)
        self.trans = trans

    def box(self, layer, x0, y0, x1, y1):
        b = self.trans * pya.DBox(x0, y0, x1, y1)
        super().box(layer, b.left, b.bottom, b.right, b.top)

    def text(self, layer, name, x, y):
        p = self.trans * pya.DPoint(x, y)
        super().text(layer, name, p.x, p.y)


class Kit:
    def __init__(self, layout):
        self.layout, self.made = layout, {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.made:
            made = self.layout.create_cell(name, "SG13_dev", params)
            if made is None:
                raise LayoutError(f"the kit has no PCell {name}")
            self.made[key] = made
        return self.made[key]

    def boxes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))).merged()
        return sorted((p.bbox().to_dtype(self.layout.dbu) for p in region.each()), key=lambda b: (b.left, b.bottom))

    def activ(self, kind, w, l, ng):
        return self.boxes(self.cell(kind, w=um(w), l=um(l), ng=str(ng)), "activ")[0]


def put(kit, target, pcell, frame, x, y, orient, align, draw):
    """Place pcell so that its frame box lands at x (left or right edge, or middle) and y (bottom)."""
    turned = ORIENT[orient] * frame
    dx = x - {"r": turned.right, "c": turned.center().x}.get(align, turned.left)
    trans = pya.DTrans(dx, y - turned.bottom) * ORIENT[orient]
    local = trans * pya.DTrans(-frame.left, -frame.bottom)
    target.cell.insert(pya.DCellInstArray(pcell.cell_index(), local))
    anchors = draw(Drawing(target.layout, target.cell, trans))
    return {name: (layer, trans * box) for name, (layer, box) in anchors.items()}


def gate_head(canvas, polys, h, gap):
    """Poly bar beyond the active with its contacts and a Metal1 pad over them."""
    left, right = min(p.left for p in polys), max(p.right for p in polys)
    if len(polys) == 1 and right - left > 1.0:
        # A long single gate is contacted at its drain end only, to keep the poly short.
        left = right - 0.5
    if len(polys) == 1 and right - left < 0.5:
        middle = (left + right) / 2
        left, right = middle - 0.25, middle + 0.25
    bar = h + gap
    for p in polys:
        canvas.box("poly", max(p.left, left), p.top - 0.01, min(p.right, right), bar + 0.05)
    canvas.box("poly", left, bar, right, bar + CONT + 0.14)
    count = int((right - left - 0.14 + 0.18) / (CONT + 0.18) + 1e-9)
    start = (left + right) / 2 - (count * CONT + (count - 1) * 0.18) / 2
    for k in range(count):
        canvas.box("cont", start + k * 0.34, bar + 0.07, start + k * 0.34 + CONT, bar + 0.07 + CONT)
    return pya.DBox(left, bar + 0.02, right, bar + 0.28)


def mos(kit, target, kind, w, l, ng, x, y, orient="R0", align="l", swap=False, axis=0.0, drain=BAR_D):
    """One MOS with a poly gate bar beyond its drain and source bars on Metal2 on the other side."""
    pcell = kit.cell(kind, w=um(w), l=um(l), ng=str(ng))
    activ = kit.boxes(pcell, "activ")[0]
    polys = [b.moved(-activ.left, -activ.bottom) for b in kit.boxes(pcell, "poly")]
    strips = [b.moved(-activ.left, -activ.bottom) for b in kit.boxes(pcell, "m1")]
    h = activ.height()

    def draw(canvas):
        strap = gate_head(canvas, polys, h, GATE_GAP)
        canvas.box("m1", strap.left, strap.bottom, strap.right, strap.top)
        anchors = {"g": ("m1", strap)}
        if axis:
            # A single finger on the mirror axis takes its two sides out at
            # one height, outwards, so that it is its own mirror image.
            for role, s, out in (("s", strips[0], -1.0), ("d", strips[-1], 1.0)):
                xc, end = s.center().x, s.center().x + out * axis
                canvas.box("m1", s.left, -0.53, s.right, s.bottom + 0.01)
                canvas.box("m1", min(xc, end) - 0.08, -0.53, max(xc, end) + 0.08, -0.27)
                canvas.square("m1", end, -0.4, 0.36)
                canvas.square("v1", end, -0.4, VIA)
                canvas.square("m2", end, -0.4, PAD)
                anchors[role] = ("m2", pya.DBox(end - 0.2, -0.6, end + 0.2, -0.2))
            return anchors
        for role, depth in (("s", BAR_S), ("d", drain)):
            mine = [s for k, s in enumerate(strips) if ((k % 2 == 1) == (role == "d")) != swap]
            yb = -depth
            for s in mine:
                xc = s.center().x
                canvas.box("m1", s.left, yb - 0.18, s.right, s.bottom + 0.01)
                canvas.square("m1", xc, yb, 0.36)
                canvas.square("v1", xc, yb, VIA)
            bar_box = pya.DBox(mine[0].center().x - 0.25, yb - WIRE / 2, mine[-1].center().x + 0.25, yb + WIRE / 2)
            canvas.box("m2", bar_box.left, bar_box.bottom, bar_box.right, bar_box.top)
            anchors[role] = ("m2", bar_box)
        return anchors

    return put(kit, target, pcell, activ, x, y, orient, align, draw)


def fet(kit, target, kind, w, l, ng, x, y, orient="R0", align="l", taps=None, swap=False, dummy=0.0):
    """One MOS with a single-contact head just beyond its active and Metal1 taps of its strips.

    taps maps "s" or "d" to the depth of that role's Via1 pads below the
    active, or, if negative, to their height above it on the head side; the
    head of a single finger then moves over the other strip. A dummy has gate
    and strips tied under one Metal1 plate, tapped at the given depth.
    """
    pcell = kit.cell(kind, w=um(w), l=um(l), ng=str(ng))
    activ = kit.boxes(pcell, "activ")[0]
    polys = [b.moved(-activ.left, -activ.bottom) for b in kit.boxes(pcell, "poly")]
    strips = [b.moved(-activ.left, -activ.bottom) for b in kit.boxes(pcell, "m1")]
    h = activ.height()
    taps = taps or {}
    roles = ["s" if (k % 2 == 0) != swap else "d" for k in range(len(strips))]

    def draw(canvas):
        # The head pad must clear the strip ends, so a short gate keeps the usual gap.
        gap = HEAD if l >= 0.5 else GATE_GAP
        middle = polys[0].center().x
        up = [s for s, role in zip(strips, roles) if taps.get(role, 0.0) < 0]
        if up and len(polys) == 1:
            middle = [s for s, role in zip(strips, roles) if taps.get(role, 0.0) >= 0][0].center().x
        bar = h + gap
        for p in polys:
            canvas.box("poly", p.left, p.top - 0.01, p.right, bar + 0.01)
        if len(polys) > 1:
            canvas.box("poly", polys[0].left, bar, polys[-1].right, bar + 0.30)
        else:
            canvas.box("poly", min(middle - 0.15, polys[0].left), bar, max(middle + 0.15, polys[0].right), bar + 0.30)
        canvas.box("cont", middle - 0.08, bar + 0.07, middle + 0.08, bar + 0.23)
        head = pya.DBox(middle - 0.155, bar, middle + 0.155, bar + 0.30)
        canvas.box("m1", head.left, head.bottom, head.right, head.top)
        anchors = {"g": ("m1", head)}
        if dummy:
            plate = pya.DBox(min(strips[0].left, polys[0].left), 0.0, max(strips[-1].right, head.right), head.top)
            canvas.box("m1", plate.left, plate.bottom, plate.right, plate.top)
            xc = strips[0].center().x
            canvas.box("m1", xc - 0.145, -dummy - 0.145, xc + 0.145, 0.01)
            anchors["b"] = ("m1", pya.DBox(xc - 0.145, -dummy - 0.145, xc + 0.145, -dummy + 0.145))
            return anchors
        count = {"s": 0, "d": 0}
        for s, role in zip(strips, roles):
            name = f"{role}{count[role]}"
            count[role] += 1
            xc = s.center().x
            if role in taps:
                # below the active, or above it and stepped away from the head
                depth = taps[role]
                yc = -depth if depth > 0 else h - depth
                canvas.box("m1", s.left, min(yc - 0.145, s.bottom), s.right, max(yc + 0.145, s.top))
                if depth < 0:
                    xc += 0.15 if xc > middle else -0.15
                pad = pya.DBox(xc - 0.145, yc - 0.145, xc + 0.145, yc + 0.145)
                canvas.box("m1", pad.left, pad.bottom, pad.right, pad.top)
                anchors[name] = ("m1", pad)
            else:
                anchors[name] = ("m1", s)
        return anchors

    return put(kit, target, pcell, activ, x, y, orient, align, draw)


def stack(kit, target, kind, finger, l, ng, per_row, x, y, pitch, head="top"):
    """A many-fingered device as rows of per_row fingers, left-aligned at x.

    The gates of a finger column are joined row to row in poly and contacted
    beyond the end row, and each strip column is one Metal1 line, so the rows
    need no other wiring.
    """
    counts = [per_row] * (ng // per_row)
    if ng % per_row:
        counts = [ng % per_row] + counts if head == "top" else counts + [ng % per_row]
    rows = []
    for k, n in enumerate(counts):
        pcell = kit.cell(kind, w=um(finger * n), l=um(l), ng=str(n))
        activ = kit.boxes(pcell, "activ")[0]
        shift = pya.DVector(x - activ.left, y + k * pitch - activ.bottom)
        target.cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(shift)))
        rows.append({"polys": [b.moved(shift) for b in kit.boxes(pcell, "poly")],
                     "strips": [b.moved(shift) for b in kit.boxes(pcell, "m1")],
                     "activ": activ.moved(shift), "cell": pcell, "shift": shift})
    for low, high in zip(rows, rows[1:]):
        for a, b in zip(low["polys"], high["polys"]):
            target.box("poly", a.left, a.top - 0.01, a.right, b.bottom + 0.01)
    end = rows[-1] if head == "top" else rows[0]
    polys = max(rows, key=lambda r: len(r["polys"]))["polys"]
    if head == "top":
        bar = end["activ"].top + GATE_GAP
        for p in end["polys"]:
            target.box("poly", p.left, p.top - 0.01, p.right, bar + 0.01)
    else:
        bar = end["activ"].bottom - GATE_GAP - 0.30
        for p in end["polys"]:
            target.box("poly", p.left, bar + 0.29, p.right, p.bottom + 0.01)
    target.box("poly", polys[0].left, bar, polys[-1].right, bar + 0.30)
    centers = [p.center().x for p in polys]
    for xc in centers:
        target.box("cont", xc - 0.08, bar + 0.07, xc + 0.08, bar + 0.23)
    pad = pya.DBox(centers[0] - 0.25, bar + 0.02, centers[-1] + 0.25, bar + 0.28)
    target.box("m1", pad.left, pad.bottom, pad.right, pad.top)
    anchors = {"g": ("m1", pad)}
    widest = max(rows, key=lambda r: len(r["strips"]))["strips"]
    for k, s in enumerate(widest):
        having = [r["strips"][k] for r in rows if len(r["strips"]) > k]
        column = pya.DBox(s.left, min(b.bottom for b in having), s.right, max(b.top for b in having))
        target.box("m1", column.left, column.bottom, column.right, column.top)
        anchors[("s" if k % 2 == 0 else "d") + str(k // 2)] = ("m1", column)
    # The implant and the well of the rows are merged, as the rows are closer than their spacing.
    for layer in ("nwell", "psd"):
        shapes = [s.moved(r["shift"]) for r in rows for s in kit.boxes(r["cell"], layer)]
        if shapes:
            target.box(layer, min(b.left for b in shapes), min(b.bottom for b in shapes),
                       max(b.right for b in shapes), max(b.top for b in shapes))
    return anchors


def cap(kit, target, w, l, x, y, orient="R0", align="l", side=None):
    """MIM capacitor, top plate taken out on its upper edge next to its left corner, bottom plate at its lower left.

    A bottom plate tab on the far side at height side is added if given.
    """
    pcell = kit.cell("cmim", w=um(w), l=um(l))
    exit_x = kit.boxes(pcell, "tm1")[0].left - kit.boxes(pcell, "m5")[0].left - 0.6 + 0.82

    def draw(canvas):
        # top plate: TopMetal1 strap, TopVia1 on a Metal5 island, down to Metal4
        top = l + EXIT
        canvas.box("tm1", exit_x - 0.82, l - 0.8, exit_x + 0.82, top + 0.63)
        canvas.square("tv1", exit_x, top, 0.42)
        canvas.square("m5", exit_x, top, 0.62)
        canvas.square("v4", exit_x, top, VIA)
        plus = pya.DBox(exit_x - 0.2, top - 0.2, exit_x + 0.2, top + 0.2)
        canvas.box("m4", plus.left, plus.bottom, plus.right, plus.top)
        anchors = {"plus": ("m4", plus)}

        # bottom plate: Metal5 tabs out of the plate, down to Metal4
        canvas.box("m5", 0.0, -2.2, 1.0, -0.3)
        for dx in (0.27, 0.73):
            for dy in (-1.37, -1.83):
                canvas.square("v4", dx, dy, VIA)
        minus = pya.DBox(0.1, -2.0, 0.9, -1.2)
        canvas.box("m4", minus.left, minus.bottom, minus.right, minus.top)
        anchors["minus"] = ("m4", minus)
        if side is not None:
            canvas.box("m5", w + 0.3, side - 0.5, w + 2.2, side + 0.5)
            for dx in (1.37, 1.83):
                for dy in (-0.23, 0.23):
                    canvas.square("v4", w + dx, side + dy, VIA)
            outer = pya.DBox(w + 1.2, side - 0.4, w + 2.0, side + 0.4)
            canvas.box("m4", outer.left, outer.bottom, outer.right, outer.top)
            anchors["side"] = ("m4", outer)
        return anchors

    return put(kit, target, pcell, pya.DBox(0, 0, w, l), x, y, orient, align, draw)


def tap(kit, target, kind, length, x, y):
    height = TAP_H if kind == "ntap1" else 0.5
    pcell = kit.cell(kind, w=um(length), l=um(height))
    frame = kit.boxes(pcell, "activ")[0]
    metal = kit.boxes(pcell, "m1")[0].moved(-frame.left, -frame.bottom)
    return put(kit, target, pcell, frame, x, y, "R0", "l", lambda canvas: {"t": ("m1", metal)})


# ------------------------------------------------------------------------------
# Wires
# ------------------------------------------------------------------------------
# A point is (x, y), or "name/terminal" with an optional ":l", ":r", ":b" or
# ":t" for the end of a bar, and each coordinate of (x, y) may itself be such
# a reference. A path that starts or ends on a bare reference gets the vias
# down to that terminal's metal.

class Board:
    def __init__(self):
        self.anchors = {}

    def ref(self, text):
        name, _, side = text.partition(":")
        device, _, terminal = name.rpartition("/")
        if device not in self.anchors or terminal not in self.anchors[device]:
            raise LayoutError(f"no terminal {name}")
        layer, box = self.anchors[device][terminal]
        x = {"l": box.left + 0.25, "r": box.right - 0.25}.get(side, box.center().x)
        y = {"b": box.bottom, "t": box.top}.get(side, box.center().y)
        return layer, x, y

    def point(self, p):
        if isinstance(p, str):
            return self.ref(p)[1:]
        x, y = p
        x = self.ref(x)[1] if isinstance(x, str) else x
        y = self.ref(y)[2] if isinstance(y, str) else y
        return x, y

    def draw(self, canvas, item):
        kind = item[0]
        if kind == "via":
            _, low, high, p = item
            canvas.stack(low, high, *self.point(p))
            return
        layer, _, width = kind.partition(":")
        width = float(width or WIRE)
        points = [self.point(p) for p in item[1:]]
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if abs(x0 - x1) > 1e-6 and abs(y0 - y1) > 1e-6:
                raise LayoutError(f"{item}: a bent segment")
            canvas.box(layer, min(x0, x1) - width / 2, min(y0, y1) - width / 2, max(x0, x1) + width / 2, max(y0, y1) + width / 2)
        for p, at in ((item[1], points[0]), (item[-1], points[-1])):
            if isinstance(p, str) and self.ref(p)[0] != layer:
                canvas.stack(self.ref(p)[0], layer, *at)


def swap(canvas, axis, y_near, y_far, d_near, d_far):
    """Exchange two Metal2 tracks at the axis.

    The half's track at y_near ends at axis - d_near, climbs to y_far on
    Metal3 and crosses there on Metal2. The half's track at y_far ends at
    axis - d_far and steps down to y_near through the middle height, all on
    Metal2, passing under the Metal3 climb once. The right half meets both at
    the mirrored ends.
    """
    a, middle = axis, (y_near + y_far) / 2
    canvas.stack("m2", "m3", a - d_near, y_near)
    canvas.box("m3", a - d_near - WIRE / 2, min(y_near, y_far) - WIRE / 2, a - d_near + WIRE / 2, max(y_near, y_far) + WIRE / 2)
    canvas.stack("m2", "m3", a - d_near, y_far)
    canvas.box("m2", a - d_near - WIRE / 2, y_far - WIRE / 2, a + d_far + WIRE / 2, y_far + WIRE / 2)

    canvas.box("m2", a - d_far - WIRE / 2, min(y_far, middle) - WIRE / 2, a - d_far + WIRE / 2, max(y_far, middle) + WIRE / 2)
    canvas.box("m2", a - d_far - WIRE / 2, middle - WIRE / 2, a + d_near + WIRE / 2, middle + WIRE / 2)
    canvas.box("m2", a + d_near - WIRE / 2, min(y_near, middle) - WIRE / 2, a + d_near + WIRE / 2, max(y_near, middle) + WIRE / 2)


def crossing(canvas, axis, y_near, y_far, d_near, d_far):
    """Swap two close lanes at the axis.

    The half's net at y_near ends at axis - d_near and jogs on Metal3 to y_far,
    where Metal2 takes it across. The half's net at y_far ends at axis - d_far
    and jumps on Metal4 to y_near. The right half meets both at the mirrored
    ends.
    """
    a = axis
    canvas.stack("m2", "m3", a - d_near, y_near)
    canvas.box("m3", a - d_near - WIRE / 2, min(y_near, y_far) - WIRE / 2, a - d_near + WIRE / 2, max(y_near, y_far) + WIRE / 2)
    canvas.stack("m2", "m3", a - d_near, y_far)
    canvas.box("m2", a - d_near - WIRE / 2, y_far - WIRE / 2, a + d_far + WIRE / 2, y_far + WIRE / 2)

    canvas.stack("m2", "m4", a - d_far, y_far)
    canvas.box("m4", a - d_far - WIRE / 2, min(y_near, y_far) - WIRE / 2, a - d_far + WIRE / 2, max(y_near, y_far) + WIRE / 2)
    canvas.box("m4", a - d_far - WIRE / 2, y_near - WIRE / 2, a + d_near + WIRE / 2, y_near + WIRE / 2)
    canvas.stack("m2", "m4", a + d_near, y_near)


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# The left half is drawn and mirrored about the axis at x = A. Positions are
# mostly a distance u from the axis, x = A - u, and every height follows from
# the devices below it, so that other sizes in the netlist move rows along.

PAIR_GAP    = 1.4     # axis to the inner edge of a pair column
PAIR_SPACE  = {"1": 0.4, "2": 1.0, "3": 1.0}    # between the devices of a column, wider where the gates store
CAP_GAP     = 4.2     # axis to the inner edge of a capacitor
NEAR, FAR   = 0.45, 1.1
DEPTH       = {"upper": 0.45, "tail": 1.05, "lower": 1.7, "dummy": 2.35}
EDGE        = 5.1     # left edge to the nearest device

# Lines along the outer edge, by their distance from it, and the bus under or
# over the core on which each crosses to the other half. The switch phases
# keep a free track from the bias lines, because a 1 V edge through a few fF
# kicks vbp and vbn by millivolts at every release. Under the core, bus 1 on
# Metal4 is a grounded shield between the vbp and oos1a buses.
TRUNKS = {
    # net      x      side      bus  layer
    "vss":   (0.6,   None,     0,   None),
    "vdd":   (1.15,  None,     0,   None),
    "vbn":   (1.7,   "bottom", 0,   "m2"),
    "vbp":   (2.25,  "bottom", 0,   "m4"),
    "vcm":   (2.8,   "bottom", 1,   "m2"),
    "vcml":  (2.8,   "top",    0,   "m2"),
    "eqa":   (3.35,  None,     0,   None),
    "oos1a": (3.9,   "bottom", 3,   "m4"),
    "oos2a": (3.9,   "top",    2,   "m4"),
    "oos1b": (4.45,  "bottom", 3,   "m2"),
    "oos2b": (4.45,  "top",    2,   "m2"),
}
TRUNK = {net: x for net, (x, side, bus, layer) in TRUNKS.items()}
BLEED_PITCH = 0.8
TAIL_U      = 5.3     # axis to the inner edge of a tail
LANES       = ["clk", "xn", "xq", "dnb", "dn", "dp", "setb", "qt", "qc", "sn"]
P_ROW       = 2.15 + 0.65 * len(LANES) + 1.2    # latch n row to p row

# The latch keeps its own rows: n devices, lanes, p devices.
LATCH = [
    # name    device              u       row   part
    ("xcn",   "xlatch.xcrossp",   4.4,    "n",  "all"),
    ("isn",   "xlatch.xisopn",    6.5,    "n",  "all"),
    ("sbn",   "xlatch.xrstbn",    8.4,    "n",  "all"),
    ("stn",   "xlatch.xrstn",     10.3,   "n",  "all"),
    ("sfn",   "xlatch.xrstnfb",   12.2,   "n",  "swap"),
    ("lpn",   "xlatch.xloadp",    4.4,    "p",  "all"),
    ("isp",   "xlatch.xisopp",    6.5,    "p",  "all"),
    ("sbp",   "xlatch.xrstbp",    8.4,    "p",  "all"),
    ("stp",   "xlatch.xrstp",     10.3,   "p",  "all"),
    ("sfp",   "xlatch.xrstfb",    12.2,   "p",  "all"),
    ("pdn",   "xlatch.xprep",     14.1,   "p",  "all"),
    ("pxn",   "xlatch.xprexp",    16.0,   "p",  "all"),
]

# The output buffer hangs on qc alone, so it is drawn once, at the left end.
BUFFER = [("bfn", "xlatch.xbufn", 18.6, "n"), ("bfp", "xlatch.xbufp", 18.6, "p")]


def half_size(sizes, device):
    w, l, ng = sizes[device]
    return (w / 2, l, ng // 2) if ng % 2 == 0 else (w / 2, l, ng)


class Core:
    def __init__(self, sizes, kinds, layout, half, top):
        self.sizes, self.kinds = sizes, kinds
        self.kit, self.board = Kit(layout), Board()
        self.left, self.middle = Drawing(layout, half), Drawing(layout, top)
        for device in ("xstage1.xinp", "xstage2.xinn", "xlatch.xinp", "xcc1n", "xcc2p", "xstage1.xbldn",
                       "xstage2.xbldp", "xstage1.xtail", "xstage2.xtail"):
            if device not in sizes:
                raise LayoutError(f"no device {device} in the netlist")

        # widths
        self.w1, self.l1 = sizes["xcc1n"][:2]
        self.w2, self.l2 = sizes["xcc2p"][:2]
        w, l, ng = sizes["xstage1.xbldn"]
        self.row = self.kit.activ("pmos", w / ng, l, 1).width()
        self.block = CAP_GAP + max(self.w1, self.w2) + 1.3
        self.A = snap(EDGE + self.block + self.row + 2.7 + 0.6)
        self.tail_rows = {k: self.tail(half_size(sizes, f"xstage{k}.xtail")) for k in "12"}
        self.pairs = {"1": half_size(sizes, "xstage1.xinp"), "2": half_size(sizes, "xstage2.xinn"),
                      "3": half_size(sizes, "xlatch.xinp")}

        # heights: each lower gate of a column sits level with the top plate exit below it
        self.q1 = 1.4
        self.c1 = self.q1 + self.column_height("1") + 0.6
        self.e1 = self.c1 + 3.2
        self.y1b = self.e1 + 3.6
        self.y1 = self.y1b + self.l1
        self.q2 = self.y1 + EXIT - self.lower_gate("2")
        self.tail2 = self.y1 + EXIT + 5.0    # 0.6 um above its tightest place, off the oos1 gate feeds
        self.c2 = self.q2 + self.column_height("2") + 1.2
        self.e2 = self.c2 + 3.2
        self.y2b = max(self.e2 + 3.6, self.tail2 + self.tail_rows["2"][2] + 2.5)    # the tail, its gate head and its tap
        self.y2 = self.y2b + self.l2
        self.q3 = self.y2 + EXIT - self.lower_gate("3")
        self.t3 = self.q3 + self.column_height("3") + 0.5
        self.yl = self.t3 + 2.4
        self.yp = self.yl + P_ROW
        self.lane = {name: self.yl + 2.15 + 0.65 * k for k, name in enumerate(LANES)}
        self.rail = self.yl - 1.75
        self.buses = {"bottom": lambda k: -0.45 - 0.55 * k, "top": lambda k: self.yp + 3.95 + 0.55 * k}

    def X(self, u):
        return self.A - u

    def tail(self, size):
        """Half a tail in rows of two fingers: its finger, the row width and the height of the rows."""
        w, l, ng = size
        rows = -(-ng // 2)
        return w / ng, self.kit.activ("nmos", 2 * w / ng, l, 2).width(), rows * l + (rows - 1) * 0.6

    def lower_gate(self, k):
        """Height of the lower gate above the bottom of column k."""
        w, l, ng = self.pairs[k]
        return self.kit.activ("nmos", w / ng, l, 1).width() + PAIR_SPACE[k] + self.kit.activ("nmos", w, l, ng).width() / 2

    def column_height(self, k):
        w, l, ng = self.pairs[k]
        return 2 * self.kit.activ("nmos", w, l, ng).width() + 2 * self.kit.activ("nmos", w / ng, l, 1).width() + 3 * PAIR_SPACE[k]

    def outer(self, k, depth):
        """x of a tap line outside pair column k."""
        w, l, ng = self.pairs[k]
        return self.X(PAIR_GAP) - w / ng - DEPTH[depth]

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------

    def column(self, k, y):
        """A pair half at the axis: dummy, lower device, upper device and dummy, upwards, gates towards the axis.

        The lower device keeps its source strip on top and the upper one on
        the bottom, so that the sources meet in the middle. Each drain is
        tapped at a depth of its own, for one vertical line per net outside
        the column.
        """
        w, l, ng = self.pairs[k]
        finger = w / ng
        parts = [("db", (finger, l, 1), None), ("lb", (w, l, ng), {"s": DEPTH["tail"], "d": DEPTH["lower"]}),
                 ("lt", (w, l, ng), {"s": DEPTH["tail"], "d": DEPTH["upper"]}), ("dt", (finger, l, 1), None)]
        for name, (dw, dl, dng), taps in parts:
            self.board.anchors[f"q{k}{name}"] = fet(self.kit, self.left, "nmos", dw, dl, dng, self.X(PAIR_GAP), y,
                                                    "R270", "r", taps=taps, swap=name == "lt" and dng % 2 == 1,
                                                    dummy=0.0 if taps else DEPTH["dummy"])
            y += self.kit.activ("nmos", dw, dl, dng).width() + PAIR_SPACE[k]

    def place(self):
        kit, left, middle, anchors, sizes, X = self.kit, self.left, self.middle, self.board.anchors, self.sizes, self.X
        self.column("1", self.q1)
        self.column("2", self.q2)
        self.column("3", self.q3)

        # stage 1
        w, l, ng = half_size(sizes, "xstage1.xtail")
        finger, width, _ = self.tail_rows["1"]
        anchors["tail1"] = stack(kit, left, "nmos", finger, l, ng, 2, X(TAIL_U) - width, self.q1, l + 0.6, head="top")
        anchors["sub0"] = tap(kit, left, "ptap1", self.A - 1.3, 0.3, 0.1)
        anchors["cln1"] = fet(kit, left, "nmos", *sizes["xcln1"], X(1.72), self.c1 + 0.45, "R0", "r", taps={"s": 0.45})
        anchors["eq1"] = mos(kit, middle, "nmos", *sizes["xeq1"], self.A, self.e1, "R0", "c", axis=1.5)
        anchors["cc1"] = cap(kit, left, self.w1, self.l1, X(CAP_GAP), self.y1b, "MY", "r", side=self.l1 / 2)

        # stage 2
        w, l, ng = half_size(sizes, "xstage2.xtail")
        finger, width, height = self.tail_rows["2"]
        anchors["tail2"] = stack(kit, left, "nmos", finger, l, ng, 2, X(TAIL_U) - width, self.tail2, l + 0.6,
                                 head="top")
        # the tap clears the gate head that the tail now has on top
        anchors["sub2"] = tap(kit, left, "ptap1", width, X(TAIL_U) - width, self.tail2 + height + 1.3)
        anchors["cln2"] = fet(kit, left, "nmos", *sizes["xclp2"], X(1.72), self.c2 + 0.45, "R0", "r", taps={"s": 0.45})
        anchors["eq2"] = mos(kit, middle, "nmos", *sizes["xeq2"], self.A, self.e2, "R0", "c", axis=1.5)
        anchors["cc2"] = cap(kit, left, self.w2, self.l2, X(CAP_GAP), self.y2b, "MY", "r", side=self.l2 / 2)

        # offset storage switches, beside the top plate exits
        for k, (n, p), y in (("1", ("xs1nn", "xs1np"), self.y1), ("2", ("xs2pn", "xs2pp"), self.y2)):
            # The sources leave upwards, away from the drains on the storage line.
            taps = {"d": 0.35, "s": -0.7}
            anchors["sn" + k] = fet(kit, left, "nmos", *sizes[n], X(5.9), y + EXIT + 0.35, "R0", "r", taps=taps)
            anchors["sp" + k] = fet(kit, left, "pmos", *sizes[p], X(7.35), y + EXIT + 0.35, "R0", "r", taps=taps)
            anchors["nw" + k] = tap(kit, left, "ntap1", 1.0, X(9.6), y + EXIT + 0.35)
            left.box("nwell", X(9.9), y + EXIT + 0.04, X(7.04), y + EXIT + 1.66)

        # charge dummies of the stage-1 switches, beyond the well tap, both strips on the storage line
        taps, y = {"d": 0.35, "s": 0.35}, self.y1 + EXIT + 0.35
        anchors["dp1"] = fet(kit, left, "pmos", *sizes["xd1np"], X(10.3), y, "R0", "r", taps=taps)
        anchors["dn1"] = fet(kit, left, "nmos", *sizes["xd1nn"], X(11.9), y, "R0", "r", taps=taps)
        left.box("nwell", X(11.45), y - 0.31, X(9.9), y + 1.31)

        # bleeders and loads beside the capacitors, their drains level with the top of the plate
        for k, bleeder, load, yt in (("1", "xstage1.xbldn", "xstage1.xloadn", self.y1),
                                      ("2", "xstage2.xbldp", "xstage2.xloadp", self.y2)):
            w, l, ng = sizes[bleeder]
            roof = yt - 0.9
            y0 = roof - 0.3 - (ng - 1) * BLEED_PITCH
            outer = self.block + self.row
            anchors["bld" + k] = stack(kit, left, "pmos", w / ng, l, ng, 1, X(outer), y0, BLEED_PITCH, head="bottom")
            lw, ll, lng = sizes[load]
            bottom = roof + 0.6 - ll - 0.53
            anchors["ld" + k] = mos(kit, left, "pmos", lw, ll, lng, X(outer + 2.0), bottom, "R90", "r")
            anchors["nt" + k] = tap(kit, left, "ntap1", outer + 1.26 - self.block, X(outer + 1.56), y0 - 1.9)
            left.box("nwell", X(outer + 2.0) - 0.31, y0 - 2.21, X(self.block) + 0.31, y0 - 0.59)
            left.box("nwell", X(outer) - 0.31, y0 - 2.21, X(self.block) + 0.31, roof + 0.31)
            left.box("nwell", X(outer + 2.0) - 1.01, bottom - 0.31, X(outer + 2.0) + 0.31, roof + 0.31)

        # latch
        for name, device, u, row, part in LATCH:
            anchors[name] = mos(kit, left, self.kinds[device], *sizes[device], X(u), self.yl if row == "n" else self.yp,
                                "R0", "r", swap=part == "swap")
        for name, device, u, row in BUFFER:
            anchors[name] = mos(kit, middle, self.kinds[device], *sizes[device], X(u), self.yl if row == "n" else self.yp,
                                "R0", "l")
        w, l, ng = sizes["xlatch.xtail"]
        anchors["ltail"] = mos(kit, middle, "nmos", w, l, 2 * ng, self.A, self.yl, "R0", "c")
        anchors["sub4"] = tap(kit, left, "ptap1", 1.0, X(16.1), self.yl - 1.95)
        anchors["nt3"] = tap(kit, left, "ntap1", self.A - 1.8, 0.6, self.yp + 2.2)
        left.box("nwell", 0.0, self.yp - 1.7, self.A, self.yp + 3.5)

    # --------------------------------------------------------------------------
    # Wiring of the half
    # --------------------------------------------------------------------------

    def column_x(self, name):
        """x of a gate stub, left of the device's first strip."""
        return min(self.board.ref(name + "/s:l")[1], self.board.ref(name + "/d:l")[1]) - 0.6

    def stub(self, term, lane):
        """Metal3 from a source or drain bar to its lane."""
        return [("m3", term, (term, self.lane[lane])), ("via", "m2", "m3", (term, self.lane[lane]))]

    def gate(self, name, lane):
        """Gate strap out to the left, then Metal3 to its lane."""
        x = self.column_x(name)
        return [("m1", name + "/g:l", (x, name + "/g")), ("m3", (x, name + "/g"), (x, self.lane[lane])),
                ("via", "m1", "m3", (x, name + "/g")), ("via", "m2", "m3", (x, self.lane[lane]))]

    def track(self, net, x0, x1):
        return [("m2", (x0, self.lane[net]), (x1, self.lane[net]))]

    def half_nets(self):
        A, ref, lane, rail = self.A, self.board.ref, self.lane, self.rail
        nets, feeds, self.tails = {}, {}, {}

        # pair columns: gates to the swap at the axis, sources joined outside, dummies tied
        for k in "123":
            q = "q" + k
            tail = self.outer(k, "tail")
            sources = [f"{q}{d}/{s}" for d in ("lb", "lt") for s in ("s0", "s1") if s in self.board.anchors[q + d]]
            ys = sorted(self.board.point(s)[1] for s in sources)
            nets[q + "gates"] = [("m2", q + "lb/g", (A - NEAR, q + "lb/g")), ("m2", q + "lt/g", (A - FAR, q + "lt/g"))]
            # The sources of the two halves meet at the axis below the column, above it, or at the latch tail.
            bridge = {"1": self.q1 - 0.4, "2": self.c2 - 0.7, "3": self.t3}[k]
            nets[q + "tail"] = [("m2", (tail, min(ys[0], bridge)), (tail, max(ys[-1], bridge))),
                                ("m2", (tail, bridge), (A, bridge)), *[("via", "m1", "m2", s) for s in sources]]
            nets[q + "dummies"] = [("m3", q + "db/b", q + "dt/b")]

        # stage outputs: the lower pair's drain down to the bottom plate and over
        # to the clamp and eq, the upper pair's drain across on its own track.
        # Stage 2 takes its outputs the other way round, o2p on the lower pair.
        y_tails = {"1": (self.board.point("q1lb/s0")[1] + self.board.point("q1lt/s1")[1]) / 2,
                   "2": self.c2 - 0.7}
        for k, lower, upper in (("1", "o1n", "o1p"), ("2", "o2p", "o2n")):
            x_lower, x_upper, x_tail = (self.outer(k, d) for d in ("lower", "upper", "tail"))
            c1 = self.c1 if k == "1" else self.c2
            c2 = c1 + 2.2
            y_tail = self.tails[k] = y_tails[k]
            cln = "cln" + k
            nets["tail" + k] = [("m2", (x_tail, y_tail), (f"tail{k}/d0", y_tail)),
                                ("via", "m1", "m2", (f"tail{k}/d0", y_tail))]
            nets[lower] = [("m3", f"q{k}lb/d0", (x_lower, f"cc{k}/minus"), f"cc{k}/minus"),
                           ("m2", (x_lower, c2), (A - FAR, c2)), ("via", "m2", "m3", (x_lower, c2)),
                           ("m1:0.16", cln + "/d0", (cln + "/d0", cln + "/g")), ("m1", (cln + "/d0", cln + "/g"), cln + "/g"),
                           ("m1", cln + "/g", (cln + "/g", c2)), ("via", "m1", "m2", (cln + "/g", c2)),
                           ("m2", f"eq{k}/s", (f"eq{k}/s", c2))]
            nets[upper] = [("m3", f"q{k}lt/d0", (x_upper, c1)), ("m2", (x_upper, c1), (A - NEAR, c1)),
                           ("via", "m2", "m3", (x_upper, c1)), ("via", "m1", "m2", cln + "/s0")]

        # storage nodes: switch drains, top plate exit and a Metal4 riser to the lower gate
        for k, cap_name, q in (("1", "cc1", "q2"), ("2", "cc2", "q3")):
            nets["store" + k] = [("m2", f"sp{k}/d0", f"sn{k}/d0", cap_name + "/plus"),
                                 ("via", "m1", "m2", f"sn{k}/d0"),
                                 ("m4", cap_name + "/plus", (q + "lb/g", cap_name + "/plus"), q + "lb/g")]
        nets["store1"] += [("m2", "dn1/s0", "dn1/d0", "dp1/s0", "dp1/d0", "sp1/d0"),
                           *[("via", "m1", "m2", name) for name in ("dn1/d0", "dp1/s0", "dp1/d0")]]

        # switch sources and gates
        for k, source, on, off in (("1", "vcm", "oos1a", "oos1b"), ("2", "vcml", "oos2a", "oos2b")):
            y = self.y1 if k == "1" else self.y2
            nets[source] = [("m4", f"sn{k}/s0", (TRUNK[source], f"sn{k}/s0")), ("via", "m1", "m4", f"sp{k}/s0")]
            nets[on] = [("m2", f"sn{k}/g", (f"sn{k}/g", y + EXIT + 3.3), (TRUNK[on], y + EXIT + 3.3))]
            nets[off] = [("m2", f"sp{k}/g", (f"sp{k}/g", y + EXIT + 2.7), (TRUNK[off], y + EXIT + 2.7))]
            feeds[source] = [("m4", self.board.point(f"sn{k}/s0")[1])]
            feeds[on], feeds[off] = [("m2", y + EXIT + 3.3)], [("m2", y + EXIT + 2.7)]

        # The dummy gates rise on Metal1 under the vdd feed of the well tap.
        for name, phase, rise in (("dp1", "oos1a", 3.3), ("dn1", "oos1b", 2.7)):
            nets[phase] += [("m1", name + "/g", (name + "/g", self.y1 + EXIT + rise)),
                            ("via", "m1", "m2", (name + "/g", self.y1 + EXIT + rise))]

        # latch input pair
        x_lower, x_upper = self.outer("3", "lower"), self.outer("3", "upper")
        rise = self.t3 + 0.6
        nets["xn"] = [("m3", "q3lt/d0", (x_upper, rise)), ("via", "m3", "m4", (x_upper, rise)),
                      ("m4", (x_upper, rise), (x_upper, lane["xn"])), ("via", "m2", "m4", (x_upper, lane["xn"])),
                      *self.track("xn", ref("pxn/d")[1], A - 0.45), *self.stub("xcn/s", "xn"), *self.stub("pxn/d", "xn")]
        # The lower drain passes under the storage riser on Metal2, below a grounded Metal3 patch.
        y_gate = self.board.point("q3lb/g")[1]
        nets["xq"] = [("m2", "q3lb/d0", (x_lower, y_gate + 0.8)), ("via", "m2", "m3", (x_lower, y_gate + 0.8)),
                      ("m3", (x_lower, y_gate + 0.8), (x_lower, rise)), ("via", "m3", "m4", (x_lower, rise)),
                      ("m4", (x_lower, rise), (x_lower, lane["xq"])), ("via", "m2", "m4", (x_lower, lane["xq"])),
                      *self.track("xq", x_lower, A - 1.15)]

        # latch
        nets["dn"] = [*self.track("dn", ref("pdn/d")[1], A - 0.45),
                      *self.stub("xcn/d", "dn"), *self.stub("lpn/d", "dn"), *self.stub("pdn/d", "dn"),
                      *self.gate("isn", "dn"), *self.gate("isp", "dn")]
        nets["dp"] = [*self.track("dp", self.column_x("xcn"), A - 1.15), *self.gate("xcn", "dp"), *self.gate("lpn", "dp")]
        nets["dnb"] = [*self.track("dnb", self.column_x("sbn"), ref("isn/d")[1]),
                       *self.stub("isn/d", "dnb"), *self.stub("isp/d", "dnb"),
                       *self.gate("sbn", "dnb"), *self.gate("sbp", "dnb")]
        nets["setb"] = [*self.track("setb", self.column_x("stn"), ref("sbn/d")[1]),
                        *self.stub("sbn/d", "setb"), *self.stub("sbp/d", "setb"),
                        *self.gate("stn", "setb"), *self.gate("stp", "setb")]
        # This lane is qc, on to the buffer; its mirror gives qt the same length.
        nets["qt"] = [*self.track("qt", self.column_x("bfn"), A - 0.45),
                      *self.stub("stn/d", "qt"), *self.stub("stp/d", "qt"), *self.stub("sfp/d", "qt")]
        nets["qc"] = [*self.track("qc", self.column_x("sfn"), A - 1.15), *self.gate("sfn", "qc"), *self.gate("sfp", "qc")]
        nets["sn"] = [*self.track("sn", ref("sfn/d")[1], ref("stn/s")[1]),
                      *self.stub("stn/s", "sn"), *self.stub("sfn/d", "sn")]
        nets["clk"] = [*self.track("clk", self.column_x("pxn"), A), *self.gate("pdn", "clk"), *self.gate("pxn", "clk")]

        # tails, bleeders and loads; the stage-2 dummies are tied to a source column of their tail
        sub0 = self.board.point("sub0/t")[1]
        y_tie = max(self.board.point("q2dt/b")[1], self.tail2 + 0.5)
        dummy = {k: self.outer(k, "dummy") for k in "123"}
        nets["vss"] = [("m3", "q1db/b", (dummy["1"], sub0)), ("via", "m1", "m3", (dummy["1"], sub0)),
                       ("m3", "q2dt/b", (dummy["2"], y_tie)), ("m2", (dummy["2"], y_tie), ("tail2/s1", y_tie)),
                       ("via", "m2", "m3", (dummy["2"], y_tie)), ("via", "m1", "m2", ("tail2/s1", y_tie)),
                       ("m3", "q3dt/b", (dummy["3"], rail)), ("via", "m2", "m3", (dummy["3"], rail)),
                       ("m3:0.7", (self.outer("3", "lower") - 0.2, "q3lb/g"), (dummy["3"], "q3lb/g"))]
        for column in ("s0", "s1"):
            nets["vss"] += [("m1:0.16", "tail1/" + column, ("tail1/" + column, sub0)),
                            ("m1:0.16", "tail2/" + column, ("tail2/" + column, "sub2/t"))]
        # The stage-2 tail takes its gate from the top and sits 0.6 um higher
        # than it needs to, so that vbn keeps clear of the oos1 gate feeds under
        # it: oos1a is the nearer, and what it couples more than oos1b kicks vbn
        # at the oos1 release.
        nets["vbn"] = [("m2", "tail1/g", (TRUNK["vbn"], "tail1/g")),
                       ("m4", "tail2/g", (TRUNK["vbn"], "tail2/g")), ("via", "m1", "m4", "tail2/g")]
        feeds["vbn"] = [("m2", self.board.point("tail1/g")[1]), ("m4", self.board.point("tail2/g")[1])]
        nets["vbp"], feeds["vbp"] = [], []
        nets["vdd"], feeds["vdd"] = [], [("m1", self.board.point("nt3/t")[1])]
        for k in "12":
            # the stage output on the side tab of its plate, the bleeder drains and the diode load
            ld, bld, cap_name, nt = "ld" + k, "bld" + k, "cc" + k, "nt" + k
            d_y = self.board.point(ld + "/d")[1]
            nets["load" + k] = [("m4", cap_name + "/side", (bld + "/d0", cap_name + "/side")),
                                ("via", "m1", "m4", (bld + "/d0", cap_name + "/side")),
                                ("m2", ld + "/d", (bld + "/d0", d_y)), ("m1:0.16", bld + "/d0", (bld + "/d0", d_y)),
                                ("via", "m1", "m2", (bld + "/d0", d_y)),
                                ("m1", ld + "/g", (ld + "/g", ld + "/d"), ld + "/d")]
            nets["vbp"] += [("m2", bld + "/g", (TRUNK["vbp"], bld + "/g"))]
            feeds["vbp"] += [("m2", self.board.point(bld + "/g")[1])]
            nets["vdd"] += [("m2", nt + "/t", (TRUNK["vdd"], nt + "/t")),
                            ("m3", ld + "/s", (ld + "/s", nt + "/t")), ("via", "m1", "m3", (ld + "/s", nt + "/t")),
                            ("m1:0.16", bld + "/s0", (bld + "/s0", nt + "/t")),
                            ("m2", "nw" + k + "/t", (TRUNK["vdd"], "nw" + k + "/t"))]
            feeds["vdd"] += [("m2", self.board.point(nt + "/t")[1]), ("m2", self.board.point("nw" + k + "/t")[1])]
        # A grounded Metal4 line under the core parts the vbp bus from the oos1a
        # bus on the same metal.
        y_shield = self.buses["bottom"](1)
        feeds["vss"] = [("m1", sub0), ("m4", self.board.point("sub2/t")[1]), ("m2", rail), ("m4", y_shield)]
        nets["vss"] += [("m4", (TRUNK["vss"], y_shield), (A, y_shield))]
        # Every oos1 release kicks vbp and vbn by what oos1a couples to them
        # beyond oos1b. Grounded Metal3 lines on both sides of the oos1 trunks
        # give both phases the same neighbours where they cross the bias
        # feeds, and the outer one goes on between the vbn and vbp buses. A
        # grounded Metal2 line keeps the oos1a feed off the stage-2 tail.
        y_bias, y_feeds = self.buses["bottom"](0), self.y1 + EXIT
        x_guards = (TRUNK["eqa"], 2 * TRUNK["oos1b"] - TRUNK["oos1a"])
        for x_guard in x_guards:
            nets["vss"] += [("m3", (x_guard, y_shield), (x_guard, y_feeds + 3.3)), ("via", "m3", "m4", (x_guard, y_shield))]
        nets["vss"] += [("m3", (x_guards[1], y_bias), (A, y_bias)),
                        ("m2", (TRUNK["vss"], y_feeds + 3.9), (self.X(TAIL_U), y_feeds + 3.9)),
                        ("via", "m2", "m3", (TRUNK["vss"], y_feeds + 3.9))]
        nets["vss"] += [("m4", "sub2/t", (TRUNK["vss"], "sub2/t")),
                        ("m2", (TRUNK["vss"], rail), (A - 1.0, rail)),
                        ("via", "m1", "m2", ("sub4/t", rail)),
                        ("m2", "ltail/s:l", (A - 1.0, "ltail/s")), ("m3", (A - 1.0, "ltail/s"), (A - 1.0, rail)),
                        ("via", "m2", "m3", (A - 1.0, "ltail/s")), ("via", "m2", "m3", (A - 1.0, rail)),
                        *[item for name in ("isn", "sbn", "sfn") for item in
                          (("m3", name + "/s", (name + "/s", rail)), ("via", "m2", "m3", (name + "/s", rail)))],
                        ("m1", "sub0/t:r", (A, "sub0/t"))]
        nets["vdd"] += [("m1", "nt3/t:r", (A, "nt3/t")),
                        *[item for name in ("lpn", "isp", "sbp", "stp", "sfp", "pdn", "pxn") for item in
                          (("m3", name + "/s", (name + "/s", "nt3/t")), ("via", "m1", "m3", (name + "/s", "nt3/t")))]]
        nets["eqa"] = [("m5", (A, "eq1/g"), (TRUNK["eqa"], "eq1/g")), ("via", "m1", "m5", (A, "eq1/g")),
                       ("m5", (A, "eq2/g"), (TRUNK["eqa"], "eq2/g")), ("via", "m1", "m5", (A, "eq2/g"))]
        feeds["eqa"] = [("m5", self.board.point("eq1/g")[1]), ("m5", self.board.point("eq2/g")[1])]

        # trunks along the outer edge, and their buses to the other half
        for net, lines in feeds.items():
            x, side, bus, layer = TRUNKS[net]
            ys = [y for _, y in lines]
            if side:
                y_bus = self.buses[side](bus)
                ys.append(y_bus)
                nets[net] += [(layer, (x, y_bus), (A, y_bus)), ("via", "m3", layer, (x, y_bus))]
            # eqa runs on Metal5 from end to end, over the other feeders.
            trunk = "m5" if net == "eqa" else "m3"
            nets[net] += [(trunk, (x, min(ys)), (x, max(ys))),
                          *[("via", metal, trunk, (x, y)) for metal, y in lines if metal != trunk]]
        return nets

    def center_nets(self):
        """Shapes drawn once: on the axis, and the output buffer in the left half."""
        A, lane, rail = self.A, self.lane, self.rail
        return {
            "xlatch.tail": [("m2", (A, self.t3), "ltail/d")],
            "clk": [("m3", "ltail/g", (A, lane["clk"])), ("via", "m2", "m3", (A, lane["clk"]))],
            "qc": [*self.gate("bfn", "qt"), *self.gate("bfp", "qt")],
            "hit": [("m3", "bfn/d", "bfp/d")],
            "vss": [("m3", "bfn/s", ("bfn/s", rail)), ("via", "m2", "m3", ("bfn/s", rail))],
            "vdd": [("m3", "bfp/s", ("bfp/s", "nt3/t")), ("via", "m1", "m3", ("bfp/s", "nt3/t"))],
        }

    def swaps(self):
        """Pairs of tracks exchanged at the axis: (near, far), by their heights."""
        point = self.board.point
        return [(point(f"q{k}lb/g")[1], point(f"q{k}lt/g")[1]) for k in "123"] + [(self.c1, self.c1 + 2.2), (self.c2, self.c2 + 2.2)]

    def crossings(self):
        return [(self.lane["dn"], self.lane["dp"]), (self.lane["qt"], self.lane["qc"]), (self.lane["xn"], self.lane["xq"])]

    def labels(self):
        """Ports and the inner nets that testbenches probe. A label marked "R"
        is put on the mirror image of the point, where the partner net lies."""
        A, lane = self.A, self.lane
        return [
            # net     point                                        layer   side
            ("in",    (A - 0.9, "q1lb/g"),                         "m2",   "L"),
            ("vthr",  (A - 0.9, "q1lb/g"),                         "m2",   "R"),
            ("vcm",   (EDGE + 0.2, "sn1/s0"),                      "m4",   "L"),
            ("vcml",  (EDGE + 0.2, "sn2/s0"),                      "m4",   "L"),
            ("oos1a", (EDGE + 0.2, self.y1 + EXIT + 3.3),                 "m2",   "L"),
            ("oos1b", (EDGE + 0.2, self.y1 + EXIT + 2.7),                 "m2",   "L"),
            ("oos2a", (EDGE + 0.2, self.y2 + EXIT + 3.3),                 "m2",   "L"),
            ("oos2b", (EDGE + 0.2, self.y2 + EXIT + 2.7),                 "m2",   "L"),
            ("eqa",   (TRUNK["eqa"] + 1.0, "eq1/g"),               "m5",   "L"),
            ("clk",   (A - 0.3, lane["clk"]),                      "m2",   "L"),
            ("hit",   "bfn/d",                                     "m2",   "L"),
            ("vbn",   (TRUNK["vbn"], "tail1/g"),                   "m3",   "L"),
            ("vbp",   (TRUNK["vbp"], "bld1/g"),                    "m3",   "L"),
            ("vdd",   "nt3/t:r",                                   "m1",   "L"),
            ("vss",   "sub0/t:r",                                  "m1",   "L"),
            ("o1n",   (self.outer("1", "lower"), self.c1 + 2.2),   "m2",   "L"),
            ("o1p",   (self.outer("1", "lower"), self.c1 + 2.2),   "m2",   "R"),
            ("i2n",   (A - 0.9, "q2lb/g"),                         "m2",   "L"),
            ("i2p",   (A - 0.9, "q2lb/g"),                         "m2",   "R"),
            ("o2p",   (self.outer("2", "lower"), self.c2 + 2.2),   "m2",   "L"),
            ("o2n",   (self.outer("2", "lower"), self.c2 + 2.2),   "m2",   "R"),
            ("lp",    (A - 0.9, "q3lb/g"),                         "m2",   "L"),
            ("ln",    (A - 0.9, "q3lb/g"),                         "m2",   "R"),
            ("tail1", (self.outer("1", "tail") - 1.0, self.tails["1"]), "m2",   "L"),
            ("tail2", (self.outer("2", "tail") - 1.0, self.tails["2"]), "m2",   "L"),
            ("dp",    (A - 0.45, lane["dn"]),                      "m2",   "L"),
            ("dn",    (A - 0.45, lane["dn"]),                      "m2",   "R"),
        ]


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def build():
    sizes, kinds = read_sizes(CIRCUIT)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    half = layout.create_cell(TOP + "_half")
    core = Core(sizes, kinds, layout, half, top)
    core.place()
    for net, items in core.half_nets().items():
        for item in items:
            core.board.draw(core.left, item)
    for near, far in core.swaps():
        swap(core.middle, core.A, near, far, NEAR, FAR)
    for near, far in core.crossings():
        crossing(core.middle, core.A, near, far, 0.45, 1.15)
    for net, items in core.center_nets().items():
        for item in items:
            core.board.draw(core.middle, item)
    for trans in (pya.DTrans(), pya.DTrans(pya.DTrans.M90, pya.DVector(2 * core.A, 0.0))):
        top.insert(pya.DCellInstArray(half.cell_index(), trans)).flatten(1)
    layout.delete_cell(half.cell_index())
    for net, where, layer, side in core.labels():
        x, y = core.board.point(where)
        x = 2 * core.A - x if side == "R" else x
        core.middle.box(layer + "pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        core.middle.text(layer + "pin", net, x, y)
    return layout, top


layout, top = build()
OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
box = top.dbbox()
print(f"{TOP}: {box.width():.2f} um x {box.height():.2f} um = {box.width() * box.height():.0f} um2, written to {OUT}")
