# =============================================================================
# test_power_bench.py     Deck, let lines and block sums of the power bench
# =============================================================================

import importlib.util
import os

import pytest

from spanfold import deck
from spanfold.session import SimulationError
from spanfold.supply_currents import BLOCKS, Term

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location(
    "power_bench", os.path.join(ROOT, "bench", "power.py"))
power = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(power)


def test_deck_splits_into_circuit_and_commands():
    with open(power.DECK) as handle:
        circuit, commands = power.split_deck(handle.read())
    assert circuit[0].startswith("* power:")
    assert not any(line.strip().lower() in (".end", ".control", ".endc")
                   for line in circuit)
    assert commands[0].startswith("save ")
    assert any(command.startswith("tran ") for command in commands)
    assert power.window(commands) == "from=720n to=1320n"


def test_includes_are_inlined_from_the_project():
    with open(power.DECK) as handle:
        circuit, _ = power.split_deck(handle.read())
    text = deck.inline("\n".join(circuit[1:]), os.path.dirname(power.DECK))
    assert ".include" not in text.lower()
    assert ".subckt spanfold_core" in text
    assert "Bibias vdda ibias" in text


def test_missing_include_fails(tmp_path):
    with pytest.raises(SimulationError, match="not found"):
        deck.inline(".include nowhere.spice\n", str(tmp_path))


def test_channel_current_takes_its_sign_from_the_other_end():
    term = Term("@m.xcore.xclk.xp1.msky130_fd_pr__pfet_01v8[id]", 1.0,
                "xcore.xclk.mid")
    assert power.current_text(term, "vddd") == (
        "+ @m.xcore.xclk.xp1.msky130_fd_pr__pfet_01v8[id] * "
        "(1 - 2 * (v(xcore.xclk.mid) gt v(vddd)))")
    assert power.current_text(Term("@r.x.rbody[i]", -1.0), "vdda") == \
        "- @r.x.rbody[i]"


def test_saves_hold_currents_and_the_nodes_they_need():
    terms = {("bias", "vdda"): [Term("@m.a.mfet[id]", 1.0, "xcore.n1"),
                                Term("@bibias[i]", 1.0)],
             ("buffers", "vddd"): [Term("@m.b.mfet[id]", 1.0, "0")]}
    saved = " ".join(power.save_commands(terms)).split()
    assert set(saved) - {"save"} == {
        "@m.a.mfet[id]", "@bibias[i]", "@m.b.mfet[id]", "v(xcore.n1)",
        "v(vdda)", "v(vddd)"}


def test_measures_skip_empty_groups():
    terms = {(key, supply): [] for key, _, _ in BLOCKS
             for supply in ("vdda", "vddd")}
    terms[("bias", "vdda")] = [Term(f"@r.x{n}.rhead[i]", 1.0)
                               for n in range(power.CHUNK + 1)]
    commands = power.measure_commands(terms, "from=1n to=2n")
    assert commands[0] == "let i_bias_vdda = 0"
    assert len(commands) == 4
    assert commands[-1] == "meas tran i_bias_vdda_a avg i_bias_vdda from=1n to=2n"


def test_block_table_counts_the_reference_in_the_ladder():
    terms = {(key, supply): [] for key, _, _ in BLOCKS
             for supply in ("vdda", "vddd")}
    terms[("preamp", "vdda")] = [Term("@r.a.rhead[i]", 1.0)]
    terms[("buffers", "vddd")] = [Term("@m.b.mfet[id]", 1.0, "n")]
    values = {"i_preamp_vdda_a": 2e-3, "i_buffers_vddd_a": 1e-4,
              "reference_mw": 1.5}
    table = power.block_table(values, terms, 1.8, 1.8)
    assert table["preamp"] == pytest.approx((2.0, 3.6))
    assert table["buffers"] == pytest.approx((0.1, 0.18))
    assert table["ladder_reference"] == pytest.approx((1.5 / 1.8, 1.5))
    assert table["fine"] == (0.0, 0.0)


def test_block_table_without_a_printed_average_fails():
    terms = {(key, supply): [] for key, _, _ in BLOCKS
             for supply in ("vdda", "vddd")}
    terms[("preamp", "vdda")] = [Term("@r.a.rhead[i]", 1.0)]
    with pytest.raises(SimulationError, match="i_preamp_vdda_a"):
        power.block_table({"reference_mw": 1.5}, terms, 1.8, 1.8)
