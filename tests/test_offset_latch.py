# =============================================================================
# test_offset_latch.py     Latch offset bench deck and its failures
# =============================================================================

import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "bench", "offset_latch.py")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import offset_latch  # noqa: E402
from spanfold import deck  # noqa: E402


def library(folder, cells):
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as handle:
        for cell in cells:
            with open(os.path.join(ROOT, "spice", cell + ".spice")) as source:
                handle.write(source.read() + "\n")
    return path


def header(folder):
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write(".param vdd=1.8\n.param vddd=1.8\n")
    return path


def test_deck_drives_both_cells_from_the_clock_buffer(tmp_path):
    text = offset_latch.deck_text("offset_latch, tt", header(tmp_path),
                                  library(tmp_path, offset_latch.CELLS))
    lines = text.replace("\n+", "").splitlines()
    cells = [line.split() for line in lines if line.startswith("Xequal ")
             or line.startswith("Xweighted ")]
    assert [words[-1] for words in cells] == ["comp_equal", "comp_weighted"]
    assert all(words[8] == "clk_i" for words in cells)
    assert "Xclk vddd 0 clk clk_i clock_buffer" in lines
    assert "Vcmf cmf 0 1.31" in lines
    for source in ("Vclk", "Vmark", "Vd", "Vequal", "Vweighted"):
        assert any(line.startswith(source + " ") for line in lines)
    assert text.endswith(".end\n")


def test_deck_stops_on_a_missing_cell(tmp_path):
    cells = [c for c in offset_latch.CELLS if c != "clock_buffer"]
    with pytest.raises(deck.MissingCellError):
        offset_latch.deck_text("offset_latch, tt", header(tmp_path),
                               library(tmp_path, cells))


def test_bench_exits_non_zero_without_its_cells(tmp_path):
    cells = [c for c in offset_latch.CELLS if c != "comp_weighted"]
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=header(tmp_path),
                       SIGNOFF_NETLIST=library(tmp_path, cells),
                       SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True,
                            text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "latch_equal_mv" not in result.stdout
    assert "comp_weighted" in result.stderr


# -----------------------------------------------------------------------------
# Preamplifier crossing on a stand-in session
# -----------------------------------------------------------------------------

class Preamplifier:
    """Operating points of one preamplifier whose output is a tanh of its
    input less the offset."""

    def __init__(self, offset, gain=4.2, limit=0.4):
        self.offset, self.gain, self.limit = offset, gain, limit
        self.level = None
        self.points = 0

    def alter(self, source, **values):
        self.level = values["dc"]

    def send(self, command, pausing=False):
        if command == "op":
            self.points += 1
        return []

    def point(self, expressions):
        x = self.level - self.offset
        return [self.limit * math.tanh(self.gain * x / self.limit)]


@pytest.mark.parametrize("offset", [-6.3e-3, -0.41e-3, 0.0, 2.7e-3, 11e-3])
def test_preamp_crossing_known_offset(offset):
    session = Preamplifier(offset)
    found = offset_latch.preamp_crossing(session, "equal")
    assert found == pytest.approx(offset, abs=0.2e-6)
    assert session.points <= offset_latch.POINTS


def test_preamp_crossing_rejects_a_falling_output():
    session = Preamplifier(1e-3, gain=-4.2)
    with pytest.raises(offset_latch.SimulationError):
        offset_latch.preamp_crossing(session, "equal")


def test_preamp_crossing_rejects_an_offset_beyond_the_span():
    session = Preamplifier(35e-3)
    with pytest.raises(offset_latch.SimulationError):
        offset_latch.preamp_crossing(session, "weighted")
