#!/usr/bin/env python3
# =============================================================================
# reset.py        Icarus reset test of the logic, unknown-output count
# =============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
RTL       = ROOT / "rtl" / "spanfold_logic.sv"
BENCH     = ROOT / "tests" / "logic" / "tb_spanfold_reset.sv"
FIGURES   = ["cases", "releases", "window_cycles", "cycles_checked",
             "reset_value_errors", "unknown_outputs"]
COMPLETE  = "reset test complete"
LINE      = re.compile(r"^(\w+) = (-?\d+)$")


def figures(text):
    """Counts printed by the testbench, each exactly once, as integers."""
    lines = text.splitlines()
    if COMPLETE not in lines:
        raise ValueError("the testbench did not finish")
    found = {}
    for line in lines:
        match = LINE.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.group(1), int(match.group(2))
        if name in found:
            raise ValueError(f"{name} printed twice")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"no line for {', '.join(missing)}")
    if any(value < 0 for value in found.values()):
        raise ValueError("a count is negative")
    if found["cases"] == 0:
        raise ValueError("no case ran")
    if found["cycles_checked"] < found["cases"] * found["window_cycles"]:
        raise ValueError(f"{found['cycles_checked']} cycles checked, fewer than "
                         f"{found['cases']} windows of {found['window_cycles']}")
    return found


def run(folder, rtl=RTL, inject=0):
    """Compile and run the testbench in folder and return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found")
    image = Path(folder) / "tb_spanfold_reset.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(rtl), str(BENCH)],
        capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError("iverilog failed\n" + build.stdout + build.stderr)
    command = ["vvp", "-n", str(image)]
    if inject:
        command.append(f"+inject={inject}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise RuntimeError("vvp failed\n" + result.stdout + result.stderr)
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--inject", type=int, default=0,
                        help="cycles of x and of z forced on outputs, to test the count")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        values = figures(run(folder, args.rtl, args.inject))
    except (OSError, RuntimeError, ValueError) as problem:
        print(f"reset: {problem}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
