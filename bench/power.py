#!/usr/bin/env python3
# =============================================================================
# power.py     Converter power and the supply current of each block
# =============================================================================

import os
import re
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spanfold import deck, supply_currents  # noqa: E402
from spanfold.session import Session, SimulationError, check_cosim  # noqa: E402
from spanfold.supply_currents import BLOCKS, NetlistError  # noqa: E402

ROOT    = deck.ROOT
DECK    = os.path.join(ROOT, "bench", "power.sp")
CORE    = os.path.join(ROOT, "spice", "spanfold_core.spice")
TOTALS  = ("power_mw", "analog_mw", "digital_mw", "reference_mw", "ladder_mw")
MATCH   = 0.01           # blocks against the supply total
CHUNK   = 8              # vectors a save or let line

VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)")


# =============================================================================
# Deck
# =============================================================================

def split_deck(text):
    """Circuit lines and the commands of the .control block."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines)
              if line.strip().lower() == ".control"]
    ends = [i for i, line in enumerate(lines)
            if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SimulationError(f"{DECK}: needs one .control block")
    circuit = [line for line in lines[:starts[0]] + lines[ends[0] + 1:]
               if line.strip().lower() != ".end"]
    commands = [line.strip() for line in lines[starts[0] + 1:ends[0]]
                if line.strip() and not line.strip().startswith("*")]
    return circuit, commands


def window(commands):
    """from= and to= of the deck's own averages."""
    for command in commands:
        match = re.search(r"\bavg\b.*\b(from=\S+\s+to=\S+)", command)
        if match:
            return match.group(1)
    raise SimulationError(f"{DECK}: no averaged measure to take the window "
                          "from")


def write_deck(bench, circuit):
    text = deck.bench_deck(circuit[0] + f", {bench.corner}", bench,
                           "\n".join(circuit[1:]), os.path.dirname(DECK))
    path = os.path.join(bench.folder, "power.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path, text


# =============================================================================
# Block currents
# =============================================================================

def terms_of(bench, text):
    with open(bench.netlist) as handle:
        cells = handle.read()
    with open(CORE) as handle:
        core = handle.read()
    terms = supply_currents.block_terms(
        [cells, core], core_nets=supply_currents.core_ports(text))
    for key, supply, term in supply_currents.fed_terms(text):
        terms[(key, supply)].append(term)
    return terms


def chunks(items):
    return [items[i:i + CHUNK] for i in range(0, len(items), CHUNK)]


def save_commands(terms):
    vectors = {term.vector for group in terms.values() for term in group}
    vectors |= {f"v({term.other})" for group in terms.values()
                for term in group if term.other not in (None, "0")}
    vectors |= {f"v({supply})" for _, supply in terms}
    return [f"save {' '.join(part)}" for part in chunks(sorted(vectors))]


def current_text(term, supply):
    """A term as it enters a let. A channel current leaves the supply when
    its other end is below it and returns to it when that end is above."""
    sign = "+" if term.sign > 0 else "-"
    if term.other in (None, "0"):
        return f"{sign} {term.vector}"
    return (f"{sign} {term.vector} * "
            f"(1 - 2 * (v({term.other}) gt v({supply})))")


def measure_commands(terms, span):
    """let and meas lines that average each block's current at a supply."""
    commands = []
    for (key, supply), group in terms.items():
        if not group:
            continue
        name = f"i_{key}_{supply}"
        commands.append(f"let {name} = 0")
        for part in chunks(group):
            sum_text = " ".join(current_text(term, supply) for term in part)
            commands.append(f"let {name} = {name} {sum_text}")
        commands.append(f"meas tran {name}_a avg {name} {span}")
    return commands


def values_of(lines):
    found = {}
    for line in lines:
        match = VALUE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


# =============================================================================
# Run
# =============================================================================

def simulate(bench, path, commands, terms):
    session = Session(path, bench.folder, bench.environment)
    printed = []
    try:
        for command in commands:
            if command.lower().startswith("tran"):
                for save in save_commands(terms):
                    session.send(save)
            lines = session.send(command)
            check_cosim(command, lines)
            printed += lines
        printed += session.send("meas tran cal_done_s when v(done_a)=0.5 "
                                "rise=1")
        for command in measure_commands(terms, window(commands)):
            printed += session.send(command)
    except BaseException:
        session.abort()
        raise
    if session.close() != 0:
        raise SimulationError("ngspice exited with an error")
    return values_of(printed)


def block_table(values, terms, vdd, vddd):
    """{block: (current mA, power mW)}, every current counted at the 1.8 V
    supply that delivers it."""
    levels = {"vdda": vdd, "vddd": vddd}
    table = {}
    for key, _, _ in BLOCKS:
        current = power = 0.0
        for supply, level in levels.items():
            if not terms[(key, supply)]:
                continue
            name = f"i_{key}_{supply}_a"
            if name not in values:
                raise SimulationError(f"no value printed for {name}")
            current += values[name]
            power += values[name] * level
        table[key] = [current * 1e3, power * 1e3]
    table["ladder_reference"][0] += values["reference_mw"] / vdd
    table["ladder_reference"][1] += values["reference_mw"]
    return {key: tuple(entry) for key, entry in table.items()}


def main():
    began = time.time()
    bench = deck.bench_setup("power", sys.argv[1] if len(sys.argv) > 1
                             else None)
    try:
        vdd, vddd = deck.supply_levels(bench.header)
        with open(DECK) as handle:
            circuit, commands = split_deck(handle.read())
        path, text = write_deck(bench, circuit)
        terms = terms_of(bench, text)
        values = simulate(bench, path, commands, terms)
        missing = [name for name in TOTALS + ("cal_done_s",)
                   if name not in values]
        if missing:
            raise SimulationError(f"no value printed for {', '.join(missing)}")
        table = block_table(values, terms, vdd, vddd)
    except (SimulationError, NetlistError, ValueError, OSError) as problem:
        print(f"power: {problem}", file=sys.stderr)
        return 1

    blocks = sum(power for _, power in table.values())
    error = blocks / values["power_mw"] - 1
    analog = sum(values.get(f"i_{key}_vdda_a", 0.0) for key, _, _ in BLOCKS)
    digital = sum(values.get(f"i_{key}_vddd_a", 0.0) for key, _, _ in BLOCKS)

    # figures
    for name in TOTALS:
        print(f"{name} = {values[name]:.4f}")
    for key, _, _ in BLOCKS:
        current, power = table[key]
        print(f"{key}_ma = {current:.4f}")
        print(f"{key}_mw = {power:.4f}")
    print(f"blocks_mw = {blocks:.4f}")
    print(f"blocks_error_pct = {error * 100:+.3f}")
    print(f"blocks_analog_error_pct = "
          f"{(analog * vdd * 1e3 / values['analog_mw'] - 1) * 100:+.3f}")
    print(f"blocks_digital_error_pct = "
          f"{(digital * vddd * 1e3 / values['digital_mw'] - 1) * 100:+.3f}")
    print(f"cal_done_ns = {values['cal_done_s'] * 1e9:.1f}")
    print(f"run_time_s = {time.time() - began:.1f}")

    # what was run
    count = sum(len(group) for group in terms.values())
    print(f"simulated = {bench.corner} transistor netlist with the logic in "
          f"d_cosim, {DECK} in one ngspice session, with {count} device "
          "currents at vdda and vddd saved and averaged over the deck's "
          "window")
    print("note: a block's current is the sum of the channel currents of its "
          "MOSFETs, signed by the side of the supply that the channel's other "
          "end is on, and the currents of its resistors at vdda and vddd, the "
          "bench's bias current source in bias; bulk junction and capacitor "
          "currents are left out, and the ladder is the reference current "
          "counted at vdda, as power_mw counts it")
    if abs(error) > MATCH:
        print(f"power: the blocks sum to {blocks:.4f} mW against "
              f"power_mw = {values['power_mw']:.4f} mW "
              f"({error * 100:+.2f} %, {MATCH * 100:g} % allowed)",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
