# =============================================================================
# test_reset.py     Reset test counts, its parser and its failures
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import reset  # noqa: E402

CASE = ROOT / "tests" / "cases" / "reset_output.txt"


def text_without(name):
    return "\n".join(line for line in CASE.read_text().splitlines()
                     if not line.startswith(name))


# -----------------------------------------------------------------------------
# Parser
# -----------------------------------------------------------------------------

def test_figures_of_a_known_output():
    assert reset.figures(CASE.read_text()) == {
        "cases": 12, "releases": 24, "window_cycles": 64,
        "cycles_checked": 1300, "reset_value_errors": 2, "unknown_outputs": 7,
    }


@pytest.mark.parametrize("name", reset.FIGURES)
def test_a_missing_line_fails(name):
    with pytest.raises(ValueError, match=name):
        reset.figures(text_without(name))


def test_a_garbled_count_fails():
    text = CASE.read_text().replace("unknown_outputs = 7", "unknown_outputs = x")
    with pytest.raises(ValueError, match="unknown_outputs"):
        reset.figures(text)


def test_a_count_printed_twice_fails():
    text = CASE.read_text().replace("reset test complete",
                                    "unknown_outputs = 0\nreset test complete")
    with pytest.raises(ValueError, match="twice"):
        reset.figures(text)


def test_an_unfinished_run_fails():
    with pytest.raises(ValueError, match="finish"):
        reset.figures(text_without("reset test complete"))


def test_short_windows_fail():
    text = CASE.read_text().replace("cycles_checked = 1300", "cycles_checked = 700")
    with pytest.raises(ValueError, match="windows"):
        reset.figures(text)


# -----------------------------------------------------------------------------
# Testbench in Icarus
# -----------------------------------------------------------------------------

def test_the_logic_leaves_no_output_unknown(tmp_path):
    values = reset.figures(reset.run(tmp_path))
    assert values["unknown_outputs"] == 0
    assert values["reset_value_errors"] == 0
    assert values["cases"] == 15 * 2 * 8 * 8
    assert values["releases"] == 2 * values["cases"]


def test_forced_unknowns_are_counted_once_a_cycle(tmp_path):
    # trim, cal_en, zero and one bit of ctrim, three cycles each
    values = reset.figures(reset.run(tmp_path, inject=3))
    assert values["unknown_outputs"] == 12


@pytest.mark.parametrize("line, held", [
    ("            cal_done  <= 1'b0;\n", "            cal_done  <= cal_done;\n"),
    ("            zero      <= 1'b0;\n", "            zero      <= zero;\n"),
    ("            sign      <= '0;\n", "            sign      <= sign;\n"),
    ("                magnitude[n] <= '0;\n", "                magnitude[n] <= magnitude[n];\n"),
])
def test_a_register_without_reset_is_caught(tmp_path, line, held):
    text = reset.RTL.read_text()
    assert text.count(line) == 1
    faulty = tmp_path / "spanfold_logic.sv"
    faulty.write_text(text.replace(line, held))
    values = reset.figures(reset.run(tmp_path, rtl=faulty))
    assert values["unknown_outputs"] > 0
    assert values["reset_value_errors"] > 0


def test_a_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset.main([]) == 1
    captured = capsys.readouterr()
    assert "unknown_outputs" not in captured.out
    assert "iverilog not found" in captured.err
