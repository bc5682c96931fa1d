# =============================================================================
# test_floorplan.py     Floorplan table and the netlists' wire loads
# =============================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "floorplan.py"
TABLE = ROOT / "doc" / "floorplan_table.rst"
GDS = ROOT / "build" / "layout"
CASES = ROOT / "tests" / "cases" / "floorplan_unknown"

spec = importlib.util.spec_from_file_location("floorplan", SCRIPT)
floorplan = importlib.util.module_from_spec(spec)
spec.loader.exec_module(floorplan)


def unmatched(folder, rows):
    """cw_* elements of folder with no row, or with another value."""
    problems = []
    for name, cell, element, node, value in floorplan.cw_elements(folder):
        key = floorplan.row_name(cell, node)
        if key not in rows:
            problems.append(f"{name}: {element} has no row {key}")
        elif abs(rows[key] - value) > 0.05:
            problems.append(f"{name}: {element} is {value} fF, row {key} is {rows[key]} fF")
    return problems


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    missing = [c for c in floorplan.DRAWN if not (GDS / f"{c}.gds").is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing in {GDS}: run make layout first")
    out = tmp_path_factory.mktemp("floorplan")
    result = subprocess.run([sys.executable, str(SCRIPT), "--gds", str(GDS),
                             "--out", str(out), "--no-png"],
                            capture_output=True, text=True, env=dict(os.environ))
    assert result.returncode == 0, result.stdout + result.stderr
    return out / "floorplan_table.rst"


def test_table_is_current(regenerated):
    assert regenerated.read_text() == TABLE.read_text(), \
        "doc/floorplan_table.rst is stale: run make floorplan"


def test_every_wire_load_has_its_row(regenerated):
    rows = floorplan.read_table(regenerated)
    assert len(rows) > 100
    elements = floorplan.cw_elements(str(ROOT / "spice"))
    assert len(elements) > 100
    assert unmatched(str(ROOT / "spice"), rows) == []


def test_wire_load_without_row_fails():
    rows = floorplan.read_table(TABLE)
    problems = unmatched(str(CASES), rows)
    assert problems == ["cell.spice: cw_nowhere has no row floorplan_case/a"]
