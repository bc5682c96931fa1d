# =============================================================================
# test_sine_limits.py     Verdict on the transistor sine runs
# =============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import sine_limits  # noqa: E402


def write_run(folder, figures):
    for bench, sndr in figures.items():
        log = folder / "spec" / bench / "tt" / "post.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"sndr_db = {sndr}\nsfdr_db = 48.0\n")


def test_both_met(tmp_path):
    write_run(tmp_path, {"sine10": 36.2, "sine25": 35.8})
    lines, misses = sine_limits.judge(str(tmp_path))
    assert misses == 0
    assert lines == ["sine_sndr_10mhz: 36.20 dB against at least 34 dB, met",
                     "sine_sndr_25mhz: 35.80 dB against at least 35 dB, met"]


def test_a_low_sndr_is_missed(tmp_path):
    write_run(tmp_path, {"sine10": 36.2, "sine25": 34.9})
    lines, misses = sine_limits.judge(str(tmp_path))
    assert misses == 1
    assert lines[1].endswith("missed")


def test_a_missing_run_is_not_met(tmp_path):
    write_run(tmp_path, {"sine10": 36.2})
    lines, misses = sine_limits.judge(str(tmp_path))
    assert misses == 1
    assert "no sndr_db" in lines[1]
