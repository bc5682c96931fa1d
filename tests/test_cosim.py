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

CAL_CYCLES   = 57
FLUSH_CYCLES = 4
ZERO_CYCLES  = 32
PATTERN_CODE = 42

# Every comparator holds its decision through the trim search, so it ends at
# full magnitude on that decision's sign: 63 for fine[7] at 1, 31 for fine[0]
# at 0. fine[2] at 0 clears every folder B bit, and the rail is kept.
CTRIM_ONE    = 63
CTRIM_NOUGHT = 31
TRIM_RAIL    = 0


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
    zero_cycles = smoke_number(log, r"zero high ([\d.]+) cycles")
    assert abs(done_cycles - CAL_CYCLES) < 0.1, log
    assert abs(flush_cycles - FLUSH_CYCLES) < 0.1, log
    assert abs(zero_cycles - ZERO_CYCLES) < 0.1, log
    assert smoke_number(log, r"code (\d+)") == PATTERN_CODE, log
    assert smoke_number(log, r"code \d+ trim (\d+)") == TRIM_RAIL, log
    assert smoke_number(log, r"ctrim7 (\d+)") == CTRIM_ONE, log
    assert smoke_number(log, r"ctrim7 \d+ ctrim0 (\d+)") == CTRIM_NOUGHT, log
