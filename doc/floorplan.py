#!/usr/bin/env python3
# =============================================================================
# floorplan.py     Core floorplan, net lengths and wire loads
# =============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import textwrap

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE = os.path.join(ROOT, "spice")
TITLE = "Floorplan of the core"

DRAWN = ["comp_equal", "comp_weighted", "comp_trim"]
SUPPLIES = {"vdda", "vddd", "vss", "0"}
TAPS = list(range(4, 64, 4)) + [30, 34]

# =============================================================================
# Device footprints
# =============================================================================
# A finger is one diffusion strip, W/nf plus a margin across and L plus one
# contacted source or drain along. Resistor heads are those of the kit's
# res_high_po cell as layout/devices.py draws it.

FINGER_MARGIN = 0.5          # poly end cap and diffusion edge, um
CONTACTED_SD  = 0.5          # licon and its spacing to the gate, um
RES_HEAD      = 2.08         # um
RES_MARGIN    = 0.2          # um

# =============================================================================
# Placement rules
# =============================================================================

CHANNEL       = 10.0         # routing channel between rows, um
GAP           = 4.0          # gap between cells in a row, um
BIT_CHANNEL   = 6.0          # comparator to comp_trim, six bit lines, um
QUAD_ASPECT   = 4.0          # height over width of an array quad
SIDE_WIDTH    = 60.0         # left column of bias, mux and trim DAC, um

# Pin positions of the estimated cells, as fractions of width and height
PINS = {
    "preamp":         {"inp": (0.35, 0.5), "inn": (0.65, 0.5), "tp": (0.3, 0.0),
                       "tn": (0.7, 0.0), "nbias": (0.5, 0.1), "outp": (0.4, 1.0),
                       "outn": (0.6, 1.0)},
    "comp_coarse":    {"inp": (0.4, 0.0), "inn": (0.6, 0.0), "clk": (0.5, 0.6),
                       "nbias": (0.5, 0.05)},
    "comp_dummy":     {"inp": (0.4, 0.0), "inn": (0.6, 0.0), "nbias": (0.5, 0.5)},
    "line_zero":      {"ap_f": (0.2, 0.0), "an_f": (0.4, 0.0), "bp_f": (0.6, 0.0),
                       "bn_f": (0.8, 0.0), "ap": (0.2, 1.0), "an": (0.4, 1.0),
                       "bp": (0.6, 1.0), "bn": (0.8, 1.0), "zero": (0.0, 0.5)},
    "bias":           {"ibias": (0.0, 0.5), "itref": (1.0, 0.9),
                       "nbias_pre": (1.0, 0.1), "nbias_a": (1.0, 0.5),
                       "nbias_t": (1.0, 0.9), "nbias_cmp": (1.0, 0.7)},
    "trim_dac":       {"ibt": (0.5, 0.0), "iout": (1.0, 0.5)},
    "input_mux":      {"inp": (1.0, 0.45), "inn": (1.0, 0.55), "t34": (1.0, 0.0),
                       "t30": (1.0, 0.05)},
    "clock_buffer":   {"in": (0.0, 0.5), "out": (1.0, 0.5)},
    "digital_buffer": {"in": (0.0, 0.5), "out": (1.0, 0.5)},
}

# =============================================================================
# Metals and routes
# =============================================================================
# Capacitance to substrate is read from the nominal extract style of the
# kit's Magic tech file: area in aF/um2 and fringe of one edge in aF/um.

TECH_FILE = "libs.tech/magic/sky130A.tech"
LAYER_OF = {"met1": "allm1", "met2": "allm2", "met3": "allm3",
            "met4": "allm4", "met5": "allm5"}

# Metal, width (um) and core net names of each net class. Core nets that
# match no pattern are bits, local nets run inside estimated cells and strip
# nets along the folders.
ROUTE = {
    "input":  ("met4", 0.8, r"inp|inn"),
    "array":  ("met3", 0.4, r"p\d+[pn]|bal[pn]"),
    "tap":    ("met2", 0.4, r"t\d+"),
    "folder": ("met3", 0.4, r"[ab][pn]_f"),
    "fold":   ("met4", 0.4, r"ap|an|bp|bn"),
    "clock":  ("met3", 0.6, r"clk_i"),
    "trim":   ("met2", 0.2, r"cs(ink|p|n)\d"),
    "bits":   ("met2", 0.2, None),
    "bias":   ("met3", 1.0, r"nbias.*|itref"),
    "local":  ("met1", 0.3, None),
    "strip":  ("met3", 0.4, None),
}

# Nets inside estimated cells: share of the half perimeter, from, to
LOCAL = {
    ("preamp", "outp"):    (1.0,  "load XRL2", "drains of XM2, XM4"),
    ("preamp", "outn"):    (1.0,  "load XRL1", "drains of XM1, XM3"),
    ("comp_coarse", "op"): (0.5,  "preamplifier", "latch XS1, XCP"),
    ("comp_coarse", "on"): (0.5,  "preamplifier", "latch XS2, XCN"),
    ("line_zero", "ap"):   (0.25, "series gate XAP", "dummy gate XDA"),
    ("line_zero", "an"):   (0.25, "series gate XAN", "zero gate XZA"),
    ("line_zero", "bp"):   (0.25, "series gate XBP", "dummy gate XDB"),
    ("line_zero", "bn"):   (0.25, "series gate XBN", "zero gate XZB"),
    ("line_zero", "zero"): (1.0,  "input", "gates of XIP, XIN, XAN, XBN, XZA, XZB"),
}

# Core nets with no wire load of their own that still go in the table
LISTED = (["balp", "baln"] + [f"t{k}" for k in TAPS]
          + ["nbias_pre", "nbias_a", "nbias_t", "nbias_cmp", "itref"])


# =============================================================================
# Inputs
# =============================================================================

def spice_files(folder):
    return [os.path.join(folder, name) for name in sorted(os.listdir(folder))
            if name.endswith(".spice")]


def read_subckts(folder):
    cells = {}
    for path in spice_files(folder):
        current = None
        for line in open(path).read().replace("\n+", " ").splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                current = {"ports": words[2:], "devices": [], "instances": []}
                cells[words[1]] = current
            elif key == ".ends":
                current = None
            elif current is not None and key.startswith("x"):
                params = dict(word.split("=", 1) for word in words if "=" in word)
                nodes = [word for word in words[1:] if "=" not in word]
                if nodes[-1].startswith("sky130_fd_pr__"):
                    current["devices"].append({
                        "model": nodes[-1], "w": float(params["w"]),
                        "l": float(params["l"]), "nf": int(params.get("nf", 1))})
                else:
                    current["instances"].append(
                        {"name": words[0], "nodes": nodes[:-1], "cell": nodes[-1]})
    return cells


def device_area(cell):
    total = 0
    for device in cell["devices"]:
        if "res_" in device["model"]:
            total += (device["w"] + 2 * RES_MARGIN) * (device["l"] + 2 * RES_HEAD)
        else:
            fingers = device["nf"]
            across = device["w"] / fingers + FINGER_MARGIN
            along = fingers * (device["l"] + CONTACTED_SD) + CONTACTED_SD
            total += across * along
    return total


def read_drawn(gds_folder):
    drawn = {}
    for name in DRAWN:
        path = os.path.join(gds_folder, name + ".gds")
        if not os.path.isfile(path):
            sys.exit(f"floorplan: {path} is missing; run make layout first")
        top = {cell.name: cell for cell in gdstk.read_gds(path).top_level()}[name]
        (x0, y0), (x1, y1) = top.bounding_box()
        pins = {}
        for label in top.labels:
            pins.setdefault(label.text, (label.origin[0] - x0, label.origin[1] - y0))
        drawn[name] = {"w": x1 - x0, "h": y1 - y0, "pins": pins}
    return drawn


def read_metal_caps(pdk_root):
    found = {}
    nominal = False
    for line in open(os.path.join(pdk_root, "sky130A", TECH_FILE)):
        words = line.split()
        # The nominal style is the variants block whose list starts with ().
        if words and words[0] == "variants":
            nominal = words[1].startswith("()")
        elif (nominal and len(words) == 4
              and words[0] in ("defaultareacap", "defaultperimeter")
              and words[1] in LAYER_OF.values()):
            found[words[0], words[1]] = float(words[3])
    return {metal: (found["defaultareacap", layer], found["defaultperimeter", layer])
            for metal, layer in LAYER_OF.items()}


def per_um(caps, metal, width):
    area, fringe = caps[metal]
    return (area * width + 2 * fringe) / 1000.0


# =============================================================================
# Placement
# =============================================================================

class Box:
    def __init__(self, name, cell, x, y, w, h):
        self.name, self.cell = name, cell
        self.x, self.y, self.w, self.h = x, y, w, h
        self.pins = PINS.get(cell, {})

    def pin(self, port):
        fx, fy = self.pins.get(port, (0.5, 0.5))
        return (self.x + fx * self.w, self.y + fy * self.h)


class DrawnBox(Box):
    def __init__(self, name, cell, x, y, drawn):
        super().__init__(name, cell, x, y, drawn["w"], drawn["h"])
        self.pins = drawn["pins"]

    def pin(self, port):
        px, py = self.pins[port]
        return (self.x + px, self.y + py)


def shape(area, width=None, aspect=None):
    if width is None:
        width = math.sqrt(area / aspect)
    return width, area / width


def place(cells, drawn, packing):
    area = {name: packing * device_area(cell) for name, cell in cells.items()
            if name not in DRAWN and cell["devices"]}
    core = {inst["name"]: inst for inst in cells["spanfold_core"]["instances"]}
    boxes = {}

    def add(name, cell, x, y, w, h):
        boxes[name] = Box(name, cell, x, y, w, h)
        return boxes[name]

    # Array quads in tap order, replica at the top end
    quads = [f"Xp{k}" for k in range(0, 65, 4)] + ["Xpbal"]
    quad_w, quad_h = shape(area["preamp"], aspect=QUAD_ASPECT)
    pitch = quad_w + GAP
    array_w = len(quads) * pitch - GAP
    slot = {quad: i * pitch for i, quad in enumerate(quads)}

    def centre(k):
        return quad_w / 2 + k / 4 * pitch

    # Ladder, tap k under quad k
    ladder_w = centre(64) - centre(0) + quad_w
    ladder_h = area["ladder"] / ladder_w
    ladder = add("Xladder", "ladder", 0.0, 0.0, ladder_w, ladder_h)
    ladder.pins = {"refb": (0.0, 0.5), "reft": (1.0, 0.5)}
    for k in TAPS:
        ladder.pins[f"t{k}"] = (centre(k) / ladder_w, 1.0)

    y = ladder_h + CHANNEL
    for quad in quads:
        add(quad, "preamp", slot[quad], y, quad_w, quad_h)

    # Coarse comparators and dummies on the outputs they read
    y = y + quad_h + CHANNEL
    coarse_w, coarse_h = shape(area["comp_coarse"], width=quad_w)
    dummy_w, dummy_h = shape(area["comp_dummy"], aspect=1.0)
    for name, inst in core.items():
        if inst["cell"] == "comp_coarse":
            k = int(inst["nodes"][3][1:-1])
            add(name, "comp_coarse", slot[f"Xp{k}"], y, coarse_w, coarse_h)
        elif inst["cell"] == "comp_dummy":
            k = int(inst["nodes"][2][1:-1])
            add(name, "comp_dummy", centre(k) - dummy_w / 2, y, dummy_w, dummy_h)

    # Folders as strips along the array, each pair under its quad
    y = y + max(coarse_h, dummy_h) + CHANNEL
    for name, cell in (("Xfa", "folder_a"), ("Xfb", "folder_b")):
        height = area[cell] / array_w
        pins = {"outp": (0.5, 1.0), "outn": (0.52, 1.0),
                "nbias": (0.0, 0.2), "ntrim": (0.0, 0.1)}
        for port in cells[cell]["ports"]:
            match = re.fullmatch(r"p(\d+)([pn])", port)
            if match:
                x = centre(int(match.group(1))) + (-3 if match.group(2) == "p" else 3)
                pins[port] = (x / array_w, 0.0)
            elif port in ("balp", "baln"):
                x = slot["Xpbal"] + quad_w / 2 + (-3 if port == "balp" else 3)
                pins[port] = (x / array_w, 0.0)
        add(name, cell, 0.0, y, array_w, height).pins = pins
        y += height + CHANNEL

    # Fold-line gates above the middle of the folder outputs
    zero_w, zero_h = shape(area["line_zero"], aspect=0.5)
    mid = array_w / 2
    zero = add("Xzero", "line_zero", mid - zero_w / 2, y, zero_w, zero_h)

    # Fine bank in phase order, each comparator with its comp_trim above
    y = zero.y + zero_h + CHANNEL
    fine = [name for name in core if core[name]["cell"] in DRAWN[:2]]
    bank_pitch = max(drawn[cell]["w"] for cell in DRAWN) + GAP
    bank_w = len(fine) * bank_pitch - GAP
    x0 = mid - bank_w / 2
    comp_h = max(drawn[cell]["h"] for cell in DRAWN[:2])
    for i, name in enumerate(fine):
        cell = core[name]["cell"]
        boxes[name] = DrawnBox(name, cell, x0 + i * bank_pitch, y, drawn[cell])
        trim = f"Xct{name[2:]}"
        boxes[trim] = DrawnBox(trim, "comp_trim", x0 + i * bank_pitch,
                               y + comp_h + BIT_CHANNEL, drawn["comp_trim"])

    # Left column
    side_x = -SIDE_WIDTH - CHANNEL
    mux_w, mux_h = shape(area["input_mux"], width=SIDE_WIDTH)
    add("Xmux", "input_mux", side_x, boxes["Xp0"].y + quad_h / 2 - mux_h / 2, mux_w, mux_h)
    trim_w, trim_h = shape(area["trim_dac"], width=SIDE_WIDTH)
    add("Xtrim", "trim_dac", side_x, boxes["Xfb"].y, trim_w, trim_h)
    bias_w, bias_h = shape(area["bias"], width=SIDE_WIDTH)
    add("Xbias", "bias", side_x, boxes["Xfb"].y - GAP - bias_h, bias_w, bias_h)

    # Clock buffer where the spine to the coarse row leaves the bank
    clock_w, clock_h = shape(area["clock_buffer"], aspect=1.0)
    clock_y = boxes[fine[0]].pin("clk")[1]
    add("Xclk", "clock_buffer", x0 - clock_w - CHANNEL, clock_y - clock_h / 2,
        clock_w, clock_h)

    # Zero buffer beside line_zero, trim bit buffers right of the bank
    buffer_w, buffer_h = shape(area["digital_buffer"], aspect=1.0)
    add("Xbz", "digital_buffer", zero.x - buffer_w - CHANNEL,
        zero.y + zero_h / 2 - buffer_h / 2, buffer_w, buffer_h)
    bits_x = x0 + bank_w + CHANNEL
    bits_y = y + comp_h + BIT_CHANNEL / 2 - 4 * (buffer_h + 1)
    for comparator in range(8):
        for bit in range(6):
            add(f"Xbct{comparator}_{5 - bit}", "digital_buffer",
                bits_x + bit * (buffer_w + 1), bits_y + comparator * (buffer_h + 1),
                buffer_w, buffer_h)
    return boxes


# =============================================================================
# Nets
# =============================================================================

def net_class(net):
    for name, (_, _, pattern) in ROUTE.items():
        if pattern and re.fullmatch(pattern, net):
            return name
    return "bits"


def distance(a, b):
    return abs(a[0] - b[0]) + abs(a[1] - b[1])


def spanning_tree(points):
    """Rectilinear minimum spanning tree, each edge one L-shaped route."""
    inside, rest = [points[0]], list(points[1:])
    edges = []
    while rest:
        a, b = min(((a, b) for a in inside for b in rest), key=lambda e: distance(*e))
        edges.append((a, b))
        inside.append(b)
        rest.remove(b)
    return edges


def row(name, origin, ends, length, route, caps, edges=()):
    metal, width, _ = ROUTE[route]
    c_per_um = per_um(caps, metal, width)
    return {"name": name, "from": origin, "to": ends, "length": length,
            "metal": metal, "width": width, "per_um": c_per_um,
            "c": round(length * c_per_um, 1), "edges": edges}


def core_nets(cells, boxes, caps, wanted):
    pins = {}
    for inst in cells["spanfold_core"]["instances"]:
        if inst["name"] not in boxes:
            continue
        for node, port in zip(inst["nodes"], cells[inst["cell"]]["ports"]):
            if node not in SUPPLIES:
                pins.setdefault(node, []).append(
                    (f"{inst['name'][1:]}.{port}", boxes[inst["name"]].pin(port)))

    rows = []
    for net in wanted:
        if len(pins.get(net, [])) < 2:
            sys.exit(f"floorplan: net {net} joins fewer than two placed pins")
        names = [name for name, _ in pins[net]]
        if len(names) > 3:
            ends = f"{len(names) - 1} pins ({names[1]} to {names[-1]})"
        else:
            ends = ", ".join(names[1:])
        edges = spanning_tree([point for _, point in pins[net]])
        rows.append(row(net, names[0], ends, sum(distance(*e) for e in edges),
                        net_class(net), caps, edges))
    return rows


def local_nets(cells, boxes, caps):
    sizes = {}
    for box in boxes.values():
        sizes.setdefault(box.cell, (box.w, box.h))
    rows = [row(f"{cell}/{net}", origin, ends, share * sum(sizes[cell]), "local", caps)
            for (cell, net), (share, origin, ends) in LOCAL.items()]

    # Folder outputs run the strip past every pair
    for cell, name in (("folder_a", "Xfa"), ("folder_b", "Xfb")):
        pairs = sum(1 for port in cells[cell]["ports"] if re.fullmatch(r"p\d+p|balp", port))
        for net in ("outp", "outn"):
            rows.append(row(f"{cell}/{net}", "loads", f"drains of {pairs} pairs",
                            boxes[name].w + boxes[name].h, "strip", caps))
    return rows


# =============================================================================
# Netlist wire loads
# =============================================================================

CW_LINE = re.compile(r"^(cw_\S+)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f\s*$")
GENERATED = re.compile(r"^\* [0-9.]+ um of met\d")


def with_cells(lines):
    cell = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        yield cell, line


def row_name(cell, node):
    return node if cell == "spanfold_core" else f"{cell}/{node}"


def cw_elements(folder):
    """Every cw_* element as (file, cell, element, node, value in fF)."""
    found = []
    for path in spice_files(folder):
        name = os.path.basename(path)
        for cell, line in with_cells(open(path)):
            if line.lower().startswith("cw_"):
                match = CW_LINE.match(line.strip())
                if not match:
                    raise ValueError(f"{name}: unread wire load line: {line.strip()}")
                found.append((name, cell, match.group(1), match.group(2),
                              float(match.group(4))))
    return found


def write_netlists(folder, table):
    missing = []
    for path in spice_files(folder):
        lines = open(path).readlines()
        out = []
        for cell, line in with_cells(lines):
            match = CW_LINE.match(line.strip())
            if not match:
                out.append(line)
                continue
            key = row_name(cell, match.group(2))
            if key not in table:
                missing.append(f"{os.path.basename(path)}: {match.group(1)} ({key})")
                out.append(line)
                continue

            # Replace the comment written by an earlier run
            entry = table[key]
            if out and GENERATED.match(out[-1]):
                out.pop()
            out.append(f"* {entry['length']:.0f} um of {entry['metal']} at "
                       f"{entry['width']:g} um, {entry['per_um']:.4f} fF/um: {TITLE}, "
                       f"net {entry['name']} (kit Magic tech file)\n")
            out.append(f"{match.group(1)} {match.group(2)} {match.group(3)} "
                       f"{entry['c']:g}f\n")
        if out != lines:
            with open(path, "w") as handle:
                handle.writelines(out)
    if missing:
        sys.exit("floorplan: wire loads with no row in the table:\n  " + "\n  ".join(missing))


# =============================================================================
# Table
# =============================================================================

def rst_table(header, rows):
    widths = [max(len(str(r[i])) for r in [header] + rows) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    body = ["  ".join(str(v).ljust(w) for v, w in zip(r, widths)).rstrip()
            for r in [header] + rows]
    return "\n".join([rule, body[0], rule] + body[1:] + [rule])


TABLE = """\
..
   =============================================================================
   floorplan_table.rst     Cells and net loads of the core floorplan
   =============================================================================
   Generated by doc/floorplan.py (make floorplan); not edited by hand.

{title}
{title_rule}

{summary}

1. Cells
---------

The drawn cells take their size from the bounding box of their top cell
in build/layout. Every other cell is estimated from its devices in
spice: each device's footprint (W/nf plus 0.5 um across each finger, L
plus 0.5 um along it, resistors with their 2.08 um heads) is summed and
multiplied by the packing factor of the drawn cells, {packing:.2f}
(drawn area {drawn_area:.0f} um2 over a device footprint of
{device_area:.0f} um2). The following table lists one row per cell.

{cells}

2. Metals
---------

Capacitance to substrate is taken from the nominal extract style of the
kit's Magic tech file ($PDK_ROOT/sky130A/{tech_file}): area
capacitance in aF/um2 and fringe capacitance of one edge in aF/um. A
wire of width w has area times w plus twice the fringe per um.
Coupling to neighbouring wires (the sidewall terms) is left out.

{metals}

Each net class is routed on one metal at one width, as below.

{routes}

3. Nets
-------

A net joining several pins is routed as the rectilinear minimum spanning
tree of its pins. Nets named cell/net run inside an estimated cell over
a share of its half perimeter. C is the capacitance to ground that the
netlists carry in the wire load of the same net.

{nets}
"""

SUMMARY = (
    "The core is placed in rows along the signal flow. From the bottom up "
    "they are the ladder, the preamplifier array with its quads in tap order "
    "and the replica quad at the right end, the coarse comparators and dummies "
    "in line with the outputs they read, folder A and folder B as strips along "
    "the array with each pair in line with its quad, the fold-line gates at "
    "the middle of the folder outputs, and the fine comparator bank with each "
    "comp_trim above its comparator. The fold lines run along the bank. The "
    "input multiplexer, bias and folder B trim DAC sit in a column at the "
    "left, the clock buffer at the left end of the bank and the comparator "
    "trim bit buffers at its right end. The core measures {:.0f} um by {:.0f} um.")


def write_table(path, cell_rows, net_rows, packing, caps, totals, size):
    metal_rows = [[metal, f"{area:g}", f"{fringe:g}"] for metal, (area, fringe) in caps.items()]
    route_rows = [[name, metal, f"{width:g}", f"{per_um(caps, metal, width):.4f}"]
                  for name, (metal, width, _) in ROUTE.items()]
    net_body = [[r["name"], r["from"], r["to"], f"{r['length']:.0f}", r["metal"],
                 f"{r['per_um']:.4f}", f"{r['c']:g}"] for r in net_rows]
    text = TABLE.format(
        title=TITLE, title_rule="=" * len(TITLE),
        summary="\n".join(textwrap.wrap(SUMMARY.format(*size), 76)),
        packing=packing, drawn_area=totals[0], device_area=totals[1], tech_file=TECH_FILE,
        cells=rst_table(["Cell", "Count", "Width um", "Height um", "Source"], cell_rows),
        metals=rst_table(["Metal", "Area aF/um2", "Fringe aF/um"], metal_rows),
        routes=rst_table(["Class", "Metal", "Width um", "fF/um"], route_rows),
        nets=rst_table(["Net", "From", "To", "Length um", "Metal", "fF/um", "C fF"], net_body))
    with open(path, "w") as handle:
        handle.write(text)


def read_table(path):
    """Net rows of a written table, name to C in fF."""
    lines = open(path).read().splitlines()
    start = lines.index("3. Nets")
    rules = [i for i in range(start, len(lines)) if lines[i].startswith("====")]
    return {line.split()[0]: float(line.split()[-1])
            for line in lines[rules[1] + 1:rules[2]]}


# =============================================================================
# Picture
# =============================================================================

COLOURS = {"input": "tab:red", "array": "tab:orange", "folder": "tab:green",
           "fold": "tab:blue", "clock": "tab:purple", "bias": "tab:gray",
           "tap": "tab:brown", "trim": "black", "bits": "black"}


def draw(path, boxes, net_rows, stamp):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    figure, axes = plt.subplots(figsize=(9, 7.5), dpi=80)
    groups = {}
    for box in boxes.values():
        colour = "#dde8f5" if isinstance(box, DrawnBox) else "#f2f2f2"
        axes.add_patch(Rectangle((box.x, box.y), box.w, box.h, fill=True,
                                 facecolor=colour, edgecolor="black", linewidth=0.5))
        groups.setdefault(box.cell, []).append(box)

    # Instance names on repeated cells, cell names on single ones
    for cell, members in groups.items():
        if cell == "digital_buffer":
            continue
        many = len(members) > 1
        for box in members:
            axes.text(box.x + box.w / 2, box.y + box.h / 2, box.name[1:] if many else cell,
                      ha="center", va="center", fontsize=5 if many else 7,
                      rotation=90 if box.h > 2.5 * box.w and many else 0)
    bits = [box for box in groups["digital_buffer"] if box.name.startswith("Xbct")]
    axes.text(min(b.x for b in bits), max(b.y + b.h for b in bits) + 3,
              "trim bit buffers", fontsize=6)

    for entry in net_rows:
        colour = COLOURS[net_class(entry["name"])]
        for a, b in entry["edges"]:
            axes.plot([a[0], b[0], b[0]], [a[1], a[1], b[1]], color=colour,
                      linewidth=0.6, alpha=0.8)

    handles = [plt.Line2D([], [], color=c, label=n) for n, c in COLOURS.items()]
    axes.legend(handles=handles, fontsize=6, loc="upper left", title_fontsize=6,
                title="nets")
    axes.set_aspect("equal")
    axes.autoscale_view()
    axes.set_xlabel("x (um)", fontsize=7)
    axes.set_ylabel("y (um)", fontsize=7)
    axes.tick_params(labelsize=6)
    axes.set_title(f"{TITLE}: drawn GDS sizes (blue) and estimates from the "
                   f"schematics (grey)\n{stamp}", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def stamp_text(gds_folder):
    try:
        commit = subprocess.run(["git", "-C", ROOT, "describe", "--always", "--dirty"],
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "no git commit"
    return f"python3 doc/floorplan.py --gds {gds_folder}, at {commit}"


# =============================================================================
# Main
# =============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "layout"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    parser.add_argument("--netlists", help="folder whose cw_* values are rewritten")
    parser.add_argument("--no-png", action="store_true")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("floorplan: PDK_ROOT is not set")
    caps = read_metal_caps(pdk_root)
    cells = read_subckts(SPICE)
    drawn = read_drawn(args.gds)

    # Packing factor of the drawn cells
    drawn_area = sum(drawn[c]["w"] * drawn[c]["h"] for c in DRAWN)
    drawn_devices = sum(device_area(cells[c]) for c in DRAWN)
    packing = drawn_area / drawn_devices
    boxes = place(cells, drawn, packing)

    cell_rows = []
    for cell in sorted({box.cell for box in boxes.values()}):
        members = [box for box in boxes.values() if box.cell == cell]
        source = "drawn GDS" if cell in DRAWN else "estimate"
        cell_rows.append([cell, len(members), f"{members[0].w:.1f}",
                          f"{members[0].h:.1f}", source])

    loaded = [node for _, cell, _, node, _ in cw_elements(SPICE) if cell == "spanfold_core"]
    wanted = list(dict.fromkeys(loaded + LISTED))
    rows = core_nets(cells, boxes, caps, wanted) + local_nets(cells, boxes, caps)

    xs = [x for b in boxes.values() for x in (b.x, b.x + b.w)]
    ys = [y for b in boxes.values() for y in (b.y, b.y + b.h)]
    size = (max(xs) - min(xs), max(ys) - min(ys))

    os.makedirs(args.out, exist_ok=True)
    write_table(os.path.join(args.out, "floorplan_table.rst"), cell_rows, rows,
                packing, caps, (drawn_area, drawn_devices), size)
    if not args.no_png:
        draw(os.path.join(args.out, "floorplan.png"), boxes, rows,
             stamp_text(os.path.relpath(args.gds, ROOT)))
    if args.netlists:
        write_netlists(args.netlists, {r["name"]: r for r in rows})


if __name__ == "__main__":
    main()
