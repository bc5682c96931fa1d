# =============================================================================
# test_deck.py     Deck text of the front-end benches
# =============================================================================

import os
import subprocess
import sys

import pytest

from spanfold import deck


# -----------------------------------------------------------------------------
# Deck text
# -----------------------------------------------------------------------------

def header_file(folder):
    header = folder / "header.spice"
    header.write_text(".param vdd=1.8\n.param vddd=1.8\n")
    return header


def partial_netlist(folder, drop):
    """The project's schematics less the cells in drop."""
    full = deck.library_netlist(str(folder / "full"))
    text = open(full).read()
    for cell in drop:
        start = text.index(f".subckt {cell} ")
        end = text.index(f".ends {cell}", start) + len(f".ends {cell}")
        text = text[:start] + text[end:]
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    return netlist


def test_deck_takes_every_cell_from_netlist(tmp_path):
    header = header_file(tmp_path)
    netlist = deck.library_netlist(str(tmp_path))
    text = deck.deck_text("t", str(header), netlist)
    # header, netlist, core and the bench sources, nothing from spice/ cells
    assert text.count(".include") == 4
    assert f".include {deck.BENCH_SOURCES}" in text
    assert "params" not in text.lower()
    assert deck.supply_levels(str(header)) == (1.8, 1.8)


@pytest.mark.parametrize("drop", [["bias"], ["trim_dac", "digital_buffer"],
                                  list(deck.CELLS)])
def test_missing_cell_stops_deck(tmp_path, drop):
    header = header_file(tmp_path)
    netlist = partial_netlist(tmp_path, drop)
    with pytest.raises(deck.MissingCellError) as raised:
        deck.write_deck(str(tmp_path / "run"), "t.sp", "t", str(header),
                        str(netlist))
    for cell in drop:
        assert cell in str(raised.value).split()
    assert not (tmp_path / "run" / "t.sp").exists()


def test_garbled_netlist_stops_deck(tmp_path):
    header = header_file(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* bias trim_dac preamp named only in a comment\n")
    with pytest.raises(deck.MissingCellError):
        deck.deck_text("t", str(header), str(netlist))
    with pytest.raises(FileNotFoundError):
        deck.deck_text("t", str(header), str(tmp_path / "absent.spice"))


def test_unknown_core_port_stops_deck(tmp_path, monkeypatch):
    core = tmp_path / "core.spice"
    core.write_text(".subckt spanfold_core vdda vss vinp vinn extra\n"
                    ".ends\n")
    monkeypatch.setattr(deck, "CORE", str(core))
    with pytest.raises(ValueError, match="extra"):
        deck.core_instance()


def test_deck_drives_zero_and_every_comparator_trim_low(tmp_path):
    header = header_file(tmp_path)
    netlist = deck.library_netlist(str(tmp_path))
    lines = deck.deck_text("t", str(header), netlist).splitlines()
    assert "Vzero zero 0 0" in lines
    for n in range(deck.FINE):
        for bit in range(6):
            assert f"Vctrim{n}_{bit} ctrim{n}_{bit} 0 0" in lines
    ports = deck.subckt_ports(deck.CORE, "spanfold_core")
    start = ports.index("trim0") + 1
    assert ports[start:start + 49] == ["zero"] + deck.CTRIM_PORTS
    assert deck.CTRIM_PORTS[:7] == ["ctrim0_5", "ctrim0_4", "ctrim0_3",
                                    "ctrim0_2", "ctrim0_1", "ctrim0_0",
                                    "ctrim1_5"]
    assert ports[start + 49] == "fine7"


# -----------------------------------------------------------------------------
# Bench controls
# -----------------------------------------------------------------------------

class Recorder:
    def __init__(self):
        self.levels = {}

    def alter(self, source, **values):
        self.levels[source] = values["dc"]


def test_set_zero_drives_the_supply_or_ground():
    session = Recorder()
    deck.set_zero(session, True, 1.7)
    assert session.levels == {"vzero": 1.7}
    deck.set_zero(session, False, 1.7)
    assert session.levels == {"vzero": 0.0}


def test_set_ctrim_puts_the_sign_on_bit_5():
    session = Recorder()
    deck.set_ctrim(session, 3, 0b100101, 1.8)
    assert session.levels == {"vctrim3_5": 1.8, "vctrim3_4": 0.0,
                              "vctrim3_3": 0.0, "vctrim3_2": 1.8,
                              "vctrim3_1": 0.0, "vctrim3_0": 1.8}
    deck.set_ctrim(session, 7, 0b011010, 1.9)
    assert [session.levels[f"vctrim7_{bit}"] for bit in range(6)] == \
        [0.0, 1.9, 0.0, 1.9, 1.9, 0.0]


@pytest.mark.parametrize("n, code", [(8, 0), (-1, 0), (0, 64), (0, -1)])
def test_set_ctrim_refuses_a_comparator_or_code_out_of_range(n, code):
    session = Recorder()
    with pytest.raises(ValueError):
        deck.set_ctrim(session, n, code, 1.8)
    assert session.levels == {}


# -----------------------------------------------------------------------------
# Former module
# -----------------------------------------------------------------------------

def test_former_module_keeps_its_names():
    from spanfold import frontend, latch_offset, session, sweep, trim_search
    assert frontend.check_cells is deck.check_cells
    assert frontend.Session is session.Session
    assert frontend.SimulationError is session.SimulationError
    assert frontend.sweep is sweep.sweep
    assert frontend.latch_offsets is latch_offset.latch_offsets
    assert frontend.search_trim is trim_search.search_trim
    assert frontend.TRIM_MID == 0b1000


def test_former_deck_calls_return_no_missing_cells(tmp_path, capsys):
    from spanfold import frontend
    header = header_file(tmp_path)
    netlist = deck.library_netlist(str(tmp_path))
    path, missing = frontend.write_deck(str(tmp_path), "t.sp", "t",
                                        str(header), netlist)
    assert missing == [] and path.endswith("t.sp")
    frontend.note_missing_cells(missing)
    assert capsys.readouterr().out == ""
    with pytest.raises(deck.MissingCellError):
        frontend.write_deck(str(tmp_path), "t.sp", "t", str(header),
                            str(partial_netlist(tmp_path, ["ladder"])))


# -----------------------------------------------------------------------------
# Benches under signoff
# -----------------------------------------------------------------------------

# A command bench run by signoff with a netlist that lacks a cell must stop
# before ngspice starts, with the cell named on stderr.

@pytest.mark.parametrize("script", ["linearity.py", "supply.py",
                                    "interpolation.py"])
def test_bench_fails_on_missing_cell(tmp_path, script):
    header = header_file(tmp_path)
    netlist = partial_netlist(tmp_path, ["folder_b"])
    environment = dict(os.environ, SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_CORNER="tt")
    environment.pop("SPICE_USERINIT_DIR", None)
    result = subprocess.run([sys.executable,
                             os.path.join(deck.ROOT, "bench", script)],
                            capture_output=True, text=True, env=environment,
                            cwd=deck.ROOT, timeout=60)
    assert result.returncode != 0
    assert "folder_b" in result.stderr
    assert " = " not in result.stdout
    assert not (tmp_path / "ngspice.log").exists()
