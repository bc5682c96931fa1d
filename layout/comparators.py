#!/usr/bin/env python3
# =============================================================================
# comparators.py     Drawn comp_equal and comp_weighted cells
# =============================================================================

import argparse
import copy
import os
from collections import defaultdict

import gdstk

# =============================================================================
# Sizes
# =============================================================================
# Widths and lengths in um. A unit is drawn as its fingers, one finger to a
# diffusion. A pair of n units has n units on each side and n tail units.

UNIT_INPUT = {"model": "nfet_01v8_lvt", "w": 2.0, "l": 0.25, "fingers": 2}
UNIT_TAIL  = {"model": "nfet_01v8",     "w": 3.0, "l": 1.0,  "fingers": 2}
LOAD       = {"w": 1.0, "l": 11.0, "segments": 2}

UNITS = {
    "comp_equal":    {"a": 2, "b": 2},
    "comp_weighted": {"a": 3, "b": 1},
}

# StrongARM and SR latch, one finger each
LATCH = {
    #        model            drain   gate    source  w     l
    "XS0":  ("nfet_01v8",     "st",   "clk",  "vss",  2.0,  0.15),
    "XS1":  ("nfet_01v8_lvt", "dp",   "op",   "st",   3.0,  0.5),
    "XS2":  ("nfet_01v8_lvt", "dn",   "on",   "st",   3.0,  0.5),
    "XS3":  ("nfet_01v8_lvt", "lp",   "ln",   "dp",   2.0,  0.3),
    "XS4":  ("nfet_01v8_lvt", "ln",   "lp",   "dn",   2.0,  0.3),
    "XS5":  ("pfet_01v8",     "lp",   "ln",   "vddd", 1.0,  0.15),
    "XS6":  ("pfet_01v8",     "ln",   "lp",   "vddd", 1.0,  0.15),
    "XS7":  ("pfet_01v8",     "lp",   "clk",  "vddd", 0.6,  0.15),
    "XS8":  ("pfet_01v8",     "ln",   "clk",  "vddd", 0.6,  0.15),
    "XS9":  ("pfet_01v8",     "dp",   "clk",  "vddd", 0.6,  0.15),
    "XS10": ("pfet_01v8",     "dn",   "clk",  "vddd", 0.6,  0.15),
    "XI1":  ("nfet_01v8",     "lpi",  "lp",   "vss",  0.42, 0.15),
    "XI2":  ("pfet_01v8",     "lpi",  "lp",   "vddd", 0.84, 0.15),
    "XI3":  ("nfet_01v8",     "lni",  "ln",   "vss",  0.42, 0.15),
    "XI4":  ("pfet_01v8",     "lni",  "ln",   "vddd", 0.84, 0.15),
    "XI5":  ("nfet_01v8",     "lpb",  "lpi",  "vss",  0.84, 0.15),
    "XI6":  ("pfet_01v8",     "lpb",  "lpi",  "vddd", 1.68, 0.15),
    "XI7":  ("nfet_01v8",     "lnb",  "lni",  "vss",  0.84, 0.15),
    "XI8":  ("pfet_01v8",     "lnb",  "lni",  "vddd", 1.68, 0.15),
    "XL1":  ("pfet_01v8",     "out",  "lpb",  "vddd", 1.0,  0.15),
    "XL2":  ("pfet_01v8",     "out",  "outb", "vddd", 1.0,  0.15),
    "XL3":  ("nfet_01v8",     "out",  "lpb",  "xp",   1.0,  0.15),
    "XL4":  ("nfet_01v8",     "xp",   "outb", "vss",  1.0,  0.15),
    "XL5":  ("pfet_01v8",     "outb", "lnb",  "vddd", 1.0,  0.15),
    "XL6":  ("pfet_01v8",     "outb", "out",  "vddd", 1.0,  0.15),
    "XL7":  ("nfet_01v8",     "outb", "lnb",  "xn",   1.0,  0.15),
    "XL8":  ("nfet_01v8",     "xn",   "out",  "vss",  1.0,  0.15),
}

# Left to right, each row its own mirror image with p and n swapped. NAME* is
# mirrored, ~NAME is a shorted dummy of NAME's size, and | starts a group.
STRONGARM_ORDER = ("ntap | XS9 XS7 XS5 | ~XS3 XS3 XS1 | ptap | XS0 | ptap | "
                   "XS2* XS4* ~XS4* | XS6* XS8* XS10* | ntap")
SR_LATCH_ORDER  = ("ptap | XI1 XI5 XL3 XL4 | XI2 XI6 XL1 XL2 | ntap | "
                   "XL6* XL5* XI8* XI4* | XL8* XL7* XI7* XI3* | ptap")

PORTS = "vdda vddd vss ap an bp bn clk nbias out outb".split()

# two sides of each differential net, routed alike
PAIRS = [("ap", "an"), ("bp", "bn"), ("sa", "sb"), ("on", "op"), ("dp", "dn"),
         ("lp", "ln"), ("lpi", "lni"), ("lpb", "lnb"), ("out", "outb"), ("xp", "xn")]
PAIRS += [(f"rp{k}", f"rn{k}") for k in range(1, LOAD["segments"])]
PARTNER = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}
SHIELD  = "vss"

# smallest finger width of each model in the kit's bins
SMALLEST_W = {"nfet_01v8": 0.36, "nfet_01v8_lvt": 0.42, "pfet_01v8": 0.42}
SMALLEST_L = {"nfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8": 0.15}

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
TRACK_PITCH = 420
CHANNEL_GAP = 600
MARGIN      = 300
SPINE       = 340      # m3
SPINE_PITCH = 700
SPINE_SHORTEST = 1000
COLUMN_GAP  = 2000
STRIP       = 410      # substrate tap across a column
STRIP_SPACE = 300
IMPLANT     = 125
LVTN_GROW   = 180
NWELL_GROW  = 180
PIECE_GAP   = 300
GROUP_GAP   = 800

# res_high_po, heads as the kit's PCell draws them
RES_HEAD    = 2080     # poly past the resistor marker
RES_SLOT    = 2000     # licon slot length
RES_SLOT_W  = 190
RES_GAP     = 600
RPM_GROW    = 200
RES_PSDM    = 125
RES_NPC     = 95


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


def contact_column(shapes, x, y0, y1, licons=True):
    """Contacts, li, mcon and m1 on a column centred on x over [y0, y1].

    Without licons the li is the caller's. Returns the m1 landing's ends."""
    half = CUT // 2
    if licons:
        rows = cuts(y0, y1, CUT, LICON_SPACE)
        for y in rows:
            shapes.box("licon", x - half, y, x + half, y + CUT)
        y0, y1 = rows[0] - LI_END, rows[-1] + CUT + LI_END
        shapes.box("li", x - half, y0, x + half, y1)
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
# resistor bottoms go to the channel below the row, drains, sources, taps and
# resistor tops to the channel above.

class Mos:
    def __init__(self, name, model, drain, gate, source, w, l, flip=False):
        if model not in SMALLEST_W:
            raise ValueError(f"{name}: no rules for {model}")
        if w < SMALLEST_W[model] - 1e-9 or l < SMALLEST_L[model] - 1e-9:
            raise ValueError(f"{name}: {model} W {w:g} L {l:g} is below the kit's model bins")
        self.name, self.model, self.w, self.l = name, model, nm(w), nm(l)
        self.drain, self.gate, self.source, self.flip = drain, gate, source, flip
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
        nets = (self.source, self.drain) if self.flip else (self.drain, self.source)
        terminals = [(gate, self.gate, "below", landing)]
        for column, net in zip((left, right), nets):
            _, top = contact_column(shapes, column, 60, w - 60)
            terminals.append((column, net, "above", top))
        return terminals


class Tap:
    def __init__(self, net, height, well=False):
        self.net, self.height, self.well = net, height, well
        self.width = CUT + 2 * TAP_SIDE
        self.implant = "nsdm" if well else "psdm"
        self.lvt, self.w = False, height
        self.name = f"tap_{net}"

    def draw(self, shapes, x):
        shapes.box("tap", x, 0, x + self.width, self.height)
        column = x + self.width // 2
        _, top = contact_column(shapes, column, TAP_SIDE, self.height - TAP_SIDE)
        return [(column, self.net, "above", top)]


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


# =============================================================================
# Common centroid
# =============================================================================
# The input array is two rows. The first row is a half row followed by its
# mirror image with the sides of each pair swapped, and the second row is
# the first with the sides swapped. Every member is then point-symmetric
# about the array's centre, and each row is its own mirror image but for
# the sides, so the two sides of a pair can be wired as mirror images. The
# tails and the loads are one row each, a half row and its mirror image.

SWAP = {"MA1": "MA2", "MA2": "MA1", "MB1": "MB2", "MB2": "MB1"}


def spread(first, second, count_first, count_second):
    total = count_first + count_second
    places = {(2 * k + 1) * total // (2 * count_second) for k in range(count_second)}
    return [second if k in places else first for k in range(total)]


def halves(members):
    """Half of each member's pieces, interleaved, for [(name, pieces)]."""
    for name, pieces in members:
        if pieces <= 0 or pieces % 2:
            raise ValueError(f"{name} has {pieces} pieces, and a common-centroid "
                             "array needs an even number of each")
    (big, big_count), (small, small_count) = sorted(members, key=lambda m: -m[1])
    return spread(big, small, big_count // 2, small_count // 2)


def pair_rows(pieces_a, pieces_b):
    turns, half = defaultdict(int), []
    for slot in halves([("a", pieces_a), ("b", pieces_b)]):
        sides = ("MA1", "MA2") if slot == "a" else ("MB1", "MB2")
        half.append(sides[turns[slot] % 2])
        turns[slot] += 1
    first = half + [SWAP[m] for m in reversed(half)]
    return [first, [SWAP[m] for m in first]]


def mirrored_row(members):
    half = halves(members)
    return half + half[::-1]


# =============================================================================
# Rows
# =============================================================================

class Row:
    """Groups of pieces left to right, one implant to a group."""

    def __init__(self, name, groups, gap=PIECE_GAP):
        self.name, self.groups, self.gap = name, [g for g in groups if g], gap
        self.shapes, self.terminals, self.pieces, self.turned = Shapes(), [], [], False
        x, spans = 0, []
        for group in self.groups:
            start = x
            for piece in group:
                self.pieces.append((piece, x))
                self.terminals += piece.draw(self.shapes, x)
                x += piece.width + gap
            spans.append((start, x - gap, group))
            x += GROUP_GAP - gap
        self._marks(spans)
        self.x_min, self.y_min, self.x_max, self.y_max = self.shapes.extent()

    def _marks(self, spans):
        well = []
        for start, stop, group in spans:
            first = group[0]
            if isinstance(first, Resistor):
                low, high = -RES_HEAD, max(p.l for p in group) + RES_HEAD
                for layer, grow in (("rpm", RPM_GROW), ("psdm", RES_PSDM), ("npc", RES_NPC)):
                    self.shapes.box(layer, start - grow, low - grow, stop + grow, high + grow)
                continue
            top = max(p.w for p in group)
            self.shapes.box(first.implant, start - IMPLANT, -IMPLANT, stop + IMPLANT, top + IMPLANT)
            if any(p.lvt for p in group):
                self.shapes.box("lvtn", start - LVTN_GROW, -LVTN_GROW, stop + LVTN_GROW, top + LVTN_GROW)
            if first.well:
                well.append((start, stop, top))
            elif well:
                self._well(well)
                well = []
        if well:
            self._well(well)

    def _well(self, spans):
        top = max(s[2] for s in spans)
        self.shapes.box("nwell", spans[0][0] - NWELL_GROW, -NWELL_GROW, spans[-1][1] + NWELL_GROW, top + NWELL_GROW)

    def flipped(self):
        turned = copy.copy(self)
        turned.shapes = Shapes()
        for layer, boxes in self.shapes.boxes.items():
            for x0, y0, x1, y1 in boxes:
                turned.shapes.box(layer, x0, -y1, x1, -y0)
        side = {"below": "above", "above": "below"}
        turned.terminals = [(x, net, side[where], -end) for x, net, where, end in self.terminals]
        turned.y_min, turned.y_max = -self.y_max, -self.y_min
        turned.turned = True
        return turned


def dummy_mos(unit):
    def make(flip):
        return Mos("dummy", unit["model"], "vss", "vss", "vss", unit["w"] / unit["fingers"], unit["l"], flip)
    return make


def matched_row(name, sequence, make, dummy, tap_height):
    """Pieces in the right half are mirrored, so the row is its own mirror image."""
    middle = len(sequence) / 2
    pieces = [dummy(False)] + [make(member, k >= middle) for k, member in enumerate(sequence)] + [dummy(True)]
    return Row(name, [[Tap("vss", tap_height)], pieces, [Tap("vss", tap_height)]])


def input_rows(units):
    unit = UNIT_INPUT
    nets = {"MA1": ("on", "ap", "sa"), "MA2": ("op", "an", "sa"),
            "MB1": ("on", "bp", "sb"), "MB2": ("op", "bn", "sb")}
    finger = unit["w"] / unit["fingers"]

    def make(member, flip):
        return Mos(member, unit["model"], *nets[member], finger, unit["l"], flip)

    sequences = pair_rows(units["a"] * unit["fingers"], units["b"] * unit["fingers"])
    return [matched_row(f"input{k}", sequence, make, dummy_mos(unit), max(nm(finger), 410))
            for k, sequence in enumerate(sequences)]


def tail_row(units):
    unit = UNIT_TAIL
    members = [("TA", units["a"] * unit["fingers"]), ("TB", units["b"] * unit["fingers"])]
    drains = {"TA": "sa", "TB": "sb"}
    finger = unit["w"] / unit["fingers"]

    def make(member, flip):
        return Mos(member, unit["model"], drains[member], "nbias", "vss", finger, unit["l"], flip)

    return matched_row("tails", mirrored_row(members), make, dummy_mos(unit), max(nm(finger), 410))


def load_chain(name, output, segments):
    """(bottom, top) nets of each segment, vdda at the top of the first and
    the output at the bottom of the last, next to the input rows."""
    nodes = ["vdda"] + [f"{name}{k}" for k in range(1, segments)] + [output]
    return [(nodes[k + 1], nodes[k]) for k in range(segments)]


def load_row():
    w, l, segments = LOAD["w"], LOAD["l"], LOAD["segments"]
    sequence = mirrored_row([("RP", segments), ("RN", segments)])
    chains = {"RP": load_chain("rp", "on", segments), "RN": load_chain("rn", "op", segments)}
    used = defaultdict(int)
    pieces = [Resistor("dummy", "vss", "vss", w, l)]
    for member in sequence:
        bottom, top = chains[member][used[member]]
        used[member] += 1
        pieces.append(Resistor(member, bottom, top, w, l))
    pieces.append(Resistor("dummy", "vss", "vss", w, l))
    return Row("loads", [[Tap("vss", 1000)], pieces, [Tap("vss", 1000)]], gap=RES_GAP)


def latch_row(name, order):
    groups = []
    for text in order.split("|"):
        group = []
        for word in text.split():
            if word in ("ptap", "ntap"):
                group.append(Tap("vddd", 410, well=True) if word == "ntap" else Tap("vss", 410))
                continue
            device = word.strip("~*")
            model, drain, gate, source, w, l = LATCH[device]
            if word.startswith("~"):
                drain = gate = source = "vss"
            group.append(Mos(device, model, drain, gate, source, w, l, flip=word.endswith("*")))
        groups.append(group)
    return Row(name, groups)


# =============================================================================
# Channels
# =============================================================================
# Each row has a channel of m2 lanes on either side. A terminal reaches its
# lane by an m1 stub. Every row is its own mirror image with the two sides
# of each pair swapped, and so is its wiring: a lane for a pair holds one
# side left of the axis and the other side right of it, a second lane the
# reverse where both sides have terminals on both halves, and each such lane
# lies between vss shields. Nets with no partner run the whole width.

class Lane:
    def __init__(self, parts, stubs=True):
        self.parts, self.stubs, self.y = parts, stubs, 0     # parts: [(net, half)]
        self.ends = {part: [] for part in parts}


def plan_lanes(terminals, axis):
    """Lanes from the row outward for terminals [(x, net, end)]."""
    order = []
    for _, net, _ in sorted(terminals):
        if net not in order:
            order.append(net)

    def xs(net):
        return sorted(x for x, name, _ in terminals if name == net)

    pairs = [(net, PARTNER[net]) for net in order if PARTNER.get(net) in order
             and order.index(net) < order.index(PARTNER[net])]
    paired = {net for pair in pairs for net in pair}
    singles = sorted((net for net in order if net not in paired), key=lambda net: net == SHIELD)
    lanes = [Lane([(net, "all")]) for net in singles]
    for a, b in pairs:
        if xs(b) == sorted(2 * axis - x for x in xs(a)):
            halves_a = {"L" if x < axis else "R" for x in xs(a)}
            found = [[(a, "L"), (b, "R")], [(b, "L"), (a, "R")]]
            found = [found[0]] if halves_a == {"L"} else [found[1]] if halves_a == {"R"} else found
        else:
            found = [[(a, "all")], [(b, "all")]]
        for parts in found:
            if not lanes or lanes[-1].parts != [(SHIELD, "all")]:
                lanes.append(Lane([(SHIELD, "all")], stubs=False))
            lanes += [Lane(parts), Lane([(SHIELD, "all")], stubs=False)]
    return lanes


def lane_for(lanes, net, x, axis):
    half = "L" if x < axis else "R"
    for lane in lanes:
        if lane.stubs and ((net, "all") in lane.parts or (net, half) in lane.parts):
            return lane, ((net, "all") if (net, "all") in lane.parts else (net, half))
    raise ValueError(f"no lane for {net}")


def stub(shapes, x, end, track):
    if track < end:
        shapes.box("m1", x - STUB // 2, track - VIA1 // 2 - 85, x + STUB // 2, end + 50)
    else:
        shapes.box("m1", x - STUB // 2, end - 50, x + STUB // 2, track + VIA1 // 2 + 85)
    shapes.box("via1", x - VIA1 // 2, track - VIA1 // 2, x + VIA1 // 2, track + VIA1 // 2)


class Column:
    """Rows stacked bottom to top with their channels, centred on one axis.
    With strips, a substrate tap runs across the column between rows."""

    def __init__(self, rows, x0=0, y0=0, strips=False):
        self.rows, self.x0, self.strips = rows, x0, []
        self.width = max(r.x_max - r.x_min for r in rows)
        self.axis = x0 + snap(self.width // 2)
        self.channels = []                   # (row, side, lanes, terminals)
        y = y0
        for row in rows:
            row.dx = self.axis - snap((row.x_min + row.x_max) // 2)
            sides = {}
            for side in ("below", "above"):
                terminals = [(x + row.dx, net, end) for x, net, where, end in row.terminals if where == side]
                sides[side] = (terminals, plan_lanes(terminals, self.axis))
            y += len(sides["below"][1]) * TRACK_PITCH
            row.base = y + MARGIN - row.y_min
            for k, lane in enumerate(sides["below"][1]):
                lane.y = row.base + row.y_min - MARGIN - TRACK_PITCH // 2 - k * TRACK_PITCH
            for k, lane in enumerate(sides["above"][1]):
                lane.y = row.base + row.y_max + MARGIN + TRACK_PITCH // 2 + k * TRACK_PITCH
            for side, (terminals, lanes) in sides.items():
                terminals = [(x, net, end + row.base) for x, net, end in terminals]
                self.channels.append((row, side, lanes, terminals))
                for x, net, _ in terminals:
                    lane, part = lane_for(lanes, net, x, self.axis)
                    lane.ends[part] += [x - 160, x + 160]
            y = row.base + row.y_max + MARGIN + len(sides["above"][1]) * TRACK_PITCH + CHANNEL_GAP
            if strips and row is not rows[-1]:
                self.strips.append(y - CHANNEL_GAP + STRIP_SPACE)
                y = self.strips[-1] + STRIP + STRIP_SPACE
        self.bottom, self.top = y0, y - CHANNEL_GAP
        self.lanes = [lane for _, _, lanes, _ in self.channels for lane in lanes]

    def parts(self, net):
        return [(lane, half) for lane in self.lanes for name, half in lane.parts if name == net]

    def reach(self, net, half, x):
        # lane parts on that half or the whole width
        for lane in self.lanes:
            for part in lane.parts:
                if part[0] == net and part[1] in (half, "all"):
                    lane.ends[part] += [x - 185, x + 185]

    def strip_centres(self):
        return [y + STRIP // 2 for y in self.strips]

    def draw_strips(self, shapes, spines):
        left, right = self.x0, self.x0 + self.width
        for y in self.strips:
            shapes.box("tap", left, y, right, y + STRIP)
            shapes.box("psdm", left - IMPLANT, y - IMPLANT, right + IMPLANT, y + STRIP + IMPLANT)
            for x in cuts(left + TAP_SIDE, right - TAP_SIDE, CUT, 2 * CUT):
                shapes.box("licon", x, y + TAP_SIDE, x + CUT, y + TAP_SIDE + CUT)
            shapes.box("li", left + TAP_SIDE - 80, y + TAP_SIDE - 80, right - TAP_SIDE + 80, y + TAP_SIDE + CUT + 80)
            middle = y + STRIP // 2
            for x in spines:
                shapes.box("mcon", x - CUT // 2, middle - CUT // 2, x + CUT // 2, middle + CUT // 2)
                shapes.box("m1", x - 160, middle - 145, x + 160, middle + 145)
                shapes.box("via1", x - VIA1 // 2, middle - VIA1 // 2, x + VIA1 // 2, middle + VIA1 // 2)
                shapes.box("m2", x - 185, middle - 185, x + 185, middle + 185)
                shapes.box("via2", x - VIA2 // 2, middle - VIA2 // 2, x + VIA2 // 2, middle + VIA2 // 2)

    def draw(self, shapes):
        for row in self.rows:
            for layer, boxes in row.shapes.boxes.items():
                for b in boxes:
                    shapes.box(layer, b[0] + row.dx, b[1] + row.base, b[2] + row.dx, b[3] + row.base)
        for row, side, lanes, terminals in self.channels:
            for x, net, end in terminals:
                stub(shapes, x, end, lane_for(lanes, net, x, self.axis)[0].y)
            spans = [self._span(lane) for lane in lanes]
            for k, lane in enumerate(lanes):
                for (net, half), (left, right) in spans[k].items():
                    if net == SHIELD and half == "all":
                        # a shield covers the lanes beside it
                        for j in (k - 1, k + 1):
                            if 0 <= j < len(lanes) and lanes[j].parts[0][0] != SHIELD:
                                for l2, r2 in spans[j].values():
                                    left, right = min(left, l2), max(right, r2)
                    shapes.box("m2", left, lane.y - TRACK // 2, right, lane.y + TRACK // 2)

    def _span(self, lane):
        """Extent of each part: mirror images for the two halves of a pair's
        lane, symmetric about the axis for a whole-width lane."""
        spans = {}
        for part, ends in lane.ends.items():
            if not ends:
                continue
            spans[part] = (min(ends), max(ends))
        if len(lane.parts) == 2:
            (a, b) = lane.parts
            if a in spans and b in spans:
                left = min(spans[a][0], 2 * self.axis - spans[b][1])
                inner = max(spans[a][1], 2 * self.axis - spans[b][0])
                spans[a], spans[b] = (left, inner), (2 * self.axis - inner, 2 * self.axis - left)
                if inner > self.axis - 70:
                    raise ValueError(f"the halves of {a[0]} and {b[0]} meet at the axis")
        elif lane.parts[0] in spans:
            part = lane.parts[0]
            reach = max(self.axis - spans[part][0], spans[part][1] - self.axis)
            spans[part] = (self.axis - reach, self.axis + reach)
        return spans


# =============================================================================
# Spines and joins
# =============================================================================
# A net on more than one lane gets m3 spines on a grid of places about the
# column's axis, each with its mirror image: the spine of one side of a pair
# is mirrored by its partner's, and that of any other net by a second spine
# of its own, unless it stands on the axis. An m4 join ties the left and the
# right spine of a net where no whole-width lane does.

def spine_plan(column, forced):
    """{(net, half): [low, high, lane ys, other ys]} for the spines the column
    needs; forced is {(net, half): [y]} for spines that m4 must reach."""
    plan = {}
    for net in {name for lane in column.lanes for name, _ in lane.parts}:
        parts = column.parts(net)
        halves = {half for _, half in parts}
        if len(parts) < 2 and not any(key[0] == net for key in forced):
            continue
        for half in (("all",) if halves == {"all"} else ("L", "R")):
            ys = [lane.y for lane, h in parts if h == half or (half != "all" and h == "all")]
            if ys:
                plan[net, half] = [0, 0, sorted(set(ys)), []]
    for key, ys in forced.items():
        plan.setdefault(key, [0, 0, sorted({lane.y for lane, h in column.parts(key[0]) if h in (key[1], "all")}), []])
        plan[key][3] += ys
    return plan


def settle(plan):
    for item in plan.values():
        ys = item[2] + item[3]
        item[0], item[1] = min(ys), max(max(ys), min(ys) + SPINE_SHORTEST)


def needs_join(column, plan):
    return sorted(net for net, half in plan if half == "L" and (net, "R") in plan
                  and not any(h == "all" for _, h in column.parts(net)))


def free_height(used, near, low, high):
    """A height near near, inside [low, high] where it can be, clear of used."""
    for step in range(0, 60):
        for y in (near - step * SPINE_PITCH // 2, near + step * SPINE_PITCH // 2):
            if all(abs(y - u) >= SPINE_PITCH for u in used) and (low <= y <= high or step > 40):
                return y
    raise ValueError("no free height for an m4 strap")


def place_spines(column, plan):
    """{(net, half): [x]} with every spine mirrored about the axis."""
    taken = defaultdict(list)

    def free(k, low, high):
        return all(not (low - 630 < h and l < high + 630) for l, h in taken[k])

    couples = []
    for (net, half), (low, high, _, _) in plan.items():
        partner = PARTNER.get(net)
        if half == "L":
            mirror = (partner, "R") if (partner, "R") in plan else (net, "R") if (net, "R") in plan else None
            couples.append(((net, "L"), mirror))
        elif half == "R" and (partner, "L") not in plan and (net, "L") not in plan:
            couples.append((None, (net, "R")))
        elif half == "all":
            couples.append(((net, "all"), None))

    def extent(couple):
        keys = [key for key in couple if key]
        return min(plan[k][0] for k in keys), max(plan[k][1] for k in keys)

    couples.sort(key=lambda c: (c[0] is None or c[0][0] != SHIELD, -(extent(c)[1] - extent(c)[0]), str(c)))
    where = {}
    for left, right in couples:
        low, high = extent((left, right))
        alone = left is not None and left[1] == "all"
        for k in range(0 if alone else 1, (column.width // 2 - SPINE) // SPINE_PITCH + 1):
            if k == 0:
                if free(0, low, high):
                    taken[0].append((low, high))
                    where[left] = [column.axis]
                    break
                continue
            if free(-k, low, high) and free(k, low, high):
                taken[-k].append((low, high))
                taken[k].append((low, high))
                xs = (column.axis - k * SPINE_PITCH, column.axis + k * SPINE_PITCH)
                if alone:
                    where[left] = list(xs)
                else:
                    if left:
                        where[left] = [xs[0]]
                    if right:
                        where[right] = [xs[1]]
                break
        else:
            raise ValueError(f"no room over the column for the spines of {left or right}")
        for key in (left, right):
            if key:
                plan[key][0], plan[key][1] = low, high
    return where


def draw_spine(shapes, x, low, high, ys):
    shapes.box("m3", x - SPINE // 2, low - 190, x + SPINE // 2, high + 190)
    for y in ys:
        shapes.box("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)


def via3(shapes, x, y):
    shapes.box("via3", x - 100, y - 100, x + 100, y + 100)


# =============================================================================
# Cell
# =============================================================================

def columns(name, latch_x=0, latch_y=0):
    units = UNITS[name]
    inputs = [row if k % 2 == 0 else row.flipped() for k, row in enumerate(input_rows(units))]
    preamp = Column([tail_row(units), *inputs, load_row()], strips=True)
    latch = Column([latch_row("strongarm", STRONGARM_ORDER), latch_row("sr_latch", SR_LATCH_ORDER)], latch_x, latch_y)
    return preamp, latch


def lane_y(column, net, row_name):
    return next(lane.y for row, _, lanes, _ in column.channels if row.name == row_name
                for lane in lanes if lane.stubs and any(name == net for name, _ in lane.parts))


def comparator(name):
    # latch beside the preamplifier, its op and on lane level with the top input row's
    preamp, latch = columns(name)
    top_input = preamp.rows[-2].name
    latch_x = preamp.x0 + preamp.width + COLUMN_GAP
    latch_y = snap(lane_y(preamp, "op", top_input) - lane_y(latch, "op", "strongarm"))
    preamp, latch = columns(name, latch_x, latch_y)

    # op and on cross on m4 two lane pitches either side of the latch's lane
    level = lane_y(latch, "op", "strongarm")
    crossing = {"op": level - 2 * TRACK_PITCH, "on": level + 2 * TRACK_PITCH}
    crossing["vss"] = free_height(list(crossing.values()), snap((max(preamp.bottom, latch.bottom) + min(preamp.top, latch.top)) // 2),
                                  max(preamp.bottom, latch.bottom), min(preamp.top, latch.top))
    plans = {preamp: spine_plan(preamp, {("op", "R"): [crossing["op"]], ("on", "R"): [crossing["on"]],
                                         ("vss", "all"): [crossing["vss"], *preamp.strip_centres()]}),
             latch: spine_plan(latch, {("op", "L"): [crossing["op"]], ("on", "R"): [crossing["on"]],
                                       ("vss", "all"): [crossing["vss"]]})}

    # join heights
    used, joins = list(crossing.values()), {}
    for column, plan in plans.items():
        settle(plan)
        for net in needs_join(column, plan):
            low = max(min(plan[net, h][2]) for h in "LR")
            high = min(max(plan[net, h][2]) for h in "LR")
            y = free_height(used, snap((low + high) // 2), min(low, high), max(low, high))
            used.append(y)
            joins[column, net] = y
            for half in "LR":
                plan[net, half][3].append(y)
        settle(plan)

    shapes = Shapes()
    where = {}
    for column, plan in plans.items():
        where[column] = place_spines(column, plan)
        for (net, half), xs in where[column].items():
            for x in xs:
                column.reach(net, half, x)
        column.draw(shapes)
        column.draw_strips(shapes, where[column].get(("vss", "all"), []))
        for key, xs in where[column].items():
            low, high, lane_ys, _ = plan[key]
            for x in xs:
                draw_spine(shapes, x, low, high, lane_ys)
    for (column, net), y in joins.items():
        x0, x1 = where[column][net, "L"][0], where[column][net, "R"][0]
        strap(shapes, x0, x1, y, [x0, x1])

    # op, on and vss between the columns. op runs on past its via to match on.
    ends = {"op": (where[preamp]["op", "R"][0], where[latch]["op", "L"][0]),
            "on": (where[preamp]["on", "R"][0], where[latch]["on", "R"][0]),
            "vss": (where[preamp]["vss", "all"][-1], where[latch]["vss", "all"][0])}
    length = max(ends["op"][1] - ends["op"][0], ends["on"][1] - ends["on"][0])
    for net, (x0, x1) in ends.items():
        strap(shapes, x0, x0 + length if net != "vss" else x1, crossing[net], [x0, x1])

    # port labels on a spine, or on the lane of a net with no spine
    for net in PORTS:
        for column, plan in plans.items():
            keys = sorted(key for key in where[column] if key[0] == net)
            if keys:
                low, high = plan[keys[0]][:2]
                shapes.labels.append((net, where[column][keys[0]][0], snap((low + high) // 2), "m3label"))
                break
        else:
            column = preamp if preamp.parts(net) else latch
            lane, _ = column.parts(net)[0]
            left, right = column._span(lane)[lane.parts[0]]
            shapes.labels.append((net, snap((left + right) // 2), lane.y, "m2label"))
    return shapes


def strap(shapes, x0, x1, y, vias):
    x0, x1 = min(x0, x1), max(x0, x1)
    shapes.box("m4", x0 - 190, y - 170, x1 + 190, y + 170)
    for x in vias:
        via3(shapes, x, y)


def write(name, shapes, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for layer, boxes in shapes.boxes.items():
        number, kind = LAYER[layer]
        for x0, y0, x1, y1 in boxes:
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=kind))
    for text, x, y, layer in shapes.labels:
        number, kind = LAYER[layer]
        cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=kind))
    library.write_gds(path)


def main():
    parser = argparse.ArgumentParser(description="Draw the comparator cells.")
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    for name in UNITS:
        shapes = comparator(name)
        write(name, shapes, os.path.join(args.out, f"{name}.gds"))
        x0, y0, x1, y1 = shapes.extent()
        print(f"{name}: {(x1 - x0) / 1000:.2f} um x {(y1 - y0) / 1000:.2f} um")


if __name__ == "__main__":
    main()
