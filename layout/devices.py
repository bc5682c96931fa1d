#!/usr/bin/env python3
# =============================================================================
# devices.py     Device shapes shared by the drawn cells
# =============================================================================

from collections import defaultdict

# =============================================================================
# Layers and rules
# =============================================================================
# Lengths below are integer nanometres.

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m2label": (69, 5), "m3": (70, 20), "m3label": (70, 5), "via3": (70, 44),
    "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20), "lvtn": (125, 44),
}

GRID        = 5
CUT         = 170      # licon and mcon
LICON_SPACE = 170
MCON_SPACE  = 190
DIFF_EXT    = 290      # gate to diffusion end, licon 60 from each edge
TAP_SIDE    = 120
HEAD        = 330      # poly square around a gate licon
HEAD_GAP    = 300      # diffusion to gate head
LI_END      = 100
M1_END      = 60
STUB        = 260      # m1 strip on a contact column or to a track
VIA1        = 150
VIA2        = 200
TRACK       = 280      # m2
SPINE       = 340      # m3
IMPLANT     = 125
LVTN_GROW   = 180
NWELL_GROW  = 180
TIE_LOW     = 450      # bottom of the li that shorts a dummy, below its diffusion

# res_high_po, heads as the kit's PCell draws them
RES_HEAD    = 2080     # poly past the resistor marker
RES_SLOT    = 2000     # licon slot length
RES_SLOT_W  = 190
RES_GAP     = 600
RPM_GROW    = 200
RES_PSDM    = 125
RES_NPC     = 95

# smallest finger of each model in the kit's bins
SMALLEST_W = {"nfet_01v8": 0.36, "nfet_01v8_lvt": 0.42, "pfet_01v8": 0.42}
SMALLEST_L = {"nfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8": 0.15}


def nm(microns):
    return int(round(microns * 1000))


def snap(value):
    return GRID * (value // GRID)


class Shapes:
    def __init__(self):
        self.boxes = defaultdict(list)
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        self.boxes[layer].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def extent(self):
        boxes = [b for found in self.boxes.values() for b in found]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))


def cuts(start, stop, size, space):
    count = max(1, (stop - start + space) // (size + space))
    span = count * size + (count - 1) * space
    first = start + snap((stop - start - span) // 2)
    return [first + k * (size + space) for k in range(count)]


def contact_column(shapes, x, y0, y1, licons=True, metal=True):
    """Contacts, li, mcon and m1 on a column centred on x over [y0, y1].

    Without licons the li is the caller's. Returns the ends of the m1
    landing, or of the li where there is no metal."""
    half = CUT // 2
    if licons:
        rows = cuts(y0, y1, CUT, LICON_SPACE)
        for y in rows:
            shapes.box("licon", x - half, y, x + half, y + CUT)
        y0, y1 = rows[0] - LI_END, rows[-1] + CUT + LI_END
        shapes.box("li", x - half, y0, x + half, y1)
    if not metal:
        return y0, y1
    marks = cuts(y0, y1, CUT, MCON_SPACE)
    for y in marks:
        shapes.box("mcon", x - half, y, x + half, y + CUT)
    bottom, top = marks[0] - M1_END, marks[-1] + CUT + M1_END
    shapes.box("m1", x - STUB // 2, bottom, x + STUB // 2, top)
    return bottom, top


# =============================================================================
# Pieces
# =============================================================================
# A piece draws itself with its lower left diffusion corner at (x, 0) and
# lists its terminals as (x, net, side, end of its m1 landing). Gates and
# resistor bottoms go to the channel below the row, resistor tops to the
# channel above, and drains, sources and taps to the side they are given.

class Mos:
    def __init__(self, name, model, drain, gate, source, w, l, flip=False,
                 sides=("above", "above"), tied=False):
        if model not in SMALLEST_W:
            raise ValueError(f"{name}: no rules for {model}")
        if w < SMALLEST_W[model] - 1e-9 or l < SMALLEST_L[model] - 1e-9:
            raise ValueError(f"{name}: {model} W {w:g} L {l:g} is below the kit's model bins")
        self.name, self.model, self.w, self.l = name, model, nm(w), nm(l)
        self.drain, self.gate, self.source, self.flip = drain, gate, source, flip
        self.sides, self.tied = sides, tied
        self.width = self.l + 2 * DIFF_EXT
        self.implant = "psdm" if model.startswith("pfet") else "nsdm"
        self.lvt = model.endswith("_lvt")
        self.well = model.startswith("pfet")

    def draw(self, shapes, x):
        w, l = self.w, self.l
        shapes.box("diff", x, 0, x + self.width, w)
        gate = x + DIFF_EXT + l // 2
        head = max(l, HEAD)
        shapes.box("poly", gate - l // 2, -HEAD_GAP, gate + l // 2, w + 130)
        shapes.box("poly", gate - head // 2, -HEAD_GAP - HEAD, gate + head // 2, -HEAD_GAP)
        centre = -HEAD_GAP - HEAD // 2
        shapes.box("licon", gate - CUT // 2, centre - CUT // 2, gate + CUT // 2, centre + CUT // 2)
        shapes.box("npc", gate - CUT // 2 - 100, centre - CUT // 2 - 100, gate + CUT // 2 + 100, centre + CUT // 2 + 100)
        shapes.box("li", gate - CUT // 2, centre - CUT // 2 - LI_END, gate + CUT // 2, centre + CUT // 2 + LI_END)
        shapes.box("mcon", gate - CUT // 2, centre - CUT // 2, gate + CUT // 2, centre + CUT // 2)
        landing = centre - CUT // 2 - M1_END
        shapes.box("m1", gate - STUB // 2, landing, gate + STUB // 2, centre + CUT // 2 + M1_END)

        left, right = x + 60 + CUT // 2, x + self.width - 60 - CUT // 2
        terminals = [(gate, self.gate, "below", landing)]
        if self.tied:
            # drain and source joined to the gate head on li, so a dummy
            # needs only its gate lane
            for column in (left, right):
                bottom, _ = contact_column(shapes, column, 60, w - 60, metal=False)
                shapes.box("li", column - CUT // 2, -TIE_LOW, column + CUT // 2, bottom)
            shapes.box("li", left - CUT // 2, -TIE_LOW, right + CUT // 2, -HEAD_GAP + 20)
            return terminals
        nets = (self.source, self.drain) if self.flip else (self.drain, self.source)
        sides = self.sides[::-1] if self.flip else self.sides
        for column, net, side in zip((left, right), nets, sides):
            bottom, top = contact_column(shapes, column, 60, w - 60)
            terminals.append((column, net, side, top if side == "above" else bottom))
        return terminals


class Tap:
    def __init__(self, net, height, well=False, side="above"):
        self.net, self.height, self.well, self.side = net, height, well, side
        self.width = CUT + 2 * TAP_SIDE
        self.implant = "nsdm" if well else "psdm"
        self.lvt, self.w = False, height
        self.name = f"tap_{net}"

    def draw(self, shapes, x):
        shapes.box("tap", x, 0, x + self.width, self.height)
        column = x + self.width // 2
        bottom, top = contact_column(shapes, column, TAP_SIDE, self.height - TAP_SIDE)
        return [(column, self.net, self.side, top if self.side == "above" else bottom)]


class Resistor:

    def __init__(self, name, bottom, top, w, l):
        self.name, self.bottom, self.top = name, bottom, top
        self.w, self.l, self.width = nm(w), nm(l), nm(w)
        self.implant, self.lvt, self.well = None, False, False

    def draw(self, shapes, x):
        w, l = self.w, self.l
        shapes.box("poly", x, -RES_HEAD, x + w, l + RES_HEAD)
        shapes.box("polyres", x, 0, x + w, l)
        middle = x + w // 2
        terminals = []
        for net, y0, side in ((self.bottom, -RES_SLOT, "below"), (self.top, l, "above")):
            shapes.box("licon", middle - RES_SLOT_W // 2, y0, middle + RES_SLOT_W // 2, y0 + RES_SLOT)
            head0, head1 = (-RES_HEAD, 80) if side == "below" else (l - 80, l + RES_HEAD)
            shapes.box("li", x, head0, x + w, head1)
            bottom, top = contact_column(shapes, middle, y0, y0 + RES_SLOT, licons=False)
            terminals.append((middle, net, side, bottom if side == "below" else top))
        return terminals
