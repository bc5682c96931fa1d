# =============================================================================
# test_supply_currents.py     Device currents of each block at the supplies
# =============================================================================

import os

import pytest

from spanfold import supply_currents
from spanfold.supply_currents import NetlistError, Term

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "supply_blocks.spice")


@pytest.fixture(scope="module")
def text():
    with open(CASE) as handle:
        return handle.read()


def test_terms_of_each_block(text):
    terms = supply_currents.block_terms([text])
    assert terms[("preamp", "vdda")] == [
        Term("@r.xcore.xp0.xrl1.rhead[i]", 1.0),
        Term("@r.xcore.xp0.xrl2.rbody[i]", -1.0)]
    assert terms[("bias", "vdda")] == [
        Term("@m.xcore.xbias.xpg.msky130_fd_pr__pfet_01v8[id]", 1.0,
             "xcore.xbias.pg")]
    assert terms[("buffers", "vddd")] == [
        Term("@m.xcore.xclk.xp1.msky130_fd_pr__pfet_01v8[id]", 1.0,
             "xcore.xclk.mid"),
        Term("@m.xcore.xclk.xinv.xp.msky130_fd_pr__pfet_01v8[id]", 1.0,
             "xcore.clk_i")]
    assert terms[("fine", "vddd")] == [
        Term("@m.xcore.xf0.x0.msky130_fd_pr__pfet_01v8[id]", 1.0,
             "xcore.xf0.dp")]
    assert terms[("fine", "vdda")] == [
        Term("@r.xcore.xf0.x1.rhead[i]", 1.0)]
    assert terms[("ladder_reference", "vdda")] == []
    assert terms[("preamp", "vddd")] == []


def test_every_core_cell_is_in_a_block():
    cells = supply_currents.subcircuits(
        [open(os.path.join(ROOT, "spice", "spanfold_core.spice")).read()])
    _, elements = cells["spanfold_core"]
    used = {supply_currents.split_instance(words)[1]
            for words in elements if words[0].startswith("x")}
    for cell in used:
        supply_currents.block_of(cell)


def test_cell_in_no_block_fails(text):
    changed = text.replace("Xbias vdda vss ibias bias",
                           "Xbias vdda vss ibias spare_bias") \
        .replace(".subckt bias ", ".subckt spare_bias ")
    with pytest.raises(NetlistError, match="spare_bias, which is in no block"):
        supply_currents.block_terms([changed])


def test_unknown_device_on_a_supply_fails(text):
    changed = text.replace(
        "XCAP vdda pg vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10",
        "XD vdda pg sky130_fd_pr__diode_pw2nd_05v5 area=1")
    with pytest.raises(NetlistError, match="no current is known"):
        supply_currents.block_terms([changed])


def test_drain_and_source_on_two_supplies_fails(text):
    changed = text.replace("XP1 mid in vddd vddd", "XP1 vdda in vddd vddd") \
        .replace(".subckt clock_buffer vddd vss in out",
                 ".subckt clock_buffer vddd vss in out vdda") \
        .replace("Xclk vddd vss clk clk_i clock_buffer",
                 "Xclk vddd vss clk clk_i vdda clock_buffer")
    with pytest.raises(NetlistError, match="two supplies"):
        supply_currents.block_terms([changed])


def test_multiplier_fails(text):
    changed = text.replace("XPG pg pg vdda vdda sky130_fd_pr__pfet_01v8 w=10",
                           "XPG pg pg vdda vdda sky130_fd_pr__pfet_01v8 m=2 w=10")
    with pytest.raises(NetlistError, match="multiplier"):
        supply_currents.block_terms([changed])


def test_core_ports_from_the_bench(text):
    bench = text + "\nXcore vdda vddd 0 vin ibias clk spanfold_core\n"
    assert supply_currents.core_ports(bench) == {
        "vdda": "vdda", "vddd": "vddd", "vss": "0", "inp": "vin",
        "ibias": "ibias", "clk": "clk"}
    terms = supply_currents.block_terms(
        [text], core_nets=supply_currents.core_ports(bench))
    assert terms[("fine", "vdda")] == [Term("@r.xcore.xf0.x1.rhead[i]", 1.0)]


def test_core_on_other_supply_nets_fails(text):
    with pytest.raises(NetlistError, match="reaches no vddd"):
        supply_currents.block_terms(
            [text], core_nets={"vdda": "vdda", "vddd": "vdig", "vss": "0",
                               "inp": "inp", "ibias": "ibias", "clk": "clk"})


def test_bias_source_goes_to_bias():
    with open(os.path.join(ROOT, "bench", "bias_reference.spice")) as handle:
        found = supply_currents.fed_terms(handle.read())
    assert found == [("bias", "vdda", Term("@bibias[i]", 1.0))]


def test_source_into_an_unknown_pin_fails():
    with pytest.raises(NetlistError, match="in no block"):
        supply_currents.fed_terms("Bleak vdda reft i = 1u\n")
