# ------------------------------------------------------------------------------
# qlc_core.py      layout of the filter core from kit layers
# ------------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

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
LICON       = 0.17
LICON_PITCH = 0.34
SD_LENGTH   = 0.28      # licon between two gates, 0.055 from each
SD_END      = 0.29      # outer source or drain
DIFF_END    = 0.06      # diffusion past the end of a licon column
ENDCAP      = 0.13
STRAP_GAP   = 0.16      # gate strap from the diffusion, for a licon 0.235 from P-diffusion
IMPLANT     = 0.125
WELL        = 0.18
TAP_END     = 0.12      # tap past the end licons of a strip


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


def hbar(x1, x2, y, height):
    return Box(min(x1, x2), y - height / 2, max(x1, x2), y + height / 2)


def vbar(x, y1, y2, width):
    return Box(x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def spanning(x1, y1, x2, y2):
    return Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def flipped(box):
    """The box mirrored about the centre line x = 0."""
    return Box(-box.x2, box.y1, -box.x1, box.y2)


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


def mos_length(l, nf=1):
    return 2 * SD_END + nf * l + (nf - 1) * SD_LENGTH


def mos(canvas, x, y, w, l, nf, kind="n", gate_up=True):
    """Fingers along x with shared diffusions, each source or drain contacted to its own met1 strip."""
    pitch = l + SD_LENGTH
    diff = canvas.box("diff", Box(x, y, x + mos_length(l, nf), y + w))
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
    length = box.x2 - box.x1 if along_x else box.y2 - box.y1
    # A narrow strip needs 0.12 of tap past its end licons (licon.7).
    count = max(1, int((length - 2 * TAP_END - LICON) / LICON_PITCH + 1e-9) + 1)
    span = count * LICON + (count - 1) * (LICON_PITCH - LICON)
    start = snap((box.cx if along_x else box.cy) - span / 2)
    for k in range(count):
        low = start + k * LICON_PITCH
        canvas.box("licon", Box(low, box.cy - LICON / 2, low + LICON, box.cy + LICON / 2) if along_x
                   else Box(box.cx - LICON / 2, low, box.cx + LICON / 2, low + LICON))
    if along_x:
        li = canvas.box("li1", Box(start - 0.08, box.cy - LICON / 2, start + span + 0.08, box.cy + LICON / 2))
    else:
        li = canvas.box("li1", Box(box.cx - LICON / 2, start - 0.08, box.cx + LICON / 2, start + span + 0.08))
    cut_array(canvas, "mcon", li, along_x=along_x)
    if along_x:
        return canvas.box("met1", Box(li.x1 - 0.03, li.cy - 0.145, li.x2 + 0.03, li.cy + 0.145))
    return canvas.box("met1", Box(li.cx - 0.145, li.y1 - 0.03, li.cx + 0.145, li.y2 + 0.03))


def mim(canvas, x, y, w, l):
    """cap_mim_m3_1: met3 bottom plate, capm, via3 array and the met4 top plate inside the capm edge."""
    capm = canvas.box("capm", Box(x, y, x + w, y + l))
    bottom = canvas.box("met3", capm.grown(0.14))
    # met4 stops 0.10 inside capm and must hold 0.065 round each via3.
    inner = capm.grown(-0.165)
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


# ---------------------------------------------------------------- unit
BANK_PLATE        = 3.315
BANK_PLATE_EDGE   = 4.09      # inner capm edges; keeps the tank lines 0.5 clear of the supply tracks
BANK_PLATE_Y      = -0.53
BANK_PITCH   = 4.155     # capm.2a between the plates of neighbouring units
SWITCH_W     = 2.25
PULL_W       = 0.42
BANK_L       = 0.15
SWITCH_X     = -0.795
CLUSTER_X    = -1.795    # left pull devices; the right ones are sided
PULL_Y      = 1.83
TAP_BAND     = (0.72, 1.53)
INNER_X      = 1.215
OUTER_X      = 1.645
LOWER_JOIN   = (-0.02, 0.12)
UPPER_JOIN   = (2.13, 2.27)
DROP         = (0.625, 1.625)
INNER_ISLAND       = 0.25
ON_LINE      = (2.43, 2.72)
OFF_LINE     = (-0.47, -0.18)
LINE_REACH   = 2.64
VSS_STUB     = (0.98, 1.27)
VDD_STUB     = (0.065, 0.355)

# ---------------------------------------------------------------- tracks
BANK_TRACK        = 0.26
VIA_END      = 0.16
BIT_X        = (0.2, 0.6, 1.645, 2.045, 2.445)   # on at -x, off at +x
VSS_X        = 2.92
VDD_X        = 3.32
BANK_ORDER        = (4,) * 8 + (3,) * 4 + (2,) * 2 + (1, 0, 1) + (2,) * 2 + (3,) * 4 + (4,) * 8

# ---------------------------------------------------------------- driver
DRIVER_PITCH = 2.86
DRIVER_Y     = 0.5
CODE_U       = (0.0, 0.26)
OFF_U        = (1.23, 1.49)
ON_U         = (2.46, 2.72)
FIRST_U      = 0.38
SECOND_U     = 1.61
N_BOTTOM     = -2.45
P_TOP        = 2.85
LINE_V       = (-2.635, 3.035)
WELL_V       = (0.67, 3.67)
BANK_RAIL         = 0.29
BAR_GAP      = 0.3
BANK_UNIT_Y       = 16.4


def sided(box, side):
    return box if side < 0 else flipped(box)


def track_via(canvas, x, y):
    """A track_via from a met1 line to a met2 track, with the track's pad."""
    canvas.box("via1", Box(x - 0.075, y - 0.075, x + 0.075, y + 0.075))
    canvas.box("met2", Box(x - BANK_TRACK / 2, y - VIA_END, x + BANK_TRACK / 2, y + VIA_END))


# ---------------------------------------------------------------- unit

def draw_bank_unit(layout):
    unit = Canvas(layout, "bank_unit")
    switch = mos(unit, SWITCH_X, 0, SWITCH_W, BANK_L, 3, "n", gate_up=True)

    for side in (-1, 1):
        x = CLUSTER_X if side < 0 else -CLUSTER_X - (2 * SD_END + BANK_L)
        pull_up = mos(unit, x, 0, PULL_W, BANK_L, 1, "n", gate_up=False)
        pull_down = mos(unit, x, PULL_Y, PULL_W, BANK_L, 1, "n", gate_up=True)
        inner, outer = (1, 0) if side < 0 else (0, 1)

        # inner node column, via stack and plate
        if side < 0:
            column = Box(-INNER_X - 0.13, LOWER_JOIN[0], -INNER_X + 0.13, pull_down.sd[inner].y2)
        else:
            column = Box(INNER_X - 0.13, pull_up.sd[inner].y1, INNER_X + 0.13, UPPER_JOIN[1])
        unit.box("met1", column)
        drop = Box(column.x1, DROP[0], column.x2, DROP[1])
        stack(unit, drop, "met1", "met4", along_x=False)
        unit.box("met3", sided(Box(-INNER_X - INNER_ISLAND, DROP[0], -INNER_X + INNER_ISLAND, DROP[1]), side))
        unit.box("met4", sided(Box(-BANK_PLATE_EDGE - 0.5, drop.cy - 0.365, -INNER_X + 0.165, drop.cy + 0.365), side))
        mim(unit, -BANK_PLATE_EDGE - BANK_PLATE if side < 0 else BANK_PLATE_EDGE, BANK_PLATE_Y, BANK_PLATE, BANK_PLATE)

        # substrate tap on the pull-down source
        band = tap(unit, sided(Box(-OUTER_X - 0.17, TAP_BAND[0], -OUTER_X + 0.17, TAP_BAND[1]), side), "p")
        source = pull_down.sd[outer]
        unit.box("met1", Box(source.x1, band.y1, source.x2, source.y2))
        unit.box("met1", sided(Box(-VSS_X - VIA_END, VSS_STUB[0], -OUTER_X, VSS_STUB[1]), side))

        # pull-up drain to vdd
        unit.box("met1", sided(Box(-VDD_X - VIA_END, VDD_STUB[0], -OUTER_X, VDD_STUB[1]), side))

    # inner_p joined below the switch, inner_n above it
    for k in (0, 2):
        strip = switch.sd[k]
        unit.box("met1", Box(strip.x1, LOWER_JOIN[0], strip.x2, strip.y1))
    unit.box("met1", Box(-INNER_X - 0.13, LOWER_JOIN[0], switch.sd[2].x2, LOWER_JOIN[1]))
    for k in (1, 3):
        strip = switch.sd[k]
        unit.box("met1", Box(strip.x1, strip.y2, strip.x2, UPPER_JOIN[1]))
    unit.box("met1", Box(switch.sd[1].x1, UPPER_JOIN[0], INNER_X + 0.13, UPPER_JOIN[1]))

    # shared nsdm
    # The device implants would stand 0.02 apart (nsdm.1 asks 0.38), so one H-shaped nsdm covers
    # the switch and both pull rows and leaves the taps out.
    for box in (switch.diff, Box(CLUSTER_X, 0, -CLUSTER_X, PULL_W), Box(CLUSTER_X, PULL_Y, -CLUSTER_X, PULL_Y + PULL_W)):
        unit.box("nsdm", box.grown(0.125))

    # on and off lines
    unit.box("met1", Box(-LINE_REACH, ON_LINE[0], LINE_REACH, ON_LINE[1]))
    unit.box("met1", Box(-LINE_REACH, OFF_LINE[0], LINE_REACH, OFF_LINE[1]))
    return unit


# ---------------------------------------------------------------- driver

def draw_bank_driver(layout):
    """Both inverters of one bit, drawn upright (u, v) and placed a quarter turn anticlockwise."""
    driver = Canvas(layout, "bank_driver")
    first_n = mos(driver, FIRST_U, N_BOTTOM, 0.42, BANK_L, 1, "n", gate_up=True)
    second_n = mos(driver, SECOND_U, N_BOTTOM, 1.0, BANK_L, 1, "n", gate_up=True)
    first_p = mos(driver, FIRST_U, P_TOP - 0.84, 0.84, BANK_L, 1, "p", gate_up=False)
    second_p = mos(driver, SECOND_U, P_TOP - 2.0, 2.0, BANK_L, 1, "p", gate_up=False)

    # code, off and on lines
    for u1, u2 in (CODE_U, OFF_U, ON_U):
        driver.box("met1", Box(u1, LINE_V[0], u2, LINE_V[1]))

    # sources to the rails
    for device in (first_n, second_n):
        strip = device.sd[0]
        driver.box("met1", Box(strip.x1, -VSS_X, strip.x2, strip.y2))
    for device in (first_p, second_p):
        strip = device.sd[0]
        driver.box("met1", Box(strip.x1, strip.y1, strip.x2, VDD_X))

    # drains and gates to their lines
    for device, line in ((first_n, OFF_U), (first_p, OFF_U), (second_n, ON_U), (second_p, ON_U)):
        strip = device.sd[1]
        driver.box("met1", Box(strip.x2 - 0.01, strip.y1, line[0] + 0.01, strip.y2))
    for device, line in ((first_n, CODE_U), (first_p, CODE_U), (second_n, OFF_U), (second_p, OFF_U)):
        bar = device.gate
        driver.box("met1", Box(line[1] - 0.01, bar.y1, bar.x1 + 0.01, bar.y2))
    return driver


# ---------------------------------------------------------------- bank

def draw_bank(layout):
    bank = Canvas(layout, "cap_bank")
    unit = draw_bank_unit(layout)
    driver = draw_bank_driver(layout)

    rows = [DRIVER_Y + bit * DRIVER_PITCH for bit in range(5)]
    slots = [BANK_UNIT_Y + k * BANK_PITCH for k in range(len(BANK_ORDER))]
    rows_top = rows[-1] + ON_U[1]
    top = slots[-1] + BANK_PLATE_Y + BANK_PLATE + 0.34

    # drivers, bit 0 lowest, with the vdd rail left and the vss rail right
    for y in rows:
        bank.place(driver, 0, y, rotation=1)
    bank.box("nwell", Box(-WELL_V[1], DRIVER_Y - 0.5, -WELL_V[0], rows_top + 0.2))
    bank.box("nsdm", Box(-N_BOTTOM - 1.125, DRIVER_Y - 0.125, -N_BOTTOM + 0.125, rows_top - 0.255))
    bank.box("psdm", Box(-P_TOP - 0.125, DRIVER_Y - 0.125, -(P_TOP - 2.0) + 0.125, rows_top - 0.255))
    tap(bank, Box(VSS_X - 0.17, DRIVER_Y - 0.3, VSS_X + 0.17, rows_top + 0.3), "p")
    tap(bank, Box(-VDD_X - 0.17, DRIVER_Y - 0.3, -VDD_X + 0.17, rows_top), "n")
    vss_rail = bank.box("met1", Box(VSS_X - BANK_RAIL / 2, 0, VSS_X + BANK_RAIL / 2, rows_top + BAR_GAP + BANK_RAIL))
    vdd_rail = bank.box("met1", Box(-VDD_X - BANK_RAIL / 2, 0, -VDD_X + BANK_RAIL / 2, rows_top))
    for y in rows:
        track_via(bank, VSS_X, y + OFF_U[0])
        track_via(bank, -VDD_X, y + OFF_U[0])

    # supply bars join the tracks of both sides
    vss_bar = bank.box("met1", Box(-VSS_X - VIA_END, rows_top + BAR_GAP, VSS_X + VIA_END, rows_top + BAR_GAP + BANK_RAIL))
    vdd_bar = bank.box("met1", Box(-VDD_X - VIA_END, vss_bar.y2 + 0.14, VDD_X + VIA_END, vss_bar.y2 + 0.14 + BANK_RAIL))
    for side in (-1, 1):
        track_via(bank, side * VSS_X, vss_bar.cy)
        track_via(bank, side * VDD_X, vdd_bar.cy)

    # units, MSB outermost
    last = {}
    for bit, y in zip(BANK_ORDER, slots):
        bank.place(unit, 0, y)
        track_via(bank, -BIT_X[bit], y + sum(ON_LINE) / 2)
        track_via(bank, BIT_X[bit], y + sum(OFF_LINE) / 2)
        for side in (-1, 1):
            track_via(bank, side * VSS_X, y + sum(VSS_STUB) / 2)
            track_via(bank, side * VDD_X, y + sum(VDD_STUB) / 2)
        last[bit] = y

    # met2 tracks
    def track(x, y1, y2):
        bank.box("met2", Box(x - BANK_TRACK / 2, y1 - VIA_END, x + BANK_TRACK / 2, y2 + VIA_END))

    pins = {}
    for bit, x in enumerate(BIT_X):
        on, off, code = (rows[bit] + sum(line) / 2 for line in (ON_U, OFF_U, CODE_U))
        track_via(bank, -x, on)
        track_via(bank, x, off)
        track_via(bank, -x, code)
        track(-x, on, last[bit] + sum(ON_LINE) / 2)
        track(x, off, last[bit] + sum(OFF_LINE) / 2)
        track(-x, VIA_END, code)
        pins[f"fcode{bit}"] = ("met2", Box(-x - BANK_TRACK / 2, 0, -x + BANK_TRACK / 2, 0.5))
    track(-VSS_X, vss_bar.cy, slots[-1] + sum(VSS_STUB) / 2)
    track(VSS_X, VIA_END, slots[-1] + sum(VSS_STUB) / 2)
    track(-VDD_X, VIA_END, slots[-1] + sum(VDD_STUB) / 2)
    track(VDD_X, vdd_bar.cy, slots[-1] + sum(VDD_STUB) / 2)

    # tank lines, which are also the bottom plates
    for name, side in (("tankp", -1), ("tankn", 1)):
        strip = spanning(side * (BANK_PLATE_EDGE - 0.14), 0, side * (BANK_PLATE_EDGE + BANK_PLATE + 0.14), top)
        pins[name] = ("met3", bank.box("met3", strip))
    pins["vdd"] = ("met1", Box(vdd_rail.x1, 0, vdd_rail.x2, 0.5))
    pins["vss"] = ("met1", Box(vss_rail.x1, 0, vss_rail.x2, 0.5))
    return bank, pins


# ---------------------------------------------------------------- test cell


# ---------------------------------------------------------------- pair
QUAD_FINGER  = 4.5
QUAD_LENGTH  = 0.25
QUAD_GAP     = 0.36      # each strap clears the other letter's end caps
QUAD_GATES   = "DAABBBBAAD"
QUAD_COLUMNS = ("tail", "tail", "tankp", "tail", "tankn", "tail", "tankn", "tail", "tankp", "tail", "tail")
TAIL_BAR     = 1.5
TANK_PLATE   = 1.0
QUAD_TANK_PAD     = (4.0, 5.0)

# ---------------------------------------------------------------- DAC
DAC_SINK         = (5.0, 1.0)    # w, l of each unit device
DAC_CASCODE      = (2.5, 0.5)
DAC_SWITCH       = (1.0, 0.15)
DAC_PITCH   = 2.5
DIFF_SPACE   = 0.27
DAC_TAP    = 0.3
DAC_TAP_GAP      = 0.3
DAC_RING_GAP     = 0.65      # keeps the ring's psdm 0.38 from the unit taps
DAC_Y       = 1.2       # unit origin above the block's lower edge

# unit frame, from the sink bottom
DAC_UPPER_Y      = 6.3
BRIDGE       = (5.85, 6.11)
TAIL_BUS     = (5.1, 6.1)
NBIAS_BUS    = (-0.525, -0.125)
NCAS_TRACK   = (8.925, 9.325)
ENABLE_Y     = 9.55
ENABLE_PITCH  = 0.5
ENABLE_WIDTH  = 0.3
ENABLES      = ("vdd", "qcode0", "qcode1", "qcode2", "qcode3")
DAC_ORDER    = ("dummy", 3, 3, 3, 3, 2, 2, 1, "base", 0, "base", 1, 2, 2, 3, 3, 3, 3, "dummy")
STUB_TOP     = ENABLE_Y + (len(ENABLES) - 1) * ENABLE_PITCH + ENABLE_WIDTH


def turned(box, x, y):
    """A box of a child placed a quarter turn clockwise at (x, y)."""
    return Box(box.y1 + x, -box.x2 + y, box.y2 + x, -box.x1 + y)


# ---------------------------------------------------------------- pair

def draw_quad(layout):
    """The pair as one ABBA row with a dummy gate at each end, fingers along y."""
    quad = Canvas(layout, "qlc_negm_quad")
    pitch = QUAD_LENGTH + SD_LENGTH
    count = len(QUAD_GATES)
    left = -(2 * SD_END + count * QUAD_LENGTH + (count - 1) * SD_LENGTH) / 2
    diff = quad.box("diff", Box(left, 0, -left, QUAD_FINGER))
    quad.box("nsdm", diff.grown(IMPLANT))

    gates = [left + SD_END + k * pitch for k in range(count)]
    centres = [left + SD_END - 0.055 - LICON / 2] + [g + QUAD_LENGTH + 0.055 + LICON / 2 for g in gates]
    strips = [licon_column(quad, c, DIFF_END, QUAD_FINGER - DIFF_END) for c in centres]

    # xm_p (A) strapped above to tankn, xm_n (B) below to tankp
    top_y, bottom_y = QUAD_FINGER + QUAD_GAP, -QUAD_GAP
    above, above_strap = gate_strap(quad, gates[1], gates[-2] + QUAD_LENGTH, top_y, up=True)
    below, below_strap = gate_strap(quad, gates[1], gates[-2] + QUAD_LENGTH, bottom_y, up=False)
    for index, (g, letter) in enumerate(zip(gates, QUAD_GATES)):
        if letter == "A":
            quad.box("poly", Box(g, -ENDCAP, g + QUAD_LENGTH, above_strap.y1 + 0.01))
        elif letter == "B":
            quad.box("poly", Box(g, below_strap.y2 - 0.01, g + QUAD_LENGTH, QUAD_FINGER + ENDCAP))
        else:
            (high, high_strap), (low, low_strap) = (gate_strap(quad, g, g + QUAD_LENGTH, y, up)
                                                    for y, up in ((top_y, True), (bottom_y, False)))
            quad.box("poly", Box(g, low_strap.y2 - 0.01, g + QUAD_LENGTH, high_strap.y1 + 0.01))
            outer = strips[0] if index == 0 else strips[-1]
            quad.box("met1", Box(outer.x1, low.y1, outer.x2, high.y2))

    # drains to their own side, so each tank meets the other letter's gates
    for strip, net in zip(strips, QUAD_COLUMNS):
        if net == "tankp":
            quad.box("met1", Box(strip.x1, below.y1, strip.x2, strip.y2))
        elif net == "tankn":
            quad.box("met1", Box(strip.x1, strip.y1, strip.x2, above.y2))

    # tail bar across the sources
    middle = QUAD_FINGER / 2
    tail = quad.box("met2", Box(strips[0].x1, middle - TAIL_BAR / 2, strips[-1].x2, middle + TAIL_BAR / 2))
    for strip, net in zip(strips, QUAD_COLUMNS):
        if net == "tail":
            cut_array(quad, "via1", Box(strip.x1, tail.y1, strip.x2, tail.y2), along_x=False)
    cut_array(quad, "via2", tail)

    # tank plates up to met3
    tankp = quad.box("met1", Box(below.x1, below.y1 - TANK_PLATE, below.x2, below.y2))
    tankn = quad.box("met1", Box(above.x1, above.y1, above.x2, above.y2 + TANK_PLATE))
    for plate in (tankp, tankn):
        stack(quad, plate, "met1", "met3")
    return quad, {"tankp": tankp, "tankn": tankn, "half": -left}


# ---------------------------------------------------------------- DAC unit

def draw_slice(layout, name, dummy=False):
    """One tail unit: sink, cascode and switch in series beside a substrate tap."""
    unit = Canvas(layout, name)
    ground = tap(unit, Box(0, 0, DAC_TAP, DAC_SINK[0]))
    sink = mos(unit, DAC_TAP + DAC_TAP_GAP, 0, *DAC_SINK, 1, gate_up=False)
    cascode = mos(unit, sink.diff.x2 - mos_length(DAC_CASCODE[1]), DAC_UPPER_Y, *DAC_CASCODE, 1)
    switch = mos(unit, cascode.diff.x1 - DIFF_SPACE - mos_length(DAC_SWITCH[1]), DAC_UPPER_Y, *DAC_SWITCH, 1)
    source, drain = sink.sd
    tail, cas_switch = switch.sd
    cas_cascode = cascode.sd[0]

    # series wiring
    unit.box("met1", Box(ground.x1, sink.diff.cy - 0.5, source.x2, sink.diff.cy + 0.5))
    unit.box("met1", Box(ground.x1, NBIAS_BUS[0] - 0.5, ground.x2, ground.y2))
    unit.box("met1", Box(drain.x1, drain.y2 - 0.3, drain.x2, cascode.sd[1].y1 + 0.3))
    unit.box("met1", Box(cas_switch.x1, BRIDGE[0], cas_cascode.x2, BRIDGE[1]))
    for strip in (cas_switch, cas_cascode):
        unit.box("met1", Box(strip.x1, BRIDGE[0], strip.x2, strip.y1 + 0.3))
    low = unit.box("met1", Box(tail.x1, TAIL_BUS[0] + 0.15, tail.x2, tail.y1 + 0.3))

    if not dummy:
        cut_array(unit, "via1", Box(low.x1, low.y1, low.x2, TAIL_BUS[1] - 0.05), along_x=False)
        cut_array(unit, "via1", sink.gate)
        cut_array(unit, "via1", cascode.gate)
        stub = unit.box("met1", Box(switch.gate.cx - 0.13, switch.gate.y1, switch.gate.cx + 0.13, STUB_TOP))
        return unit, {"width": sink.diff.x2, "upper": switch.diff.union(cascode.diff), "stub": stub}

    # dummy ties, every terminal on vss so that LVS drops the devices
    unit.box("met1", Box(ground.x1, ground.y1, ground.x2, low.y2))
    unit.box("met1", Box(ground.x1, sink.gate.y1, sink.gate.x1 + 0.2, sink.gate.y2))
    unit.box("met1", Box(tail.x1, tail.y2 - 0.2, tail.x2, switch.gate.y1 + 0.1))
    unit.box("met1", Box(cas_cascode.x1, cas_cascode.y2 - 0.2, cas_cascode.x2, cascode.gate.y2))
    unit.box("met1", Box(cas_cascode.x1, cascode.gate.y1, cascode.gate.x2, cascode.gate.y2))
    plate = unit.box("met2", Box(low.x1, low.y1, drain.x2, TAIL_BUS[1] - 0.05))
    for strip in (low, drain):
        cut_array(unit, "via1", Box(strip.x1, plate.y1, strip.x2, plate.y2), along_x=False)
    cut_array(unit, "via1", Box(cas_switch.x2 + 0.05, BRIDGE[0], cas_cascode.x1 - 0.05, BRIDGE[1]))
    return unit, {}


def tap_row(canvas, box):
    """A substrate tap along x with its met1 run out to both ends."""
    metal = tap(canvas, box)
    canvas.box("met1", Box(box.x1, metal.y1, box.x2, metal.y2))
    return box


def tap_column(canvas, x, lower, upper):
    """A substrate tap along y between two tap rows, joined to both in met1 and psdm."""
    box = Box(x, lower.y2 + DAC_TAP_GAP, x + DAC_TAP, upper.y1 - DAC_TAP_GAP)
    metal = tap(canvas, box)
    canvas.box("met1", Box(metal.x1, lower.cy - 0.145, metal.x2, upper.cy + 0.145))
    canvas.box("psdm", Box(box.x1, lower.y1, box.x2, upper.y2).grown(IMPLANT))


# ---------------------------------------------------------------- block

def draw_tail(layout):
    """The pair over its tail DAC, with the tail joined inside, and the pins of the cell."""
    block = Canvas(layout, "qlc_negm_tail_block")
    pins = {}

    # DAC row, bit 0 in the middle, base units beside it, dummies at the ends
    active, marks = draw_slice(layout, "qlc_tail_slice")
    dummy, _ = draw_slice(layout, "qlc_tail_dummy", dummy=True)
    width, upper, stub = marks["width"], marks["upper"], marks["stub"]
    half = (len(DAC_ORDER) - 1) / 2
    origins = [(k - half) * DAC_PITCH - width / 2 for k in range(len(DAC_ORDER))]
    edge = half * DAC_PITCH + width / 2 + DAC_RING_GAP + DAC_TAP
    for x, code in zip(origins, DAC_ORDER):
        block.place(dummy if code == "dummy" else active, x, DAC_Y)

    # substrate ring
    bottom = tap_row(block, Box(-edge, 0, edge, DAC_TAP))
    row = tap_row(block, Box(-edge, DAC_Y + STUB_TOP + DAC_TAP_GAP, edge, DAC_Y + STUB_TOP + DAC_TAP_GAP + DAC_TAP))
    for x in (-edge, edge - DAC_TAP):
        tap_column(block, x, bottom, row)
    pins["vss"] = ("met1", Box(-edge, bottom.cy - 0.145, -edge + 1.0, bottom.cy + 0.145))

    # One nsdm strip covers the upper row, because the gaps between units are narrower than nsdm spacing.
    block.box("nsdm", Box(origins[0] + upper.x1, DAC_Y + upper.y1, origins[-1] + upper.x2,
                          DAC_Y + upper.y2).grown(IMPLANT))

    # buses and tracks
    tail = block.box("met2", Box(origins[1], DAC_Y + TAIL_BUS[0], origins[-2] + width, DAC_Y + TAIL_BUS[1]))
    for name, (y1, y2) in (("nbias", NBIAS_BUS), ("ncas", NCAS_TRACK)):
        line = block.box("met2", Box(-edge, DAC_Y + y1, edge, DAC_Y + y2))
        pins[name] = ("met2", Box(-edge, line.y1, -edge + 1.0, line.y2))
    tracks = []
    for k, name in enumerate(ENABLES):
        y = DAC_Y + ENABLE_Y + k * ENABLE_PITCH
        tracks.append(block.box("met2", Box(-edge, y, edge, y + ENABLE_WIDTH)))
        pins[name] = ("met2", Box(-edge, y, -edge + 1.0, y + ENABLE_WIDTH))
    for x, code in zip(origins, DAC_ORDER):
        if code != "dummy":
            track = tracks[0 if code == "base" else code + 1]
            cut_array(block, "via1", Box(x + stub.x1, track.y1, x + stub.x2, track.y2))

    # pair above the DAC, turned so that tankp is on the left
    quad, plates = draw_quad(layout)
    pair_y = row.y2 + DAC_TAP_GAP + plates["half"]
    block.place(quad, -QUAD_FINGER / 2, pair_y, rotation=3)
    tankp = turned(plates["tankp"], -QUAD_FINGER / 2, pair_y)
    tankn = turned(plates["tankn"], -QUAD_FINGER / 2, pair_y)

    crown_y = pair_y + plates["half"] + DAC_TAP_GAP
    reach = tankn.x2 + DAC_TAP_GAP + DAC_TAP
    crown = tap_row(block, Box(-reach, crown_y, reach, crown_y + DAC_TAP))
    for x in (-reach, reach - DAC_TAP):
        tap_column(block, x, row, crown)

    # tail trunk from the DAC bus to the pair
    cut_array(block, "via2", Box(-TAIL_BAR / 2, tail.y1, TAIL_BAR / 2, tail.y2))
    pins["tail"] = ("met3", block.box("met3", Box(-TAIL_BAR / 2, tail.y1, TAIL_BAR / 2, pair_y)))

    # tank pads
    pad_width, pad_height = QUAD_TANK_PAD
    pins["tankp"] = ("met3", block.box("met3", Box(tankp.x2 - pad_width, pair_y - pad_height / 2,
                                                   tankp.x2, pair_y + pad_height / 2)))
    pins["tankn"] = ("met3", block.box("met3", Box(tankn.x1, pair_y - pad_height / 2,
                                                   tankn.x1 + pad_width, pair_y + pad_height / 2)))
    return block, pins


# ---------------------------------------------------------------- test cell


# ---------------------------------------------------------------- input pair
GM_FINGER        = 5.0       # one finger
GM_L        = 0.25
ISLAND_PITCH  = 1.8
ROW_PITCH     = 6.4
GM_ROWS          = ["ABABA", "BABAB", "BABAB", "ABABA"]
PAIR_TRACK_H  = 0.32      # via1 and via2 enclosure only, to keep the drains light
GM_TRACK_Y       = {"drain_b": 0.6, "source_b": 1.85, "source_a": 3.1, "drain_a": 4.35}
GM_RING_GAP      = 0.5
GM_TAP         = 0.34

# ---------------------------------------------------------------- trunks, centre to edge
TRUNK_W       = 0.5
GM_TANK_X        = 7.1
GATE_X        = 8.1
SOURCE_X      = 9.1
NCAS_X        = 10.35
NBIAS_X       = 11.2

# ---------------------------------------------------------------- cascodes and sinks
SIDE_X        = 11.7      # inner end of the rows
SIDE_Y        = 23.3
SIDE_GAP      = 0.4
GM_CASCODE       = dict(w=4.0, l=0.5, nf=12)
GM_SINK          = dict(w=8.0, l=1.0, nf=8)
SIDE_ROWS     = ["tap", ("sink", True), ("sink", False), "tap", ("sink", True),
                 ("cascode", True), ("cascode", False), "tap"]
CAS_X         = 23.65

# ---------------------------------------------------------------- passives and buses
MIM_SIZE      = 22.0
MIM_X         = 3.6       # inner capm edge
GATE_RES      = dict(w=0.69, l=21.0)
GATE_RES_X    = 1.5
GATE_RES_Y    = 2.08
DEGEN_RES     = dict(w=5.73, l=3.65)
DEGEN_Y       = 29.5
NCAS_Y        = 33.55
GM_PAIR_Y        = 34.4
TRACK_H       = 0.5
BUS_H         = 0.4
PIN_H         = 0.8
GM_TANK_PAD      = 1.0


def unit_mos(layout, name, w, l, nf, gate_up, plate=False):
    """One diffusion island. A plate shorts a dummy's gate, source and drain on met1."""
    canvas = Canvas(layout, name)
    device = mos(canvas, 0, 0, w, l, nf, "n", gate_up)
    if plate:
        outline = device.gate.union(device.sd[0]).union(device.sd[-1])
        canvas.box("met1", Box(device.sd[0].x1, outline.y1, device.sd[-1].x2, outline.y2))
    return canvas, device


def degen_resistor(layout):
    """Drawn along y and placed a quarter turn round, so src_n lands left and src_p right."""
    canvas = Canvas(layout, "gm_degen")
    w, l = DEGEN_RES["w"], DEGEN_RES["l"]
    heads = poly_resistor(canvas, -w / 2, -l / 2, w, l)
    for head in heads:
        cut_array(canvas, "via1", head, along_x=False)
    return canvas, heads[1].cy


# ---------------------------------------------------------------- input pair

def input_pair(layout):
    """Common-centroid pair: A (xm_p) drains right to tankn, B (xm_n) drains left to tankp."""
    canvas = Canvas(layout, "gm_pair")
    up, island = unit_mos(layout, "gm_island_up", GM_FINGER, GM_L, 2, True)
    down, island_down = unit_mos(layout, "gm_island_down", GM_FINGER, GM_L, 2, False)
    dummy_up, dummy = unit_mos(layout, "gm_dummy_up", GM_FINGER, GM_L, 1, True, plate=True)
    dummy_down, _ = unit_mos(layout, "gm_dummy_down", GM_FINGER, GM_L, 1, False, plate=True)
    length, dummy_length = island.diff.x2, dummy.diff.x2
    gap = ISLAND_PITCH - length
    row_left = -2 * ISLAND_PITCH - length / 2 - gap - dummy_length
    ring_x = -row_left + GM_RING_GAP

    for row, pattern in enumerate(GM_ROWS):
        y = row * ROW_PITCH
        islands = {"A": [], "B": []}
        for k, letter in enumerate(pattern):
            x = (k - 2) * ISLAND_PITCH - length / 2
            canvas.place(up if letter == "A" else down, x, y)
            islands[letter].append(x)

        # dummies, tied to the ring
        left_x, right_x = row_left, -row_left - dummy_length
        canvas.place(dummy_up, left_x, y)
        canvas.place(dummy_down, right_x, y)
        canvas.box("met1", hbar(-ring_x - GM_TAP / 2, left_x + dummy.sd[0].x2, y + GM_FINGER / 2, TRACK_H))
        canvas.box("met1", hbar(ring_x + GM_TAP / 2, right_x + dummy.sd[-1].x1, y + GM_FINGER / 2, TRACK_H))

        for letter, side in (("A", 1), ("B", -1)):
            xs = islands[letter]
            edge = {"drain": GM_TANK_X, "source": SOURCE_X}

            # drain and source tracks
            for role, columns in (("drain", [1]), ("source", [0, 2])):
                track_y = y + GM_TRACK_Y[f"{role}_{letter.lower()}"]
                strips = [island.sd[c].moved(x, y) for x in xs for c in columns]
                end = side * (edge[role] + TRUNK_W / 2)
                start = min(s.x1 for s in strips) if side > 0 else max(s.x2 for s in strips)
                track = canvas.box("met2", hbar(start, end, track_y, PAIR_TRACK_H))
                for strip in strips:
                    cut_array(canvas, "via1", Box(strip.x1, track.y1, strip.x2, track.y2), along_x=False)
                cut_array(canvas, "via2", vbar(side * edge[role], track.y1, track.y2, TRUNK_W))

            # gate line, out on met2 from the outermost bar
            bars = [(island if letter == "A" else island_down).gate.moved(x, y) for x in xs]
            canvas.box("met1", Box(bars[0].x1, bars[0].y1, bars[-1].x2, bars[0].y2))
            outer = bars[-1] if side > 0 else bars[0]
            cut_array(canvas, "via1", outer, along_x=True)
            end = side * (GATE_X + TRUNK_W / 2)
            canvas.box("met2", Box(min(outer.cx, end), outer.y1, max(outer.cx, end), outer.y2))
            cut_array(canvas, "via2", Box(side * GATE_X - TRUNK_W / 2, outer.y1, side * GATE_X + TRUNK_W / 2, outer.y2))

    # substrate ring
    overhang = island.gate.y2 - GM_FINGER + 0.02
    bottom = -overhang - SIDE_GAP - GM_TAP
    top = (len(GM_ROWS) - 1) * ROW_PITCH + GM_FINGER + overhang + SIDE_GAP
    rails = [tap(canvas, Box(-ring_x - GM_TAP, bottom, ring_x + GM_TAP, bottom + GM_TAP)),
             tap(canvas, Box(-ring_x - GM_TAP, top, ring_x + GM_TAP, top + GM_TAP))]
    for side in (-1, 1):
        inner = side * (ring_x + GM_TAP / 2)
        tap(canvas, vbar(inner, bottom + GM_TAP + 0.3, top - 0.3, GM_TAP))
        canvas.box("met1", vbar(inner, rails[0].y1, rails[1].y2, 0.29))
        canvas.box("psdm", vbar(inner, bottom - 0.125, top + GM_TAP + 0.125, GM_TAP + 0.25))

    # one implant over the rows, as the islands stand closer than nsdm spacing
    canvas.box("nsdm", Box(row_left - 0.125, -0.125, -row_left + 0.125, (len(GM_ROWS) - 1) * ROW_PITCH + GM_FINGER + 0.125))
    facts = {"rail_y": rails[0].cy, "ring_x": ring_x + GM_TAP / 2, "gate_top": island.gate.y2}
    return canvas, facts


# ---------------------------------------------------------------- gm_half of the block

def side_column(canvas):
    """Sinks under cascodes, left of the pair, with their rails and bias risers."""
    rows, taps = [], []
    previous_top = SIDE_Y - SIDE_GAP
    for item in SIDE_ROWS:
        if item == "tap":
            y0 = previous_top + SIDE_GAP
            length = max(mos_length(GM_SINK["l"], GM_SINK["nf"]), mos_length(GM_CASCODE["l"], GM_CASCODE["nf"]))
            box = Box(-SIDE_X - length, y0, -SIDE_X, y0 + GM_TAP)
            taps.append(tap(canvas, box))
            previous_top = box.y2
            continue
        kind, gate_up = item
        size = GM_SINK if kind == "sink" else GM_CASCODE
        below = 0.13 if gate_up else 0.49
        above = 0.49 if gate_up else 0.13
        y0 = previous_top + SIDE_GAP + below
        device = mos(canvas, -SIDE_X - mos_length(size["l"], size["nf"]), y0, size["w"], size["l"], size["nf"], "n", gate_up)
        rows.append((kind, gate_up, device))
        previous_top = y0 + size["w"] + above

    # outer tap, joining the rails
    outer_x = -SIDE_X - max(mos_length(GM_SINK["l"], GM_SINK["nf"]), mos_length(GM_CASCODE["l"], GM_CASCODE["nf"])) - SIDE_GAP - 0.05 - GM_TAP / 2
    tap(canvas, vbar(outer_x, taps[0].y2 + 0.35, taps[-1].y1 - 0.35, GM_TAP))
    canvas.box("met1", vbar(outer_x, taps[0].y1, taps[-1].y2, 0.29))
    canvas.box("psdm", vbar(outer_x, taps[0].cy - 0.3, taps[-1].cy + 0.3, GM_TAP + 0.25))
    for rail in taps:
        canvas.box("met1", Box(outer_x - 0.145, rail.y1, rail.x2, rail.y2))
        canvas.box("psdm", Box(outer_x, rail.cy - GM_TAP / 2 - 0.125, rail.x1 + 0.5, rail.cy + GM_TAP / 2 + 0.125))

    # sink sources to the rail beside them, drains to the cas trunk
    cas_tracks, source_tracks = [], []
    for kind, gate_up, device in rows:
        diff = device.diff
        if kind == "sink":
            rail = min(taps, key=lambda t: abs(t.cy - (diff.y1 if gate_up else diff.y2)))
            for strip in device.sd[0::2]:
                canvas.box("met1", Box(strip.x1, min(strip.y1, rail.cy), strip.x2, max(strip.y2, rail.cy)))
            cas_tracks.append((diff.cy, device.sd[1::2]))
        else:
            # The source track sits at 2.7 so that it clears the pair's top source_b
            # track by the met2 spacing where both land on the source trunk.
            cas_tracks.append((diff.y1 + 1.0, device.sd[0::2]))
            source_tracks.append((diff.y1 + 2.7, device.sd[1::2]))
    for tracks, trunk_x in ((cas_tracks, -CAS_X), (source_tracks, -SOURCE_X)):
        for track_y, strips in tracks:
            ends = [trunk_x - TRUNK_W / 2, trunk_x + TRUNK_W / 2, strips[0].x1, strips[-1].x2]
            track = canvas.box("met2", Box(min(ends), track_y - TRACK_H / 2, max(ends), track_y + TRACK_H / 2))
            for strip in strips:
                cut_array(canvas, "via1", Box(strip.x1, track.y1, strip.x2, track.y2), along_x=False)
            cut_array(canvas, "via2", vbar(trunk_x, track.y1, track.y2, TRUNK_W))
    canvas.box("met3", vbar(-CAS_X, cas_tracks[0][0] - TRACK_H / 2, cas_tracks[-1][0] + TRACK_H / 2, TRUNK_W))

    # nbias: sink band and third sink bar, down the nbias riser
    sinks = [device for kind, _, device in rows if kind == "sink"]
    cascodes = [device for kind, _, device in rows if kind == "cascode"]
    band = Box(sinks[0].gate.x1, sinks[0].gate.y1, sinks[0].gate.x2, sinks[1].gate.y2)
    canvas.box("met1", band)
    nbias_y = band.cy
    for bar in (band, sinks[2].gate):
        canvas.box("met1", Box(bar.x2 - 0.3, bar.y1, -NBIAS_X + BUS_H / 2, bar.y2))
        cut_array(canvas, "via1", vbar(-NBIAS_X, bar.y1, bar.y2, BUS_H))
    canvas.box("met2", vbar(-NBIAS_X, band.y1, sinks[2].gate.y2, BUS_H))
    canvas.box("met2", Box(-NBIAS_X - BUS_H / 2, nbias_y - BUS_H / 2, 0, nbias_y + BUS_H / 2))

    # ncas: cascode band, down the ncas riser
    band = Box(cascodes[0].gate.x1, cascodes[0].gate.y1, cascodes[0].gate.x2, cascodes[1].gate.y2)
    canvas.box("met1", band)
    canvas.box("met1", Box(band.x2 - 0.3, band.y1, -NCAS_X + TRUNK_W / 2, band.y2))
    stack(canvas, Box(-NCAS_X - TRUNK_W / 2, band.y1, -NCAS_X + TRUNK_W / 2, band.y2), "met1", "met3", along_x=False)
    canvas.box("met3", vbar(-NCAS_X, NCAS_Y - BUS_H / 2, band.y2, TRUNK_W))
    cut_array(canvas, "via2", Box(-NCAS_X - TRUNK_W / 2, NCAS_Y - BUS_H / 2, -NCAS_X + TRUNK_W / 2, NCAS_Y + BUS_H / 2))
    canvas.box("met2", Box(-NCAS_X - TRUNK_W / 2, NCAS_Y - BUS_H / 2, 0, NCAS_Y + BUS_H / 2))
    return taps, nbias_y, source_tracks[-1][0]


def gm_half(layout, pair, degen_head):
    """Left gm_half (xm_n side): MIM, gate resistor, cascode, sink and the pair's trunks."""
    canvas = Canvas(layout, "gm_half")
    plate, bottom = mim(canvas, -MIM_X - MIM_SIZE, 0.14, MIM_SIZE, MIM_SIZE)

    # gate resistor, vcm end at the bottom
    w, l = GATE_RES["w"], GATE_RES["l"]
    vcm_head, gate_head = poly_resistor(canvas, -GATE_RES_X - w / 2, GATE_RES_Y, w, l)
    cut_array(canvas, "via1", gate_head, along_x=False)
    canvas.box("met2", hbar(gate_head.cx, -GATE_X - TRUNK_W / 2, gate_head.cy, TRACK_H))
    cut_array(canvas, "via2", vbar(-GATE_X, gate_head.cy - TRACK_H / 2, gate_head.cy + TRACK_H / 2, TRUNK_W))

    taps, nbias_y, top_source_y = side_column(canvas)

    # trunks of the pair
    row_top = GM_PAIR_Y + (len(GM_ROWS) - 1) * ROW_PITCH
    top = taps[-1].y2
    tank = canvas.box("met3", vbar(-GM_TANK_X, GM_PAIR_Y + GM_TRACK_Y["drain_b"] - PAIR_TRACK_H / 2, top, TRUNK_W))
    canvas.box("met3", vbar(-GATE_X, bottom.y2 - 0.5, row_top + pair["gate_top"], TRUNK_W))
    canvas.box("met3", vbar(-SOURCE_X, DEGEN_Y - TRACK_H / 2,
                            max(top_source_y, row_top + GM_TRACK_Y["source_b"]) + TRACK_H / 2, TRUNK_W))
    canvas.box("met2", hbar(-degen_head, -SOURCE_X - TRUNK_W / 2, DEGEN_Y, TRACK_H))
    cut_array(canvas, "via2", vbar(-SOURCE_X, DEGEN_Y - TRACK_H / 2, DEGEN_Y + TRACK_H / 2, TRUNK_W))

    # vss from the side rails to the pair ring
    middle = taps[1]
    canvas.box("met1", Box(middle.x2 - 0.3, middle.y1, -pair["ring_x"], middle.y2))

    pad = canvas.box("met3", Box(tank.cx - GM_TANK_PAD / 2, top - GM_TANK_PAD, tank.cx + GM_TANK_PAD / 2, top))

    parts = {"plate": plate, "vcm_head": vcm_head, "tank": pad,
             "vss": taps[-1], "nbias_y": nbias_y}
    return canvas, parts


# ---------------------------------------------------------------- block

def draw_gm(layout):
    block = Canvas(layout, "gm")
    pair, facts = input_pair(layout)
    degen, degen_head = degen_resistor(layout)
    left, parts = gm_half(layout, facts, degen_head)
    block.place(left, 0, 0)
    block.place(left, 0, 0, rotation=2, mirror=True)
    block.place(pair, 0, GM_PAIR_Y)
    block.place(degen, 0, DEGEN_Y, rotation=1)

    # vcm across the gate resistors' feet
    head = parts["vcm_head"]
    vcm = block.box("met1", Box(head.x1, head.y1, -head.x1, head.y1 + 0.4))

    # substrate spine between the gate resistors, up to the pair ring
    spine = tap(block, Box(-GM_TAP / 2, vcm.y2 + 0.5, GM_TAP / 2, GATE_RES_Y + GATE_RES["l"]))
    block.box("met1", Box(spine.x1, spine.y1, spine.x2, GM_PAIR_Y + facts["rail_y"]))

    # bias risers down the centre line, nbias on met2 and ncas on met3 to cross the buses
    nbias = block.box("met2", Box(-0.8, vcm.y1, -0.4, parts["nbias_y"] + BUS_H / 2))
    ncas = block.box("met3", Box(0.4, vcm.y1, 0.8, NCAS_Y + BUS_H / 2))
    cut_array(block, "via2", Box(0.4, NCAS_Y - BUS_H / 2, 0.8, NCAS_Y + BUS_H / 2))

    plate = parts["plate"]
    inn = Box(plate.x1, plate.y1, plate.x2, plate.y1 + 2.0)
    pins = {
        "inp":   ("met4", flipped(inn)),
        "inn":   ("met4", inn),
        "tankp": ("met3", parts["tank"]),
        "tankn": ("met3", flipped(parts["tank"])),
        "vcm":   ("met1", vcm),
        "nbias": ("met2", Box(nbias.x1, nbias.y1, nbias.x2, nbias.y1 + PIN_H)),
        "ncas":  ("met3", Box(ncas.x1, ncas.y1, ncas.x2, ncas.y1 + PIN_H)),
        "vss":   ("met1", parts["vss"]),
    }
    return block, pins


# ---------------------------------------------------------------- core floorplan
BANK_Y       = 24.0      # bank above the pair and DAC, fcode and supply lines in between
PC_SIDE      = 10.71     # C_PC, two plates
PC_EDGE      = 7.685     # inner capm edge; the bottom plate meets the tank line edge to edge, as in the bank
PC_GAP       = 2.0
GM_GAP       = 4.0       # C_PC capm to the input stage's met3 (capm.11)
TANK         = (3.95, 7.545)
PORT_X       = -33.0
TRUNK        = {"nbias": -31.0, "ncas": -30.0, "vdd": -29.0, "vss": -28.0}
GAP_LINES    = {"vss": 20.7, "vdd": 21.15, "fcode0": 21.6, "fcode1": 22.05, "fcode2": 22.5, "fcode3": 22.95,
                "fcode4": 23.4}
TOP_LINES    = {"vcm": 1.0, "nbias": 1.8, "ncas": 2.6}     # above the input stage
LINE         = 0.29


def wire(canvas, metal, width, *points):
    """Manhattan segments through the given points, squared off at the corners."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        segment = hbar(x1, x2, y1, width) if y1 == y2 else vbar(x1, y1, y2, width)
        canvas.box(metal, segment.grown(width / 2, 0) if y1 == y2 else segment.grown(0, width / 2))


def via_at(canvas, x, y, lower, upper, size=0.6, along_x=True):
    stack(canvas, Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2), lower, upper, along_x)


def draw_core(layout):
    core = Canvas(layout, "qlc_core")
    tail, tail_pins = draw_tail(layout)
    bank, bank_pins = draw_bank(layout)
    gm, gm_pins = draw_gm(layout)

    # blocks
    core.place(tail, 0, 0)
    core.place(bank, 0, BANK_Y)
    bank_top = BANK_Y + bank.bbox().y2
    pc_y = bank_top + PC_GAP
    gm_bottom = pc_y + PC_SIDE + GM_GAP
    gm_y = gm_bottom + gm.bbox().y2
    core.place(gm, 0, gm_y, mirror=True)

    def from_gm(box):
        return Box(box.x1, gm_y - box.y2, box.x2, gm_y - box.y1)

    # C_PC: each plate's bottom joins its own tank line and a met4 bar takes its top
    # over to the other line, stopping 0.3 short of the other plate's top.
    tank_lines = {"tankp": Box(-TANK[1], 0, -TANK[0], 0), "tankn": Box(TANK[0], 0, TANK[1], 0)}
    for side, other, bridge in ((-1, "tankn", (1.3, 4.3)), (1, "tankp", (7.3, 10.3))):
        top, _ = mim(core, -PC_EDGE - PC_SIDE if side < 0 else PC_EDGE, pc_y, PC_SIDE, PC_SIDE)
        span = (top.x1, PC_EDGE - 0.3) if side < 0 else (0.3 - PC_EDGE, top.x2)
        bar = core.box("met4", Box(span[0], pc_y + bridge[0], span[1], pc_y + bridge[1]))
        line = tank_lines[other]
        cut_array(core, "via3", Box(max(line.x1, bar.x1), bar.y1, min(line.x2, bar.x2), bar.y2))

    # tank lines: met3 from the pads of the pair to the input stage, met4 from the bottom edge to the bank
    pads = {name: tail_pins[name][1] for name in ("tankp", "tankn")}
    gm_pads = {name: from_gm(gm_pins[name][1]) for name in ("tankp", "tankn")}
    for name, line in tank_lines.items():
        core.box("met3", Box(line.x1, pads[name].y1, line.x2, BANK_Y + 0.5))
        # The last micron matches the input stage's own pad, because wide met3 would
        # need 0.4 um to the stage's gate trunk beside it.
        pad = gm_pads[name]
        core.box("met3", Box(line.x1, bank_top - 0.5, line.x2, gm_bottom - 1.0))
        core.box("met3", Box(pad.x1, gm_bottom - 1.5, pad.x2, pad.y2))
        lower = core.box("met4", Box(line.x1, -3.0, line.x2, BANK_Y + 14.0))
        cut_array(core, "via3", Box(line.x1, pads[name].y1, line.x2, pads[name].y2).grown(-0.1))
        cut_array(core, "via3", Box(line.x1, BANK_Y + 2.0, line.x2, BANK_Y + 14.0).grown(-0.1))
        core.pin("met4", name, Box(lower.x1, -3.0, lower.x2, -2.0))

    # The tail leaves on met4 between the tank lines, so the calibration's tail
    # units can join it from below the core as the inductor and buffers do.
    _, trunk = tail_pins["tail"]
    drop = core.box("met4", Box(trunk.x1, -3.0, trunk.x2, trunk.y1 + 1.0))
    cut_array(core, "via3", Box(trunk.x1, trunk.y1, trunk.x2, trunk.y1 + 1.0).grown(-0.1))
    core.pin("met4", "tail", Box(drop.x1, -3.0, drop.x2, -2.0))

    # bias and supply trunks on the left
    low = {"nbias": 0.0, "ncas": 9.0, "vdd": 9.0, "vss": -1.0}
    high = {"nbias": gm_y + TOP_LINES["nbias"], "ncas": gm_y + TOP_LINES["ncas"], "vdd": GAP_LINES["vdd"],
            "vss": from_gm(gm_pins["vss"][1]).cy}
    for name, x in TRUNK.items():
        core.box("met3", vbar(x, low[name], high[name], 0.6))

    # pair and DAC pins out to the edge
    for name in ("nbias", "ncas", "vdd", "qcode0", "qcode1", "qcode2", "qcode3"):
        metal, pin = tail_pins[name]
        core.box(metal, Box(PORT_X, pin.y1, pin.x2, pin.y2))
        if name in TRUNK:
            via_at(core, TRUNK[name], pin.cy, "met2", "met3", size=pin.y2 - pin.y1)
        core.pin(metal, name, Box(PORT_X, pin.y1, PORT_X + 1.0, pin.y2))
    _, pin = tail_pins["vss"]
    core.box("met1", Box(PORT_X, pin.y1, pin.x2, pin.y2))
    via_at(core, TRUNK["vss"], pin.cy, "met1", "met3", size=pin.y2 - pin.y1)
    core.pin("met1", "vss", Box(PORT_X, pin.y1, PORT_X + 1.0, pin.y2))

    # bank pins down into the gap, then left
    for name, y in GAP_LINES.items():
        metal, pin = bank_pins[name]
        pin = pin.moved(0, BANK_Y)
        if metal == "met1":
            via_at(core, pin.cx, pin.y1 + 0.25, "met1", "met2", size=0.26, along_x=False)
        wire(core, "met2", 0.26, (pin.cx, pin.y1 + 0.25), (pin.cx, y))
        via_at(core, pin.cx, y, "met1", "met2", size=0.26, along_x=False)
        end = TRUNK[name] if name in TRUNK else PORT_X
        wire(core, "met1", LINE, (pin.cx, y), (end, y))
        if name in TRUNK:
            via_at(core, end, y, "met1", "met3", size=LINE)
        else:
            core.pin("met1", name, Box(PORT_X, y - LINE / 2, PORT_X + 1.0, y + LINE / 2))

    # input stage bias pins up over the top edge, then left
    for name, rise in TOP_LINES.items():
        metal, pin = gm_pins[name]
        pin = from_gm(pin)
        x = pin.x1 + 0.2 if name == "vcm" else pin.cx
        width = 0.4 if name != "vcm" else LINE
        y = gm_y + rise
        wire(core, metal, width, (x, pin.y1), (x, y))
        end = TRUNK.get(name, PORT_X)
        wire(core, metal, width, (x, y), (end, y))
        if name == "nbias":
            via_at(core, end, y, "met2", "met3", size=0.4)
        if name == "vcm":
            core.pin("met1", name, Box(PORT_X, y - LINE / 2, PORT_X + 1.0, y + LINE / 2))

    # input stage vss to its trunk
    _, pin = gm_pins["vss"]
    pin = from_gm(pin)
    core.box("met1", Box(TRUNK["vss"] - 0.3, pin.y1, pin.x2, pin.y2))
    via_at(core, TRUNK["vss"], pin.cy, "met1", "met3", size=pin.y2 - pin.y1)

    # inputs up to the top edge
    top_edge = gm_y + TOP_LINES["ncas"] + 1.5
    for name in ("inp", "inn"):
        _, pin = gm_pins[name]
        pin = from_gm(pin)
        core.box("met4", Box(pin.x1, pin.y1, pin.x2, top_edge))
        core.pin("met4", name, Box(pin.x1, top_edge - 1.0, pin.x2, top_edge))
    return core


# ---------------------------------------------------------------- output

def picture(gds, png):
    """A small PNG of the drawn core in the kit's layer colours."""
    import os

    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                                       "tech", "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 400, 800)


def main(argv):
    parser = argparse.ArgumentParser(prog="layout/qlc_core.py")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "qlc_core.gds"))
    parser.add_argument("--png", help="also write a picture of the layout here")
    args = parser.parse_args(argv)
    layout = db.Layout()
    layout.dbu = 0.001
    core = draw_core(layout)
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.gds)
    box = core.bbox()
    print(f"{args.gds}: {box.x2 - box.x1:.2f} x {box.y2 - box.y1:.2f} um")
    if args.png:
        picture(args.gds, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
