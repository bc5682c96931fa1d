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

# =============================================================================
# Device footprints
# =============================================================================
# Each finger is its own diffusion strip: W/nf plus an end margin across,
# L plus one contacted source or drain along. Resistor heads follow the
# kit's res_high_po cell as layout/devices.py draws it.

FINGER_MARGIN = 0.5          # poly end cap and diffusion edge, um
CONTACTED_SD  = 0.5          # licon and its spacing to the gates, um
RES_HEAD      = 2.08
RES_MARGIN    = 0.2

# =============================================================================
# Placement rules
# =============================================================================

CHANNEL       = 10.0         # routing channel between rows, um
GAP           = 4.0          # gap between cells in a row, um
BIT_CHANNEL   = 6.0          # comparator to comp_trim, six bit lines
QUAD_ASPECT   = 4.0          # height over width of an array quad
SIDE_WIDTH    = 60.0         # left column of bias, mux and trim DAC

# =============================================================================
# Metals
# =============================================================================
# Nominal (typical) extraction values of the kit's Magic tech file, extract
# style ngspice, in aF/um2 (area to substrate) and aF/um (fringe of one edge).

TECH_FILE = "libs.tech/magic/sky130A.tech"
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
LAYER_OF = {"met1": "allm1", "met2": "allm2", "met3": "allm3",
            "met4": "allm4", "met5": "allm5"}

# net class: metal and width (um)
ROUTE = {
    "input":    ("met4", 0.8),
    "array":    ("met3", 0.4),
    "tap":      ("met2", 0.4),
    "folder":   ("met3", 0.4),
    "fold":     ("met4", 0.4),
    "clock":    ("met3", 0.6),
    "trim":     ("met2", 0.2),
    "bits":     ("met2", 0.2),
    "bias":     ("met3", 1.0),
    "local":    ("met1", 0.3),
    "strip":    ("met3", 0.4),
}


# =============================================================================
# Netlists
# =============================================================================

def logical_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def read_subckts(folder):
    """Ports, devices and instances of every subcircuit in folder."""
    cells = {}
    for name in sorted(os.listdir(folder)):
        if not name.endswith(".spice"):
            continue
        current = None
        for line in logical_lines(os.path.join(folder, name)):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                current = {"ports": words[2:], "devices": [], "instances": [],
                           "file": name}
                cells[words[1]] = current
            elif key == ".ends":
                current = None
            elif current is not None and key.startswith("x"):
                params = dict(w.split("=", 1) for w in words if "=" in w)
                nodes = [w for w in words[1:] if "=" not in w]
                model = nodes[-1]
                if model.startswith("sky130_fd_pr__"):
                    current["devices"].append({
                        "name": words[0], "model": model,
                        "w": float(params["w"]), "l": float(params["l"]),
                        "nf": int(params.get("nf", 1))})
                else:
                    current["instances"].append(
                        {"name": words[0], "nodes": nodes[:-1], "cell": model})
    return cells


def footprint(device):
    if "res_" in device["model"]:
        return ((device["w"] + 2 * RES_MARGIN)
                * (device["l"] + 2 * RES_HEAD))
    fingers = device["nf"]
    across = device["w"] / fingers + FINGER_MARGIN
    along = fingers * (device["l"] + CONTACTED_SD) + CONTACTED_SD
    return across * along


def device_area(cell):
    return sum(footprint(d) for d in cell["devices"])


# =============================================================================
# Drawn cells
# =============================================================================

def read_drawn(gds_folder):
    drawn = {}
    for name in DRAWN:
        path = os.path.join(gds_folder, name + ".gds")
        if not os.path.isfile(path):
            sys.exit(f"floorplan: {path} is missing; run make layout first")
        library = gdstk.read_gds(path)
        tops = [c for c in library.top_level() if c.name == name]
        if not tops:
            sys.exit(f"floorplan: {path} has no top cell {name}")
        (x0, y0), (x1, y1) = tops[0].bounding_box()
        pins = {}
        for label in tops[0].labels:
            pins.setdefault(label.text, (label.origin[0] - x0,
                                         label.origin[1] - y0))
        drawn[name] = {"w": x1 - x0, "h": y1 - y0, "pins": pins}
    return drawn


# =============================================================================
# Kit capacitance
# =============================================================================

def read_metal_caps(pdk_root):
    """Area (aF/um2) and fringe (aF/um) of each metal to substrate."""
    path = os.path.join(pdk_root, "sky130A", TECH_FILE)
    if not os.path.isfile(path):
        sys.exit(f"floorplan: kit tech file {path} not found")
    caps = {}
    nominal = False
    for line in open(path):
        words = line.split()
        if not words:
            continue
        # the first variants block of the extract section is the nominal one
        if words[0] == "variants":
            nominal = words[1].startswith("()")
            continue
        if not nominal or words[0] not in ("defaultareacap", "defaultperimeter"):
            continue
        if len(words) == 4 and words[1] in LAYER_OF.values() and words[2] in METALS:
            caps.setdefault(words[1], {})[words[0]] = float(words[3])
    for metal, layer in LAYER_OF.items():
        entry = caps.get(layer, {})
        if "defaultareacap" not in entry or "defaultperimeter" not in entry:
            sys.exit(f"floorplan: no nominal area and perimeter cap of {layer} in {path}")
    return caps


def per_um(caps, metal, width):
    entry = caps[LAYER_OF[metal]]
    return (entry["defaultareacap"] * width + 2 * entry["defaultperimeter"]) / 1000.0


# =============================================================================
# Cells and pins
# =============================================================================

class Box:
    def __init__(self, name, cell, x, y, w, h, pins=None, flip=False):
        self.name, self.cell = name, cell
        self.x, self.y, self.w, self.h = x, y, w, h
        self.pins = pins or {}
        self.flip = flip

    def pin(self, port):
        fx, fy = self.pins.get(port, (0.5, 0.5))
        return (self.x + fx * self.w, self.y + fy * self.h)


class DrawnBox(Box):
    def __init__(self, name, cell, x, y, drawn):
        super().__init__(name, cell, x, y, drawn["w"], drawn["h"])
        self.absolute = drawn["pins"]

    def pin(self, port):
        if port not in self.absolute:
            sys.exit(f"floorplan: drawn {self.cell} has no pin label {port}")
        px, py = self.absolute[port]
        return (self.x + px, self.y + py)


# pin positions of estimated cells as fractions of width and height
PINS = {
    "preamp": {"inp": (0.35, 0.5), "inn": (0.65, 0.5), "tp": (0.3, 0.0),
               "tn": (0.7, 0.0), "nbias": (0.5, 0.1), "outp": (0.4, 1.0),
               "outn": (0.6, 1.0)},
    "comp_coarse": {"inp": (0.4, 0.0), "inn": (0.6, 0.0), "clk": (0.5, 0.6),
                    "nbias": (0.5, 0.05)},
    "comp_dummy": {"inp": (0.4, 0.0), "inn": (0.6, 0.0), "nbias": (0.5, 0.5)},
    "line_zero": {"ap_f": (0.2, 0.0), "an_f": (0.4, 0.0), "bp_f": (0.6, 0.0),
                  "bn_f": (0.8, 0.0), "ap": (0.2, 1.0), "an": (0.4, 1.0),
                  "bp": (0.6, 1.0), "bn": (0.8, 1.0), "zero": (0.0, 0.5)},
    "bias": {"ibias": (0.0, 0.5), "itref": (1.0, 0.9), "nbias_pre": (1.0, 0.1),
             "nbias_a": (1.0, 0.5), "nbias_t": (1.0, 0.9), "nbias_cmp": (1.0, 0.7)},
    "trim_dac": {"ibt": (0.5, 0.0), "iout": (1.0, 0.5)},
    "input_mux": {"inp": (1.0, 0.45), "inn": (1.0, 0.55), "t34": (1.0, 0.0),
                  "t30": (1.0, 0.05)},
    "clock_buffer": {"in": (0.0, 0.5), "out": (1.0, 0.5)},
    "digital_buffer": {"in": (0.0, 0.5), "out": (1.0, 0.5)},
}


def estimated_shape(area, width=None, aspect=None):
    if width is None:
        width = math.sqrt(area / aspect)
    return width, area / width


# =============================================================================
# Placement
# =============================================================================

def place(cells, drawn, packing):
    """Boxes of every core instance, keyed by instance name."""
    area = {name: packing * device_area(cells[name]) for name in cells
            if name not in DRAWN and cells[name]["devices"]}
    boxes = {}
    core = {i["name"]: i for i in cells["spanfold_core"]["instances"]}

    # array quads in tap order, replica at the top end
    quads = [f"Xp{k}" for k in range(0, 65, 4)] + ["Xpbal"]
    quad_w, quad_h = estimated_shape(area["preamp"], aspect=QUAD_ASPECT)
    pitch = quad_w + GAP
    array_w = len(quads) * pitch - GAP
    slot = {q: i * pitch for i, q in enumerate(quads)}

    # quad k and ladder tap k share one x, taps between quads interpolated
    def centre(k):
        return quad_w / 2 + k / 4 * pitch

    # ladder below the array, tap k under quad k
    ladder_w = centre(64) - centre(0) + quad_w
    ladder_h = area["ladder"] / ladder_w
    ladder = Box("Xladder", "ladder", 0.0, 0.0, ladder_w, ladder_h)
    ladder.pins = {"refb": (0.0, 0.5), "reft": (1.0, 0.5)}
    for k in list(range(4, 64, 4)) + [30, 34]:
        ladder.pins[f"t{k}"] = ((centre(k) - ladder.x) / ladder_w, 1.0)
    boxes["Xladder"] = ladder

    y = ladder_h + CHANNEL
    for q in quads:
        boxes[q] = Box(q, "preamp", slot[q], y, quad_w, quad_h, PINS["preamp"])
    array_top = y + quad_h

    # coarse comparators and dummies on the outputs they read
    y = array_top + CHANNEL
    coarse_w, coarse_h = estimated_shape(area["comp_coarse"], width=quad_w)
    dummy_w, dummy_h = estimated_shape(area["comp_dummy"], aspect=1.0)
    for name, inst in core.items():
        if inst["cell"] == "comp_coarse":
            k = int(inst["nodes"][3][1:-1])
            boxes[name] = Box(name, "comp_coarse", slot[f"Xp{k}"], y,
                              coarse_w, coarse_h, PINS["comp_coarse"])
        elif inst["cell"] == "comp_dummy":
            k = int(inst["nodes"][2][1:-1])
            boxes[name] = Box(name, "comp_dummy", centre(k) - dummy_w / 2, y,
                              dummy_w, dummy_h, PINS["comp_dummy"])
    coarse_top = y + max(coarse_h, dummy_h)

    # folders as strips along the array, each pair under its quad
    y = coarse_top + CHANNEL
    for name, cell in (("Xfa", "folder_a"), ("Xfb", "folder_b")):
        height = area[cell] / array_w
        box = Box(name, cell, 0.0, y, array_w, height)
        box.pins = {"outp": (0.5, 1.0), "outn": (0.52, 1.0),
                    "nbias": (0.0, 0.2), "ntrim": (0.0, 0.1)}
        for port in cells[cell]["ports"]:
            match = re.fullmatch(r"p(\d+)([pn])", port)
            if match:
                x = centre(int(match.group(1))) + (-3 if match.group(2) == "p" else 3)
                box.pins[port] = (x / array_w, 0.0)
        for port, q in (("balp", "Xpbal"), ("baln", "Xpbal")):
            if port in cells[cell]["ports"]:
                x = slot[q] + quad_w / 2 + (-3 if port == "balp" else 3)
                box.pins[port] = (x / array_w, 0.0)
        boxes[name] = box
        y += height + CHANNEL
    folders_top = y - CHANNEL

    # fold-line gates above the folder outputs
    zero_w, zero_h = estimated_shape(area["line_zero"], aspect=0.5)
    mid = array_w / 2
    y = folders_top + CHANNEL
    boxes["Xzero"] = Box("Xzero", "line_zero", mid - zero_w / 2, y, zero_w, zero_h,
                         PINS["line_zero"])

    # fine bank: comparators in phase order, each with its trim DAC above
    y = boxes["Xzero"].y + zero_h + CHANNEL
    fine = [n for n in core if core[n]["cell"] in ("comp_equal", "comp_weighted")]
    bank_pitch = max(drawn[c]["w"] for c in DRAWN[:2] + ["comp_trim"]) + GAP
    bank_w = len(fine) * bank_pitch - GAP
    x0 = mid - bank_w / 2
    comp_h = max(drawn[c]["h"] for c in DRAWN[:2])
    for i, name in enumerate(fine):
        cell = core[name]["cell"]
        boxes[name] = DrawnBox(name, cell, x0 + i * bank_pitch, y, drawn[cell])
        trim = f"Xct{name[2:]}"
        boxes[trim] = DrawnBox(trim, "comp_trim", x0 + i * bank_pitch,
                               y + comp_h + BIT_CHANNEL, drawn["comp_trim"])
    bank_top = y + comp_h + BIT_CHANNEL + drawn["comp_trim"]["h"]

    # left column: mux beside the array, bias and folder B trim by the folders
    side_x = -SIDE_WIDTH - CHANNEL
    mux_w, mux_h = estimated_shape(area["input_mux"], width=SIDE_WIDTH)
    boxes["Xmux"] = Box("Xmux", "input_mux", side_x,
                        boxes["Xp0"].y + quad_h / 2 - mux_h / 2, mux_w, mux_h,
                        PINS["input_mux"])
    trim_w, trim_h = estimated_shape(area["trim_dac"], width=SIDE_WIDTH)
    boxes["Xtrim"] = Box("Xtrim", "trim_dac", side_x, boxes["Xfb"].y,
                         trim_w, trim_h, PINS["trim_dac"])
    bias_w, bias_h = estimated_shape(area["bias"], width=SIDE_WIDTH)
    boxes["Xbias"] = Box("Xbias", "bias", side_x, boxes["Xfb"].y - GAP - bias_h,
                         bias_w, bias_h, PINS["bias"])

    # clock buffer at the bank's left end, where the spine to the coarse row
    # leaves the bank
    clock_w, clock_h = estimated_shape(area["clock_buffer"], aspect=1.0)
    clk_y = boxes[fine[0]].pin("clk")[1]
    boxes["Xclk"] = Box("Xclk", "clock_buffer", x0 - clock_w - CHANNEL,
                        clk_y - clock_h / 2, clock_w, clock_h, PINS["clock_buffer"])

    # digital buffers: zero beside line_zero, comparator trim bits in a block
    # at the bank's right end, level with the bit channel
    buffer_w, buffer_h = estimated_shape(area["digital_buffer"], aspect=1.0)
    boxes["Xbz"] = Box("Xbz", "digital_buffer", boxes["Xzero"].x - buffer_w - CHANNEL,
                       boxes["Xzero"].y + zero_h / 2 - buffer_h / 2, buffer_w, buffer_h,
                       PINS["digital_buffer"])
    bits_x = x0 + bank_w + CHANNEL
    bits_y = y + comp_h + BIT_CHANNEL / 2 - 4 * (buffer_h + 1)
    for n in range(8):
        for b in range(6):
            name = f"Xbct{n}_{5 - b}"
            boxes[name] = Box(name, "digital_buffer", bits_x + b * (buffer_w + 1),
                              bits_y + n * (buffer_h + 1), buffer_w, buffer_h,
                              PINS["digital_buffer"])

    layout = {"array_w": array_w, "bank_w": bank_w, "bank_top": bank_top,
              "quad": (quad_w, quad_h), "area": area}
    return boxes, layout


# =============================================================================
# Routing
# =============================================================================

def spanning_length(points):
    """Rectilinear minimum spanning tree, each edge one L-shaped route."""
    if len(points) < 2:
        return 0.0
    inside = [points[0]]
    outside = list(points[1:])
    total = 0.0
    best = {i: abs(p[0] - inside[0][0]) + abs(p[1] - inside[0][1])
            for i, p in enumerate(outside)}
    while best:
        i = min(best, key=best.get)
        total += best.pop(i)
        new = outside[i]
        for j in best:
            p = outside[j]
            best[j] = min(best[j], abs(p[0] - new[0]) + abs(p[1] - new[1]))
    return total


def net_pins(cells, boxes):
    """Pins of every core net, as (instance, port, point)."""
    nets = {}
    for inst in cells["spanfold_core"]["instances"]:
        if inst["name"] not in boxes:
            continue
        ports = cells[inst["cell"]]["ports"]
        for node, port in zip(inst["nodes"], ports):
            if node in SUPPLIES:
                continue
            nets.setdefault(node, []).append(
                (inst["name"], port, boxes[inst["name"]].pin(port)))
    return nets


def net_class(net):
    if net in ("inp", "inn"):
        return "input"
    if re.fullmatch(r"p\d+[pn]|bal[pn]", net):
        return "array"
    if re.fullmatch(r"t\d+", net):
        return "tap"
    if re.fullmatch(r"[ab][pn]_f", net):
        return "folder"
    if net in ("ap", "an", "bp", "bn"):
        return "fold"
    if net == "clk_i":
        return "clock"
    if re.fullmatch(r"cs(ink|p|n)\d", net):
        return "trim"
    if net.startswith("nbias") or net == "itref":
        return "bias"
    return "bits"


def describe(pins):
    names = []
    for inst, port, _ in pins:
        names.append(f"{inst[1:]}.{port}")
    if len(names) > 3:
        return names[0], f"{len(names) - 1} pins ({names[1]} to {names[-1]})"
    return names[0], ", ".join(names[1:])


def core_nets(cells, boxes, caps, wanted):
    pins = net_pins(cells, boxes)
    rows = []
    for net in wanted:
        if net not in pins or len(pins[net]) < 2:
            sys.exit(f"floorplan: net {net} joins fewer than two placed pins")
        metal, width = ROUTE[net_class(net)]
        length = spanning_length([p for _, _, p in pins[net]])
        origin, ends = describe(pins[net])
        rows.append(row(net, origin, ends, length, metal, width, caps))
    return rows, pins


def row(name, origin, ends, length, metal, width, caps):
    c_per_um = per_um(caps, metal, width)
    return {"name": name, "from": origin, "to": ends, "length": length,
            "metal": metal, "width": width, "per_um": c_per_um,
            "c": round(length * c_per_um, 1)}


# local nets inside estimated cells: the share of the cell's half perimeter
# that the net runs, and what it joins
LOCAL = {
    ("preamp", "outp"):    (1.0, "load XRL2", "drains of XM2, XM4"),
    ("preamp", "outn"):    (1.0, "load XRL1", "drains of XM1, XM3"),
    ("comp_coarse", "op"): (0.5, "preamplifier", "latch XS1, XCP"),
    ("comp_coarse", "on"): (0.5, "preamplifier", "latch XS2, XCN"),
    ("line_zero", "ap"):   (0.25, "series gate XAP", "shorting gate XSA"),
    ("line_zero", "an"):   (0.25, "series gate XAN", "shorting gate XSA"),
    ("line_zero", "bp"):   (0.25, "series gate XBP", "shorting gate XSB"),
    ("line_zero", "bn"):   (0.25, "series gate XBN", "shorting gate XSB"),
    ("line_zero", "zero"): (1.0, "input", "gates of XIP, XIN, XAN, XBN, XSA, XSB"),
}


def local_nets(cells, boxes, layout, caps):
    rows = []
    shape = {}
    for box in boxes.values():
        shape.setdefault(box.cell, (box.w, box.h))
    for (cell, net), (share, origin, ends) in LOCAL.items():
        w, h = shape[cell]
        metal, width = ROUTE["local"]
        rows.append(row(f"{cell}/{net}", origin, ends, share * (w + h),
                        metal, width, caps))

    # folder outputs run the strip past every pair
    array_w = layout["array_w"]
    for cell, name in (("folder_a", "Xfa"), ("folder_b", "Xfb")):
        metal, width = ROUTE["strip"]
        pairs = sum(1 for p in cells[cell]["ports"] if re.fullmatch(r"p\d+p|balp", p))
        for net in ("outp", "outn"):
            rows.append(row(f"{cell}/{net}", "loads", f"drains of {pairs} pairs",
                            array_w + boxes[name].h, metal, width, caps))
    return rows


# =============================================================================
# Netlist wire loads
# =============================================================================

CW_LINE = re.compile(r"^(cw_\S+)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f\s*$")
GENERATED = re.compile(r"^\* [0-9.]+ um of met\d")


def cw_elements(folder):
    """Every cw_* element: (file, cell, element, node, value in fF)."""
    found = []
    for name in sorted(os.listdir(folder)):
        if not name.endswith(".spice"):
            continue
        cell = None
        for line in open(os.path.join(folder, name)):
            words = line.split()
            if words and words[0].lower() == ".subckt":
                cell = words[1]
            if line.lower().startswith("cw_"):
                match = CW_LINE.match(line.strip())
                if not match:
                    raise ValueError(f"{name}: unread wire load line: {line.strip()}")
                found.append((name, cell, match.group(1), match.group(2),
                              float(match.group(4))))
    return found


def row_name(cell, node):
    return node if cell == "spanfold_core" else f"{cell}/{node}"


def comment(entry):
    return (f"* {entry['length']:.0f} um of {entry['metal']} at {entry['width']:g} um, "
            f"{entry['per_um']:.4f} fF/um: {TITLE}, net {entry['name']} "
            f"(kit Magic tech file)\n")


def write_netlists(folder, table):
    missing = []
    for name in sorted(os.listdir(folder)):
        if not name.endswith(".spice"):
            continue
        path = os.path.join(folder, name)
        lines = open(path).readlines()
        out = []
        cell = None
        for line in lines:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                cell = words[1]
            match = CW_LINE.match(line.strip())
            if match:
                key = row_name(cell, match.group(2))
                if key not in table:
                    missing.append(f"{name}: {match.group(1)} ({key})")
                    out.append(line)
                    continue
                entry = table[key]
                if out and GENERATED.match(out[-1]):
                    out.pop()
                out.append(comment(entry))
                out.append(f"{match.group(1)} {match.group(2)} {match.group(3)} "
                           f"{entry['c']:g}f\n")
            else:
                out.append(line)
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
    lines = [rule, "  ".join(str(h).ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    for r in rows:
        lines.append("  ".join(str(v).ljust(w) for v, w in zip(r, widths)).rstrip())
    lines.append(rule)
    return lines


def write_table(path, cell_rows, net_rows, packing, caps, totals, extent):
    metal_rows = []
    for metal, layer in LAYER_OF.items():
        entry = caps[layer]
        metal_rows.append([metal, f"{entry['defaultareacap']:g}",
                           f"{entry['defaultperimeter']:g}"])
    route_rows = [[cls, metal, f"{width:g}", f"{per_um(caps, metal, width):.4f}"]
                  for cls, (metal, width) in ROUTE.items()]
    lines = [
        "..",
        "   " + "=" * 77,
        "   floorplan_table.rst     Cells and net loads of the core floorplan",
        "   " + "=" * 77,
        "   Generated by doc/floorplan.py (make floorplan); not edited by hand.",
        "",
        TITLE,
        "=" * len(TITLE),
        "",
    ] + textwrap.wrap(
        "The core is placed in rows along the signal flow. From the bottom up "
        "they are the ladder, the preamplifier array with its quads in tap order "
        "and the replica quad at the right end, the coarse comparators and dummies "
        "in line with the outputs they read, folder A and folder B as strips along "
        "the array with each pair in line with its quad, the fold-line gates at "
        "the middle of the folder outputs, and the fine comparator bank with each "
        "comp_trim above its comparator. The fold lines run along the bank. The "
        "input multiplexer, bias and folder B trim DAC sit in a column at the "
        "left, the clock buffer at the left end of the bank and the comparator "
        f"trim bit buffers at its right end. The core measures {extent[0]:.0f} um "
        f"by {extent[1]:.0f} um.", 76) + [
        "",
        "1. Cells",
        "---------",
        "",
        "The drawn cells take their size from the bounding box of their top cell",
        "in build/layout. Every other cell is estimated from its devices in",
        "spice: each device's footprint (W/nf plus 0.5 um across each finger, L",
        "plus 0.5 um along it, resistors with their 2.08 um heads) is summed and",
        f"multiplied by the packing factor of the drawn cells, {packing:.2f}",
        f"(drawn area {totals[0]:.0f} um2 over a device footprint of",
        f"{totals[1]:.0f} um2). The following table lists one row per cell.",
        "",
    ]
    lines += rst_table(["Cell", "Count", "Width um", "Height um", "Source"], cell_rows)
    lines += [
        "",
        "2. Metals",
        "---------",
        "",
        "Capacitance to substrate is taken from the nominal extract style of the",
        f"kit's Magic tech file ($PDK_ROOT/sky130A/{TECH_FILE}): area",
        "capacitance in aF/um2 and fringe capacitance of one edge in aF/um. A",
        "wire of width w has area times w plus twice the fringe per um.",
        "Coupling to neighbouring wires (the sidewall terms) is left out.",
        "",
    ]
    lines += rst_table(["Metal", "Area aF/um2", "Fringe aF/um"], metal_rows)
    lines += ["", "Each net class is routed on one metal at one width, as below.", ""]
    lines += rst_table(["Class", "Metal", "Width um", "fF/um"], route_rows)
    lines += [
        "",
        "3. Nets",
        "-------",
        "",
        "A net joining several pins is routed as the rectilinear minimum spanning",
        "tree of its pins. Nets named cell/net run inside an estimated cell over",
        "a share of its half perimeter. C is the capacitance to ground that the",
        "netlists carry in the wire load of the same net.",
        "",
    ]
    body = [[r["name"], r["from"], r["to"], f"{r['length']:.0f}", r["metal"],
             f"{r['per_um']:.4f}", f"{r['c']:g}"] for r in net_rows]
    lines += rst_table(["Net", "From", "To", "Length um", "Metal", "fF/um", "C fF"], body)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_table(path):
    """Net rows of a written table, name to C in fF."""
    lines = open(path).read().splitlines()
    start = lines.index("3. Nets")
    rules = [i for i in range(start, len(lines)) if lines[i].startswith("====")]
    if len(rules) < 3:
        raise ValueError(f"{path}: no net table after the heading 3. Nets")
    header = lines[rules[0] + 1].split()
    if header[0] != "Net" or header[-2:] != ["C", "fF"]:
        raise ValueError(f"{path}: net table header unread: {lines[rules[0] + 1]}")
    rows = {}
    for line in lines[rules[1] + 1:rules[2]]:
        words = line.split()
        rows[words[0]] = float(words[-1])
    return rows


# =============================================================================
# Picture
# =============================================================================

def draw(path, boxes, pins, net_rows, stamp):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    colours = {"input": "tab:red", "array": "tab:orange", "folder": "tab:green",
               "fold": "tab:blue", "clock": "tab:purple", "bias": "tab:gray",
               "tap": "tab:brown", "trim": "black", "bits": "black"}
    figure, axes = plt.subplots(figsize=(9, 7.5), dpi=80)
    groups = {}
    for box in boxes.values():
        drawn = isinstance(box, DrawnBox)
        axes.add_patch(Rectangle((box.x, box.y), box.w, box.h, fill=True,
                                 facecolor="#dde8f5" if drawn else "#f2f2f2",
                                 edgecolor="black", linewidth=0.5))
        groups.setdefault(box.cell, []).append(box)
    for cell, members in groups.items():
        if cell == "digital_buffer":
            continue
        for box in members:
            label = box.name[1:] if len(members) > 1 else cell
            size = 5 if len(members) > 1 else 7
            axes.text(box.x + box.w / 2, box.y + box.h / 2, label, ha="center",
                      va="center", fontsize=size,
                      rotation=90 if box.h > 2.5 * box.w and len(members) > 1 else 0)
    bits = groups["digital_buffer"]
    x0 = min(b.x for b in bits if b.name.startswith("Xbct"))
    y1 = max(b.y + b.h for b in bits if b.name.startswith("Xbct"))
    axes.text(x0, y1 + 3, "trim bit buffers", fontsize=6)

    for entry in net_rows:
        if "/" in entry["name"]:
            continue
        points = [p for _, _, p in pins[entry["name"]]]
        cls = net_class(entry["name"])
        colour = colours.get(cls, "black")
        inside = [points[0]]
        rest = points[1:]
        while rest:
            a, b = min(((a, b) for a in inside for b in rest),
                       key=lambda ab: abs(ab[0][0] - ab[1][0]) + abs(ab[0][1] - ab[1][1]))
            axes.plot([a[0], b[0], b[0]], [a[1], a[1], b[1]], color=colour,
                      linewidth=0.6, alpha=0.8)
            inside.append(b)
            rest.remove(b)
    handles = [plt.Line2D([], [], color=c, label=n) for n, c in colours.items()]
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


def extent(boxes):
    x0 = min(b.x for b in boxes.values())
    y0 = min(b.y for b in boxes.values())
    x1 = max(b.x + b.w for b in boxes.values())
    y1 = max(b.y + b.h for b in boxes.values())
    return x1 - x0, y1 - y0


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

    # packing of the drawn cells
    drawn_area = sum(drawn[c]["w"] * drawn[c]["h"] for c in DRAWN)
    drawn_devices = sum(device_area(cells[c]) for c in DRAWN)
    packing = drawn_area / drawn_devices

    boxes, layout = place(cells, drawn, packing)

    counts = {}
    for box in boxes.values():
        counts[box.cell] = counts.get(box.cell, 0) + 1
    cell_rows = []
    for cell in sorted(counts):
        box = next(b for b in boxes.values() if b.cell == cell)
        source = "drawn GDS" if cell in DRAWN else "estimate"
        cell_rows.append([cell, counts[cell], f"{box.w:.1f}", f"{box.h:.1f}", source])

    wanted = []
    for _, cell, _, node, _ in cw_elements(SPICE):
        if cell == "spanfold_core" and node not in wanted:
            wanted.append(node)
    extra = ["balp", "baln"] + [f"t{k}" for k in range(4, 64, 4)] + ["t30", "t34"] \
        + ["nbias_pre", "nbias_a", "nbias_t", "nbias_cmp", "itref"]
    for net in extra:
        if net not in wanted:
            wanted.append(net)
    rows, pins = core_nets(cells, boxes, caps, wanted)
    rows += local_nets(cells, boxes, layout, caps)

    os.makedirs(args.out, exist_ok=True)
    write_table(os.path.join(args.out, "floorplan_table.rst"), cell_rows, rows,
                packing, caps, (drawn_area, drawn_devices), extent(boxes))
    if not args.no_png:
        draw(os.path.join(args.out, "floorplan.png"), boxes, pins, rows,
             stamp_text(os.path.relpath(args.gds, ROOT)))
    if args.netlists:
        write_netlists(args.netlists, {r["name"]: r for r in rows})


if __name__ == "__main__":
    main()
