#!/usr/bin/env python3
# =============================================================================
# offset_budget.py     Offset budget table from sign-off runs
# =============================================================================

import argparse
import csv
import glob
import math
import os
import re
import sys
import textwrap
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from spanfold.tables import printed  # noqa: E402

CORNERS     = ["tt", "ss_cold", "ff_hot"]
LSB_MV      = 12.5
THRESHOLDS  = 63
SAMPLES     = 24
LIN_SAMPLES = 8
PEAK_SIGMAS = 3.0            # a peak over the 63 thresholds, in sigma

# All three come from the spanfold part of the sign-off run of .ci/run. Its
# folder build/signoff/spanfold is laid out as a signoff sim --out folder.
BLOCK_RUN        = "signoff run signoff/spanfold.toml"
GAIN_RUN         = BLOCK_RUN
LINEARITY_RUN    = BLOCK_RUN
LINEARITY_COMMIT = "ce81f53"
RUN_FOLDER       = os.path.join(ROOT, "build", "signoff", "spanfold")

# row, stage, input the row is referred to
STAGES = [
    ("array_offset",               "Array quad",                 "Vd"),
    ("folder_offset",              "Folder A",                   "P(k)"),
    ("folder_b_offset",            "Folder B",                   "P(k)"),
    ("comparator_offset_equal",    "Trimmed comparator, equal",  "A, B"),
    ("comparator_offset_weighted", "Trimmed comparator, weighted", "A, B"),
]
CELLS = ("equal", "weighted")

# untrimmed figures that offset_latch prints in the same samples
UNTRIMMED = [
    ("preamp",    "Preamplifier before trim"),
    ("latch",     "Latch before trim"),
    ("untrimmed", "Comparator before trim"),
]



# =============================================================================
# Limits and run folders
# =============================================================================

def row_limits():
    """Upper limit of every row of the configuration and its include."""
    limits = {}
    for name in ("spanfold.toml", "spanfold.limits.toml"):
        with open(os.path.join(ROOT, "signoff", name), "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                if "max" in spec:
                    limits[spec["name"]] = float(spec["max"])
    return limits


def read_values(run, rows):
    """Values of the given rows of a run by (row, corner), from
    spec/values.csv, with the place each was found. A row judged on every
    sample has one line a sample, and a sigma row one line a corner."""
    path = os.path.join(run, "spec", "values.csv")
    values = {}
    with open(path) as handle:
        for line in csv.DictReader(handle):
            if line["row"] not in rows:
                continue
            if line["netlist"] != "schematic":
                raise ValueError(f"{path}: {line['row']} comes from the "
                                 f"{line['netlist']}, not the schematic")
            corner = re.match(r"[a-z_]+", line["where"]).group(0)
            values.setdefault((line["row"], corner), []).append(
                (float(line["value"]), line["where"]))
    return values


def sigma_value(values, row, corner):
    """Sigma of a row at one corner, or None where the run gave the row no
    value at all."""
    found = values.get((row, corner), [])
    if not found and not any(key[0] == row for key in values):
        return None
    if len(found) != 1 or f"sigma of {SAMPLES} samples" not in found[0][1]:
        raise ValueError(f"row {row} at {corner}: no sigma of {SAMPLES} "
                         "samples")
    return found[0][0]


def worst_sample(values, row, corner):
    found = values.get((row, corner), [])
    if len(found) != LIN_SAMPLES:
        raise ValueError(f"row {row} at {corner}: {len(found)} samples, "
                         f"{LIN_SAMPLES} expected")
    return max(value for value, _ in found)


def run_figure(run, bench, corner, name, log="run.log"):
    path = os.path.join(run, "spec", bench, corner, log)
    figures = printed(path)
    if name not in figures:
        raise ValueError(f"{path} prints no {name}")
    return figures[name]


def sample_folders(run, bench, corner, count):
    folders = sorted(glob.glob(os.path.join(run, "spec", bench,
                                            f"{corner}_sample_*")))
    if len(folders) != count:
        raise ValueError(f"{bench} at {corner}: {len(folders)} samples, "
                         f"{count} expected")
    return folders


def sample_figures(run, bench, corner, name, count, log="run.log"):
    return np.array([printed(os.path.join(folder, log))[name]
                     for folder in sample_folders(run, bench, corner,
                                                  count)])


def sample_mean(run, bench, corner, name, count):
    return float(np.mean(sample_figures(run, bench, corner, name, count)))


def sample_sigma(run, bench, corner, name, count, log="run.log"):
    return float(np.std(sample_figures(run, bench, corner, name, count, log),
                        ddof=1))


def threshold_sigma(run, corner):
    """rms over the 63 thresholds of each one's sigma over the samples, at
    trim code 1000 with the latch shift (mV)."""
    columns = []
    for folder in sample_folders(run, "linearity", corner, LIN_SAMPLES):
        with open(os.path.join(folder, "thresholds.csv")) as handle:
            lines = [line for line in handle if not line.startswith("#")]
        rows = [row for row in csv.DictReader(lines) if row["before_mv"]]
        if len(rows) != THRESHOLDS:
            raise ValueError(f"{folder}: {len(rows)} fine thresholds")
        columns.append([float(row["before_mv"]) for row in rows])
    spread = np.std(np.array(columns), axis=0, ddof=1)
    return float(np.sqrt(np.mean(spread ** 2)))


# =============================================================================
# Budget
# =============================================================================

def quadrature(*terms):
    """Root sum of squares of the terms that have a value."""
    return math.sqrt(sum(term ** 2 for term in terms if term is not None))


def larger(first, second):
    present = [term for term in (first, second) if term is not None]
    return max(present) if present else None


def budget(block_run, gain_run, linearity_run):
    values = read_values(block_run, {row for row, *_ in STAGES})
    linearity = read_values(linearity_run, {"dnl", "inl"})
    result = {}
    for corner in CORNERS:
        sigma = {row: sigma_value(values, row, corner)
                 for row, *_ in STAGES}
        array_gain = sample_mean(block_run, "offset_array", corner, "gain",
                                 SAMPLES)
        folder_gain = run_figure(gain_run, "stage_ac", corner,
                                 "gain_folder")
        slope = run_figure(gain_run, "folder_dc", corner, "slope_min_mv",
                           "post.log")
        # offset_latch prints its untrimmed figures only where its
        # comparator rows have values
        untrimmed = None
        if all(sigma[f"comparator_offset_{name}"] is not None
               for name in CELLS):
            untrimmed = {(figure, name): sample_sigma(
                block_run, "offset_latch", corner, f"{figure}_{name}_mv",
                SAMPLES, "command.log")
                for figure, _ in UNTRIMMED for name in CELLS}

        at_input = {}
        for row, *_ in STAGES:
            if sigma[row] is None:
                at_input[row] = None
            elif row == "array_offset":
                at_input[row] = sigma[row]
            elif row.startswith("folder"):
                at_input[row] = sigma[row] / array_gain
            else:
                at_input[row] = sigma[row] * LSB_MV / slope
        folders = larger(at_input["folder_offset"],
                         at_input["folder_b_offset"])
        total = quadrature(
            at_input["array_offset"], folders,
            larger(at_input["comparator_offset_equal"],
                   at_input["comparator_offset_weighted"]))
        before = None
        if untrimmed is not None:
            before = quadrature(
                at_input["array_offset"], folders,
                max(untrimmed["untrimmed", name] for name in CELLS) *
                LSB_MV / slope)
        result[corner] = {
            "sigma": sigma, "at_input": at_input, "total": total,
            "before": before, "array_gain": array_gain,
            "folder_gain": folder_gain, "slope": slope,
            "untrimmed": untrimmed,
            "measured": threshold_sigma(linearity_run, corner),
            "dnl": worst_sample(linearity, "dnl", corner),
            "inl": worst_sample(linearity, "inl", corner),
        }
    return result


# =============================================================================
# Document
# =============================================================================

def table(header, rows):
    widths = [max(len(str(line[i])) for line in [header] + rows)
              for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(f"{cell:<{width}}"
                        for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule] +
                     [line(row) for row in rows] + [rule])


def refill(text, width=76):
    """Fills every prose paragraph to width. Headings, tables, comments and
    indented blocks are kept as written."""
    blocks = []
    for block in text.split("\n\n"):
        lines = block.split("\n")
        plain = not any(line.startswith(("=", "..", " ")) or
                        set(line) <= set("-=") for line in lines)
        blocks.append(textwrap.fill(" ".join(lines), width) if plain
                      else block)
    return "\n\n".join(blocks)


def shown(value, form):
    return "no value" if value is None else form.format(value)


def corner_columns(result, pick, form):
    return [shown(pick(result[corner]), form) for corner in CORNERS]


def runs_text():
    """Where the figures come from, one code block for each distinct run."""
    runs = [("stage offsets", BLOCK_RUN), ("gains", GAIN_RUN),
            ("linearity figures", LINEARITY_RUN)]
    netlists = ("Its benches simulate the schematic netlists in spice/, "
                "except comp_equal, comp_weighted and comp_trim, which are "
                "extracted from their layout with capacitance (parasitics "
                "\"c\").")
    if len({command for _, command in runs}) == 1:
        return ("Every figure in it comes from one sign-off run of commit "
                f"{LINEARITY_COMMIT}, made with the command below. "
                f"{netlists}\n\n"
                f".. code-block:: text\n\n   {BLOCK_RUN}")
    blocks = [f"The {what} come from the command below.\n\n"
              f".. code-block:: text\n\n   {command}"
              for what, command in runs]
    return (f"Every figure in it comes from commit {LINEARITY_COMMIT}. "
            f"{netlists}\n\n" + "\n\n".join(blocks))


def document(result, limits):
    allowed_dnl = limits["dnl"] / (PEAK_SIGMAS * math.sqrt(2))
    allowed_inl = limits["inl"] / PEAK_SIGMAS
    missing = [row for row, *_ in STAGES
               if any(result[corner]["sigma"][row] is None
                      for corner in CORNERS)]
    untrimmed = all(result[corner]["untrimmed"] for corner in CORNERS)

    # stage offsets at their own inputs
    stage_rows = []
    for row, stage, where in STAGES:
        limit = limits[row]
        found = [result[corner]["sigma"][row] for corner in CORNERS]
        if None in found:
            verdict = "no value"
        else:
            verdict = "met" if max(found) <= limit else "not met"
        stage_rows.append(
            [stage, where, f"{limit:.2f}"] +
            corner_columns(result, lambda r: r["sigma"][row], "{:.3f}") +
            [verdict])
    if untrimmed:
        for figure, stage in UNTRIMMED:
            for name in CELLS:
                stage_rows.append(
                    [f"{stage}, {name}", "A, B", ""] +
                    corner_columns(result,
                                   lambda r: r["untrimmed"][figure, name],
                                   "{:.3f}") + [""])
    stage_table = table(["Stage", "Input", "Limit"] + CORNERS + ["Row"],
                        stage_rows)
    if untrimmed:
        stage_note = UNTRIMMED_NOTE
    else:
        stage_note = ("offset_latch gave no value in this run, so both "
                      "comparator rows stand empty and no untrimmed "
                      "comparator offset is given.")

    # gains
    gain_rows = [
        ["Array gain (offset_array)", "V/V"] +
        corner_columns(result, lambda r: r["array_gain"], "{:.3f}"),
        ["Folder gain (stage_ac)", "V/V"] +
        corner_columns(result, lambda r: r["folder_gain"], "{:.3f}"),
        ["Folded slope (folder_dc)", "mV/LSB"] +
        corner_columns(result, lambda r: r["slope"], "{:.2f}"),
    ]
    gain_table = table(["Figure", "Unit"] + CORNERS, gain_rows)

    # referred to Vd
    input_rows = []
    for row, stage, *_ in STAGES:
        input_rows.append([stage] + corner_columns(
            result, lambda r: r["at_input"][row], "{:.3f}"))
    input_rows.append(["Sum in quadrature (mV)"] + corner_columns(
        result, lambda r: r["total"], "{:.3f}"))
    input_rows.append(["Sum in quadrature (LSB)"] + corner_columns(
        result, lambda r: r["total"] / LSB_MV, "{:.3f}"))
    if untrimmed:
        input_rows.append(["Comparator before trim, larger cell"] +
                          corner_columns(result, lambda r: max(
                              r["untrimmed"]["untrimmed", name]
                              for name in CELLS) * LSB_MV / r["slope"],
                              "{:.3f}"))
        input_rows.append(["Sum before trim (LSB)"] + corner_columns(
            result, lambda r: r["before"] / LSB_MV, "{:.3f}"))
    input_table = table(["Stage"] + CORNERS, input_rows)
    if missing:
        sum_note = ("The sum leaves out " + " and ".join(missing) +
                    ", which have no value, so it understates the budget.")
    else:
        sum_note = ""

    # against linearity
    check_rows = [
        ["Budget sum"] +
        corner_columns(result, lambda r: r["total"] / LSB_MV, "{:.3f}"),
        ["Budget sum before trim"] +
        corner_columns(result, lambda r: None if r["before"] is None
                       else r["before"] / LSB_MV, "{:.3f}"),
        ["Threshold sigma, linearity run"] +
        corner_columns(result, lambda r: r["measured"] / LSB_MV, "{:.3f}"),
        ["Sigma allowed by the DNL limit"] + [f"{allowed_dnl:.3f}"] * 3,
        ["Sigma allowed by the INL limit"] + [f"{allowed_inl:.3f}"] * 3,
        ["Peak DNL, worst sample"] +
        corner_columns(result, lambda r: r["dnl"], "{:.3f}"),
        ["Peak INL, worst sample"] +
        corner_columns(result, lambda r: r["inl"], "{:.3f}"),
    ]
    check_table = table(["Figure (LSB)"] + CORNERS, check_rows)

    typical = result["tt"]
    text = TEMPLATE.format(
        runs=runs_text(), samples=SAMPLES, lin_samples=LIN_SAMPLES,
        array_gain=typical["array_gain"], folder_gain=typical["folder_gain"],
        slope=typical["slope"], stage_table=stage_table,
        stage_note=stage_note, gain_table=gain_table,
        input_table=input_table, sum_note=sum_note, check_table=check_table,
        peak=PEAK_SIGMAS, dnl=limits["dnl"], inl=limits["inl"],
        allowed_dnl=allowed_dnl, allowed_inl=allowed_inl,
        allowed_dnl_mv=allowed_dnl * LSB_MV,
        allowed_inl_mv=allowed_inl * LSB_MV)
    return refill(re.sub(r"\n{3,}", "\n\n", text))


UNTRIMMED_NOTE = """\
The last six lines are the untrimmed offsets that offset_latch finds in the
same samples before its trim search, with no limit: the preamplifier
crossing at trim code 0, the latch offset (flip less crossing) and their
sum, which is the offset that the trim removes."""

TEMPLATE = """\
..
   =============================================================================
   offset_budget.rst     Random offset budget of the front end
   =============================================================================

Offset budget
=============

1. Design
---------

A fine threshold lies where a comparator's preamplifier output crosses zero,
moved by the offset of its StrongARM latch. The array quad compares Vd with
its tap pair at a gain of {array_gain:.2f} at tt, folders A and B sum the
array outputs at a gain of {folder_gain:.2f}, and one LSB of Vd then moves
the folded signal by {slope:.1f} mV at tt. The comparator preamplifier
weighs the folded signals A and B, and the latch decides on its output. Each
fine comparator's preamplifier and latch offset is trimmed at start-up by
its own comp_trim, so the comparator stage enters the budget with the
residual that the trim leaves. The offset of a later stage is divided by
the gain in front of it when it is referred to Vd.

Each stage has a limit on the sigma of its offset at its own input. The
limits are rows of signoff/spanfold.toml, judged on {samples} mismatch samples
with fixed seeds at tt, ss_cold and ff_hot.

2. Measurement
--------------

This file is generated by doc/offset_budget.py and should not be edited by
hand. {runs}

The array gain is the mean of offset_array's gain over its samples. The
folder gain (stage_ac's low-frequency ratio of A to P32) and the folded slope
(folder_dc's smallest slope at a crossing of A or B) come from the nominal
runs of the same benches.

Each stage has a bench of its own, as listed below.

======================== ======================================================
Bench                    Stage and stimulus
======================== ======================================================
offset_array             One quad at k = 32, .dc sweep of Vd, crossing of P32
offset_folder            Folder A at P32 and folder B at P36 from ideal array
                         outputs, the other pairs at the array limits, ramp
                         up and down, folder B's trim devices at code 1000
offset_latch             Both cells with their comp_trim, clocked through the
                         clock buffer at 1.31 V, both pairs on one source.
                         The flip of the decisions at trim code 0, the trim
                         search at zero input, then the flip at the code
                         found (bench/offset_latch.py)
======================== ======================================================

3. Stage offsets
----------------

The table below gives the sigma of each stage at its own input, in mV, with
the limit of its row. The folders are referred to their input (an array
output) and the comparator stages to the folded signal at the comparator
input.

{stage_table}

{stage_note}

4. Gains
--------

The gains that refer the stages to Vd are given in the table below.

{gain_table}

5. Budget at the input
----------------------

The table below refers every stage to Vd, in mV. A folder offset is
divided by the array gain. A comparator offset is divided by the folded
slope and multiplied by 12.5 mV. The sum in quadrature takes the larger of
the two folders and the larger of the two trimmed comparator cells. The sum
before trim takes the untrimmed comparator offset instead. {sum_note}

{input_table}

6. Comparison with linearity
----------------------------

A peak over the 63 thresholds of a sample is taken as {peak:g} sigma, and
adjacent thresholds are taken as independent. The DNL limit of {dnl} LSB then
allows a threshold sigma of {allowed_dnl:.3f} LSB ({allowed_dnl_mv:.2f} mV),
and the INL limit of {inl} LSB allows {allowed_inl:.3f} LSB
({allowed_inl_mv:.2f} mV).

The measured threshold sigma comes from the linearity bench of the same run,
with {lin_samples} samples at each corner. The sigma of every threshold over
the samples is taken at trim code 1000 with the latch offset included, and
the figure is the rms of these sigmas over the 63 thresholds. Peak DNL and
INL are the dnl and inl rows of the same run after calibration, the worst of
its samples. The table below compares them with the budget.

{check_table}

The sum holds one array quad and one folder at its own crossing. It leaves
out the share of a threshold that comes from more than one quad, so the
measured threshold sigma can be larger than the sum. The measured threshold
sigma is taken before calibration, so it compares with the sum before
trim.
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", default=RUN_FOLDER)
    parser.add_argument("--gains", default=RUN_FOLDER)
    parser.add_argument("--linearity", default=RUN_FOLDER)
    parser.add_argument("--out",
                        default=os.path.join(ROOT, "doc", "offset_budget.rst"))
    options = parser.parse_args()
    try:
        result = budget(options.blocks, options.gains, options.linearity)
    except (OSError, ValueError, KeyError) as problem:
        print(f"offset_budget: {problem}", file=sys.stderr)
        return 1
    with open(options.out, "w") as handle:
        handle.write(document(result, row_limits()))
    for corner in CORNERS:
        print(f"{corner}: budget {result[corner]['total']:.3f} mV, "
              f"threshold sigma {result[corner]['measured']:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
