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

# lanes kept one free track away from their neighbours
SPREAD = {"op", "on", "lp", "ln"}

# =============================================================================
# Placement and wiring
# =============================================================================
# Lengths in nm.

PIECE_GAP      = 300
GROUP_GAP      = 800
TRACK_PITCH    = 420      # m2 lanes
MARGIN         = 300
STUB_CLEAR     = 400      # stubs closer than this from both sides of a channel collide
SPINE_PITCH    = 700      # m3 spines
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
# Channels
# =============================================================================
# A channel of m2 lanes lies below and above every row, or one channel is
# shared by two rows that face each other. A terminal reaches its lane by an
# m1 stub. Every row is its own mirror image with the two sides of each pair
# swapped, and so is its wiring: a lane for a pair holds one side left of the
# axis and the other side right of it, and a second lane the reverse where
# both sides have terminals on both halves. Nets with no partner run the
# whole width.

class Lane:
    def __init__(self, parts):
        self.parts, self.y, self.apart = parts, 0, False      # parts: [(net, half)]
        self.ends = {part: [] for part in parts}

    def nets(self):
        return {net for net, _ in self.parts}


def lane_for(lanes, net, x, axis):
    half = "L" if x < axis else "R"
    for lane in lanes:
        if (net, "all") in lane.parts:
            return lane, (net, "all")
        if (net, half) in lane.parts:
            return lane, (net, half)
    raise ValueError(f"no lane for {net}")


def plan_lanes(terminals, axis):
    """Lanes, bottom to top, for terminals [(x, net, end, from_below)]."""
    order = []
    for _, net, _, _ in sorted(terminals):
        if net not in order:
            order.append(net)

    def xs(net):
        return sorted(x for x, name, _, _ in terminals if name == net)

    pairs = [(net, PARTNER[net]) for net in order if PARTNER.get(net) in order
             and order.index(net) < order.index(PARTNER[net])]
    paired = {net for pair in pairs for net in pair}
    lanes = [Lane([(net, "all")]) for net in order if net not in paired]
    for a, b in pairs:
        if xs(b) == sorted(2 * axis - x for x in xs(a)):
            halves_a = {"L" if x < axis else "R" for x in xs(a)}
            found = [[(a, "L"), (b, "R")], [(b, "L"), (a, "R")]]
            found = [found[0]] if halves_a == {"L"} else [found[1]] if halves_a == {"R"} else found
        else:
            found = [[(a, "all")], [(b, "all")]]
        lanes += [Lane(parts) for parts in found]

    # A stub from below must end under a stub from above at the same place.
    after = defaultdict(set)
    for x, net, _, below in terminals:
        if not below:
            continue
        lower, _ = lane_for(lanes, net, x, axis)
        for x2, net2, _, below2 in terminals:
            if not below2 and abs(x - x2) < STUB_CLEAR:
                upper, _ = lane_for(lanes, net2, x2, axis)
                if upper is not lower:
                    after[id(upper)].add(id(lower))

    # nets mostly from below first, then by first appearance
    def pull(lane):
        found = [below for x, net, _, below in terminals if (net, "all") in lane.parts
                 or (net, "L" if x < axis else "R") in lane.parts]
        return sum(1 for b in found if not b) / max(1, len(found))

    placed, waiting = [], sorted(lanes, key=lambda lane: (pull(lane), lanes.index(lane)))
    while waiting:
        done = {id(lane) for lane in placed}
        ready = [lane for lane in waiting if after[id(lane)] <= done]
        if not ready:
            raise ValueError("the lanes of a shared channel cannot be stacked")
        placed.append(ready[0])
        waiting.remove(ready[0])
    # The ends of two such stubs on neighbouring lanes come closer than the
    # m1 spacing, so those lanes keep a free track between them.
    for lower, upper in zip(placed, placed[1:]):
        upper.apart = id(lower) in after[id(upper)]
    return placed


def stub(shapes, x, end, track, via=True):
    if track < end:
        shapes.box("m1", x - STUB // 2, track - VIA1 // 2 - 85, x + STUB // 2, end + 50)
    else:
        shapes.box("m1", x - STUB // 2, end - 50, x + STUB // 2, track + VIA1 // 2 + 85)
    if via:
        shapes.box("via1", x - VIA1 // 2, track - VIA1 // 2, x + VIA1 // 2, track + VIA1 // 2)


class Channel:
    def __init__(self, lower, upper, terminals, axis):
        self.lower, self.upper = lower, upper       # rows, or None
        self.lanes = plan_lanes(terminals, axis) if terminals else []
        self.terminals = terminals
        self.tracks, self.pad = [], 0
        k = 0
        for i, lane in enumerate(self.lanes):
            if i and ((lane.nets() | self.lanes[i - 1].nets()) & SPREAD or lane.apart):
                k += 1
            self.tracks.append(k)
            k += 1
        self.height = 2 * MARGIN + k * TRACK_PITCH if self.lanes else 0

    def place(self, y):
        for lane, k in zip(self.lanes, self.tracks):
            lane.y = y + MARGIN + snap(self.pad // 2) + TRACK_PITCH // 2 + k * TRACK_PITCH
        return y + self.height + self.pad


class Column:
    """Rows stacked bottom to top with their channels, centred on one axis.
    Rows k - 1 and k share a channel for k in shared. The rows in even have
    their centres evenly spaced, by padding the narrower channels."""

    def __init__(self, rows, x0=0, y0=0, shared=(), even=()):
        self.rows, self.x0 = rows, x0
        self.width = max(r.x_max - r.x_min for r in rows)
        self.axis = x0 + snap(self.width // 2)
        for row in rows:
            row.dx = self.axis - snap((row.x_min + row.x_max) // 2)

        def terminals(row, side):
            return [(x + row.dx, net, end, side == "above") for x, net, where, end in row.terminals if where == side]

        self.stack = [Channel(None, rows[0], terminals(rows[0], "below"), self.axis)]
        for k, row in enumerate(rows):
            self.stack.append(row)
            upper = rows[k + 1] if k + 1 < len(rows) else None
            if upper is not None and k + 1 in shared:
                self.stack.append(Channel(row, upper, terminals(row, "above") + terminals(upper, "below"), self.axis))
            else:
                self.stack.append(Channel(row, None, terminals(row, "above"), self.axis))
                if upper is not None:
                    self.stack.append(Channel(None, upper, terminals(upper, "below"), self.axis))
        self._place(y0)
        if even:
            self._even(even, y0)

        self.channels = [item for item in self.stack if isinstance(item, Channel)]
        for channel in self.channels:
            channel.ends = []
            for x, net, end, below in channel.terminals:
                row = channel.lower if below else channel.upper
                channel.ends.append((x, net, end + row.base))
                lane, part = lane_for(channel.lanes, net, x, self.axis)
                lane.ends[part] += [x - 160, x + 160]
        self.lanes = [lane for channel in self.channels for lane in channel.lanes]

    def _place(self, y):
        self.bottom = y
        for item in self.stack:
            if isinstance(item, Channel):
                y = item.place(y)
            else:
                item.base = y - item.y_min
                y = item.base + item.y_max
        self.top = y

    def centre(self, row):
        height = max(piece.l if isinstance(piece, Resistor) else piece.w
                     for piece, _ in row.pieces if not isinstance(piece, Tap))
        return row.base + (-height // 2 if row.turned else height // 2)

    def _even(self, rows, y0):
        first, middle, last = (self.rows[k] for k in rows)
        for _ in range(3):
            low = self.centre(middle) - self.centre(first)
            high = self.centre(last) - self.centre(middle)
            if low == high:
                return
            start, stop = (middle, last) if low > high else (first, middle)
            between = self.stack[self.stack.index(start) + 1:self.stack.index(stop)]
            between[len(between) // 2].pad += abs(low - high)
            self._place(y0)
        raise ValueError("rows could not be evenly spaced")

    def parts(self, net):
        return [(lane, half) for lane in self.lanes for name, half in lane.parts if name == net]

    def reach(self, net, half, x):
        # lane parts on that half or the whole width
        for lane in self.lanes:
            for part in lane.parts:
                if part[0] == net and part[1] in (half, "all"):
                    lane.ends[part] += [x - 185, x + 185]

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
                lane = lane_for(channel.lanes, net, x, self.axis)[0]
                stub(shapes, x, end, lane.y, via=False)
                near = [v for v in vias[id(lane)] if abs(v - x) < STUB_CLEAR]
                if near:
                    shapes.box("m1", min(near[0], x) - STUB // 2, lane.y - VIA1 // 2 - 85,
                               max(near[0], x) + STUB // 2, lane.y + VIA1 // 2 + 85)
                    continue
                vias[id(lane)].append(x)
                shapes.box("via1", x - VIA1 // 2, lane.y - VIA1 // 2, x + VIA1 // 2, lane.y + VIA1 // 2)
            for lane in channel.lanes:
                for (left, right) in self._span(lane).values():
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


def needs_join(column, plan, joined=()):
    return sorted(net for net, half in plan if half == "L" and (net, "R") in plan and net not in joined
                  and not any(h == "all" for _, h in column.parts(net)))


def free_height(used, near, low, high):
    """A height near near, inside [low, high], clear of used."""
    for step in range(0, 200):
        for y in (near - step * SPINE_PITCH // 2, near + step * SPINE_PITCH // 2):
            if all(abs(y - u) >= SPINE_PITCH for u in used) and low <= y <= high:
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

    couples.sort(key=lambda c: (c[0] is None or c[0][0] != "vss", -(extent(c)[1] - extent(c)[0]), str(c)))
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
            # op, on, lp and ln keep the places beside them empty
            wide = any(key and key[0] in SPREAD for key in (left, right))
            around = (-k - 1, -k, -k + 1, k - 1, k, k + 1) if wide else (-k, k)
            if all(free(j, low, high) for j in around if j or not wide):
                for j in around:
                    taken[j].append((low, high))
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
    cell = Column(rows, shared={2, 4, 5, 6}, even=(3, 4, 5) if needs_even(slots) else ())
    cell.slots = slots
    return cell


def comparator(name):
    cell = column(name)
    plan = spine_plan(cell, {})

    # join heights
    used, joins = [], {}
    settle(plan)
    for net in needs_join(cell, plan):
        left, right = plan[net, "L"][2], plan[net, "R"][2]
        low, high = max(min(left), min(right)), min(max(left), max(right))
        y = free_height(used, snap((low + high) // 2), min(left + right), max(left + right))
        used.append(y)
        joins[net] = y
        for half in "LR":
            plan[net, half][3].append(y)
    settle(plan)

    shapes = Shapes()
    where = place_spines(cell, plan)
    for (net, half), xs in where.items():
        for x in xs:
            cell.reach(net, half, x)
    cell.draw(shapes)
    for key, xs in where.items():
        low, high, lane_ys, _ = plan[key]
        for x in xs:
            draw_spine(shapes, x, low, high, lane_ys)
    for net, y in joins.items():
        x0, x1 = where[net, "L"][0], where[net, "R"][0]
        strap(shapes, x0, x1, y, [x0, x1])

    # port labels on a spine, or on the lane of a net with no spine
    for net in PORTS:
        keys = sorted(key for key in where if key[0] == net)
        if keys:
            low, high = plan[keys[0]][:2]
            shapes.labels.append((net, where[keys[0]][0], snap((low + high) // 2), "m3label"))
        else:
            lane, half = cell.parts(net)[0]
            left, right = cell._span(lane)[net, half]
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
