# =============================================================================
# test_logic.py     Icarus testbench run for spanfold_logic
# =============================================================================

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [
    ROOT / "rtl" / "spanfold_logic.sv",
    ROOT / "tests" / "logic" / "tb_spanfold_logic.sv",
]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


def test_logic_testbench(tmp_path):
    # a missing simulator is a failure, never a skip
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found on PATH"

    image = tmp_path / "tb_spanfold_logic.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True,
    )
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(
        ["vvp", "-n", str(image)], capture_output=True, text=True, cwd=tmp_path,
    )
    lines = run.stdout.splitlines()
    summaries = [m for m in map(SUMMARY.match, lines) if m]
    assert summaries, "no summary line\n" + run.stdout + run.stderr

    passed, failed = (int(value) for value in summaries[-1].groups())
    failures = "\n".join(line for line in lines if line.startswith("FAIL"))
    assert failed == 0, failures
    assert passed > 0
    assert run.returncode == 0, run.stdout + run.stderr
