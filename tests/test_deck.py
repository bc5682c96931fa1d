# =============================================================================
# test_deck.py     Deck text of the front-end benches
# =============================================================================

import pytest

from spanfold import deck


# -----------------------------------------------------------------------------
# Deck text
# -----------------------------------------------------------------------------

def test_deck_fills_missing_cells(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.param vddd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt preamp vdda vss inp inn tp tn nbias outp "
                       "outn\n.ends preamp\n")
    text, missing = deck.deck_text("t", str(header), str(netlist), 1.9)
    assert "preamp" not in missing and len(missing) == 11
    # header, netlist, core, the bench sources and one file per missing cell
    assert text.count(".include") == 4 + len(missing)
    assert f".include {deck.BENCH_SOURCES}" in text
    assert "small_units=1.9" in text
    assert deck.supply_levels(str(header)) == (1.8, 1.8)


def test_unknown_core_port_stops_deck(tmp_path, monkeypatch):
    core = tmp_path / "core.spice"
    core.write_text(".subckt spanfold_core vdda vss vinp vinn extra\n"
                    "+ params: small_units=1.83\n.ends\n")
    monkeypatch.setattr(deck, "CORE", str(core))
    with pytest.raises(ValueError, match="extra"):
        deck.core_instance()


# -----------------------------------------------------------------------------
# Former module
# -----------------------------------------------------------------------------

def test_former_module_keeps_its_names():
    from spanfold import frontend, latch_offset, session, sweep, trim_search
    assert frontend.write_deck is deck.write_deck
    assert frontend.Session is session.Session
    assert frontend.SimulationError is session.SimulationError
    assert frontend.sweep is sweep.sweep
    assert frontend.latch_offsets is latch_offset.latch_offsets
    assert frontend.search_trim is trim_search.search_trim
    assert frontend.TRIM_MID == 0b1000
