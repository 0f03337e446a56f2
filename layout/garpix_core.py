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
    "activ": (1, 0),   "poly": (5, 0),    "cont": (6, 0),    "nwell": (31, 0),
    "m1":    (8, 0),   "v1":   (19, 0),   "m2":   (10, 0),   "v2":    (29, 0),
    "m3":    (30, 0),  "v3":   (49, 0),   "m4":   (50, 0),   "v4":    (66, 0),
    "m5":    (67, 0),  "tv1":  (125, 0),  "tm1":  (126, 0),
    "m1pin": (8, 2),   "m2pin": (10, 2),  "m3pin": (30, 2),  "m4pin": (50, 2),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUT    = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4"}

VIA       = 0.19
PAD       = 0.40    # metal round a via, above the 0.144 um2 minimum area
WIRE      = 0.30
CONT      = 0.16
GATE_GAP  = 0.30    # active edge to poly bar
BAR_S     = 0.60    # active edge to source bar
BAR_D     = 1.20    # active edge to drain bar
TAP_H     = 1.00    # ntap1 needs 1 um for its buried layer (NBL.a)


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
# with one of four orientations. Its terminals are kept as named boxes.

ORIENT = {"R0": pya.DTrans.R0, "MX": pya.DTrans.M0, "MY": pya.DTrans.M90, "R180": pya.DTrans.R180}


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


class Placed:
    def __init__(self, name, anchors):
        self.name, self.anchors = name, anchors


def put(kit, target, pcell, frame, x, y, orient, align, draw):
    """Place pcell so that its frame box lands at x (left or right edge) and y (bottom)."""
    turned = ORIENT[orient] * frame
    dx = x - (turned.right if align == "r" else turned.left)
    trans = pya.DTrans(dx, y - turned.bottom) * ORIENT[orient]
    local = trans * pya.DTrans(-frame.left, -frame.bottom)
    target.cell.insert(pya.DCellInstArray(pcell.cell_index(), local))
    anchors = draw(Drawing(target.layout, target.cell, trans))
    return {name: (layer, trans * box) for name, (layer, box) in anchors.items()}


def mos(kit, target, kind, w, l, ng, x, y, orient="R0", align="l", dummy=False, swap=False, axis=False, drain=BAR_D):
    """One MOS with a poly gate bar beyond its drain and source bars on Metal2 on the other side."""
    pcell = kit.cell(kind, w=um(w), l=um(l), ng=str(ng))
    activ = kit.boxes(pcell, "activ")[0]
    polys = [b.moved(-activ.left, -activ.bottom) for b in kit.boxes(pcell, "poly")]
    strips = [b.moved(-activ.left, -activ.bottom) for b in kit.boxes(pcell, "m1")]
    frame = activ
    h = activ.height()

    def draw(canvas):
        anchors = {}
        bar = h + GATE_GAP
        left, right = min(p.left for p in polys), max(p.right for p in polys)
        if len(polys) == 1 and right - left > 1.0:
            # A long single gate is contacted at its drain end only, to keep the poly short.
            left = right - 0.5
        if right - left < 0.5:
            middle = (left + right) / 2
            left, right = middle - 0.25, middle + 0.25
        for p in polys:
            canvas.box("poly", max(p.left, left), p.top - 0.01, min(p.right, right), bar + 0.05)
        canvas.box("poly", left, bar, right, bar + CONT + 0.14)
        count = int((right - left - 0.14 + 0.18) / (CONT + 0.18) + 1e-9)
        start = (left + right) / 2 - (count * CONT + (count - 1) * 0.18) / 2
        for k in range(count):
            canvas.box("cont", start + k * 0.34, bar + 0.07, start + k * 0.34 + CONT, bar + 0.07 + CONT)
        strap = pya.DBox(left, bar + 0.02, right, bar + 0.28)
        if dummy:
            strap = pya.DBox(min(left, strips[0].left), 0.0, max(right, strips[-1].right), bar + 0.28)
            canvas.box("m1", strap.left, strap.bottom, strap.right, strap.top)
            return {"g": ("m1", strap)}
        canvas.box("m1", strap.left, strap.bottom, strap.right, strap.top)
        anchors["g"] = ("m1", strap)
        if axis:
            # A single finger on the mirror axis takes its two sides out at
            # one height, outwards, so that it is its own mirror image.
            for role, s, out in (("s", strips[0], -1.0), ("d", strips[-1], 1.0)):
                xc, end = s.center().x, s.center().x + out * 0.75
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

    return put(kit, target, pcell, frame, x, y, orient, align, draw)


def cap(kit, target, w, l, x, y, orient="R0", align="l", exit_x=0.82):
    """MIM capacitor, top plate taken out on its upper edge at exit_x and bottom plate at its lower left."""
    pcell = kit.cell("cmim", w=um(w), l=um(l))

    def draw(canvas):
        # top plate: TopMetal1 strap, TopVia1 on a Metal5 island, down to Metal4
        top = l + 1.35
        canvas.box("tm1", exit_x - 0.82, l - 0.8, exit_x + 0.82, l + 2.0)
        canvas.square("tv1", exit_x, top, 0.42)
        canvas.box("m5", exit_x - 0.5, top - 0.5, exit_x + 0.5, top + 0.5)
        for dx in (-0.23, 0.23):
            canvas.square("v4", exit_x + dx, top, VIA)
        plus = pya.DBox(exit_x - 0.4, top - 0.3, exit_x + 0.4, top + 0.3)
        canvas.box("m4", plus.left, plus.bottom, plus.right, plus.top)

        # bottom plate: Metal5 tab below the plate, down to Metal4
        canvas.box("m5", 0.0, -2.2, 1.0, -0.3)
        for dx in (0.27, 0.73):
            for dy in (-1.37, -1.83):
                canvas.square("v4", dx, dy, VIA)
        minus = pya.DBox(0.1, -2.0, 0.9, -1.2)
        canvas.box("m4", minus.left, minus.bottom, minus.right, minus.top)
        return {"plus": ("m4", plus), "minus": ("m4", minus)}

    return put(kit, target, pcell, pya.DBox(0, 0, w, l), x, y, orient, align, draw)


def rows(kit, target, kind, w, l, ng, count, x, y, pitch, drain=BAR_D):
    """A many-fingered device as count rows stacked at pitch, right-aligned at x and joined at that end on Metal3."""
    share = [ng // count + (k < ng % count) for k in range(count)]
    parts = [mos(kit, target, kind, w * n / ng, l, n, x, y + k * pitch, "R0", "r", drain=drain)
             for k, n in enumerate(share)]
    joins = {}
    last = max(parts[0][role][1].right for role in "sd") - 0.25
    for role in "sdg":
        layer, first = parts[0][role]
        # The gate join stands clear of the last strip, so a shorter row still misses it.
        xj = last + 0.6 if role == "g" else first.right - 0.25
        ys = [p[role][1].center().y for p in parts]
        for p, yj in zip(parts, ys):
            if role == "g":
                target.box("m1", p[role][1].right - 0.1, yj - 0.13, xj, yj + 0.13)
            target.stack(p[role][0], "m3", xj, yj)
        target.box("m3", xj - WIRE / 2, ys[0] - WIRE / 2, xj + WIRE / 2, ys[-1] + WIRE / 2)
        joins[role] = ("m3", pya.DBox(xj - WIRE / 2, ys[0], xj + WIRE / 2, ys[-1]))
    return joins


def tap(kit, target, kind, length, x, y):
    height = TAP_H if kind == "ntap1" else 0.5
    pcell = kit.cell(kind, w=um(length), l=um(height))
    frame = kit.boxes(pcell, "activ")[0]
    metal = kit.boxes(pcell, "m1")[0].moved(-frame.left, -frame.bottom)
    return put(kit, target, pcell, frame, x, y, "R0", "l", lambda canvas: {"t": ("m1", metal)})


# ------------------------------------------------------------------------------
# Wires
# ------------------------------------------------------------------------------
# A point is (x, y), or "name/terminal" with an optional ":l", ":r" or ":c" for
# the end or middle of a bar, and each coordinate of (x, y) may itself be such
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


def crossing(canvas, axis, y_near, y_far, d_near, d_far):
    """Swap two nets at the axis.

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
# Left half, mirrored about x = AXIS. Each row places one drawn device, by its
# part: "all" of it, "swap" with source and drain exchanged, "half" of one that
# is split over the two halves (tails, and the quadrants of the cross-quads),
# a "dummy" with the finger of the named device, a bleeder as "rows", a "cap",
# or an "axis" device drawn once on the axis ("axis2" in two fingers).
# Positions are the lower left corner of the active area or of the MIM, or its
# lower right with align "r", or its middle with "c".

AXIS       = 36.0
A          = AXIS
CAP_EXIT   = 2.64    # top plate exit from the inner edge, under the gate of the next pair
BLEED_ROWS = 3
ROW_PITCH  = 2.6
ROW_WIDE   = (2.8, BAR_D + 0.3)    # stage-1 rows, drain bar moved off the source bar

PLACE = [
    # name    device              x          y       orient  align  part
    # stage 1
    ("tail1", "xstage1.xtail",    0.6,       2.2,    "R0",   "l",   "half"),
    ("vt1",   "xstage1.xinn",     A - 2.8,   3.0,    "R0",   "r",   "half"),
    ("in1",   "xstage1.xinp",     A - 2.8,   5.15,   "MX",   "r",   "half"),
    ("dum1b", "xstage1.xinp",     A - 5.96,  3.0,    "R0",   "r",   "dummy"),
    ("dum1t", "xstage1.xinp",     A - 5.96,  5.15,   "MX",   "r",   "dummy"),
    ("cln1",  "xcln1",            A - 9.6,   4.2,    "R0",   "r",   "all"),
    ("eq1",   "xeq1",             A,         7.7,    "R0",   "c",   "axis"),
    ("bld1",  "xstage1.xbldn",    20.0,      10.5,   "R0",   "r",   "rows"),
    ("ld1",   "xstage1.xloadn",   20.0,      18.8,   "R0",   "r",   "all"),
    ("cc1",   "xcc1n",            A - 1.35,  9.6,    "MY",   "r",   "cap"),

    # stage 2
    ("tail2", "xstage2.xtail",    0.6,       21.2,   "R0",   "l",   "half"),
    ("ip2",   "xstage2.xinp",     A - 2.8,   20.0,   "R0",   "r",   "half"),
    ("in2",   "xstage2.xinn",     A - 2.8,   21.85,  "MX",   "r",   "half"),
    ("dum2b", "xstage2.xinp",     A - 7.14,  20.0,   "R0",   "r",   "dummy"),
    ("dum2t", "xstage2.xinp",     A - 7.14,  21.85,  "MX",   "r",   "dummy"),
    ("s1p",   "xs1np",            A - 10.7,  19.2,   "MX",   "r",   "all"),
    ("s1n",   "xs1nn",            A - 9.1,   19.2,   "MX",   "r",   "all"),
    ("cln2",  "xclp2",            A - 7.5,   24.2,   "MX",   "r",   "all"),
    ("eq2",   "xeq2",             A,         24.1,   "R0",   "c",   "axis"),
    ("bld2",  "xstage2.xbldp",    20.0,      30.2,   "R0",   "r",   "rows"),
    ("ld2",   "xstage2.xloadp",   20.0,      38.0,   "R0",   "r",   "all"),
    ("cc2",   "xcc2p",            A - 1.35,  26.0,   "MY",   "r",   "cap"),

    # latch
    ("lp1",   "xlatch.xinp",      A - 2.8,   35.4,   "R0",   "r",   "half"),
    ("ln1",   "xlatch.xinn",      A - 2.8,   37.45,  "MX",   "r",   "half"),
    ("dum3b", "xlatch.xinp",      A - 4.98,  35.4,   "R0",   "r",   "dummy"),
    ("dum3t", "xlatch.xinp",      A - 4.98,  37.45,  "MX",   "r",   "dummy"),
    ("s2n",   "xs2nn",            A - 7.16,  34.15,  "MX",   "r",   "all"),
    ("s2p",   "xs2np",            A - 8.8,   34.15,  "MX",   "r",   "all"),
    ("ltail", "xlatch.xtail",     A,         41.5,   "R0",   "c",   "axis2"),
    ("xcn",   "xlatch.xcrossp",   32.6,      41.5,   "R0",   "r",   "all"),
    ("isn",   "xlatch.xisopn",    30.5,      41.5,   "R0",   "r",   "all"),
    ("sbn",   "xlatch.xrstbn",    28.6,      41.5,   "R0",   "r",   "all"),
    ("stn",   "xlatch.xrstn",     26.7,      41.5,   "R0",   "r",   "all"),
    ("sfn",   "xlatch.xrstnfb",   24.8,      41.5,   "R0",   "r",   "swap"),
    ("lpn",   "xlatch.xloadp",    32.6,      50.7,   "R0",   "r",   "all"),
    ("isp",   "xlatch.xisopp",    30.5,      50.7,   "R0",   "r",   "all"),
    ("sbp",   "xlatch.xrstbp",    28.6,      50.7,   "R0",   "r",   "all"),
    ("stp",   "xlatch.xrstp",     26.7,      50.7,   "R0",   "r",   "all"),
    ("sfp",   "xlatch.xrstfb",    24.8,      50.7,   "R0",   "r",   "all"),
    ("pdn",   "xlatch.xprep",     22.9,      50.7,   "R0",   "r",   "all"),
    ("pxn",   "xlatch.xprexp",    21.0,      50.7,   "R0",   "r",   "all"),
]

# The output buffer hangs on qc alone, so it is drawn once, at the left end.
SINGLE = [
    ("bfn",   "xlatch.xbufn",     18.4,      41.5, "R0",   "l",   "all"),
    ("bfp",   "xlatch.xbufp",     18.4,      50.7, "R0",   "l",   "all"),
]

TAPS = [
    # name    kind     x      y      length
    ("sub0",  "ptap1", 0.6,   0.1,   A - 1.8),
    ("nt1",   "ntap1", 0.6,   7.6,   19.8),
    ("sub2",  "ptap1", 0.6,   26.3,  17.8),
    ("nt2",   "ntap1", 0.6,   27.6,  19.8),
    ("sub4",  "ptap1", 20.9,  39.55, 1.0),
    ("nt3",   "ntap1", 0.6,   52.9,  A - 1.8),
]

NWELLS = [
    (0.0,   7.1,   20.4,  20.0),
    (20.4,  18.3,  A - 10.3, 20.6),
    (0.0,   27.2,  20.4,  39.05),
    (20.4,  33.8,  A - 8.4, 35.5),
    (0.0,   49.0,  A,     54.2),
]


# ------------------------------------------------------------------------------
# Wiring of the half
# ------------------------------------------------------------------------------

# Columns of Metal3 on the left edge and the bus under the capacitors, in um
VSS_X, VDD_X, VBN_X = 0.9, 1.5, 2.2
BUS1 = {"vcm": 12.0, "oos1a": 12.6, "oos1b": 13.2}
BUS2 = {"vcml": 30.8, "oos2a": 31.4, "oos2b": 32.0}
LOW  = {"vbn": -0.6, "vbp": -1.2}
LANE = dict(zip(["clk", "dn", "dp", "qt", "qc", "xn", "dnb", "setb", "sn"], [43.65 + 0.65 * k for k in range(9)]))
RAIL = 39.75   # latch vss


def column(board, name):
    """x of a gate stub, left of the device's first strip."""
    return min(board.ref(name + "/s:l")[1], board.ref(name + "/d:l")[1]) - 0.6


def stub(term, lane):
    """Metal3 from a source or drain bar to its lane."""
    return [("m3", term, (term, LANE[lane])), ("via", "m2", "m3", (term, LANE[lane]))]


def gate(board, name, lane):
    """Gate strap out to the left, then Metal3 to its lane."""
    x = column(board, name)
    return [("m1", name + "/g:l", (x, name + "/g")), ("m3", (x, name + "/g"), (x, LANE[lane])),
            ("via", "m1", "m3", (x, name + "/g")), ("via", "m2", "m3", (x, LANE[lane]))]


def lane(net, x0, x1):
    return [("m2", (x0, LANE[net]), (x1, LANE[net]))]


def half_nets(board):
    return {
        # stage 1
        "tail1": [
            ("m2", "vt1/s:r", (A, "vt1/s")),
            ("m2", "vt1/s:l", ("tail1/d:r", "vt1/s")),
            ("m3", "tail1/d:r", ("tail1/d:r", "vt1/s")),
            ("via", "m2", "m3", ("tail1/d:r", "vt1/s")),
            ("m2", "in1/s:l", (A - 9.0, "in1/s")),
            ("m3", (A - 9.0, "vt1/s"), (A - 9.0, "in1/s")),
            ("via", "m2", "m3", (A - 9.0, "vt1/s")),
            ("via", "m2", "m3", (A - 9.0, "in1/s")),
        ],
        "in": [("m2", "in1/g:r", (A - 0.45, "in1/g"))],
        "vthr": [("m2", "vt1/g:r", (A - 1.15, "vt1/g"))],
        "o1n": [
            ("m2", "in1/d:r", (A - 1.85, "in1/d")),
            ("m2", "eq1/s", (A - 1.85, "eq1/s")),
            ("m2", (A - 1.85, "cc1/minus"), (A - 1.85, "in1/d")),
            ("m4", "cc1/minus", (A - 1.85, "cc1/minus")),
            ("via", "m2", "m4", (A - 1.85, "cc1/minus")),
            ("m2", "in1/d:l", ("cln1/d", "in1/d")),
            ("m3", "cln1/d", ("cln1/d", "bld1/d:b")),
            ("via", "m2", "m3", ("cln1/d", "in1/d")),
            ("m1", "cln1/g:r", ("cln1/d", "cln1/g")),
            ("via", "m1", "m3", ("cln1/d", "cln1/g")),
            ("m2", ("bld1/d", "bld1/d:b"), ("cln1/d", "bld1/d:b")),
            ("via", "m2", "m3", ("cln1/d", "bld1/d:b")),
            ("m2", "ld1/d:r", ("bld1/d", "ld1/d")),
            ("m3", "bld1/d:t", ("bld1/d", "ld1/d")),
            ("via", "m2", "m3", ("bld1/d", "ld1/d")),
            ("m1", "ld1/g:r", ("ld1/d", "ld1/g")),
            ("m3", ("ld1/d", "ld1/g"), "ld1/d"),
            ("via", "m1", "m3", ("ld1/d", "ld1/g")),
        ],
        "o1p": [
            ("m2", "vt1/d:r", (A - 2.55, "vt1/d")),
            ("m2", "vt1/d:l", ("cln1/s", "vt1/d")),
            ("m3", ("cln1/s", "vt1/d"), "cln1/s"),
            ("via", "m2", "m3", ("cln1/s", "vt1/d")),
        ],

        # storage of stage 1, and stage 2
        "i2n": [
            ("m3", "cc1/plus", ("cc1/plus", "in2/g")),
            ("m3:0.4", ("cc1/plus", "in2/g"), ("cc1/plus", "in2/g")),
            ("via", "m1", "m3", ("cc1/plus", "in2/g")),
            ("m2", "in2/g:l", "s1p/d"),
            ("m2", ("cc1/plus", "in2/g"), (A - 1.15, "in2/g")),
        ],
        "i2p": [("m2", "ip2/g:r", (A - 0.45, "ip2/g"))],
        "vcm": [
            ("m2", "s1p/s", "s1n/s"),
            ("m3", (A - 10.3, "s1n/s"), (A - 10.3, BUS1["vcm"])),
            ("via", "m2", "m3", (A - 10.3, "s1n/s")),
            ("via", "m2", "m3", (A - 10.3, BUS1["vcm"])),
            ("m2", (A - 10.3, BUS1["vcm"]), (A, BUS1["vcm"])),
        ],
        "oos1a": [
            ("m3", "s1n/g", ("s1n/g", BUS1["oos1a"])),
            ("via", "m2", "m3", ("s1n/g", BUS1["oos1a"])),
            ("m2", ("s1n/g", BUS1["oos1a"]), (A, BUS1["oos1a"])),
        ],
        "oos1b": [
            ("m3", "s1p/g", ("s1p/g", BUS1["oos1b"])),
            ("via", "m2", "m3", ("s1p/g", BUS1["oos1b"])),
            ("m2", ("s1p/g", BUS1["oos1b"]), (A, BUS1["oos1b"])),
        ],
        "tail2": [
            ("m2", "ip2/s:r", (A, "ip2/s")),
            ("m2", "ip2/s:l", (A - 6.8, "ip2/s")),
            ("m3", (A - 6.8, "ip2/s"), (A - 6.8, "in2/s")),
            ("via", "m2", "m3", (A - 6.8, "ip2/s")),
            ("via", "m2", "m3", (A - 6.8, "in2/s")),
            ("m2", "in2/s:l", ("tail2/d:r", "in2/s")),
            ("m3", "tail2/d:r", ("tail2/d:r", "in2/s")),
            ("via", "m2", "m3", ("tail2/d:r", "in2/s")),
        ],
        "o2p": [
            ("m2", "in2/d:r", (A - 1.85, "in2/d")),
            ("m2", "eq2/s", (A - 1.85, "eq2/s")),
            ("m2", (A - 1.85, "cc2/minus"), (A - 1.85, "in2/d")),
            ("m4", "cc2/minus", (A - 1.85, "cc2/minus")),
            ("via", "m2", "m4", (A - 1.85, "cc2/minus")),
            ("m2", "in2/d:l", ("cln2/d", "in2/d")),
            ("m2:0.4", ("cln2/d", "in2/d"), ("cln2/d", "cln2/g")),
            ("m3", ("cln2/d", "cln2/g"), ("cln2/d", "bld2/d:b")),
            ("m1", "cln2/g:r", ("cln2/d", "cln2/g")),
            ("via", "m1", "m3", ("cln2/d", "cln2/g")),
            ("via", "m2", "m3", ("cln2/d", "cln2/d")),
            ("m2", ("bld2/d", "bld2/d:b"), ("cln2/d", "bld2/d:b")),
            ("via", "m2", "m3", ("cln2/d", "bld2/d:b")),
            ("m2", "ld2/d:r", ("bld2/d", "ld2/d")),
            ("m3", "bld2/d:t", ("bld2/d", "ld2/d")),
            ("via", "m2", "m3", ("bld2/d", "ld2/d")),
            ("m1", "ld2/g:r", ("ld2/d", "ld2/g")),
            ("m3", ("ld2/d", "ld2/g"), "ld2/d"),
            ("via", "m1", "m3", ("ld2/d", "ld2/g")),
        ],
        "o2n": [
            ("m2", "ip2/d:r", (A - 2.55, "ip2/d")),
            ("m2", "ip2/d:l", ("cln2/s", "ip2/d")),
            ("m3", ("cln2/s", "ip2/d"), "cln2/s"),
            ("via", "m2", "m3", ("cln2/s", "ip2/d")),
        ],

        # storage of stage 2, and latch input pair
        "lp": [
            ("m3", "cc2/plus", ("cc2/plus", "lp1/g")),
            ("m3:0.4", ("cc2/plus", "lp1/g"), ("cc2/plus", "lp1/g")),
            ("via", "m1", "m3", ("cc2/plus", "lp1/g")),
            ("m2", ("cc2/plus", "lp1/g"), "s2p/d"),
            ("m2", ("cc2/plus", "lp1/g"), (A - 0.45, "lp1/g")),
        ],
        "ln": [("m2", "ln1/g:r", (A - 1.15, "ln1/g"))],
        "vcml": [
            ("m2", "s2p/s", "s2n/s"),
            ("m3", (A - 8.4, "s2n/s"), (A - 8.4, BUS2["vcml"])),
            ("via", "m2", "m3", (A - 8.4, "s2n/s")),
            ("via", "m2", "m3", (A - 8.4, BUS2["vcml"])),
            ("m2", (A - 8.4, BUS2["vcml"]), (A, BUS2["vcml"])),
        ],
        "oos2a": [
            ("m3", "s2n/g", ("s2n/g", BUS2["oos2a"])),
            ("via", "m2", "m3", ("s2n/g", BUS2["oos2a"])),
            ("m2", ("s2n/g", BUS2["oos2a"]), (A, BUS2["oos2a"])),
        ],
        "oos2b": [
            ("m3", "s2p/g", ("s2p/g", BUS2["oos2b"])),
            ("via", "m2", "m3", ("s2p/g", BUS2["oos2b"])),
            ("m2", ("s2p/g", BUS2["oos2b"]), (A, BUS2["oos2b"])),
        ],
        "xlatch.tail": [
            ("m2", "lp1/s:r", (A, "lp1/s")),
            ("m2", "ln1/s:r", (A, "ln1/s")),
        ],

        # latch
        "xn": [
            ("m2", "lp1/d:r", (A - 2.55, "lp1/d")),
            *lane("xn", board.ref("pxn/d")[1], A - 1.85),
            ("m3", (A - 1.85, "ln1/d"), (A - 1.85, LANE["xn"])),
            ("via", "m2", "m3", (A - 1.85, LANE["xn"])),
            *stub("xcn/s", "xn"), *stub("pxn/d", "xn"),
        ],
        "xp": [("m2", "ln1/d:r", (A - 1.85, "ln1/d"))],
        "dn": [
            *lane("dn", board.ref("pdn/d")[1], A - 0.45),
            *stub("xcn/d", "dn"), *stub("lpn/d", "dn"), *stub("pdn/d", "dn"),
            *gate(board, "isn", "dn"), *gate(board, "isp", "dn"),
        ],
        "dp": [*lane("dp", column(board, "xcn"), A - 1.15), *gate(board, "xcn", "dp"), *gate(board, "lpn", "dp")],
        "dnb": [
            *lane("dnb", column(board, "sbn"), board.ref("isn/d")[1]),
            *stub("isn/d", "dnb"), *stub("isp/d", "dnb"), *gate(board, "sbn", "dnb"), *gate(board, "sbp", "dnb"),
        ],
        "setb": [
            *lane("setb", column(board, "stn"), board.ref("sbn/d")[1]),
            *stub("sbn/d", "setb"), *stub("sbp/d", "setb"), *gate(board, "stn", "setb"), *gate(board, "stp", "setb"),
        ],
        # This lane is qc, on to the buffer; its mirror gives qt the same length.
        "qt": [
            *lane("qt", column(board, "bfn"), A - 0.45),
            *stub("stn/d", "qt"), *stub("stp/d", "qt"), *stub("sfp/d", "qt"),
        ],
        "qc": [*lane("qc", column(board, "sfn"), A - 1.15), *gate(board, "sfn", "qc"), *gate(board, "sfp", "qc")],
        "sn": [*lane("sn", board.ref("sfn/d")[1], board.ref("stn/s")[1]), *stub("stn/s", "sn"), *stub("sfn/d", "sn")],
        "clk": [
            *lane("clk", column(board, "pxn"), A),
            *gate(board, "pdn", "clk"), *gate(board, "pxn", "clk"),
        ],

        # supplies and bias
        "vss": [
            ("m1", "sub0/t:r", (A, "sub0/t")),
            ("m1", "tail1/s:l", ("tail1/s:l", "sub0/t")),
            ("m1", "tail1/s:r", ("tail1/s:r", "sub0/t")),
            ("m1", "dum1b/g", ("dum1b/g", "sub0/t")),
            ("m1", "dum1t/g", "dum1b/g"),
            ("m3", (A - 7.4, "dum1t/g"), (A - 7.4, "dum2b/g")),
            ("via", "m1", "m3", (A - 7.4, "dum1t/g")),
            ("via", "m1", "m3", (A - 7.4, "dum2b/g")),
            ("m1", "dum2t/g", "dum2b/g"),
            ("m3", (VSS_X, "sub0/t"), (VSS_X, "sub2/t")),
            ("via", "m1", "m3", (VSS_X, "sub0/t")),
            ("via", "m2", "m3", (VSS_X, "tail1/s")),
            ("via", "m2", "m3", (VSS_X, "tail2/s")),
            ("via", "m1", "m3", (VSS_X, "sub2/t")),
            ("m3", (VSS_X, "sub2/t"), (VSS_X, RAIL)),
            ("via", "m2", "m3", (VSS_X, RAIL)),
            ("m2", (VSS_X, RAIL), (A - 2.9, RAIL)),
            ("via", "m1", "m2", ("sub4/t", RAIL)),
            ("m2", "ltail/s:l", (A - 2.9, "ltail/s")),
            ("m3", (A - 2.9, "ltail/s"), (A - 2.9, RAIL)),
            ("via", "m2", "m3", (A - 2.9, "ltail/s")),
            ("via", "m2", "m3", (A - 2.9, RAIL)),
            ("m3", "isn/s", ("isn/s", RAIL)), ("via", "m2", "m3", ("isn/s", RAIL)),
            ("m3", "sbn/s", ("sbn/s", RAIL)), ("via", "m2", "m3", ("sbn/s", RAIL)),
            ("m3", "sfn/s", ("sfn/s", RAIL)), ("via", "m2", "m3", ("sfn/s", RAIL)),
            ("m1", "dum3t/g", "dum3b/g"),
            ("m2", ("dum3t/g:r", "dum3t/g"), ("dum3t/g:r", RAIL)),
            ("via", "m1", "m2", ("dum3t/g:r", "dum3t/g")),
        ],
        "vdd": [
            ("m3", (VDD_X, "nt1/t"), (VDD_X, "nt3/t")),
            ("via", "m1", "m3", (VDD_X, "nt1/t")),
            ("via", "m1", "m3", (VDD_X, "nt2/t")),
            ("via", "m1", "m3", (VDD_X, "nt3/t")),
            ("m3", "bld1/s:b", ("bld1/s", "nt1/t")),
            ("via", "m1", "m3", ("bld1/s", "nt1/t")),
            ("m3", "ld1/s", ("ld1/s", "nt1/t")),
            ("via", "m1", "m3", ("ld1/s", "nt1/t")),
            ("m3", "bld2/s:b", ("bld2/s", "nt2/t")),
            ("via", "m1", "m3", ("bld2/s", "nt2/t")),
            ("m3", "ld2/s", ("ld2/s", "nt2/t")),
            ("via", "m1", "m3", ("ld2/s", "nt2/t")),
            ("m1", "nt3/t:r", (A, "nt3/t")),
            *[item for name in ("lpn", "isp", "sbp", "stp", "sfp", "pdn", "pxn")
              for item in (("m3", name + "/s", (name + "/s", "nt3/t")), ("via", "m1", "m3", (name + "/s", "nt3/t")))],
        ],
        "vbn": [
            ("m3", (VBN_X, LOW["vbn"]), (VBN_X, "tail2/g")),
            ("via", "m1", "m3", (VBN_X, "tail1/g")),
            ("via", "m1", "m3", (VBN_X, "tail2/g")),
            ("via", "m2", "m3", (VBN_X, LOW["vbn"])),
            ("m2", (VBN_X, LOW["vbn"]), (A, LOW["vbn"])),
        ],
        "vbp": [
            ("m3", "bld1/g:t", "bld2/g:b"),
            ("m3", "bld1/g:b", ("bld1/g", LOW["vbp"])),
            ("via", "m2", "m3", ("bld1/g", LOW["vbp"])),
            ("m2", ("bld1/g", LOW["vbp"]), (A, LOW["vbp"])),
        ],
    }


def center_nets(board):
    """Shapes drawn once: on the axis, and the output buffer in the right half."""
    return {
        "eqa": [("m5", "eq1/g", "eq2/g")],
        "xlatch.tail": [
            ("m5", (A, "lp1/s"), "ltail/d"),
            ("via", "m2", "m5", (A, "lp1/s")),
            ("via", "m2", "m5", (A, "ln1/s")),
        ],
        "clk": [("m3", "ltail/g", (A, LANE["clk"])), ("via", "m2", "m3", (A, LANE["clk"]))],
        "qc": [*gate(board, "bfn", "qt"), *gate(board, "bfp", "qt")],
        "hit": [("m3", "bfn/d", "bfp/d")],
        "vss": [("m3", "bfn/s", ("bfn/s", RAIL)), ("via", "m2", "m3", ("bfn/s", RAIL))],
        "vdd": [("m3", "bfp/s", ("bfp/s", "nt3/t")), ("via", "m1", "m3", ("bfp/s", "nt3/t"))],
    }


def crossings():
    # (near net, far net, near end, far end) from the axis
    return [
        ("in1/g", "vt1/g", 0.45, 1.15),
        ("in1/d", "vt1/d", 1.85, 2.55),
        ("ip2/g", "in2/g", 0.45, 1.15),
        ("in2/d", "ip2/d", 1.85, 2.55),
        ("lp1/g", "ln1/g", 0.45, 1.15),
        ("ln1/d", "lp1/d", 1.85, 2.55),
        (LANE["dn"], LANE["dp"], 0.45, 1.15),
        (LANE["qt"], LANE["qc"], 0.45, 1.15),
    ]


# Ports and the inner nets that testbenches probe. A label marked "R" is put on
# the mirror image of the point, where the partner net lies.
LABELS = [
    # net     point                       layer   side
    ("in",    "in1/g:r",                  "m2",   "L"),
    ("vthr",  "in1/g:r",                  "m2",   "R"),
    ("vcm",   (A - 0.3, BUS1["vcm"]),     "m2",   "L"),
    ("vcml",  (A - 0.3, BUS2["vcml"]),    "m2",   "L"),
    ("eqa",   "eq1/g",                    "m1",   "L"),
    ("oos1a", (A - 0.3, BUS1["oos1a"]),   "m2",   "L"),
    ("oos1b", (A - 0.3, BUS1["oos1b"]),   "m2",   "L"),
    ("oos2a", (A - 0.3, BUS2["oos2a"]),   "m2",   "L"),
    ("oos2b", (A - 0.3, BUS2["oos2b"]),   "m2",   "L"),
    ("clk",   (A - 0.3, LANE["clk"]),     "m2",   "L"),
    ("hit",   "bfn/d",                    "m2",   "L"),
    ("vbn",   (A - 0.3, LOW["vbn"]),      "m2",   "L"),
    ("vbp",   (A - 0.3, LOW["vbp"]),      "m2",   "L"),
    ("vdd",   "nt3/t:r",                  "m1",   "L"),
    ("vss",   "sub0/t:r",                 "m1",   "L"),
    ("o1n",   "in1/d:r",                  "m2",   "L"),
    ("o1p",   "in1/d:r",                  "m2",   "R"),
    ("i2n",   ("cc1/plus", "in2/g"),      "m2",   "L"),
    ("i2p",   ("cc1/plus", "in2/g"),      "m2",   "R"),
    ("o2p",   "in2/d:r",                  "m2",   "L"),
    ("o2n",   "in2/d:r",                  "m2",   "R"),
    ("lp",    ("cc2/plus", "lp1/g"),      "m2",   "L"),
    ("ln",    ("cc2/plus", "lp1/g"),      "m2",   "R"),
    ("tail1", "vt1/s:r",                  "m2",   "L"),
    ("tail2", "ip2/s:r",                  "m2",   "L"),
    ("dp",    (A - 0.45, LANE["dn"]),     "m2",   "L"),
    ("dn",    (A - 0.45, LANE["dn"]),     "m2",   "R"),
]


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def part_size(sizes, device, part):
    w, l, ng = sizes[device]
    if part == "half":
        return (w / 2, l, ng // 2) if ng % 2 == 0 else (w / 2, l, ng)
    if part == "axis2":
        # Two fingers with the drain between them on the axis, so the device is its own mirror image.
        return w, l, 2 * ng
    if part == "dummy":
        half = part_size(sizes, device, "half")
        return half[0] / half[2], l, 1
    return w, l, ng


def build():
    sizes, kinds = read_sizes(CIRCUIT)

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    half = layout.create_cell(TOP + "_half")
    kit, board = Kit(layout), Board()
    left, middle = Drawing(layout, half), Drawing(layout, top)

    # devices
    for (name, device, x, y, orient, align, part), target in [(row, left) for row in PLACE] + [(row, middle) for row in SINGLE]:
        if part.startswith("axis"):
            target = middle
        if device not in sizes:
            raise LayoutError(f"no device {device} in the netlist")
        if part == "cap":
            w, l, _ = sizes[device]
            board.anchors[name] = cap(kit, target, w, l, x, y, orient, align, exit_x=CAP_EXIT)
            continue
        if part == "rows":
            w, l, ng = sizes[device]
            pitch, drain = ROW_WIDE if name == "bld1" else (ROW_PITCH, BAR_D)
            board.anchors[name] = rows(kit, target, kinds[device], w, l, ng, BLEED_ROWS, x, y, pitch, drain)
            continue
        w, l, ng = part_size(sizes, device, part)
        if align == "c":
            x, align = x - (ng * (l + 0.38) + 0.30) / 2, "l"
        board.anchors[name] = mos(kit, target, kinds[device], w, l, ng, x, y, orient, align,
                                  dummy=part == "dummy", axis=part == "axis", swap=part == "swap")
    for name, kind, x, y, length in TAPS:
        board.anchors[name] = tap(kit, left, kind, length, x, y)
    for x0, y0, x1, y1 in NWELLS:
        left.box("nwell", x0, y0, x1, y1)

    # wires
    for net, items in half_nets(board).items():
        for item in items:
            board.draw(left, item)
    for near, far, d_near, d_far in crossings():
        level = lambda where: where if isinstance(where, float) else board.point(where)[1]
        crossing(middle, A, level(near), level(far), d_near, d_far)
    for net, items in center_nets(board).items():
        for item in items:
            board.draw(middle, item)

    # the two halves
    for trans in (pya.DTrans(), pya.DTrans(pya.DTrans.M90, pya.DVector(2 * A, 0.0))):
        top.insert(pya.DCellInstArray(half.cell_index(), trans)).flatten(1)
    layout.delete_cell(half.cell_index())

    # labels
    for net, where, layer, side in LABELS:
        x, y = board.point(where)
        x = 2 * A - x if side == "R" else x
        middle.box(layer + "pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        middle.text(layer + "pin", net, x, y)
    return layout, top


layout, top = build()
OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
box = top.dbbox()
print(f"{TOP}: {box.width():.2f} um x {box.height():.2f} um = {box.width() * box.height():.0f} um2, written to {OUT}")
