# =============================================================================
# test_layout.py  Placement checks of the drawn comparator cells
# =============================================================================

import importlib.util
from collections import defaultdict
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "comparators.py"
spec = importlib.util.spec_from_file_location("comparators", SCRIPT)
comparators = importlib.util.module_from_spec(spec)
spec.loader.exec_module(comparators)

CELLS = sorted(comparators.UNITS)
MATCHED = ("tails", "input0", "input1", "input2", "loads")

# unit counts and unit sizes the redesign may still move to
# the unit size before the trims, which the written arrangements still draw
UNIT_SIZES = [{"w": 1.0, "l": 1.0}]


def rows(cell):
    return {row.name: row for row in cell.rows}


def centroids(cell, prefix):
    """Centroid (nm) of every drawn piece whose name starts with prefix."""
    sums = defaultdict(lambda: [0, 0, 0])
    for row in cell.rows:
        if row.name not in MATCHED:
            continue
        for piece, x in row.pieces:
            if not piece.name.startswith(prefix):
                continue
            sums[piece.name][0] += row.dx + x + piece.width / 2
            sums[piece.name][1] += cell.centre(row)
            sums[piece.name][2] += 1
    return {name: (x / n, y / n) for name, (x, y, n) in sums.items()}


def assert_same(points):
    first = next(iter(points.values()))
    for name, point in points.items():
        assert point == pytest.approx(first, abs=1), name


@pytest.mark.parametrize("cell", CELLS)
def test_input_sides_and_pairs_share_one_centroid(cell):
    found = centroids(comparators.column(cell), "M")
    assert set(found) == {"MA1", "MA2", "MB1", "MB2"}
    assert_same(found)


@pytest.mark.parametrize("cell", CELLS)
def test_tails_share_a_centroid_and_loads_mirror(cell):
    column = comparators.column(cell)
    assert_same(centroids(column, "T"))
    loads = centroids(column, "R")
    assert set(loads) == {"RP", "RN"}
    (x_p, y_p), (x_n, y_n) = loads["RP"], loads["RN"]
    assert x_p + x_n == pytest.approx(2 * column.axis, abs=1)
    assert y_p == y_n


@pytest.mark.parametrize("cell", CELLS)
def test_drawn_width_is_the_table(cell):
    column = comparators.column(cell)
    width = defaultdict(int)
    for row in column.rows:
        for piece, _ in row.pieces:
            if row.name in MATCHED and piece.name != "dummy" and not isinstance(piece, comparators.Tap):
                width[piece.name] += piece.w
    units = comparators.UNITS[cell]
    unit, tail, load = comparators.UNIT_INPUT, comparators.UNIT_TAIL, comparators.LOAD
    for side in "12":
        assert width["MA" + side] == comparators.nm(units["a"] * unit["w"])
        assert width["MB" + side] == comparators.nm(units["b"] * unit["w"])
    assert width["TA"] == comparators.nm(units["a"] * tail["w"])
    assert width["TB"] == comparators.nm(units["b"] * tail["w"])
    assert width["RP"] == width["RN"] == comparators.nm(load["w"])


@pytest.mark.parametrize("cell", CELLS)
def test_every_matched_row_ends_in_dummies(cell):
    for name, row in rows(comparators.column(cell)).items():
        if name not in MATCHED:
            continue
        pieces = [piece for piece, _ in row.pieces if not isinstance(piece, comparators.Tap)]
        assert pieces[0].name == pieces[-1].name == "dummy", name


@pytest.mark.parametrize("cell", CELLS)
def test_middle_input_row_lies_halfway_where_needed(cell):
    column = comparators.column(cell)
    low, middle, high = (column.centre(rows(column)[f"input{k}"]) for k in range(3))
    if comparators.needs_even(column.slots):
        assert middle - low == high - middle


@pytest.mark.parametrize("cell", CELLS)
def test_pairs_are_wired_as_mirror_images(cell):
    """A row that is not its own mirror image falls back to whole-width lanes,
    which still match in LVS but put an offset into the comparator."""
    column = comparators.column(cell)
    for lane in column.lanes:
        for net, half in lane.parts:
            if net in comparators.PARTNER and net not in ("sa", "sb"):
                assert half in ("L", "R"), net


@pytest.mark.parametrize("cell", CELLS)
def test_op_and_on_lanes_mirror_each_other(cell):
    column = comparators.column(cell)
    comparators.comparator(cell)
    spans = {"op": [], "on": []}
    for lane in column.lanes:
        for (net, half), (left, right) in column._span(lane).items():
            if net in spans:
                spans[net].append((lane.y, half, left, right))
    mirrored = sorted((y, "R" if half == "L" else "L", 2 * column.axis - right, 2 * column.axis - left)
                      for y, half, left, right in spans["op"])
    assert mirrored == sorted(spans["on"])


def test_arrangements_off_centre_are_refused(monkeypatch):
    halves, load_side = comparators.INPUT_HALVES["comp_equal"]
    moved = [list(row) for row in halves]
    moved[0][0], moved[0][1] = moved[0][1], moved[0][0]
    monkeypatch.setitem(comparators.INPUT_HALVES, "comp_equal", (moved, load_side))
    with pytest.raises(ValueError, match="common-centroid"):
        comparators.column("comp_equal")
    monkeypatch.setitem(comparators.TAIL_ORDER, "comp_weighted", ("abaaa", "abbaa"))
    with pytest.raises(ValueError, match="common-centroid"):
        comparators.column("comp_weighted")


def test_fingered_units_are_refused(monkeypatch):
    monkeypatch.setitem(comparators.UNIT_INPUT, "fingers", 2)
    with pytest.raises(ValueError, match="whole units"):
        comparators.column("comp_equal")


def test_unit_below_the_model_bins_is_refused(monkeypatch):
    monkeypatch.setitem(comparators.UNIT_INPUT, "w", 0.3)
    with pytest.raises(ValueError, match="model bins"):
        comparators.column("comp_equal")


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("unit", UNIT_SIZES)
def test_other_unit_sizes_redraw_with_one_centroid(monkeypatch, cell, unit):
    for key, value in unit.items():
        monkeypatch.setitem(comparators.UNIT_INPUT, key, value)
    shapes = comparators.comparator(cell)
    assert {label[0] for label in shapes.labels} == set(comparators.PORTS)
    column = comparators.column(cell)
    assert_same(centroids(column, "M"))
    assert_same(centroids(column, "T"))


@pytest.mark.parametrize("cell", CELLS)
def test_trim_cascodes_share_the_strongarm_gate_channel(cell, monkeypatch):
    """op has no lane written between the latch rows, so trim drains turned
    to face the SR latch are refused."""
    channels = {channel.name: channel for channel in comparators.column(cell).channels}
    assert any("op" in lane.nets() for lane in channels["over strongarm"].lanes)
    monkeypatch.setattr(comparators, "FACING_PREAMP", set())
    with pytest.raises(ValueError, match="sr_latch/strongarm: no lane for op"):
        comparators.column(cell)


@pytest.mark.parametrize("cell", CELLS)
def test_sign_labels_sit_on_their_own_half(cell):
    column = comparators.column(cell)
    labels = {text: x for text, x, _, _ in comparators.comparator(cell).labels}
    assert labels["sp"] < column.axis < labels["sn"]


# -----------------------------------------------------------------------------
# Comparator trim DAC
# -----------------------------------------------------------------------------

TRIM_SCRIPT = SCRIPT.parent / "comp_trim.py"
trim_spec = importlib.util.spec_from_file_location("comp_trim", TRIM_SCRIPT)
comp_trim = importlib.util.module_from_spec(trim_spec)
trim_spec.loader.exec_module(comp_trim)
TRIM_SCHEMATIC = SCRIPT.parent.parent / "spice" / "comp_trim.spice"


def trim_units():
    """{bit: [(w, l), ...]} of the schematic's unit devices, one per unit."""
    units = defaultdict(list)
    for line in TRIM_SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("XU") and words[0].endswith("a"):
            sizes = dict(word.split("=") for word in words[6:])
            units[int(words[0][2])].append((float(sizes["w"]), float(sizes["l"])))
    return units


def test_trim_rows_hold_the_schematic_units():
    rows = defaultdict(int)
    for row in range(comp_trim.ROWS):
        bit = comp_trim.bit_of_row(row)
        if bit is not None:
            rows[bit] += 1
    units = trim_units()
    assert rows == {bit: len(found) for bit, found in units.items()}
    assert rows == {bit: 2 ** bit for bit in range(comp_trim.BITS)}
    assert {size for found in units.values() for size in found} == {(comp_trim.UNIT_W, comp_trim.UNIT_L)}


def test_trim_bits_share_the_column_centre():
    centre = (comp_trim.ROWS - 1) / 2
    places = defaultdict(list)
    for row in range(comp_trim.ROWS):
        places[comp_trim.bit_of_row(row)].append(row)
    for bit in range(comp_trim.BITS):
        assert sum(places[bit]) / len(places[bit]) == centre, bit


def test_trim_column_ends_in_dummies_and_interleaves():
    bits = [comp_trim.bit_of_row(row) for row in range(comp_trim.ROWS)]
    assert bits[0] is None and bits[-1] is None and bits.count(None) == 2
    # no two neighbours share a bit, so every bit spans the column
    assert all(a != b for a, b in zip(bits[1:-2], bits[2:-1]))


def test_trim_labels_every_port_on_metal():
    labels = comp_trim.comp_trim().labels
    assert sorted(text for text, _, _, _ in labels) == sorted(comp_trim.PORTS)
    assert {layer for _, _, _, layer in labels} <= {"m1label", "m2label", "m3label"}
    header = next(line for line in TRIM_SCHEMATIC.read_text().splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == comp_trim.PORTS
