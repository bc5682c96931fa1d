# =============================================================================
# test_offset_budget.py     Offset budget on a made-up sign-off run
# =============================================================================

import csv
import importlib.util
import math
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location(
    "offset_budget", os.path.join(ROOT, "doc", "offset_budget.py"))
offset_budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset_budget)

CORNERS     = offset_budget.CORNERS
SIGMAS      = {"array_offset": 1.5, "folder_offset": 1.8, "folder_b_offset": 2.2,
               "comparator_offset_equal": 0.30, "comparator_offset_weighted": 0.35}
ARRAY_GAIN  = 3.4
FOLDER_GAIN = 0.75
SLOPE       = 31.25          # mV/LSB, so a comparator mV is 0.4 mV at Vd
UNTRIMMED   = {"equal": 3.0, "weighted": 2.0}


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def make_run(folder, sigmas=SIGMAS, untrimmed=UNTRIMMED):
    """A run folder laid out as signoff leaves it, with known figures."""
    lines = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        for row, value in sigmas.items():
            lines.append(f"{row},{corner} sigma of 24 samples,{value},mV,schematic")
        for row in ("dnl", "inl"):
            for k in range(1, 9):
                lines.append(f"{row},{corner} sample {k},{0.1 * k},LSB,schematic")
    write(os.path.join(folder, "spec", "values.csv"), "\n".join(lines) + "\n")

    # two values a side of zero give a sample sigma of exactly `value`
    spread = np.array([-1.0, 1.0] * 12) * math.sqrt(23 / 24)
    for corner in CORNERS:
        for k in range(1, 25):
            base = os.path.join(folder, "spec")
            write(os.path.join(base, "offset_array", f"{corner}_sample_{k}", "run.log"),
                  f"gain = {ARRAY_GAIN}\n")
            text = ""
            for name, value in untrimmed.items():
                for figure in ("preamp", "latch", "untrimmed"):
                    text += f"{figure}_{name}_mv = {value * spread[k - 1]:.9f}\n"
            write(os.path.join(base, "offset_latch", f"{corner}_sample_{k}", "command.log"), text)
        write(os.path.join(folder, "spec", "stage_ac", corner, "run.log"), f"gain_folder = {FOLDER_GAIN}\n")
        write(os.path.join(folder, "spec", "folder_dc", corner, "post.log"), f"slope_min_mv = {SLOPE}\n")
        for k in range(1, 9):
            rows = ["k,before_mv"] + [f"{t},{0.5 * (k % 2) * (-1) ** t}" for t in range(1, 64)]
            write(os.path.join(folder, "spec", "linearity", f"{corner}_sample_{k}", "thresholds.csv"),
                  "\n".join(rows) + "\n")
    return folder


def test_budget_refers_trimmed_stages_to_the_input(tmp_path):
    run = make_run(str(tmp_path))
    result = offset_budget.budget(run, run, run)
    typical = result["tt"]
    assert typical["at_input"]["folder_offset"] == pytest.approx(1.8 / ARRAY_GAIN)
    assert typical["at_input"]["folder_b_offset"] == pytest.approx(2.2 / ARRAY_GAIN)
    assert typical["at_input"]["comparator_offset_weighted"] == pytest.approx(0.35 * 0.4)
    # larger folder (B) and larger trimmed cell (weighted)
    assert typical["total"] == pytest.approx(math.sqrt(1.5 ** 2 + (2.2 / ARRAY_GAIN) ** 2 + 0.14 ** 2))
    assert typical["untrimmed"]["untrimmed", "equal"] == pytest.approx(3.0)
    assert typical["before"] == pytest.approx(math.sqrt(1.5 ** 2 + (2.2 / ARRAY_GAIN) ** 2 + 1.2 ** 2))


def test_budget_takes_the_larger_folder_in_either_order(tmp_path):
    swapped = dict(SIGMAS, folder_offset=2.2, folder_b_offset=1.8)
    first = offset_budget.budget(*[make_run(str(tmp_path / "a"))] * 3)
    second = offset_budget.budget(*[make_run(str(tmp_path / "b"), swapped)] * 3)
    assert first["ff_hot"]["total"] == pytest.approx(second["ff_hot"]["total"])


def test_document_shows_the_trimmed_stage_and_the_untrimmed_lines(tmp_path):
    run = make_run(str(tmp_path))
    limits = dict(offset_budget.row_limits())
    text = offset_budget.document(offset_budget.budget(run, run, run), limits)
    assert "Trimmed comparator, weighted" in text
    assert "Comparator before trim, equal" in text
    assert "Sum before trim (LSB)" in text
    assert "offset_comparator" not in text


def test_budget_fails_without_the_offset_latch_samples(tmp_path):
    run = make_run(str(tmp_path))
    os.remove(os.path.join(run, "spec", "offset_latch", "tt_sample_3", "command.log"))
    with pytest.raises(OSError):
        offset_budget.budget(run, run, run)


def test_budget_refuses_a_row_of_too_few_samples(tmp_path):
    run = make_run(str(tmp_path))
    path = os.path.join(run, "spec", "values.csv")
    with open(path) as handle:
        lines = list(csv.reader(handle))
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        for line in lines:
            if line[0] == "folder_b_offset":
                line[1] = line[1].replace("24", "8")
            writer.writerow(line)
    with pytest.raises(ValueError, match="folder_b_offset"):
        offset_budget.budget(run, run, run)
