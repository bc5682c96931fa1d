#!/usr/bin/env python3
# =============================================================================
# comparators.py     Drawn comp_equal and comp_weighted cells
# =============================================================================

import argparse
import copy
import os
import sys
from collections import defaultdict

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (IMPLANT, LAYER, LVTN_GROW, NWELL_GROW, RES_GAP,  # noqa: E402
                     RES_HEAD, RES_NPC, RES_PSDM, RPM_GROW, SPINE, STUB,
                     TRACK, VIA1, VIA2, Mos, Resistor, Shapes, Tap, nm, snap)

# =============================================================================
# Sizes
# =============================================================================
# Widths and lengths in um. A unit is drawn as its fingers, one finger to a
# diffusion. A pair of n units has n units on each side and n tail units.

UNIT_INPUT = {"model": "nfet_01v8", "w": 0.7, "l": 0.7, "fingers": 1}
UNIT_TAIL  = {"model": "nfet_01v8", "w": 7.6, "l": 1.0, "fingers": 1}
LOAD       = {"w": 2.0, "l": 24.0}

UNITS = {
    "comp_equal":    {"a": 5, "b": 5},
    "comp_weighted": {"a": 7, "b": 3},
}

# StrongARM and SR latch
LATCH = {
    #        model            drain   gate    source  w     l     fingers
    "XS0":  ("nfet_01v8",     "st",   "clk",  "vss",  4.0,  0.15, 1),
    "XS1":  ("nfet_01v8",     "dp",   "op",   "st",   8.0,  0.5,  2),
    "XS2":  ("nfet_01v8",     "dn",   "on",   "st",   8.0,  0.5,  2),
    "XS3":  ("nfet_01v8",     "lp",   "ln",   "dp",   4.0,  0.5,  1),
    "XS4":  ("nfet_01v8",     "ln",   "lp",   "dn",   4.0,  0.5,  1),
    "XS5":  ("pfet_01v8",     "lp",   "ln",   "vddd", 2.0,  0.3,  1),
    "XS6":  ("pfet_01v8",     "ln",   "lp",   "vddd", 2.0,  0.3,  1),
    "XS7":  ("pfet_01v8",     "lp",   "clk",  "vddd", 0.6,  0.15, 1),
    "XS8":  ("pfet_01v8",     "ln",   "clk",  "vddd", 0.6,  0.15, 1),
    "XS9":  ("pfet_01v8",     "dp",   "clk",  "vddd", 0.6,  0.15, 1),
    "XS10": ("pfet_01v8",     "dn",   "clk",  "vddd", 0.6,  0.15, 1),
    "XI1":  ("nfet_01v8",     "lpi",  "lp",   "vss",  0.42, 0.15, 1),
    "XI2":  ("pfet_01v8",     "lpi",  "lp",   "vddd", 0.84, 0.15, 1),
    "XI3":  ("nfet_01v8",     "lni",  "ln",   "vss",  0.42, 0.15, 1),
    "XI4":  ("pfet_01v8",     "lni",  "ln",   "vddd", 0.84, 0.15, 1),
    "XI5":  ("nfet_01v8",     "lpb",  "lpi",  "vss",  0.84, 0.15, 1),
    "XI6":  ("pfet_01v8",     "lpb",  "lpi",  "vddd", 1.68, 0.15, 1),
    "XI7":  ("nfet_01v8",     "lnb",  "lni",  "vss",  0.84, 0.15, 1),
    "XI8":  ("pfet_01v8",     "lnb",  "lni",  "vddd", 1.68, 0.15, 1),
    "XL1":  ("pfet_01v8",     "out",  "lpb",  "vddd", 1.0,  0.15, 1),
    "XL2":  ("pfet_01v8",     "out",  "outb", "vddd", 1.0,  0.15, 1),
    "XL3":  ("nfet_01v8",     "out",  "lpb",  "xp",   1.0,  0.15, 1),
    "XL4":  ("nfet_01v8",     "xp",   "outb", "vss",  1.0,  0.15, 1),
    "XL5":  ("pfet_01v8",     "outb", "lnb",  "vddd", 1.0,  0.15, 1),
    "XL6":  ("pfet_01v8",     "outb", "out",  "vddd", 1.0,  0.15, 1),
    "XL7":  ("nfet_01v8",     "outb", "lnb",  "xn",   1.0,  0.15, 1),
    "XL8":  ("nfet_01v8",     "xn",   "out",  "vss",  1.0,  0.15, 1),
    "XTP":  ("nfet_01v8",     "op",   "sp",   "trim", 0.42, 0.52, 1),
    "XTN":  ("nfet_01v8",     "on",   "sn",   "trim", 0.42, 0.52, 1),
}

# The trim cascodes reach op and on in the channel of the StrongARM's input
# gates, so their drains add no wire to the preamplifier outputs.
FACING_PREAMP = {"XTP", "XTN"}

# Left to right, each row its own mirror image with p and n swapped. NAME* is
# mirrored, ~NAME is a shorted dummy of one finger of NAME, and | starts a
# group.
STRONGARM_ORDER = ("ntap | XS9 XS7 XS5 | ~XS3 XS3 XS1 XTP | ptap | XS0 | ptap | "
                   "XTN* XS2* XS4* ~XS4* | XS6* XS8* XS10* | ntap")
SR_LATCH_ORDER  = ("ptap | XI1 XI5 XL3 XL4 | XI2 XI6 XL1 XL2 | ntap | "
                   "XL6* XL5* XI8* XI4* | XL8* XL7* XI7* XI3* | ptap")

PORTS = "vdda vddd vss ap an bp bn clk nbias out outb trim sp sn".split()

# two sides of each differential net, routed alike
PAIRS = [("ap", "an"), ("bp", "bn"), ("sa", "sb"), ("on", "op"), ("dp", "dn"),
         ("lp", "ln"), ("lpi", "lni"), ("lpb", "lnb"), ("out", "outb"), ("xp", "xn"),
         ("sp", "sn")]
PARTNER = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}

# =============================================================================
# Placement and wiring
# =============================================================================
# Lengths in nm.

PIECE_GAP      = 300
GROUP_GAP      = 800
TRACK_PITCH    = 420      # m2 lanes
MARGIN         = 300
STUB_CLEAR     = 400      # stubs closer than this from both sides of a channel collide
SPINE_SHORTEST = 1000

# =============================================================================
# Common centroid
# =============================================================================
# The input array is three rows. Each row has a shorted dummy on the axis and
# is its own mirror image with the sides of every pair swapped, so the two
# sides of a pair are wired as mirror images. A left-half place p from the
# axis holds one unit of pair a or b, with side 1 (drain on on) or side 2
# left. Side 1 of a pair then sits at the centre of the array when its
# signed places add to zero, and pair a and pair b share the centre in y
# when the outer rows hold the same counts and the middle row lies halfway
# between them. Odd counts need the dummy on the axis, since places measured
# from a piece boundary are half-integers and five of them never add to
# zero.
#
# The arrangements below put the fewest op and on lane lengths into the two
# drain channels (rows 0 and 1, row 2 and the loads), and their lanes stack
# without two stubs meeting.

# left halves of the input rows, bottom to top, as (pair, side) from the
# axis out, and the side of the loads
INPUT_HALVES = {
    "comp_equal": ([[("a", -1), ("b", 1), ("a", -1)],
                    [("a", 1), ("b", 1), ("b", -1), ("b", -1)],
                    [("a", 1), ("a", 1), ("b", 1)]], 1),
    "comp_weighted": ([[("a", -1), ("b", -1), ("a", 1)],
                       [("a", 1), ("a", -1), ("a", 1), ("b", 1)],
                       [("a", -1), ("b", -1), ("a", -1)]], -1),
}

# tail of each place, -5 to -1 and 1 to 5, the dummy on the axis between
TAIL_ORDER = {
    "comp_equal":    ("babaa", "babba"),
    "comp_weighted": ("baaaa", "abbaa"),
}


def input_slots(name):
    """{(row, place): (pair, side)} of the input rows, checked for a common
    centroid of each pair and for the unit counts."""
    halves, _ = INPUT_HALVES[name]
    slots = {(row, p): slot for row, half in enumerate(halves) for p, slot in enumerate(half, 1)}
    for pair in "ab":
        mine = [(row, p, side) for (row, p), (owner, side) in slots.items() if owner == pair]
        outer = [sum(1 for row, _, _ in mine if row == k) for k in (0, 2)]
        if len(mine) != UNITS[name][pair] or sum(side * p for _, p, side in mine) or outer[0] != outer[1]:
            raise ValueError(f"{name}: pair {pair} of the input rows is not common-centroid")
    return slots


def tail_places(name):
    """{place: pair} of the tail row, checked for a common centroid."""
    left, right = TAIL_ORDER[name]
    order = {p - len(left) - 1: pair for p, pair in enumerate(left, 1)} | \
            {p: pair for p, pair in enumerate(right, 1)}
    for pair in "ab":
        places = [p for p, owner in order.items() if owner == pair]
        if len(places) != UNITS[name][pair] or sum(places):
            raise ValueError(f"{name}: tail {pair} is not common-centroid")
    return order


def needs_even(slots):
    """True unless the middle row holds the pairs in their overall ratio,
    in which case it need not lie halfway between the outer rows."""
    count = defaultdict(int)
    for (row, _), (pair, _) in slots.items():
        count[pair, row == 1] += 1
    total_a, total_b = count["a", True] + count["a", False], count["b", True] + count["b", False]
    return count["a", True] * total_b != count["b", True] * total_a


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
    return Mos("dummy", unit["model"], "vss", "vss", "vss", unit["w"] / unit["fingers"], unit["l"], tied=True)


def centred_row(name, left, make, unit, tap_height):
    """left holds the pieces' members from the axis out; the right half is the
    mirror image, its pieces mirrored too, with a dummy on the axis and at
    both ends."""
    pieces = ([dummy_mos(unit)] + [make(member, False) for member in reversed(left)] + [dummy_mos(unit)]
              + [make(SWAP.get(member, member), True) for member in left] + [dummy_mos(unit)])
    taps = [Tap("vss", tap_height, side="below") for _ in range(2)]
    return Row(name, [[taps[0]], pieces, [taps[1]]])


SWAP = {"MA1": "MA2", "MA2": "MA1", "MB1": "MB2", "MB2": "MB1", "RP": "RN", "RN": "RP"}


def input_rows(halves):
    unit = UNIT_INPUT
    if unit["fingers"] != 1:
        raise ValueError("the input array places whole units, one finger each")
    nets = {"MA1": ("on", "ap", "sa"), "MA2": ("op", "an", "sa"),
            "MB1": ("on", "bp", "sb"), "MB2": ("op", "bn", "sb")}

    def make(member, flip):
        return Mos(member, unit["model"], *nets[member], unit["w"], unit["l"], flip, sides=("above", "below"))

    rows = []
    for k, half in enumerate(halves):
        left = [("MA" if pair == "a" else "MB") + ("1" if side > 0 else "2") for pair, side in half]
        row = centred_row(f"input{k}", left, make, unit, max(nm(unit["w"]), 410))
        rows.append(row.flipped() if k == 1 else row)
    return rows


def tail_row(name):
    unit = UNIT_TAIL
    if unit["fingers"] != 1:
        raise ValueError("the tail row places whole units, one finger each")
    drains = {"TA": "sa", "TB": "sb"}

    def make(member, flip):
        return Mos(member, unit["model"], drains[member], "nbias", "vss", unit["w"], unit["l"], flip,
                   sides=("above", "below"))

    order = tail_places(name)
    pieces = [dummy_mos(unit)]
    for p in sorted(order):
        if p == 1:
            pieces.append(dummy_mos(unit))
        pieces.append(make("T" + order[p].upper(), p > 0))
    pieces.append(dummy_mos(unit))
    taps = [Tap("vss", nm(unit["w"]), side="below") for _ in range(2)]
    return Row("tails", [[taps[0]], pieces, [taps[1]]])


def load_row(side):
    """One segment a side, RP (on) on the left for side 1, with a dummy
    resistor beside each."""
    w, l = LOAD["w"], LOAD["l"]
    left = "RP" if side > 0 else "RN"
    outputs = {"RP": "on", "RN": "op"}
    pieces = [Resistor("dummy", "vss", "vss", w, l),
              Resistor(left, outputs[left], "vdda", w, l),
              Resistor(SWAP[left], outputs[SWAP[left]], "vdda", w, l),
              Resistor("dummy", "vss", "vss", w, l)]
    taps = [Tap("vss", 1000) for _ in range(2)]
    return Row("loads", [[taps[0]], pieces, [taps[1]]], gap=RES_GAP)


def latch_row(name, order):
    groups = []
    for text in order.split("|"):
        group = []
        for word in text.split():
            if word in ("ptap", "ntap"):
                group.append(Tap("vddd", 410, well=True) if word == "ntap" else Tap("vss", 410))
                continue
            device = word.strip("~*")
            model, drain, gate, source, w, l, fingers = LATCH[device]
            if word.startswith("~"):
                group.append(Mos(device, model, "vss", "vss", "vss", w / fingers, l, tied=True))
                continue
            sides = ("below", "below") if device in FACING_PREAMP else ("above", "above")
            for _ in range(fingers):
                group.append(Mos(device, model, drain, gate, source, w / fingers, l, flip=word.endswith("*"),
                                 sides=sides))
        groups.append(group)
    return Row(name, groups)


# =============================================================================
# Routes
# =============================================================================
# A channel of m2 lanes lies below and above every row, or one channel is
# shared by two rows that face each other. Lanes are listed bottom to top as
# (net, half, track). Every row is its own mirror image with the two sides of
# each pair swapped, and so is its wiring: a lane on half L holds its net left
# of the axis and the partner net right of it. A lane on "all" runs the whole
# width. A free track is left beside op, on, lp and ln, and between two lanes
# whose stubs from either side of a shared channel would meet.

LATCH_LANES = {
    "under tails":        [("vss",  "all", 0), ("nbias", "all", 1)],
    "over tails":         [("sb",   "all", 0), ("sa",    "all", 1)],
    "under sr_latch":     [("vss",  "all", 0), ("vddd",  "all", 1), ("lpi",  "L",   2), ("lpb",  "L",   3),
                           ("out",  "L",   4), ("xp",    "L",   5)],
    "sr_latch/strongarm": [("lpi",  "L",   0), ("lpb",   "L",   1), ("outb", "L",   2), ("lp",   "L",   4),
                           ("vddd", "all", 6), ("st",    "all", 7), ("vss",  "all", 8), ("dp",   "L",   9)],
    "over strongarm":     [("clk",  "all", 0), ("vss",   "all", 1), ("trim", "all", 2), ("ln",   "L",   4),
                           ("op",   "L",   6), ("sp",    "L",   8)],
    "input0/input1":      [("op",   "L",   0), ("on",    "L",   2)],
    "over loads":         [("vss",  "all", 0), ("vdda",  "all", 1)],
}

LANES = {
    "comp_equal": LATCH_LANES | {
        "under input0":   [("vss",  "all", 0), ("an",    "L",   1), ("sa",   "all", 2), ("sb",   "all", 3),
                           ("bp",   "L",   4)],
        "input1/input2":  [("bn",   "L",   0), ("sb",    "all", 1), ("vss",  "all", 2), ("bp",   "L",   3),
                           ("sa",   "all", 4), ("ap",    "L",   5)],
        "input2/loads":   [("on",   "L",   0), ("vss",   "all", 2)],
    },
    "comp_weighted": LATCH_LANES | {
        "under input0":   [("vss",  "all", 0), ("ap",    "L",   1), ("an",   "L",   2), ("sa",   "all", 3),
                           ("sb",   "all", 4), ("bn",    "L",   5)],
        "input1/input2":  [("bp",   "L",   0), ("ap",    "L",   1), ("sa",   "all", 2), ("vss",  "all", 3),
                           ("sb",   "all", 4), ("an",    "L",   5), ("bn",   "L",   7)],
        "input2/loads":   [("op",   "L",   0), ("vss",   "all", 2)],
    },
}

# m3 spines in mirrored pairs: the net left of the axis, the net right of it,
# their distance from the axis in nm, the channels whose lanes they meet, and
# the m4 join of the left net to its own spine on the right. A join is given
# as a row and a height in nm from its base, the bottom edge of its diffusion
# or the top edge where the row is turned. A whole-width net has a spine of
# its own on each side, or one on the axis. Both spines of a pair span the
# same heights, at least SPINE_SHORTEST.

LATCH_SPINES = [
    ("out",  "outb", 4900, ("under sr_latch",),                         ("sr_latch",  -395)),
    ("outb", "out",  4200, ("sr_latch/strongarm",),                     ("sr_latch",  -1095)),
    ("lpi",  "lni",  3500, ("under sr_latch", "sr_latch/strongarm"),    None),
    ("lpb",  "lnb",  2800, ("under sr_latch", "sr_latch/strongarm"),    None),
    ("vddd", "vddd", 2100, ("under sr_latch", "sr_latch/strongarm"),    None),
    ("lp",   "ln",   4900, ("sr_latch/strongarm",),                     ("strongarm", -2650)),
    ("ln",   "lp",   2800, ("over strongarm",),                         ("strongarm", -1950)),
    ("vss",  "vss",     0, ("under tails", "under sr_latch", "sr_latch/strongarm", "over strongarm",
                            "under input0", "input1/input2", "input2/loads", "over loads"), None),
]

SOURCES = ("over tails", "under input0", "input1/input2")

SPINES = {
    "comp_equal": LATCH_SPINES + [
        ("sa",   "sa",    700, SOURCES,                                 None),
        ("sb",   "sb",   1400, SOURCES,                                 None),
        ("op",   "on",   5600, ("over strongarm", "input0/input1"),     ("input1",    -1510)),
        ("on",   "op",   2800, ("input0/input1", "input2/loads"),       ("input1",    -3960)),
        ("an",   "ap",   7700, ("under input0",),                       ("input1",    -2490)),
        ("ap",   "an",   7000, ("input1/input2",),                      ("input1",    -3190)),
        ("bp",   "bn",   4200, ("under input0", "input1/input2"),       ("input1",    460)),
        ("bn",   "bp",   4900, ("input1/input2",),                      ("input1",    1160)),
    ],
    "comp_weighted": LATCH_SPINES + [
        ("sa",   "sa",   1400, SOURCES,                                 None),
        ("sb",   "sb",    700, SOURCES,                                 None),
        ("op",   "on",   2800, ("over strongarm", "input0/input1", "input2/loads"), ("input1", -2210)),
        ("on",   "op",   7000, ("input0/input1",),                      ("input1",    -2910)),
        ("an",   "ap",   4200, ("under input0", "input1/input2"),       ("input1",    -3750)),
        ("ap",   "an",   5600, ("under input0", "input1/input2"),       ("input1",    -4450)),
        ("bn",   "bp",   4900, ("under input0", "input1/input2"),       ("input1",    1160)),
        ("bp",   "bn",   6300, ("input1/input2",),                      ("input1",    460)),
    ],
}


# =============================================================================
# Channels
# =============================================================================

class Lane:
    def __init__(self, net, half, track):
        left, right = (net, PARTNER.get(net)) if half == "L" else (PARTNER.get(net), net)
        self.parts = [(net, "all")] if half == "all" else [(left, "L"), (right, "R")]
        self.track, self.y, self.ends = track, 0, {part: [] for part in self.parts}

    def nets(self):
        return {net for net, _ in self.parts}


class Channel:
    """The written lanes between two rows, either of them None."""

    def __init__(self, lower, upper, lanes):
        self.lower, self.upper, self.pad = lower, upper, 0
        self.name = (f"{lower.name}/{upper.name}" if lower and upper else
                     f"over {lower.name}" if lower else f"under {upper.name}")
        self.lanes = [Lane(*lane) for lane in lanes.get(self.name, [])]
        self.height = 2 * MARGIN + (max(lane.track for lane in self.lanes) + 1) * TRACK_PITCH if self.lanes else 0

    def lane(self, net, half):
        for lane in self.lanes:
            for part in ((net, "all"), (net, half)):
                if part in lane.parts:
                    return lane, part
        raise ValueError(f"{self.name}: no lane for {net} on half {half}")


class Column:
    """Rows stacked bottom to top with their channels, centred on one axis.
    Rows k - 1 and k share a channel for k in shared. The rows in even have
    their centres evenly spaced, by padding the narrower channels."""

    def __init__(self, rows, lanes, shared=(), even=()):
        self.rows, self.width = rows, max(row.x_max - row.x_min for row in rows)
        self.axis = snap(self.width // 2)
        bounds = [(None, rows[0])]
        for k, row in enumerate(rows):
            row.dx = self.axis - snap((row.x_min + row.x_max) // 2)
            if k:
                bounds += [(rows[k - 1], row)] if k in shared else [(rows[k - 1], None), (None, row)]
        self.stack = []
        for lower, upper in bounds + [(rows[-1], None)]:
            self.stack += [Channel(lower, upper, lanes)] + ([upper] if upper else [])
        self.channels = [item for item in self.stack if isinstance(item, Channel)]
        self._place()
        if even:
            self._even(*(rows[k] for k in even))

        # every terminal onto its lane
        for channel in self.channels:
            channel.ends = [(x + row.dx, net, end + row.base)
                            for row, side in ((channel.lower, "above"), (channel.upper, "below")) if row
                            for x, net, where, end in row.terminals if where == side]
            for x, net, _ in channel.ends:
                lane, part = channel.lane(net, self.half(x))
                lane.ends[part] += [x - 160, x + 160]
        self.lanes = [lane for channel in self.channels for lane in channel.lanes]

    def half(self, x):
        return "L" if x < self.axis else "R"

    def _place(self):
        y = 0
        for item in self.stack:
            if isinstance(item, Channel):
                for lane in item.lanes:
                    lane.y = y + MARGIN + snap(item.pad // 2) + TRACK_PITCH // 2 + lane.track * TRACK_PITCH
                y += item.height + item.pad
            else:
                item.base = y - item.y_min
                y = item.base + item.y_max

    def centre(self, row):
        height = max(piece.l if isinstance(piece, Resistor) else piece.w
                     for piece, _ in row.pieces if not isinstance(piece, Tap))
        return row.base + (-height // 2 if row.turned else height // 2)

    def _even(self, first, middle, last):
        low, high = self.centre(middle) - self.centre(first), self.centre(last) - self.centre(middle)
        start, stop = (middle, last) if low > high else (first, middle)
        between = self.stack[self.stack.index(start) + 1:self.stack.index(stop)]
        between[len(between) // 2].pad += abs(low - high)
        self._place()

    def draw(self, shapes):
        for row in self.rows:
            for layer, boxes in row.shapes.boxes.items():
                for b in boxes:
                    shapes.box(layer, b[0] + row.dx, b[1] + row.base, b[2] + row.dx, b[3] + row.base)
        for channel in self.channels:
            # Stubs of one net that meet from both sides of a lane share one
            # via and are bridged at the lane, since two vias so close
            # would merge into one longer than the kit allows.
            vias = defaultdict(list)
            for x, net, end in sorted(channel.ends):
                y = channel.lane(net, self.half(x))[0].y
                if y < end:
                    shapes.box("m1", x - STUB // 2, y - VIA1 // 2 - 85, x + STUB // 2, end + 50)
                else:
                    shapes.box("m1", x - STUB // 2, end - 50, x + STUB // 2, y + VIA1 // 2 + 85)
                near = [v for v in vias[y] if abs(v - x) < STUB_CLEAR]
                if near:
                    shapes.box("m1", min(near[0], x) - STUB // 2, y - VIA1 // 2 - 85,
                               max(near[0], x) + STUB // 2, y + VIA1 // 2 + 85)
                    continue
                vias[y].append(x)
                shapes.box("via1", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)
            for lane in channel.lanes:
                for (left, right) in self._span(lane).values():
                    shapes.box("m2", left, lane.y - TRACK // 2, right, lane.y + TRACK // 2)

    def _span(self, lane):
        """Extent of each part that has ends: the halves of a pair's lane
        mirror each other, and a whole-width lane is symmetric about the axis."""
        first = lane.parts[0]
        xs = lane.ends[first] + [2 * self.axis - x for x in lane.ends[lane.parts[-1]]]
        if not xs:
            return {}
        left, right = min(xs), max(xs)
        if len(lane.parts) == 1:
            return {first: (left, right)}
        if right > self.axis - 70:
            raise ValueError(f"the halves of {first[0]} and {lane.parts[1][0]} meet at the axis")
        spans = {first: (left, right), lane.parts[1]: (2 * self.axis - right, 2 * self.axis - left)}
        return {part: span for part, span in spans.items() if lane.ends[part]}


# =============================================================================
# Spines
# =============================================================================

def spines(cell, name):
    """[(net, x, low, high, lane ys)] of the written spines, with every lane
    they meet drawn out to them, and {net: y} of the m4 joins."""
    rows = {row.name: row for row in cell.rows}
    channels = {channel.name: channel for channel in cell.channels}
    joins = {left: rows[join[0]].base + join[1] for left, _, _, _, join in SPINES[name] if join}
    drawn, met = [], set()
    for left, right, x, names, _ in SPINES[name]:
        pair = []
        for net, half, place in [(left, "L", cell.axis - x), (right, "R", cell.axis + x)][:2 if x else 1]:
            ys = []
            for channel in names:
                lane, part = channels[channel].lane(net, half)
                lane.ends[part] += [place - 185, place + 185]
                met.add((channel, part))
                ys.append(lane.y)
            heights = ys + ([joins[net]] if net in joins else [])
            pair.append((net, place, min(heights), max(max(heights), min(heights) + SPINE_SHORTEST), ys))
        low, high = min(side[2] for side in pair), max(side[3] for side in pair)
        drawn += [(net, place, low, high, ys) for net, place, _, _, ys in pair]

    # every lane of a net on more than one lane meets a spine
    found = defaultdict(list)
    for channel in cell.channels:
        for part in (part for lane in channel.lanes for part in lane.parts):
            found[part[0]].append((channel.name, part))
    for net, places in found.items():
        missed = [channel for channel, part in places if (channel, part) not in met]
        if len(places) > 1 and missed:
            raise ValueError(f"{missed[0]}: the lane of {net} meets no spine")
        if {"L", "R"} <= {part[1] for _, part in places} and net not in joins:
            raise ValueError(f"{net} has no m4 join between its halves")
    return drawn, joins


# =============================================================================
# Cell
# =============================================================================

def column(name):
    slots = input_slots(name)
    halves, load_side = INPUT_HALVES[name]
    # The latch is turned upside down under the input rows, so its op and on
    # gates face up and reach the preamplifier on short spines that mirror
    # each other. The tails go under the latch, since their drains matter
    # less than op and on.
    rows = [tail_row(name), latch_row("sr_latch", SR_LATCH_ORDER).flipped(),
            latch_row("strongarm", STRONGARM_ORDER).flipped(), *input_rows(halves), load_row(load_side)]
    # The two latch rows, the facing input rows, and input row 2 and the
    # loads share their channels.
    cell = Column(rows, LANES[name], shared={2, 4, 5, 6}, even=(3, 4, 5) if needs_even(slots) else ())
    cell.slots = slots
    return cell


def comparator(name):
    cell = column(name)
    drawn, joins = spines(cell, name)
    shapes = Shapes()
    cell.draw(shapes)
    for _, x, low, high, ys in drawn:
        shapes.box("m3", x - SPINE // 2, low - 190, x + SPINE // 2, high + 190)
        for y in ys:
            shapes.box("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
    for net, y in joins.items():
        x0, x1 = sorted(x for found, x, _, _, _ in drawn if found == net)
        shapes.box("m4", x0 - 190, y - 170, x1 + 190, y + 170)
        for x in (x0, x1):
            shapes.box("via3", x - 100, y - 100, x + 100, y + 100)

    # port labels on the leftmost spine, or on the lane of a net with no spine
    for net in PORTS:
        mine = sorted((x, low, high) for found, x, low, high, _ in drawn if found == net)
        if mine:
            x, low, high = mine[0]
            shapes.labels.append((net, x, snap((low + high) // 2), "m3label"))
        else:
            lane, part = next((lane, part) for lane in cell.lanes for part in lane.parts if part[0] == net)
            left, right = cell._span(lane)[part]
            shapes.labels.append((net, snap((left + right) // 2), lane.y, "m2label"))
    return shapes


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
