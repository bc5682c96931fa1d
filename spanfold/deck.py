# =============================================================================
# deck.py     Front-end deck of the core and its bench sources
# =============================================================================

import os
import re
from dataclasses import dataclass

from spanfold import corners
from spanfold.session import SimulationError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE = os.path.join(ROOT, "spice", "spanfold_core.spice")
BENCH_SOURCES = os.path.join(ROOT, "bench", "sources.spice")
CELLS = ("ladder", "preamp", "folder_a", "folder_b", "comp_equal",
         "comp_weighted", "comp_trim", "line_zero", "comp_coarse",
         "comp_dummy", "trim_dac", "input_mux", "bias", "clock_buffer",
         "digital_buffer")

# -----------------------------------------------------------------------------
# Converter and stimulus constants
# -----------------------------------------------------------------------------

FINE          = 8            # fine comparators, n = 0..7
COARSE        = 7            # coarse comparators, i = 1..7
TRIM_BITS     = 4
TRIM_MID      = 0b1000
CTRIM_BITS    = 6            # comparator trim, bit 5 the sign

CLOCK_PERIOD  = 10e-9        # s
CLOCK_EDGE    = 100e-12      # s
STEP_START    = 300e-12      # s after the falling edge, inside reset
STEP_TIME     = 200e-12      # s
MARK_WIDTH    = CLOCK_PERIOD / 2 - STEP_START - STEP_TIME


def fine_node(n):
    return f"xcore.xf{n}"


def coarse_node(i):
    return f"xcore.xc{i}"


def preamp_output(node):
    """Differential preamplifier output; its sign is the comparator's bit."""
    return f"v({node}.op)-v({node}.on)"


# =============================================================================
# Netlist files
# =============================================================================

def subckt_ports(path, name):
    """Ports of subcircuit name in path, continuation lines joined."""
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" \
                and words[1].lower() == name:
            return [w for w in words[2:]
                    if "=" not in w and w.lower() != "params:"]
    raise ValueError(f"no subcircuit {name} in {path}")


def defined_cells(path):
    with open(path) as handle:
        words = [line.split() for line in handle]
    return {w[1].lower() for w in words
            if len(w) > 1 and w[0].lower() == ".subckt"}


class MissingCellError(ValueError):
    pass


def check_cells(netlist, cells=CELLS):
    """Stops a bench whose netlist file lacks a cell it needs. The cell is
    never taken from spice/ instead, because under signoff that would judge
    the schematic in place of the netlist handed over."""
    missing = [c for c in cells if c not in defined_cells(netlist)]
    if missing:
        raise MissingCellError(f"cells missing from {netlist}: "
                               + " ".join(missing)
                               + " (none is taken from spice/ instead)")


def supply_levels(header):
    """vdd and vddd (V) as the header sets them."""
    with open(header) as handle:
        text = handle.read()
    levels = {}
    for name in ("vdd", "vddd"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)", text,
                          re.MULTILINE | re.IGNORECASE)
        if not match:
            raise ValueError(f"{header} sets no .param {name}")
        levels[name] = float(match.group(1))
    return levels["vdd"], levels["vddd"]


def inline(text, folder):
    """Text with every .include of a project file replaced by the file, so
    that the deck runs from any folder."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        name = match.group(1).strip("\"'")
        for base in (folder, ROOT):
            path = os.path.join(base, name)
            if os.path.isfile(path):
                break
        else:
            raise SimulationError(f"{name}: included by a deck and not found")
        with open(path) as handle:
            lines.append(inline(handle.read(), os.path.dirname(path)))
    return "\n".join(lines)


def bench_deck(title, bench, body, folder):
    """Deck text of a command bench: title, the corner's header and cells
    from bench, then body with its includes (relative to folder) inlined and
    $ROOT set."""
    return "\n".join([title,
                      f".include {os.path.abspath(bench.header)}",
                      f".include {os.path.abspath(bench.netlist)}",
                      inline(body, folder).replace("$ROOT", ROOT),
                      ".end", ""])


def library_netlist(folder):
    """One file with the schematic of every cell, for runs outside signoff."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as handle:
        for cell in CELLS:
            with open(os.path.join(ROOT, "spice", cell + ".spice")) as source:
                handle.write(source.read() + "\n")
    return path


# =============================================================================
# Deck text
# =============================================================================

# Supplies, bias and the input network come from bench/sources.spice, as in
# the whole-circuit decks. Every port of the core is driven or
# probed here. A port added to the core that is not in this table stops the
# deck writer, because a floating bias or control input would still simulate
# and give plausible wrong figures.
SOURCES = """\
.include {sources}

* -----------------------------------------------------------------------------
* Input
* -----------------------------------------------------------------------------
Vd   vd 0 dc 0 ac 0 pwl(0 0 1 0)

* -----------------------------------------------------------------------------
* Clock held low, calibration select and trim
* -----------------------------------------------------------------------------
* The held clock's edges start after 1 s, since a flat pulse still places a
* breakpoint at every edge and slows a sweep twentyfold. Vmark drives nothing
* and only places breakpoints at the input steps of the latch search.
Vclk   clk 0 pulse(0 0 1 {edge:g} {edge:g} {high:g} {period:g})
Vmark  mark 0 pulse(0 0 1 {step:g} {edge:g} {mark:g} {period:g})
Vcal   cal_en 0 0
Vtrim3 trim3 0 {{vddd}}
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* -----------------------------------------------------------------------------
* Fold lines connected, comparator trims at rest
* -----------------------------------------------------------------------------
Vzero zero 0 0
{ctrim}
"""

CTRIM_PORTS = [f"ctrim{n}_{b}" for n in range(FINE)
               for b in reversed(range(CTRIM_BITS))]
DRIVEN = {"vdda", "vddd", "vss", "vinp", "vinn", "reft", "refb", "ibias",
          "clk", "cal_en", "trim3", "trim2", "trim1", "trim0", "zero"} | \
    set(CTRIM_PORTS)
PROBED = {f"fine{n}" for n in range(FINE)} | \
         {f"coarse{i}" for i in range(COARSE)}


def core_instance():
    ports = subckt_ports(CORE, "spanfold_core")
    unknown = [p for p in ports if p.lower() not in DRIVEN | PROBED]
    if unknown:
        raise ValueError("spanfold_core has ports the bench does not drive: "
                         + " ".join(unknown))
    nodes = ["0" if p.lower() == "vss" else p for p in ports]
    words = ["Xcore"] + nodes + ["spanfold_core"]
    lines, line = [], ""
    for word in words:
        if len(line) + len(word) > 76:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def deck_text(title, header, netlist):
    """Deck of the core and its bench sources, every cell from netlist."""
    check_cells(netlist)
    lines = [f"* {title}",
             f".include {os.path.abspath(header)}",
             f".include {os.path.abspath(netlist)}",
             f".include {CORE}", "",
              "* The direct Newton step of the operating point never",
              "* converged on this netlist and always fell back to gmin",
              "* stepping, so noopiter starts there and halves every op.",
              ".options klu noinit noopiter", ""]
    lines.append(SOURCES.format(sources=BENCH_SOURCES,
                                edge=CLOCK_EDGE, step=STEP_TIME,
                                mark=MARK_WIDTH,
                                high=CLOCK_PERIOD / 2 - CLOCK_EDGE,
                                period=CLOCK_PERIOD,
                                ctrim="\n".join(f"V{port} {port} 0 0"
                                                 for port in CTRIM_PORTS)))
    lines += ["* " + "-" * 77, "* Core", "* " + "-" * 77,
              core_instance(), "", ".end", ""]
    return "\n".join(lines)


def write_deck(folder, name, title, header, netlist):
    os.makedirs(folder, exist_ok=True)
    text = deck_text(title, header, netlist)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# =============================================================================
# Run folder
# =============================================================================

def spice_environment(folder):
    """The start-up file signoff set up, or one of our own in folder."""
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given:
        init = os.path.join(given, ".spiceinit")
        if os.path.isfile(init):
            with open(init) as handle:
                if re.search(r"ngbehavior\s*=\s*hsa", handle.read()):
                    return dict(os.environ)
    return corners.spice_environment(folder)


@dataclass(frozen=True)
class Bench:
    folder: str
    header: str
    netlist: str
    corner: str
    environment: dict


def bench_setup(name, corner=None):
    """Files of one run: those signoff hands over, or for a run by hand the
    corner's nominal header and the schematics of spice/, copied under
    build/work/frontend."""
    if os.environ.get("SIGNOFF_HEADER"):
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    else:
        corner = corner or "tt"
        folder = os.path.join(ROOT, "build", "work", "frontend", name, corner)
        os.makedirs(folder, exist_ok=True)
        header = os.path.join(folder, "header.spice")
        with open(header, "w") as handle:
            handle.write(corners.header(corner))
        netlist = library_netlist(folder)
    return Bench(folder, header, netlist, corner, spice_environment(folder))


# =============================================================================
# Bench controls
# =============================================================================

def trim_levels(code, vddd):
    """Levels of trim3..trim0 for a 4-bit code."""
    if not 0 <= int(code) < 1 << TRIM_BITS:
        raise ValueError(f"trim code {code} outside 0..15")
    return {f"vtrim{bit}": vddd if int(code) >> bit & 1 else 0.0
            for bit in range(TRIM_BITS)}


def set_trim(session, code, vddd):
    for source, level in trim_levels(code, vddd).items():
        session.alter(source, dc=level)


def set_zero(session, on, vddd):
    """Fold lines cut from the folders and shorted pairwise, or connected."""
    session.alter("vzero", dc=vddd if on else 0.0)


def ctrim_levels(n, code, vddd):
    """Levels of ctrim{n}_5..ctrim{n}_0 for comparator n's 6-bit code."""
    if not 0 <= int(n) < FINE:
        raise ValueError(f"comparator {n} outside 0..{FINE - 1}")
    if not 0 <= int(code) < 1 << CTRIM_BITS:
        raise ValueError(f"comparator trim code {code} outside 0..63")
    return {f"vctrim{n}_{bit}": vddd if int(code) >> bit & 1 else 0.0
            for bit in range(CTRIM_BITS)}


def set_ctrim(session, n, code, vddd):
    for source, level in ctrim_levels(n, code, vddd).items():
        session.alter(source, dc=level)


def set_clock(session, running, vddd):
    """Clock running, first rising edge after half a period, or held low."""
    high, delay = (vddd, CLOCK_PERIOD / 2) if running else (0.0, 1.0)
    session.alter("vclk", pulse=[0.0, high, delay, CLOCK_EDGE, CLOCK_EDGE,
                                 CLOCK_PERIOD / 2 - CLOCK_EDGE, CLOCK_PERIOD])


def save_vectors(session):
    names = ["v(vd)"]
    for node in [fine_node(n) for n in range(FINE)] + \
            [coarse_node(i) for i in range(1, COARSE + 1)]:
        names += [f"v({node}.op)", f"v({node}.on)"]
    names += [f"v(fine{n})" for n in range(FINE)]
    session.send("save " + " ".join(names))
