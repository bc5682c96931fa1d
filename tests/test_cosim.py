# =============================================================================
# test_cosim.py     ngspice d_cosim smoke run of the digital block
# =============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
LIBRARY = ROOT / "build" / "cosim" / "spanfold_cosim.so"

CAL_CYCLES = 48
FLUSH_CYCLES = 4
PATTERN_CODE = 42
TRIM_MID = 8


def smoke_number(log, pattern):
    match = re.search(rf"^smoke: {pattern}", log, re.MULTILINE)
    assert match, f"no '{pattern}' line in the ngspice output\n{log}"
    return float(match.group(1))


def test_cosim_smoke():
    for tool in ("make", "ngspice", "verilator"):
        assert shutil.which(tool), f"{tool} not found on PATH"

    build = subprocess.run(
        ["make", "-f", "mk/logic.mk", "cosim"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    assert LIBRARY.is_file()

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(
        ["ngspice", "-b", str(DECK.relative_to(ROOT))],
        cwd=ROOT, capture_output=True, text=True, env=environment,
    )
    log = run.stdout + run.stderr
    assert run.returncode == 0, log

    # A library that fails to load leaves only a message in the log and the
    # run carries on with every output at zero.
    for marker in ("Message:", "Cannot open shared library", "failed to load"):
        assert marker not in log, log
    assert "Warning: mismatched" not in log, log

    done_cycles = smoke_number(log, r"cal_done after ([\d.]+) cycles")
    flush_cycles = smoke_number(log, r"cal_en low ([\d.]+) cycles")
    assert abs(done_cycles - CAL_CYCLES) < 0.1, log
    assert abs(flush_cycles - FLUSH_CYCLES) < 0.1, log
    assert smoke_number(log, r"code (\d+)") == PATTERN_CODE, log
    assert smoke_number(log, r"code \d+ trim (\d+)") == TRIM_MID, log
