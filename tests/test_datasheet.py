# =============================================================================
# test_datasheet.py     Worst values and limits of the datasheet table
# =============================================================================

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location(
    "datasheet", os.path.join(ROOT, "doc", "datasheet.py"))
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)


@pytest.mark.parametrize("found", [
    [("tt", 0.2), ("ff_hot", 0.5)],
    [("ff_hot", 0.5), ("tt", 0.2)],
])
def test_worst_of_a_maximum_row_is_the_largest(found):
    assert datasheet.worst({"max": 0.6}, found) == ("ff_hot", 0.5)


@pytest.mark.parametrize("found", [
    [("tt", 36.0), ("ss_cold", 34.5)],
    [("ss_cold", 34.5), ("tt", 36.0)],
])
def test_worst_of_a_minimum_row_is_the_smallest(found):
    assert datasheet.worst({"min": 34}, found) == ("ss_cold", 34.5)


def test_worst_of_a_window_row_is_furthest_from_its_middle():
    row = {"min": 37.68, "max": 38.08}
    assert datasheet.worst(row, [("a", 37.9), ("b", 37.70)]) == ("b", 37.70)


def test_limits_and_verdicts():
    assert datasheet.limit_text({"max": 0.6, "unit": "LSB"}) == \
        "at most 0.6 LSB"
    assert datasheet.limit_text({"min": 34, "unit": "dB"}) == "at least 34 dB"
    assert datasheet.meets({"max": 0.6}, 0.6)
    assert not datasheet.meets({"max": 0.6}, 0.61)
    assert not datasheet.meets({"min": 34}, 33.9)


def test_every_configured_bench_has_a_source():
    for row in datasheet.configured_rows():
        assert row["figure"].split(".", 1)[0] in datasheet.SOURCES


def test_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.results_table(str(tmp_path), "no run",
                                str(tmp_path / "table.rst"))
    with pytest.raises(FileNotFoundError):
        datasheet.worst_sample(str(tmp_path), "tt")
