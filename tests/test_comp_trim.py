# =============================================================================
# test_comp_trim.py     Comparator trim bench, search and figures
# =============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "bench", "comp_trim.py")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import comp_trim  # noqa: E402
from cell_files import header, library  # noqa: E402
from spanfold import deck  # noqa: E402


def crossings(step, offset=0.0, steps=None):
    """Crossings (V) by code for a DAC of equal steps, or of the given
    signed-order steps (62 of them, -31 to +31 less the doubled zero)."""
    signed = np.arange(-31, 32)
    if steps is None:
        places = offset + step * signed
    else:
        places = offset + np.concatenate(([0.0], np.cumsum(steps)))
        places -= places[31]
        places += offset
    by_code = np.empty(64)
    for k, s in enumerate(signed):
        if s < 0:
            by_code[-s] = places[k]
        elif s > 0:
            by_code[32 + s] = places[k]
        else:
            by_code[0] = by_code[32] = places[k]
    return by_code


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def test_deck_gives_each_cell_its_own_dac(tmp_path):
    text = comp_trim.deck_text("comp_trim, tt", header(tmp_path),
                               library(tmp_path, comp_trim.CELLS))
    lines = text.replace("\n+", "").splitlines()
    cells = [line.split() for line in lines if line.startswith("Xequal ")
             or line.startswith("Xweighted ")]
    assert [words[-1] for words in cells] == ["comp_equal", "comp_weighted"]
    assert [words[12:15] for words in cells] == [
        ["trim_equal", "sign_p_equal", "sign_n_equal"],
        ["trim_weighted", "sign_p_weighted", "sign_n_weighted"]]
    dacs = [line.split() for line in lines if line.startswith("Xtrim_")]
    assert [words[5:8] for words in dacs] == [w[12:15] for w in cells]
    assert all(words[8:14] == ["c5", "c4", "c3", "c2", "c1", "c0"]
               for words in dacs)
    # sp and sn are the input nodes of the bench sources
    assert not any(" sp " in f" {line} " or " sn " in f" {line} "
                   for line in lines if line.startswith("X"))
    assert text.endswith(".end\n")


def test_deck_stops_on_a_missing_cell(tmp_path):
    cells = [c for c in comp_trim.CELLS if c != "comp_trim"]
    with pytest.raises(deck.MissingCellError):
        comp_trim.deck_text("comp_trim, tt", header(tmp_path),
                            library(tmp_path, cells))


def test_bench_exits_non_zero_without_its_cells(tmp_path):
    cells = [c for c in comp_trim.CELLS if c != "comp_trim"]
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=header(tmp_path),
                       SIGNOFF_NETLIST=library(tmp_path, cells),
                       SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True,
                            text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "step_max_mv" not in result.stdout
    assert "comp_trim" in result.stderr


# -----------------------------------------------------------------------------
# Codes
# -----------------------------------------------------------------------------

def test_signed_codes():
    assert comp_trim.signed(0) == 0 and comp_trim.signed(32) == 0
    assert comp_trim.signed(5) == -5 and comp_trim.signed(37) == 5
    assert comp_trim.signed(31) == -31 and comp_trim.signed(63) == 31
    with pytest.raises(ValueError):
        comp_trim.signed(64)


def test_search_order_walks_every_code_once_in_signed_order():
    order = comp_trim.search_order()
    assert sorted(order) == list(range(64))
    assert [comp_trim.signed(c) for c in order] == \
        list(range(-31, 1)) + list(range(0, 32))


def test_code_levels_put_the_sign_on_bit_5():
    levels = comp_trim.code_levels(0b100101, 1.8)
    assert levels == {"vc5": 1.8, "vc4": 0.0, "vc3": 0.0, "vc2": 1.8,
                      "vc1": 0.0, "vc0": 1.8}


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_even_steps_give_the_step_and_range():
    found = comp_trim.figures({"equal": crossings(0.5e-3, 1.2e-3),
                               "weighted": crossings(0.5e-3, -2e-3)})
    assert found["step_max_mv"] == pytest.approx(0.5)
    assert found["step_min_mv"] == pytest.approx(0.5)
    assert found["range_mv"] == pytest.approx(15.5)
    assert found["monotonic"] == 1
    assert found["untrimmed_equal_mv"] == pytest.approx(1.2)
    assert found["untrimmed_weighted_mv"] == pytest.approx(-2.0)


def test_a_step_twice_as_large_is_seen():
    assert comp_trim.figures({"equal": crossings(1e-3)})["step_max_mv"] == \
        pytest.approx(1.0)


@pytest.mark.parametrize("order", [("equal", "weighted"),
                                   ("weighted", "equal")])
def test_worst_cell_is_kept_in_either_order(order):
    values = {"equal": crossings(0.4e-3), "weighted": crossings(0.7e-3)}
    found = comp_trim.figures({name: values[name] for name in order})
    assert found["step_max_mv"] == pytest.approx(0.7)
    assert found["step_min_mv"] == pytest.approx(0.4)
    assert found["range_mv"] == pytest.approx(31 * 0.4)


@pytest.mark.parametrize("side", ["positive", "negative"])
def test_shorter_side_sets_the_range(side):
    steps = np.full(62, 0.5e-3)
    if side == "positive":
        steps[31:] = 0.3e-3
    else:
        steps[:31] = 0.3e-3
    found = comp_trim.figures({"equal": crossings(0, steps=steps)})
    assert found["range_mv"] == pytest.approx(31 * 0.3)
    assert found[f"range_equal_{side}_mv"] == pytest.approx(31 * 0.3)


def test_swapped_sign_is_not_monotonic():
    # sp and sn swapped: the positive codes move the crossing down
    by_code = crossings(0.5e-3)
    swapped = np.concatenate((by_code[32:], by_code[:32]))
    found = comp_trim.figures({"equal": swapped})
    assert found["monotonic"] == 0
    assert found["range_mv"] == pytest.approx(-15.5)
    assert found["step_max_mv"] == pytest.approx(0.5)
    assert found["step_min_mv"] == pytest.approx(-0.5)


def test_one_backward_step_is_not_monotonic():
    steps = np.full(62, 0.5e-3)
    steps[46] = -0.05e-3
    steps[50] = -1.2e-3
    found = comp_trim.figures({"weighted": crossings(0, steps=steps)})
    assert found["monotonic"] == 0
    assert found["step_min_mv"] == pytest.approx(-1.2)
    assert found["step_max_mv"] == pytest.approx(1.2)


@pytest.mark.parametrize("values", [np.zeros(63), np.full(64, np.nan),
                                    np.zeros((2, 32))])
def test_garbled_crossings_fail(values):
    with pytest.raises(ValueError):
        comp_trim.figures({"equal": values})


# -----------------------------------------------------------------------------
# Crossing search on a stand-in session
# -----------------------------------------------------------------------------

class Preamplifiers:
    """Operating points of two preamplifiers whose outputs are a tanh of
    their inputs less their offsets."""

    def __init__(self, offsets, gain=2.6, limit=0.4):
        self.offsets, self.gain, self.limit = offsets, gain, limit
        self.levels = {"vequal": 0.0, "vweighted": 0.0}
        self.points = 0

    def alter(self, source, **values):
        self.levels[source] = values["dc"]

    def send(self, command, pausing=False):
        if command == "op":
            self.points += 1
        return []

    def point(self, expressions):
        return [self.limit * math.tanh(self.gain * (self.levels[source]
                                                    - offset) / self.limit)
                for source, offset in zip(("vequal", "vweighted"),
                                          self.offsets)]


@pytest.mark.parametrize("offsets", [(-6.3e-3, 2.1e-3), (0.0, 0.0),
                                     (24e-3, -30e-3)])
def test_crossings_found_for_both_cells(offsets):
    session = Preamplifiers(offsets)
    found, slopes = comp_trim.crossings_at(session, [0.0, 0.0], [2.6, 2.6])
    assert found == pytest.approx(list(offsets), abs=0.2e-6)
    assert all(0 < slope <= 2.6 for slope in slopes)
    assert session.points <= comp_trim.POINTS + 1


def test_falling_output_fails():
    session = Preamplifiers((1e-3, 1e-3), gain=-2.6)
    with pytest.raises(comp_trim.SimulationError):
        comp_trim.crossings_at(session, [0.0, 0.0], [2.6, 2.6])


def test_crossing_beyond_the_span_fails():
    session = Preamplifiers((0.0, 60e-3))
    with pytest.raises(comp_trim.SimulationError):
        comp_trim.crossings_at(session, [0.0, 0.0], [2.6, 2.6])
