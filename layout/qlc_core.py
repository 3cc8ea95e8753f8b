# ------------------------------------------------------------------------------
# qlc_core.py      layout of the filter core from kit layers
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li1": (67, 20), "li1_label": (67, 5), "mcon": (67, 44),
    "met1": (68, 20), "met1_label": (68, 5), "via1": (68, 44), "met2": (69, 20), "met2_label": (69, 5),
    "via2": (69, 44), "met3": (70, 20), "met3_label": (70, 5), "via3": (70, 44),
    "met4": (71, 20), "met4_label": (71, 5), "capm": (89, 44), "rpm": (86, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}

# ---------------------------------------------------------------- rules
# cut size, cut space, enclosure below (across, along), enclosure above (across, along)
CUTS = {
    "mcon": ("li1", "met1", 0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    "via1": ("met1", "met2", 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "via2": ("met2", "met3", 0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    "via3": ("met3", "met4", 0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
}
METAL_WIDTH = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}
LICON       = 0.17
LICON_PITCH = 0.34
SD_LENGTH   = 0.28      # licon between two gates, 0.055 from each
SD_END      = 0.29      # outer source or drain
DIFF_END    = 0.06      # diffusion past the end of a licon column
ENDCAP      = 0.13
STRAP_GAP   = 0.16      # gate strap from the diffusion, for a licon 0.235 from P-diffusion
IMPLANT     = 0.125
WELL        = 0.18


def snap(value):
    return round(value / GRID) * GRID


@dataclass(frozen=True)
class Box:
    x1: float
    y1: float
    x2: float
    y2: float

    @property
    def cx(self):
        return 0.5 * (self.x1 + self.x2)

    @property
    def cy(self):
        return 0.5 * (self.y1 + self.y2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))


# ---------------------------------------------------------------- canvas

class Canvas:
    """One cell of the layout, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, box):
        scale = 1 / self.layout.dbu
        self.cell.shapes(self.layer(name)).insert(db.Box(round(snap(box.x1) * scale), round(snap(box.y1) * scale),
                                                          round(snap(box.x2) * scale), round(snap(box.y2) * scale)))
        return box

    def label(self, name, text, x, y):
        scale = 1 / self.layout.dbu
        self.cell.shapes(self.layer(f"{name}_label")).insert(db.Text(text, db.Trans(round(snap(x) * scale),
                                                                                     round(snap(y) * scale))))

    def pin(self, name, text, box):
        """A port: metal and its label in this cell."""
        self.box(name, box)
        self.label(name, text, box.cx, box.cy)

    def place(self, child, x, y, rotation=0, mirror=False):
        """An instance of another canvas; rotation in quarter turns, mirror about the x axis first."""
        scale = 1 / self.layout.dbu
        transform = db.Trans(rotation, mirror, round(snap(x) * scale), round(snap(y) * scale))
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), transform))

    def bbox(self):
        box = self.cell.dbbox()
        return Box(box.left, box.bottom, box.right, box.top)


# ---------------------------------------------------------------- contacts and vias

def cut_array(canvas, cut, box, along_x=True):
    """Cuts of one kind filling a box, with the metal below and above drawn over it."""
    below, above, size, space, enclose_below, enclose_above = CUTS[cut]
    margin_x = max(enclose_below[1] if along_x else enclose_below[0], enclose_above[1] if along_x else enclose_above[0])
    margin_y = max(enclose_below[0] if along_x else enclose_below[1], enclose_above[0] if along_x else enclose_above[1])
    count_x = max(1, int((box.x2 - box.x1 - 2 * margin_x - size) / (size + space) + 1e-9) + 1)
    count_y = max(1, int((box.y2 - box.y1 - 2 * margin_y - size) / (size + space) + 1e-9) + 1)
    span_x = count_x * size + (count_x - 1) * space
    span_y = count_y * size + (count_y - 1) * space
    x0, y0 = snap(box.cx - span_x / 2), snap(box.cy - span_y / 2)
    for i in range(count_x):
        for j in range(count_y):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            canvas.box(cut, Box(x, y, x + size, y + size))
    cuts = Box(x0, y0, x0 + span_x, y0 + span_y)
    for metal, enclose in ((below, enclose_below), (above, enclose_above)):
        across, along = enclose
        dx, dy = (along, across) if along_x else (across, along)
        covered = cuts.grown(dx, dy)
        canvas.box(metal, box.union(covered) if metal == below else covered)
    return cuts


def stack(canvas, box, lower, upper, along_x=True):
    """Vias from one metal up to another over the same box."""
    order = ["li1", "met1", "met2", "met3", "met4"]
    cut_name = {"li1": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}
    for metal in order[order.index(lower):order.index(upper)]:
        cut_array(canvas, cut_name[metal], box, along_x)


# ---------------------------------------------------------------- devices

@dataclass
class Mos:
    sd: list        # met1 strip of each source or drain, left to right
    gate: Box       # met1 bar over the gate strap
    diff: Box


def licon_column(canvas, x, y1, y2):
    """Licons at the kit pitch down a source or drain, li1 and mcon over them, met1 strip on top."""
    count = max(1, int((y2 - y1 - LICON) / LICON_PITCH + 1e-9) + 1)
    span = count * LICON + (count - 1) * (LICON_PITCH - LICON)
    start = snap(0.5 * (y1 + y2) - span / 2)
    for k in range(count):
        bottom = start + k * LICON_PITCH
        canvas.box("licon", Box(x - LICON / 2, bottom, x + LICON / 2, bottom + LICON))
    li = canvas.box("li1", Box(x - LICON / 2, start - 0.08, x + LICON / 2, start + span + 0.08))
    cuts = cut_array(canvas, "mcon", li, along_x=False)
    return canvas.box("met1", Box(x - 0.13, min(cuts.y1 - 0.06, li.cy - 0.165), x + 0.13, max(cuts.y2 + 0.06, li.cy + 0.165)))


def gate_strap(canvas, x1, x2, y, up=True):
    """Poly strap across the gates at y, with licons, npc, li1, mcon and a met1 bar."""
    height = LICON + 0.16
    strap = Box(x1, y, x2, y + height) if up else Box(x1, y - height, x2, y)
    width = max(strap.x2 - strap.x1, LICON + 0.10)
    strap = Box(strap.cx - width / 2, strap.y1, strap.cx + width / 2, strap.y2)
    canvas.box("poly", strap)
    count = max(1, int((width - 0.10 - LICON) / LICON_PITCH + 1e-9) + 1)
    span = count * LICON + (count - 1) * (LICON_PITCH - LICON)
    start = snap(strap.cx - span / 2)
    for k in range(count):
        left = start + k * LICON_PITCH
        canvas.box("licon", Box(left, strap.cy - LICON / 2, left + LICON, strap.cy + LICON / 2))
    row = Box(start, strap.cy - LICON / 2, start + span, strap.cy + LICON / 2)
    canvas.box("npc", row.grown(0.10))
    li = canvas.box("li1", row.grown(0.08, 0.0))
    cut_array(canvas, "mcon", li, along_x=True)
    return canvas.box("met1", Box(li.x1 - 0.03, li.cy - 0.145, li.x2 + 0.03, li.cy + 0.145)), strap


def mos(canvas, x, y, w, l, nf, kind="n", gate_up=True):
    """Fingers along x with shared diffusions, each source or drain contacted to its own met1 strip."""
    pitch = l + SD_LENGTH
    length = 2 * SD_END + nf * l + (nf - 1) * SD_LENGTH
    diff = canvas.box("diff", Box(x, y, x + length, y + w))
    canvas.box("nsdm" if kind == "n" else "psdm", diff.grown(IMPLANT))
    if kind == "p":
        canvas.box("nwell", diff.grown(WELL))

    gates = [x + SD_END + k * pitch for k in range(nf)]
    centres = [x + SD_END - 0.055 - LICON / 2] + [g + l + 0.055 + LICON / 2 for g in gates]
    strips = [licon_column(canvas, c, y + DIFF_END, y + w - DIFF_END) for c in centres]

    if gate_up:
        bar, strap = gate_strap(canvas, gates[0], gates[-1] + l, y + w + STRAP_GAP, up=True)
        for g in gates:
            canvas.box("poly", Box(g, y - ENDCAP, g + l, strap.y1 + 0.01))
    else:
        bar, strap = gate_strap(canvas, gates[0], gates[-1] + l, y - STRAP_GAP, up=False)
        for g in gates:
            canvas.box("poly", Box(g, strap.y2 - 0.01, g + l, y + w + ENDCAP))
    return Mos(strips, bar, diff)


def tap(canvas, box, kind="p"):
    """Substrate (p) or well (n) tap over a box, contacted up to met1."""
    canvas.box("tap", box)
    canvas.box("psdm" if kind == "p" else "nsdm", box.grown(IMPLANT))
    if kind == "n":
        canvas.box("nwell", box.grown(WELL))
    along_x = box.x2 - box.x1 >= box.y2 - box.y1
    inner = box.grown(-0.06, -0.06)
    pitch = LICON_PITCH
    if along_x:
        count = max(1, int((inner.x2 - inner.x1 - LICON) / pitch + 1e-9) + 1)
        span = count * LICON + (count - 1) * (pitch - LICON)
        start = snap(box.cx - span / 2)
        for k in range(count):
            canvas.box("licon", Box(start + k * pitch, box.cy - LICON / 2, start + k * pitch + LICON, box.cy + LICON / 2))
        li = canvas.box("li1", Box(start - 0.08, box.cy - LICON / 2, start + span + 0.08, box.cy + LICON / 2))
    else:
        count = max(1, int((inner.y2 - inner.y1 - LICON) / pitch + 1e-9) + 1)
        span = count * LICON + (count - 1) * (pitch - LICON)
        start = snap(box.cy - span / 2)
        for k in range(count):
            canvas.box("licon", Box(box.cx - LICON / 2, start + k * pitch, box.cx + LICON / 2, start + k * pitch + LICON))
        li = canvas.box("li1", Box(box.cx - LICON / 2, start - 0.08, box.cx + LICON / 2, start + span + 0.08))
    cut_array(canvas, "mcon", li, along_x=along_x)
    if along_x:
        return canvas.box("met1", Box(li.x1 - 0.03, li.cy - 0.145, li.x2 + 0.03, li.cy + 0.145))
    return canvas.box("met1", Box(li.cx - 0.145, li.y1 - 0.03, li.cx + 0.145, li.y2 + 0.03))


def mim(canvas, x, y, w, l):
    """cap_mim_m3_1: met3 bottom plate, capm, via3 array and the met4 top plate inside the capm edge."""
    capm = canvas.box("capm", Box(x, y, x + w, y + l))
    bottom = canvas.box("met3", capm.grown(0.14))
    inner = capm.grown(-0.14)
    size, space = 0.20, 0.20
    count_x = max(1, int((inner.x2 - inner.x1 - size) / (size + space) + 1e-9) + 1)
    count_y = max(1, int((inner.y2 - inner.y1 - size) / (size + space) + 1e-9) + 1)
    x0 = snap(capm.cx - (count_x * size + (count_x - 1) * space) / 2)
    y0 = snap(capm.cy - (count_y * size + (count_y - 1) * space) / 2)
    for i in range(count_x):
        for j in range(count_y):
            canvas.box("via3", Box(x0 + i * (size + space), y0 + j * (size + space),
                                   x0 + i * (size + space) + size, y0 + j * (size + space) + size))
    top = canvas.box("met4", capm.grown(-0.10))
    return top, bottom


RES_HEAD = 2.08
SLOT     = (0.19, 2.0)


def poly_resistor(canvas, x, y, w, l):
    """res_high_po along y: body under the 66/13 marker, a contact head at each end."""
    body = Box(x, y, x + w, y + l)
    poly = canvas.box("poly", Box(x, y - RES_HEAD, x + w, y + l + RES_HEAD))
    canvas.box("polyres", body)
    rpm = poly.grown(0.20)
    if rpm.x2 - rpm.x1 < 1.27:
        rpm = Box(poly.cx - 0.635, rpm.y1, poly.cx + 0.635, rpm.y2)
    canvas.box("rpm", rpm)
    canvas.box("npc", poly.grown(0.095))
    canvas.box("psdm", poly.grown(0.11))

    ends = []
    slots = max(1, int((w - 0.16 - SLOT[0]) / (SLOT[0] + 0.52) + 1e-9) + 1)
    span = slots * SLOT[0] + (slots - 1) * 0.52
    start = snap(body.cx - span / 2)
    for y1, y2 in ((y - SLOT[1], y), (y + l, y + l + SLOT[1])):
        for k in range(slots):
            left = start + k * (SLOT[0] + 0.52)
            canvas.box("licon", Box(left, y1, left + SLOT[0], y2))
        li = canvas.box("li1", Box(start, y1 - 0.08, start + span, y2 + 0.08))
        cut_array(canvas, "mcon", li, along_x=False)
        ends.append(canvas.box("met1", li.grown(0.06)))
    return ends
