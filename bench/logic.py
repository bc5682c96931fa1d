#!/usr/bin/env python3
# =============================================================================
# logic.py        Logic bench around the ideal core model in Icarus
# =============================================================================

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from spanfold import model  # noqa: E402

SOURCES = (
    ROOT / "model" / "spanfold_core_model.sv",
    ROOT / "bench" / "tb_logic_model.sv",
    ROOT / "rtl" / "spanfold_logic.sv",
)
FIGURE = re.compile(r"^(calibration_cycles|trim_code|checks|failures) = (-?\d+)$")
NAMES = ("calibration_cycles", "trim_code", "checks", "failures")


def parse(output):
    """Figures from the testbench's output, by name. FAIL lines go to
    stderr, and any other line is an error."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            if match.group(1) in figures:
                raise model.ModelError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
        elif line.startswith("FAIL "):
            print(line, file=sys.stderr)
        else:
            raise model.ModelError(f"unexpected testbench output: {line!r}")
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise model.ModelError(f"testbench did not print {', '.join(missing)}")
    if figures["checks"] == 0:
        raise model.ModelError("testbench made no checks")
    return figures


def bench(folder, sources=SOURCES):
    params = "ideal.params"
    model.write_params(folder / params, model.IDEAL,
                       comment="ideal parameters of the logic bench")
    image = model.build(folder, sources, "tb_logic_model.vvp")
    return parse(model.execute(image, [f"+params={params}"], folder, quiet=False))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        figures = bench(folder)
    except (model.ModelError, OSError, ValueError) as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1
    for name in NAMES:
        print(f"{name} = {figures[name]}")
    print("simulated = rtl/spanfold_logic.sv around the real-number core model "
          "with ideal parameters, Icarus, no corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
