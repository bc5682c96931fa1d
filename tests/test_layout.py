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

# tables the preamplifier redesign may land on
TABLES = [
    ({"w": 1.0, "l": 0.5, "fingers": 2}, {"a": 4, "b": 4}, {"w": 1.0, "l": 20.0, "segments": 2}),
    ({"w": 2.0, "l": 1.0, "fingers": 2}, {"a": 6, "b": 2}, {"w": 1.0, "l": 25.0, "segments": 2}),
    ({"w": 1.5, "l": 2.0, "fingers": 2}, {"a": 5, "b": 2}, {"w": 1.0, "l": 10.0, "segments": 4}),
]


def centroids(column, prefix):
    """Centroid (nm) of every drawn piece whose name starts with prefix."""
    sums = defaultdict(lambda: [0, 0, 0])
    for row in column.rows:
        for piece, x in row.pieces:
            if not piece.name.startswith(prefix):
                continue
            middle = row.dx + x + piece.width / 2
            height = piece.l if isinstance(piece, comparators.Resistor) else piece.w
            sums[piece.name][0] += middle
            sums[piece.name][1] += row.base + (-height / 2 if row.turned else height / 2)
            sums[piece.name][2] += 1
    return {name: (x / n, y / n) for name, (x, y, n) in sums.items()}


def assert_same(points):
    first = next(iter(points.values()))
    for name, point in points.items():
        assert point == pytest.approx(first, abs=1), name


@pytest.mark.parametrize("cell", CELLS)
def test_input_sides_and_pairs_share_one_centroid(cell):
    preamp, _ = comparators.columns(cell)
    found = centroids(preamp, "M")
    assert set(found) == {"MA1", "MA2", "MB1", "MB2"}
    assert_same(found)


@pytest.mark.parametrize("cell", CELLS)
def test_tails_and_loads_share_their_centroids(cell):
    preamp, _ = comparators.columns(cell)
    assert_same(centroids(preamp, "T"))
    assert_same(centroids(preamp, "R"))


@pytest.mark.parametrize("cell", CELLS)
def test_drawn_width_is_the_table(cell):
    preamp, _ = comparators.columns(cell)
    width, count = defaultdict(int), defaultdict(int)
    for row in preamp.rows:
        for piece, _ in row.pieces:
            if piece.name != "dummy" and not isinstance(piece, comparators.Tap):
                width[piece.name] += piece.w
                count[piece.name] += 1
    units = comparators.UNITS[cell]
    unit, tail, load = comparators.UNIT_INPUT, comparators.UNIT_TAIL, comparators.LOAD
    for side in "12":
        assert width["MA" + side] == comparators.nm(units["a"] * unit["w"])
        assert width["MB" + side] == comparators.nm(units["b"] * unit["w"])
    assert width["TA"] == comparators.nm(units["a"] * tail["w"])
    assert width["TB"] == comparators.nm(units["b"] * tail["w"])
    assert count["RP"] == count["RN"] == load["segments"]


@pytest.mark.parametrize("cell", CELLS)
def test_every_matched_row_ends_in_dummies(cell):
    preamp, _ = comparators.columns(cell)
    for row in preamp.rows:
        pieces = [piece for piece, _ in row.pieces if not isinstance(piece, comparators.Tap)]
        assert pieces[0].name == pieces[-1].name == "dummy", row.name


@pytest.mark.parametrize("cell", CELLS)
def test_pairs_are_wired_as_mirror_images(cell):
    """A row that is not its own mirror image falls back to whole-width lanes,
    which still match in LVS but put an offset into the comparator."""
    for column in comparators.columns(cell):
        for row, _, lanes, _ in column.channels:
            if row.name == "loads":
                continue
            for lane in lanes:
                for net, half in lane.parts:
                    if net in comparators.PARTNER and net not in ("sa", "sb"):
                        assert half in ("L", "R"), f"{net} in {row.name}"


@pytest.mark.parametrize("pieces_a, pieces_b", [(3, 2), (4, 1), (0, 4)])
def test_count_without_common_centroid_is_refused(pieces_a, pieces_b):
    with pytest.raises(ValueError, match="common-centroid"):
        comparators.pair_rows(pieces_a, pieces_b)


def test_odd_units_of_one_finger_are_refused(monkeypatch):
    monkeypatch.setitem(comparators.UNIT_INPUT, "fingers", 1)
    monkeypatch.setitem(comparators.UNITS, "comp_weighted", {"a": 3, "b": 1})
    with pytest.raises(ValueError, match="common-centroid"):
        comparators.columns("comp_weighted")


def test_finger_below_the_model_bins_is_refused(monkeypatch):
    monkeypatch.setitem(comparators.UNIT_INPUT, "fingers", 8)
    with pytest.raises(ValueError, match="model bins"):
        comparators.columns("comp_equal")


@pytest.mark.parametrize("unit, units, load", TABLES)
def test_other_tables_redraw_with_one_centroid(monkeypatch, unit, units, load):
    for key, value in unit.items():
        monkeypatch.setitem(comparators.UNIT_INPUT, key, value)
    for key, value in load.items():
        monkeypatch.setitem(comparators.LOAD, key, value)
    monkeypatch.setitem(comparators.UNITS, "comp_weighted", units)
    shapes = comparators.comparator("comp_weighted")
    assert {label[0] for label in shapes.labels} == set(comparators.PORTS)
    preamp, _ = comparators.columns("comp_weighted")
    assert_same(centroids(preamp, "M"))
    assert_same(centroids(preamp, "T"))
