#!/usr/bin/env python3
# =============================================================================
# comp_trim.py     Drawn comp_trim cell, hand-wired
# =============================================================================

import argparse
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (CUT, LAYER, LI_END, SPINE, STUB, TRACK,  # noqa: E402
                     VIA1, VIA2, Shapes, contact_column, nm, snap)

# =============================================================================
# Sizes and plan
# =============================================================================
# Lengths in nm. The units form one column of rows. Each row is a unit of two
# W 2 L 9 devices in series, whose gates are two poly plates shared by every
# row, so the rows differ only in where their drains go. The switches and
# inverters sit below the column in one slice a bit.

UNIT_W, UNIT_L = 2.0, 9.0
BITS           = 5
ROWS           = 2 ** BITS + 1              # 31 units and a dummy at each end
ROW_PITCH      = 2400
GATE_SPACE     = 300                        # between the two plates, room for a licon
CONTACT_GATE   = 65                         # licon edge to gate edge
PITCH          = 450                        # contact to gate in the slices
SLICE          = 2700
SWITCH_W, INV_N_W, INV_P_W = 0.42, 0.5, 1.0
SMALL_L        = 0.15

# slice rows, bottom of each diffusion
Y_NTAP, Y_P, Y_PTAP, Y_N, Y_S = -900, 0, 1520, 2200, 4000
Y_HEAD      = Y_S - 465                     # bark and tk heads of a bit slice
Y_SIGN_HEAD = (3165, 3700)                  # t5 and sn heads of the sign slice
Y_UNIT_VIA, Y_TRIM, Y_VDDA = 4900, 5300, 6000
Y_ARRAY     = 6400
TAP         = CUT + 240

PORTS = "vdda vddd vss nbias trim sp sn t5 t4 t3 t2 t1 t0".split()


def bit_of_row(row):
    """Bit whose unit fills a row, or None for a dummy. Place p from the
    centre goes to bit 4 when odd, bit 3 when 2 mod 4, and so on, so every
    bit is symmetric about the centre row and spread along the column."""
    place = abs(row - ROWS // 2)
    if place == ROWS // 2:
        return None
    if place == 0:
        return 0
    zeros = (place & -place).bit_length() - 1
    return BITS - 1 - zeros


# =============================================================================
# Shapes
# =============================================================================

def contact(shapes, x, y, w, metal=True):
    return contact_column(shapes, x, y + 60, y + w - 60, metal=metal)


def pad(shapes, layer, x, y, half_w, half_h):
    shapes.box(layer, x - half_w, y - half_h, x + half_w, y + half_h)


def head(shapes, x, y, metal=True):
    """Poly contact centred on (x, y), with an m1 pad large enough alone."""
    pad(shapes, "poly", x, y, 165, 165)
    pad(shapes, "licon", x, y, CUT // 2, CUT // 2)
    pad(shapes, "npc", x, y, CUT // 2 + 100, CUT // 2 + 100)
    pad(shapes, "li", x, y, CUT // 2, CUT // 2 + LI_END)
    if metal:
        pad(shapes, "mcon", x, y, CUT // 2, CUT // 2)
        pad(shapes, "m1", x, y, STUB // 2, 200)


def gate(shapes, x, length, y0, y1):
    shapes.box("poly", x - length // 2, y0, x + length // 2, y1)


def via1(shapes, x, y):
    pad(shapes, "via1", x, y, VIA1 // 2, VIA1 // 2)


def via_to_m3(shapes, x, y):
    via1(shapes, x, y)
    pad(shapes, "m2", x, y, 185, 185)
    pad(shapes, "via2", x, y, VIA2 // 2, VIA2 // 2)


def tap(shapes, x, y, height):
    shapes.box("tap", x - TAP // 2, y, x + TAP // 2, y + height)
    return contact_column(shapes, x, y + 120, y + height - 120)


def stub(shapes, x, y0, y1):
    shapes.box("m1", x - STUB // 2, min(y0, y1), x + STUB // 2, max(y0, y1))


# =============================================================================
# Unit column
# =============================================================================

def unit_column(shapes, lanes):
    """Rows of units with drains on the m2 lane of their bit; returns the
    x of the vss bus and the top of the column."""
    w, length = nm(UNIT_W), nm(UNIT_L)
    left = 0
    gate_a = left + CUT // 2 + CONTACT_GATE + length // 2
    middle = gate_a + length // 2 + GATE_SPACE // 2
    gate_b = middle + GATE_SPACE // 2 + length // 2
    right = gate_b + length // 2 + CONTACT_GATE + CUT // 2
    reach = {bit: Y_UNIT_VIA for bit in range(BITS)}
    for row in range(ROWS):
        y = Y_ARRAY + row * ROW_PITCH
        centre = y + w // 2
        shapes.box("diff", left - 145, y, right + 145, y + w)
        contact(shapes, right, y, w)
        bit = bit_of_row(row)
        if bit is None:
            # both devices of a dummy shorted to vss on li
            contact(shapes, left, y, w, metal=False)
            contact(shapes, middle, y, w, metal=False)
            shapes.box("li", left - CUT // 2, centre - CUT // 2, right + CUT // 2, centre + CUT // 2)
            continue
        contact(shapes, left, y, w)
        shapes.box("m1", left - STUB // 2, centre - 140, lanes[bit] + 160, centre + 140)
        via1(shapes, lanes[bit], centre)
        reach[bit] = max(reach[bit], centre)
    top = Y_ARRAY + (ROWS - 1) * ROW_PITCH + w
    for bit, x in lanes.items():
        shapes.box("m2", x - TRACK // 2, Y_UNIT_VIA - 160, x + TRACK // 2, reach[bit] + 160)

    # gate plates joined above the column, one contact for nbias
    for x in (gate_a, gate_b):
        gate(shapes, x, length, Y_ARRAY - 200, top + 900)
    shapes.box("poly", gate_a, top + 400, gate_b, top + 900)
    head(shapes, middle, top + 650)
    nbias = (middle, top + 650)

    # a tap column on each side keeps every unit within 15 um of one
    shapes.box("nsdm", left - 270, Y_ARRAY - 125, right + 270, top + 125)
    outer = left - 145 - 300 - TAP // 2
    column = right + 145 + 300 + TAP // 2
    for x in (outer, column):
        tap(shapes, x, Y_ARRAY, top - Y_ARRAY)
    shapes.box("psdm", outer - TAP // 2 - 125, Y_ARRAY - 125, left - 270, top + 125)
    shapes.box("psdm", right + 270, Y_ARRAY - 125, column + TAP // 2 + 125, top + 125)
    return outer, right - STUB // 2, column + STUB // 2, top, nbias


# =============================================================================
# Slices
# =============================================================================
# A bit slice is three diffusions sharing the tk poly: the switch pair
# (trim | tk | uk | bark | vdda), the inverter's nfet (vss | tk | bark) and
# its pfet (vddd | tk | bark). The sign slice is two inverters in series,
# t5 to sn and sn to sp.

def bit_slice(shapes, x, tk):
    c0, g0, c1, g1, c2 = (x + k * PITCH for k in range(5))
    s_w, n_w, p_w = nm(SWITCH_W), nm(INV_N_W), nm(INV_P_W)
    shapes.box("diff", c0 - 145, Y_S, c2 + 145, Y_S + s_w)
    shapes.box("diff", c0 - 145, Y_N, c1 + 145, Y_N + n_w)
    shapes.box("diff", c0 - 145, Y_P, c1 + 145, Y_P + p_w)
    gate(shapes, g0, nm(SMALL_L), Y_P - 130, Y_S + s_w + 130)
    gate(shapes, g1, nm(SMALL_L), Y_HEAD, Y_S + s_w + 130)
    head(shapes, g0, Y_HEAD)
    head(shapes, g1, Y_HEAD, metal=False)

    # switch pair: trim and vdda up to m3, uk up to its lane
    for column in (c0, c1, c2):
        contact(shapes, column, Y_S, s_w)
    stub(shapes, c0, Y_S + 65, Y_TRIM + 160)
    via_to_m3(shapes, c0, Y_TRIM)
    stub(shapes, c1, Y_S + 65, Y_UNIT_VIA + 160)
    via1(shapes, c1, Y_UNIT_VIA)
    stub(shapes, c2, Y_S + 65, Y_VDDA + 160)
    via_to_m3(shapes, c2, Y_VDDA)

    # inverter: sources down to the rails, bark on li to the head
    contact(shapes, c0, Y_N, n_w)
    stub(shapes, c0, Y_PTAP + 200, Y_N + n_w - 65)
    contact(shapes, c0, Y_P, p_w)
    stub(shapes, c0, Y_NTAP + 300, Y_P + p_w - 5)
    contact(shapes, c1, Y_N, n_w, metal=False)
    contact(shapes, c1, Y_P, p_w, metal=False)
    shapes.box("li", c1 - CUT // 2, Y_P + p_w, c1 + CUT // 2, Y_HEAD + CUT // 2)
    shapes.box("li", c1 - CUT // 2, Y_HEAD - CUT // 2, g1 + CUT // 2, Y_HEAD + CUT // 2)
    tap(shapes, c0, Y_PTAP, TAP)
    tap(shapes, c0, Y_NTAP, TAP)
    return [(tk, g0, Y_HEAD)]


def sign_slice(shapes, x):
    c0, g0, c1, g1, c2 = (x + k * PITCH for k in range(5))
    n_w, p_w = nm(INV_N_W), nm(INV_P_W)
    y_t5, y_sn = Y_SIGN_HEAD
    shapes.box("diff", c0 - 145, Y_N, c2 + 145, Y_N + n_w)
    shapes.box("diff", c0 - 145, Y_P, c2 + 145, Y_P + p_w)
    gate(shapes, g0, nm(SMALL_L), Y_P - 130, y_t5)
    gate(shapes, g1, nm(SMALL_L), Y_P - 130, y_sn)
    head(shapes, g0, y_t5)
    head(shapes, g1, y_sn, metal=False)

    for column in (c0, c2):
        bottom, _ = contact(shapes, column, Y_N, n_w)
        stub(shapes, column, bottom, bottom + 400)
        contact(shapes, column, Y_P, p_w, metal=False)
        shapes.box("li", column - CUT // 2, Y_P + p_w, column + CUT // 2, Y_N + 200)
    contact(shapes, c1, Y_N, n_w)
    stub(shapes, c1, Y_PTAP + 200, Y_N + n_w - 65)
    contact(shapes, c1, Y_P, p_w)
    stub(shapes, c1, Y_NTAP + 300, Y_P + p_w - 5)
    shapes.box("li", c0 - CUT // 2, Y_N + 200, c0 + CUT // 2, y_sn + CUT // 2)
    shapes.box("li", c0 - CUT // 2, y_sn - CUT // 2, g1 + CUT // 2, y_sn + CUT // 2)
    tap(shapes, c1, Y_PTAP, TAP)
    tap(shapes, c1, Y_NTAP, TAP)
    return [("t5", g0, y_t5), ("sn", c0, Y_N + n_w // 2), ("sp", c2, Y_N + n_w // 2)]


# =============================================================================
# Cell
# =============================================================================

def comp_trim():
    shapes = Shapes()
    slices = {bit: (BITS - 1 - bit) * SLICE for bit in range(BITS)}
    lanes = {bit: x + 2 * PITCH for bit, x in slices.items()}
    outer, bus_left, bus_right, top, nbias = unit_column(shapes, lanes)

    labels = []
    for bit, x in slices.items():
        labels += bit_slice(shapes, x, f"t{bit}")
    sign = BITS * SLICE
    labels += sign_slice(shapes, sign)
    end = sign + 4 * PITCH + 145

    # rails and lanes
    low, high = -TAP // 2, slices[0] + 4 * PITCH + 145
    shapes.box("m1", outer - STUB // 2, Y_PTAP + 60, bus_right, Y_PTAP + TAP - 60)
    shapes.box("m1", outer - STUB // 2, Y_PTAP + 60, outer + STUB // 2, top)
    shapes.box("m1", low, Y_NTAP + 60, end, Y_NTAP + 400)
    shapes.box("m1", bus_left, Y_PTAP + 60, bus_right, top)
    for y in (Y_TRIM, Y_VDDA):
        shapes.box("m3", low - 40, y - SPINE // 2, high + 40, y + SPINE // 2)

    # implants and well
    shapes.box("psdm", low - 125, Y_P - 125, end + 125, Y_N - 125)
    shapes.box("nsdm", low - 125, Y_NTAP - 125, end + 125, Y_NTAP + TAP + 125)
    shapes.box("nsdm", low - 125, Y_N - 125, end + 125, Y_N + nm(INV_N_W) + 125)
    shapes.box("nsdm", low - 125, Y_S - 125, high + 125, Y_S + nm(SWITCH_W) + 125)
    shapes.box("nwell", low - 180, Y_NTAP - 180, end + 180, Y_P + nm(INV_P_W) + 180)

    labels += [("vss", (bus_left + bus_right) // 2, (Y_ARRAY + top) // 2),
               ("vddd", end // 2, Y_NTAP + 230),
               ("nbias", *nbias)]
    shapes.labels = [(name, x, y, "m1label") for name, x, y in labels]
    shapes.labels += [("trim", high // 2, Y_TRIM, "m3label"), ("vdda", high // 2, Y_VDDA, "m3label")]
    return shapes


def write(shapes, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("comp_trim")
    for layer, boxes in shapes.boxes.items():
        number, kind = LAYER[layer]
        for x0, y0, x1, y1 in boxes:
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=kind))
    texts = dict(LAYER, m1label=(68, 5))
    for text, x, y, layer in shapes.labels:
        number, kind = texts[layer]
        cell.add(gdstk.Label(text, (snap(x) / 1000, snap(y) / 1000), layer=number, texttype=kind))
    library.write_gds(path)


def main():
    parser = argparse.ArgumentParser(description="Draw the comparator trim DAC.")
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    shapes = comp_trim()
    write(shapes, os.path.join(args.out, "comp_trim.gds"))
    x0, y0, x1, y1 = shapes.extent()
    print(f"comp_trim: {(x1 - x0) / 1000:.2f} um x {(y1 - y0) / 1000:.2f} um")


if __name__ == "__main__":
    main()
