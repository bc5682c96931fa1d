# =============================================================================
# session.py     One ngspice process driven through a pipe
# =============================================================================

import os
import re
import subprocess
import time

import numpy as np


# -----------------------------------------------------------------------------
# Run failures
# -----------------------------------------------------------------------------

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


def check_cosim(command, lines):
    """A d_cosim library that fails to load prints only a Message: line, and
    the run goes on with the logic's outputs at zero."""
    loads = [line for line in lines if line.startswith("Message:")]
    if loads:
        raise SimulationError(f"{command}: {loads[0]}")


# -----------------------------------------------------------------------------
# Session
# -----------------------------------------------------------------------------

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
