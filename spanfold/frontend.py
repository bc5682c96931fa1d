# =============================================================================
# frontend.py     Front-end decks, sweeps and latch runs in ngspice
# =============================================================================

import os
import re
import subprocess
import time
from dataclasses import dataclass

import numpy as np

from spanfold import corners
from spanfold.codes import LSB, MID_CODE
from spanfold.linearity import zero_crossings

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE = os.path.join(ROOT, "spice", "spanfold_core.spice")
BENCH_SOURCES = os.path.join(ROOT, "bench", "sources.spice")
CELLS = ("ladder", "preamp", "folder_a", "folder_b", "comp_equal",
         "comp_weighted", "comp_coarse", "comp_dummy", "trim_dac", "input_mux", "bias",
         "clock_buffer", "digital_buffer")

# -----------------------------------------------------------------------------
# Converter and stimulus constants
# -----------------------------------------------------------------------------

FINE          = 8            # fine comparators, n = 0..7
COARSE        = 7            # coarse comparators, i = 1..7
THRESHOLDS    = 63
TRIM_BITS     = 4
TRIM_MID      = 0b1000

CLOCK_PERIOD  = 10e-9        # s
CLOCK_EDGE    = 100e-12      # s
STEP_START    = 300e-12      # s after the falling edge, inside reset
STEP_TIME     = 200e-12      # s
MARK_WIDTH    = CLOCK_PERIOD / 2 - STEP_START - STEP_TIME

SWEEP_SPAN    = 0.44         # V either side of zero, k = -3.2 to 67.2
SWEEP_TIME    = 2e-6         # s each direction
SWEEP_STEP    = 10e-9        # s, largest time step
MATCH_WINDOW  = 4.0          # LSB, half a comparator's crossing spacing
COARSE_WINDOW = 8.0          # LSB, coarse comparators cross once


def ideal_vd(k):
    return (np.asarray(k, dtype=float) - MID_CODE) * LSB


def fine_comparator(k):
    """Fine comparator that places threshold k (k = 8j + n)."""
    return int(k) % FINE


def fine_thresholds(n):
    """Thresholds 1..63 placed by fine comparator n."""
    return [k for k in range(1, THRESHOLDS + 1) if k % FINE == n]


def coarse_thresholds():
    return [FINE * i for i in range(1, COARSE + 1)]


def fine_node(n):
    return f"xcore.xf{n}"


def coarse_node(i):
    return f"xcore.xc{i}"


def preamp_output(node):
    """Differential preamplifier output; its sign is the comparator's bit."""
    return f"v({node}.op)-v({node}.on)"


# =============================================================================
# Deck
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


def note_missing_cells(missing):
    """Says which cells a bench took from spice/ rather than from the
    netlist file it was given."""
    if missing:
        print("note: cells taken from spice/ as the netlist file lacks them: "
              + " ".join(missing))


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
"""

DRIVEN = {"vdda", "vddd", "vss", "vinp", "vinn", "reft", "refb", "ibf", "ibp",
          "ibt", "clk", "cal_en", "trim3", "trim2", "trim1", "trim0"}
PROBED = {f"fine{n}" for n in range(FINE)} | \
         {f"coarse{i}" for i in range(COARSE)}


def core_instance(small_units=None):
    ports = subckt_ports(CORE, "spanfold_core")
    unknown = [p for p in ports if p.lower() not in DRIVEN | PROBED]
    if unknown:
        raise ValueError("spanfold_core has ports the bench does not drive: "
                         + " ".join(unknown))
    nodes = ["0" if p.lower() == "vss" else p for p in ports]
    words = ["Xcore"] + nodes + ["spanfold_core"]
    if small_units is not None:
        words.append(f"small_units={small_units:g}")
    lines, line = [], ""
    for word in words:
        if len(line) + len(word) > 76:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def deck_text(title, header, netlist, small_units=None):
    """Deck of the core and its bench sources. Cells the netlist file lacks
    come from spice/, and are returned so the bench can say so."""
    missing = [c for c in CELLS if c not in defined_cells(netlist)]
    lines = [f"* {title}",
             f".include {os.path.abspath(header)}",
             f".include {os.path.abspath(netlist)}"]
    lines += [f".include {os.path.join(ROOT, 'spice', c + '.spice')}"
              for c in missing]
    lines += [f".include {CORE}", "",
              "* The direct Newton step of the operating point never",
              "* converged on this netlist and always fell back to gmin",
              "* stepping, so noopiter starts there and halves every op.",
              ".options klu noinit noopiter", ""]
    lines.append(SOURCES.format(sources=BENCH_SOURCES,
                                edge=CLOCK_EDGE, step=STEP_TIME,
                                mark=MARK_WIDTH,
                                high=CLOCK_PERIOD / 2 - CLOCK_EDGE,
                                period=CLOCK_PERIOD))
    lines += ["* " + "-" * 77, "* Core", "* " + "-" * 77,
              core_instance(small_units), "", ".end", ""]
    return "\n".join(lines), missing


def write_deck(folder, name, title, header, netlist, small_units=None):
    os.makedirs(folder, exist_ok=True)
    text, missing = deck_text(title, header, netlist, small_units)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path, missing


def library_netlist(folder):
    """One file with the schematic of every cell, for runs outside signoff."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as handle:
        for cell in CELLS:
            with open(os.path.join(ROOT, "spice", cell + ".spice")) as source:
                handle.write(source.read() + "\n")
    return path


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
    corner's nominal header and the schematics under build/work/frontend."""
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
# ngspice session
# =============================================================================

class SimulationError(RuntimeError):
    pass


FAILURE = re.compile(r"error|aborted|too small|singular|not converge|"
                     r"not available|no such|unknown|could not|can't find|"
                     r"cannot|failed|fatal", re.IGNORECASE)


def failure(line):
    """True for a line that voids the run. Notes and convergence warnings
    pass, since ngspice recovers from them or stops with an error line."""
    text = line.strip()
    lower = text.lower()
    if text.startswith("ngspice ") or text.startswith("Note:"):
        return False
    if lower.startswith("warning") and "checkvalid" not in lower:
        return False
    return bool(FAILURE.search(text))


class Session:
    """One ngspice process in pipe mode, so every run of a sample shares one
    netlist and therefore one mismatch draw."""

    def __init__(self, deck, folder, environment, log="ngspice.log"):
        self.folder = folder
        self.count = 0
        self.log = open(os.path.join(folder, log), "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", os.path.abspath(deck)], cwd=folder,
            env=environment, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        loaded = self.send("set wr_singlescale")
        if not any("Compatibility modes selected: hs" in line
                   for line in loaded):
            raise SimulationError("ngspice did not read a start-up file with "
                                  "ngbehavior=hsa")
        self.send("set wr_vecnames")

    def send(self, command, pausing=False):
        """Runs one command and returns what ngspice printed. A line that
        reads as a failure raises, with the command named. ngspice reports a
        run stopped by a stop condition as an iteration failure, which is
        let pass for a command expected to pause."""
        self.count += 1
        mark = f"@@done {self.count}"
        began = time.time()
        self.log.write(f"### {command}\n")
        self.process.stdin.write(f"{command}\necho {mark}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            if line.strip() == mark:
                break
            self.log.write(line)
            lines.append(line.rstrip("\n"))
        else:
            self.log.flush()
            raise SimulationError(f"ngspice ended during: {command}")
        self.log.write(f"### took {time.time() - began:.2f} s\n")
        self.log.flush()
        if pausing and any("condition met: stop" in line for line in lines):
            lines = [line for line in lines
                     if "without convergence" not in line]
        failures = [line for line in lines if failure(line)]
        if failures:
            raise SimulationError(f"{command}: {failures[0].strip()}")
        return lines

    def alter(self, source, **values):
        for key, value in values.items():
            if isinstance(value, (list, tuple)):
                vector = " ".join(f"{v:.12g}" for v in value)
                self.send(f"alter @{source}[{key}] = [ {vector} ]")
            else:
                self.send(f"alter @{source}[{key}] = {value:.12g}")

    def last(self, expressions):
        """Latest value of each real expression in the current plot."""
        self.send("let last = length(v(vd)) - 1")
        values = []
        for expression in expressions:
            lines = self.send(f"print {expression}[last]")
            found = [line for line in lines
                     if "=" in line and not line.startswith("ngspice")]
            if not found:
                raise SimulationError(f"no value printed for {expression}")
            values.append(float(found[-1].split("=")[1]))
        return values

    def point(self, expressions):
        """Values of expressions in a one-point plot (op, ac), complex
        where ngspice prints a real and an imaginary part."""
        lines = self.send("print " + " ".join(expressions))
        found = [line for line in lines
                 if "=" in line and not line.startswith("ngspice")]
        if len(found) != len(expressions):
            raise SimulationError("print gave " + str(len(found)) +
                                  " values for " + str(len(expressions)))
        values = []
        for line in found:
            parts = [float(p) for p in line.split("=")[1].split(",")]
            values.append(parts[0] if len(parts) == 1 else complex(*parts))
        return values

    def table(self, expressions, name):
        """wrdata of the current plot, scale first, as a float array."""
        path = os.path.join(self.folder, name)
        self.send(f"wrdata {name} " + " ".join(expressions))
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if data.shape[1] != len(expressions) + 1:
            raise SimulationError(f"{name}: {data.shape[1]} columns for "
                                  f"{len(expressions)} vectors")
        return data

    def abort(self):
        """Ends this session's own ngspice process after a failure."""
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.stdin.close()
            self.process.wait()
        self.log.close()
        return self.process.returncode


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


# =============================================================================
# Quasi-static sweep
# =============================================================================

# A .dc sweep of the front end falls back to source or gmin stepping at every
# point at ss_cold and ff_hot, which takes minutes. A slow transient with the
# clock held low gives the same curves in seconds. It runs up and then down,
# and each crossing is the mean of both directions so the front end's lag
# cancels.

@dataclass(frozen=True)
class Crossings:
    """Preamplifier zero crossings (V of Vd) and slopes (V/V) at them."""

    fine: np.ndarray             # threshold k at index k - 1
    fine_slope: np.ndarray
    coarse: np.ndarray           # coarse i at index i - 1
    coarse_slope: np.ndarray
    fine_lag: np.ndarray         # half the up/down difference, V

    def fine_error_lsb(self):
        return self.fine / LSB + MID_CODE - np.arange(1, THRESHOLDS + 1)

    def coarse_error_lsb(self):
        return self.coarse / LSB + MID_CODE - np.array(coarse_thresholds())


def sweep_points(span=SWEEP_SPAN, duration=SWEEP_TIME):
    return [0.0, -span, duration, span, 2 * duration, -span]


def match_crossings(vd, output, places, directions, window=MATCH_WINDOW):
    """Crossing of output(vd) nearest each ideal place k in the expected
    direction (+1 rising, -1 falling), with the slope there.

    vd must be monotonic. A place with no such crossing within window (LSB),
    or two places on one crossing, raise, since the transfer is broken."""
    positions, signs = zero_crossings(vd, output)
    order = np.argsort(vd)
    found, slopes = [], []
    for k, direction in zip(places, directions):
        candidates = positions[signs == direction]
        if candidates.size == 0:
            raise SimulationError(f"no crossing near threshold {k}")
        nearest = candidates[np.argmin(np.abs(candidates - ideal_vd(k)))]
        if abs(nearest - ideal_vd(k)) > window * LSB:
            raise SimulationError(f"no crossing within {window:g} LSB of "
                                  f"threshold {k}")
        right = np.searchsorted(vd[order], nearest)
        right = min(max(right, 1), vd.size - 1)
        left = right - 1
        slope = (output[order][right] - output[order][left]) / \
                (vd[order][right] - vd[order][left])
        found.append(nearest)
        slopes.append(slope)
    if len(set(found)) != len(found):
        raise SimulationError("two thresholds on one crossing")
    return np.array(found), np.array(slopes)


def fine_directions(places):
    """Fine crossings rise in even folds and fall in odd ones."""
    return [1 if (k // FINE) % 2 == 0 else -1 for k in places]


def split_sweep(vd):
    """Index ranges of the upward and downward halves of a sweep."""
    peak = int(np.argmax(vd))
    up = slice(0, peak + 1)
    down = slice(peak, vd.size)
    return up, down


def strictly_monotonic(vd, output):
    keep = np.concatenate(([True], np.diff(vd) != 0))
    return vd[keep], output[keep]


def both_directions(vd, output, places, directions, window=MATCH_WINDOW):
    """Mean crossing and slope of the up and down halves, and half their
    difference."""
    results = []
    for part in split_sweep(vd):
        x, y = strictly_monotonic(vd[part], output[part])
        results.append(match_crossings(x, y, places, directions, window))
    (up, slope_up), (down, slope_down) = results
    return (up + down) / 2, (slope_up + slope_down) / 2, (up - down) / 2


def sweep(session, label, span=SWEEP_SPAN, duration=SWEEP_TIME,
          step=SWEEP_STEP):
    """Quasi-static crossings of all 15 preamplifiers, clock held low."""
    session.alter("vd", pwl=sweep_points(span, duration))
    session.send(f"tran {step:g} {2 * duration:g} 0 {step:g}")
    nodes = [fine_node(n) for n in range(FINE)] + \
            [coarse_node(i) for i in range(1, COARSE + 1)]
    data = session.table(["v(vd)"] + [preamp_output(n) for n in nodes],
                         f"sweep_{label}.dat")
    vd = data[:, 1]

    fine = np.zeros(THRESHOLDS)
    fine_slope = np.zeros(THRESHOLDS)
    fine_lag = np.zeros(THRESHOLDS)
    for n in range(FINE):
        places = fine_thresholds(n)
        x, s, lag = both_directions(vd, data[:, 2 + n], places,
                                    fine_directions(places))
        index = np.array(places) - 1
        fine[index], fine_slope[index], fine_lag[index] = x, s, lag

    coarse, coarse_slope = np.zeros(COARSE), np.zeros(COARSE)
    for i in range(1, COARSE + 1):
        x, s, _ = both_directions(vd, data[:, 2 + FINE + i - 1], [FINE * i],
                                  [1], COARSE_WINDOW)
        coarse[i - 1], coarse_slope[i - 1] = x[0], s[0]
    return Crossings(fine, fine_slope, coarse, coarse_slope, fine_lag)


# =============================================================================
# Latch offsets from a clocked search
# =============================================================================

# A ramp of 40 decisions across fold 4 quantizes every flip to a quarter LSB,
# which read as up to 0.1 LSB of latch offset on a run without mismatch. The
# input is instead set cycle by cycle. The run pauses early in each reset
# phase, the last decision is read, and the next test value of a search
# around the comparator's preamplifier crossing is appended to the input.
#
# Every input step starts 300 ps after the falling edge and lasts 200 ps, which
# leaves 4.5 ns for a 1 LSB step to settle to 0.02 LSB at ss_cold. A
# flat pulse on a spare node (Vmark) places breakpoints at those corners,
# because ngspice registers none for corners added to a PWL while paused. Its
# other two corners fall on the clock's own rising-edge breakpoints, and the
# run pauses on the first corner, so neither adds time steps. A breakpoint on
# a clock edge moved single decisions by more than 0.1 mV at ff_hot, so every
# corner of the input lies inside the reset phase.
#
# The first decisions after the operating point differ from the periodic
# steady state, so the first test value is held for DISCARD cycles and those
# decisions are dropped.

DISCARD    = 3
FIRST_STEP = 0.125       # LSB, first step out from the crossing
RESOLUTION = 0.0625      # LSB, final bracket
REACH      = 2.0         # LSB, farthest test from the crossing
MOST       = 12          # decisions per comparator
PAUSE      = STEP_START - 1e-12


class FlipSearch:
    """Input at which one comparator's decisions change, near its
    preamplifier crossing (centre, V).

    The first test is at the centre. Tests then step outward, doubling, until
    the decision changes, and the bracket is halved down to the resolution.
    rising is True where the decision goes from 0 to 1 as the input rises."""

    def __init__(self, centre, rising, lsb=LSB, first_step=FIRST_STEP,
                 resolution=RESOLUTION, reach=REACH, most=MOST):
        self.centre = centre
        self.rising = bool(rising)
        self.step = first_step * lsb
        self.resolution = resolution * lsb
        self.reach = reach * lsb
        self.most = most
        self.low = self.high = None
        self.tests = []

    @property
    def done(self):
        return self.low is not None and self.high is not None and \
            self.high - self.low <= self.resolution * (1 + 1e-9)

    def value(self):
        if self.done:
            raise ValueError("search already finished")
        if not self.tests:
            return self.centre
        if self.low is not None and self.high is not None:
            return (self.low + self.high) / 2
        if self.high is None:
            test = self.low + self.step
        else:
            test = self.high - self.step
        self.step *= 2
        if abs(test - self.centre) > self.reach:
            raise SimulationError("latch flip farther than "
                                  f"{self.reach * 1e3:.1f} mV from the "
                                  "preamplifier crossing")
        return test

    def record(self, test, bit):
        if not isinstance(bit, (bool, np.bool_)):
            raise TypeError("a decision must be a bool")
        if len(self.tests) >= self.most:
            raise SimulationError(f"no flip found in {self.most} decisions")
        self.tests.append((test, bool(bit)))
        if bool(bit) == self.rising:
            self.high = test if self.high is None else min(self.high, test)
        else:
            self.low = test if self.low is None else max(self.low, test)
        if self.low is not None and self.high is not None and \
                self.low >= self.high:
            raise SimulationError("decisions do not change monotonically")

    def place(self):
        if not self.done:
            raise ValueError("search not finished")
        return (self.low + self.high) / 2


def set_marks(session, running):
    delay = CLOCK_PERIOD + STEP_START if running else 1.0
    session.alter("vmark", pulse=[0.0, 0.0, delay, STEP_TIME, CLOCK_EDGE,
                                  MARK_WIDTH, CLOCK_PERIOD])


def latch_offsets(session, crossings, vddd):
    """Latch offset of each fine comparator as the preamplifier output (V)
    it adds, found at its crossing in fold 4 (k = 32 + n).

    Decision 1 means op - on + offset > 0, so the decisions change where the
    preamplifier output equals minus the offset. Returns the offsets, the
    searches and the number of cycles run."""
    searches = [FlipSearch(crossings.fine[31 + n],
                           crossings.fine_slope[31 + n] > 0)
                for n in range(FINE)]
    longest = DISCARD + FINE * MOST

    n = 0
    current = searches[0].value()
    points = [0.0, current]
    session.alter("vd", pwl=points)
    set_clock(session, True, vddd)
    set_marks(session, True)
    session.send(f"stop when time > {CLOCK_PERIOD + PAUSE:g}")
    session.send(f"tran 1n {longest * CLOCK_PERIOD:g} 0 1n", pausing=True)
    cycle = 0
    while True:
        if cycle >= DISCARD:
            level = session.last([f"v(fine{n})"])[0]
            searches[n].record(current, level > vddd / 2)
            if searches[n].done:
                n += 1
        if n == FINE:
            break
        following = searches[n].value() if cycle + 1 >= DISCARD else current
        start = (cycle + 1) * CLOCK_PERIOD + STEP_START
        points += [start, current, start + STEP_TIME, following]
        session.alter("vd", pwl=points)
        current = following
        cycle += 1
        session.send("delete all")
        session.send(f"stop when time > "
                     f"{(cycle + 1) * CLOCK_PERIOD + PAUSE:g}")
        session.send("resume", pausing=True)
    session.send("delete all")
    set_marks(session, False)
    set_clock(session, False, vddd)

    offsets = np.array([-crossings.fine_slope[31 + n] *
                        (search.place() - crossings.fine[31 + n])
                        for n, search in enumerate(searches)])
    return offsets, searches, cycle + 1


def with_latch_offsets(crossings, offsets):
    """Thresholds (V) of the 63 fine crossings moved by each comparator's
    latch offset through the local preamplifier slope."""
    thresholds = crossings.fine.copy()
    for k in range(1, THRESHOLDS + 1):
        n = fine_comparator(k)
        thresholds[k - 1] -= offsets[n] / crossings.fine_slope[k - 1]
    return thresholds


# =============================================================================
# Trim search
# =============================================================================

def calibration_decision(output, offset):
    """Comparator 1 at the calibration input: True when the input lies above
    its threshold."""
    total = float(output) + float(offset)
    if not np.isfinite(total):
        raise ValueError("comparator output or offset is not finite")
    return total > 0


def comparator1_at_calibration(session, code, vddd):
    """Preamplifier output (V) of fine comparator 1 on the calibration
    input, trim at code. cal_en must be high."""
    set_trim(session, code, vddd)
    session.send("op")
    return session.point([preamp_output(fine_node(1))])[0]


def search_trim(decide, bits=TRIM_BITS):
    """Successive approximation from the MSB as the logic runs it.

    decide(code) is True to keep the trial bit. Returns (code, rail, trials),
    where a search ending at all zeros or all ones gives the middle code."""
    code, trials = 0, []
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        verdict = decide(trial)
        if not isinstance(verdict, (bool, np.bool_)):
            raise TypeError(f"decision for {trial:04b} is not a bool")
        trials.append((trial, bool(verdict)))
        if verdict:
            code = trial
    rail = code in (0, (1 << bits) - 1)
    return (1 << bits - 1 if rail else code), rail, trials
