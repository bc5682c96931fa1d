# =============================================================================
# supply_currents.py     Supply current of each block from device currents
# =============================================================================

import re
from dataclasses import dataclass

# -----------------------------------------------------------------------------
# Blocks
# -----------------------------------------------------------------------------

# Key, table label and the cells of spanfold_core that each block holds.
# Every instance of the core must fall in one of them.
BLOCKS = (
    ("ladder_reference", "Ladder and reference",           ("ladder",)),
    ("preamp",           "Preamplifier array",             ("preamp",)),
    ("folder_a",         "Folder A",                       ("folder_a",)),
    ("folder_b",         "Folder B and trim DAC",          ("folder_b", "trim_dac")),
    ("fine",             "Fine comparators and trims",     ("comp_equal", "comp_weighted",
                                                            "comp_trim")),
    ("coarse",           "Coarse comparators and dummies", ("comp_coarse", "comp_dummy")),
    ("bias",             "Bias",                           ("bias",)),
    ("buffers",          "Clock and digital buffers",      ("clock_buffer", "digital_buffer")),
    ("switches",         "Input mux and line zero",        ("input_mux", "line_zero")),
)

# core pins fed by a bench current source, and the block that takes it
FED_PINS = {"ibias": "bias"}

MOSFET   = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
RESISTOR = "sky130_fd_pr__res_high_po"


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Term:
    """One device current that leaves a supply, as ngspice names it. A
    channel current carries the net at the channel's other end, whose side
    of the supply gives its direction."""

    vector: str
    sign: float
    other: str = None


# =============================================================================
# Netlist text
# =============================================================================

def joined_lines(text):
    """Lines with continuations joined and comments dropped, lower case."""
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s\$", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any element")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def subcircuits(texts):
    """{name: (ports, element lines)} of every .subckt in the texts."""
    found, current = {}, None
    for text in texts:
        for line in joined_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise NetlistError(f"subcircuit {words[1]} inside "
                                       f"{current}")
                current = words[1]
                ports = [w for w in words[2:]
                         if "=" not in w and w != "params:"]
                found[current] = (ports, [])
            elif words[0] == ".ends":
                current = None
            elif current is not None and not words[0].startswith("."):
                found[current][1].append(words)
    return found


def split_instance(words):
    """Nodes and model of an X line, parameters left out."""
    plain = []
    for word in words[1:]:
        if "=" in word:
            break
        plain.append(word)
    if len(plain) < 2:
        raise NetlistError(f"instance {words[0]} has no nodes")
    return plain[:-1], plain[-1]


# =============================================================================
# Walk
# =============================================================================

def primitive_terms(path, words, model, nodes, supplies):
    """Terms of one kit device at the supplies that its nodes reach. nodes
    are the device's nets named as in the whole circuit."""
    on = {index: node for index, node in enumerate(nodes) if node in supplies}
    if not on:
        return []
    if any(w.startswith(("m=", "mult=")) for w in words):
        raise NetlistError(f"{path}: a multiplier is not supported")
    if MOSFET.match(model):
        if len(nodes) != 4:
            raise NetlistError(f"{path}: {model} with {len(nodes)} nodes")
        # ngspice gives id as the channel current's magnitude whichever way
        # it flows, so its direction is taken from the other end of the
        # channel. The bulk's junction current is left out.
        channel = {index: supply for index, supply in on.items()
                   if index in (0, 2)}
        if len(channel) == 2:
            if len(set(channel.values())) != 1:
                raise NetlistError(f"{path}: drain and source on two "
                                   "supplies")
            return []
        return [(supply, Term(f"@m.{path}.m{model}[id]", 1.0,
                              nodes[2 - index]))
                for index, supply in channel.items()]
    if model == RESISTOR:
        if len(nodes) != 3:
            raise NetlistError(f"{path}: {model} with {len(nodes)} nodes")
        if 0 in on and 1 in on:
            return []
        if 0 in on:
            return [(on[0], Term(f"@r.{path}.rhead[i]", 1.0))]
        return [(on[1], Term(f"@r.{path}.rbody[i]", -1.0))]
    raise NetlistError(f"{path}: no current is known for {model} on a "
                       "supply")


def net_name(nets, path, node):
    """A cell's node as named in the whole circuit."""
    if node in nets:
        return nets[node]
    if node in ("0", "gnd"):
        return "0"
    return f"{path}.{node}"


def walk(cells, cell, path, nets, supplies):
    """[(supply, Term)] of every device under one instance of cell.

    nets maps each port of the cell to its net in the whole circuit.
    Capacitors carry no average current and are passed over."""
    if cell not in cells:
        raise NetlistError(f"no subcircuit {cell}")
    found = []
    for words in cells[cell][1]:
        name = words[0]
        kind = name[0]
        if kind == "c":
            continue
        if kind == "x":
            nodes, model = split_instance(words)
            inner = f"{path}.{name}"
            named = [net_name(nets, path, node) for node in nodes]
            if model in cells:
                ports = cells[model][0]
                if len(ports) != len(nodes):
                    raise NetlistError(f"{inner}: {len(nodes)} nodes for "
                                       f"{len(ports)} ports of {model}")
                found += walk(cells, model, inner, dict(zip(ports, named)),
                              supplies)
            else:
                found += primitive_terms(inner, words, model, named,
                                         supplies)
        elif kind == "r":
            named = [net_name(nets, path, node) for node in words[1:3]]
            for index, node in enumerate(named):
                if node in supplies and named[1 - index] not in supplies:
                    found.append((node, Term(f"@r.{path}.{name}[i]",
                                             1.0 if index == 0 else -1.0)))
        elif any(net_name(nets, path, node) in supplies
                 for node in words[1:3]):
            raise NetlistError(f"{path}.{name}: no current is known for "
                               "this element on a supply")
    return found


def block_of(cell):
    for key, _, cells in BLOCKS:
        if cell in cells:
            return key
    raise NetlistError(f"the core holds {cell}, which is in no block")


def block_terms(texts, core="spanfold_core", instance="xcore",
                supplies=("vdda", "vddd"), core_nets=None):
    """{(block, supply): [Term]} for every block of the core.

    core_nets maps the core's ports to the bench's nets, by default each to
    the net of its own name and vss to ground. The supplies are those nets
    of the bench."""
    cells = subcircuits(texts)
    if core not in cells:
        raise NetlistError(f"no subcircuit {core}")
    ports, elements = cells[core]
    if core_nets is None:
        core_nets = {port: "0" if port == "vss" else port for port in ports}
    missing = [s for s in supplies if s not in core_nets.values()]
    if missing:
        raise NetlistError(f"the core reaches no {', '.join(missing)}")
    supplies = set(supplies)

    terms = {(key, supply): [] for key, _, _ in BLOCKS for supply in supplies}
    for words in elements:
        name = words[0]
        if name[0] == "c":
            continue
        named = [net_name(core_nets, instance, node) for node in words[1:]]
        if name[0] != "x":
            if any(node in supplies for node in named[:2]):
                raise NetlistError(f"{core}.{name} on a supply is in no "
                                   "block")
            continue
        nodes, model = split_instance(words)
        key = block_of(model)
        if model not in cells:
            raise NetlistError(f"no subcircuit {model} for {name}")
        nets = dict(zip(cells[model][0],
                        (net_name(core_nets, instance, node)
                         for node in nodes)))
        for supply, term in walk(cells, model, f"{instance}.{name}", nets,
                                 supplies):
            terms[(key, supply)].append(term)
    return terms


def core_ports(text, core="spanfold_core", instance="xcore"):
    """{port: net} of the one instance of the core in a bench's text."""
    cells = subcircuits([text])
    if core not in cells:
        raise NetlistError(f"no subcircuit {core}")
    inside, found = False, []
    for line in joined_lines(text):
        words = line.split()
        if words[0] in (".subckt", ".ends"):
            inside = words[0] == ".subckt"
        elif not inside and words[0] == instance:
            found.append(words)
    if len(found) != 1:
        raise NetlistError(f"{len(found)} instances {instance} in the bench")
    nodes, model = split_instance(found[0])
    ports = cells[core][0]
    if model != core or len(nodes) != len(ports):
        raise NetlistError(f"{instance} is no instance of {core}")
    return dict(zip(ports, nodes))


def fed_terms(text, supplies=("vdda", "vddd"), pins=FED_PINS):
    """[(block, supply, Term)] of the bench's current sources that draw from
    a supply into a core pin (the bias current)."""
    found, inside = [], False
    for line in joined_lines(text):
        words = line.split()
        if words[0] in (".subckt", ".ends"):
            inside = words[0] == ".subckt"
            continue
        if inside or not words[0].startswith("b") or len(words) < 3:
            continue
        nodes = words[1:3]
        if not any(node in supplies for node in nodes):
            continue
        if not re.search(r"\bi\s*=", line):
            raise NetlistError(f"{words[0]} on a supply is not a current "
                               "source")
        index = 0 if nodes[0] in supplies else 1
        other = nodes[1 - index]
        if other not in pins:
            raise NetlistError(f"{words[0]} feeds {other}, which is in no "
                               "block")
        found.append((pins[other], nodes[index],
                      Term(f"@{words[0]}[i]", 1.0 if index == 0 else -1.0)))
    return found
