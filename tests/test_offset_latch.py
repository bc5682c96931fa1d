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
from cell_files import header, library  # noqa: E402
from spanfold import deck  # noqa: E402


def test_deck_drives_both_cells_from_the_clock_buffer(tmp_path):
    text = offset_latch.deck_text("offset_latch, tt", header(tmp_path),
                                  library(tmp_path, offset_latch.CELLS))
    lines = text.replace("\n+", "").splitlines()
    cells = [line.split() for line in lines if line.startswith("Xequal ")
             or line.startswith("Xweighted ")]
    assert [words[-1] for words in cells] == ["comp_equal", "comp_weighted"]
    assert all(words[8] == "clk_i" for words in cells)
    assert "Xclk vddd 0 clk clk_i clock_buffer" in lines
    assert "Vcmf cmf 0 1.61" in lines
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


def test_deck_gives_each_cell_its_own_trim_dac_behind_buffers(tmp_path):
    text = offset_latch.deck_text("offset_latch, tt", header(tmp_path),
                                  library(tmp_path, offset_latch.CELLS))
    lines = text.replace("\n+", "").splitlines()
    for name in offset_latch.UNDER_TEST:
        cell = next(line.split() for line in lines
                    if line.startswith(f"X{name} "))
        trim = next(line.split() for line in lines
                    if line.startswith(f"Xtrim_{name} "))
        assert cell[12:15] == trim[5:8] == [f"trim_{name}", f"sign_p_{name}",
                                            f"sign_n_{name}"]
        assert trim[8:14] == [f"{name}_t{bit}" for bit in range(5, -1, -1)]
        for bit in range(6):
            assert f"Xbuf_{name}_c{bit} vddd 0 {name}_c{bit} {name}_t{bit} " \
                   "digital_buffer" in lines
            assert any(line.startswith(f"V{name}_c{bit} ") for line in lines)


def test_code_levels_follow_the_bits():
    levels = offset_latch.code_levels("equal", 0b100101, 1.8)
    assert levels == {"vequal_c5": 1.8, "vequal_c4": 0.0, "vequal_c3": 0.0,
                      "vequal_c2": 1.8, "vequal_c1": 0.0, "vequal_c0": 1.8}


def test_trimmed_flip_search_sets_the_code_found_again():
    lane = offset_latch.steps("weighted", 1.0e-3, 1.8)
    trim = lane[1].search
    for code, bit in ((0, True), (32 + 16, False), (32 + 8, True),
                      (32 + 12, False), (32 + 10, False), (32 + 9, False)):
        for _ in range(trim.hold):
            trim.record(code, bit)
    assert trim.code() == 32 + 8
    levels = lane[2].levels(0.5e-3)
    assert levels["vweighted"] == 0.5e-3
    assert [levels[f"vweighted_c{bit}"] for bit in range(6)] == \
        [0.0, 0.0, 0.0, 1.8, 0.0, 1.8]
