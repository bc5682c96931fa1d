#!/usr/bin/env python3
# =============================================================================
# datasheet.py     Curves of the datasheet from sign-off runs
# =============================================================================

import argparse
import csv
import glob
import os
import sys
import textwrap
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "bench"))
import codes_post  # noqa: E402
from spanfold.linearity import linearity_from_thresholds  # noqa: E402
from spanfold.plots import plot_ramp  # noqa: E402
from spanfold.spectrum import analyze_codes, coherent_frequency  # noqa: E402
from spanfold.supply_currents import BLOCKS  # noqa: E402
from spanfold.tables import printed  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
DPI     = 100


# =============================================================================
# Run folders
# =============================================================================

def thresholds(path):
    """The 63 thresholds after calibration (V) of one linearity sample."""
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle
                                   if not line.startswith("#")))
    fine = [row for row in rows if row["comparator"].startswith("f")]
    if len(fine) != 63:
        raise ValueError(f"{path}: {len(fine)} fine thresholds, not 63")
    return np.array([float(row["after_mv"]) for row in fine]) * 1e-3


def worst_sample(run, corner):
    """Linearity of the sample with the largest DNL or INL at a corner."""
    folders = sorted(glob.glob(os.path.join(run, "spec", "linearity",
                                            f"{corner}_sample_*")))
    if not folders:
        raise FileNotFoundError(f"no linearity samples at {corner} in {run}")
    results = []
    for folder in folders:
        linearity = linearity_from_thresholds(
            thresholds(os.path.join(folder, "thresholds.csv")),
            method="ideal")
        results.append((max(linearity.dnl_peak, linearity.inl_peak),
                        os.path.basename(folder), linearity))
    return max(results, key=lambda item: item[0])[1:]


# =============================================================================
# Curves
# =============================================================================

def linearity_plot(run, path):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.2))
    for corner in CORNERS:
        name, linearity = worst_sample(run, corner)
        label = f"{name.replace('_sample_', ' sample ')}"
        top.plot(linearity.dnl_codes, linearity.dnl, ".-", label=label)
        bottom.plot(linearity.inl_thresholds, linearity.inl, ".-",
                    label=label)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code / threshold")
    top.set_title("Worst sample at each corner, after calibration")
    for axes, limit in ((top, 0.6), (bottom, 0.8)):
        for sign in (1, -1):
            axes.axhline(sign * limit, color="0.4", linestyle="--",
                         linewidth=0.8)
        axes.grid(alpha=0.3)
    top.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def ramp_plot(run, path):
    folder = os.path.join(run, "spec", "ramp", "tt")
    time, vd, clk, code, done, _ = codes_post.load(folder)
    sampled, values = codes_post.valid_samples(256, time, vd, clk, code,
                                               done)
    plot_ramp(sampled, values, path, title="256-cycle ramp at 100 MS/s, tt")


def calibration_plot(run, path):
    figure, axes = plt.subplots(figsize=(7, 3.6))
    styles = {"tt": ("-", 3.0), "ss_cold": ("--", 1.5), "ff_hot": (":", 1.5)}
    for corner in CORNERS:
        folder = os.path.join(run, "spec", "calibrate", corner)
        time, _, _, _, done, trim = codes_post.load(folder)
        style, width = styles[corner]
        axes.plot(time * 1e9, trim, style, linewidth=width, label=corner)
        finish = codes_post.rising(time, done, 0.5)
        if finish.size == 1:
            axes.axvline(finish[0] * 1e9, color="0.6", linewidth=0.8)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("trim code")
    axes.set_yticks(range(0, 16, 2))
    axes.set_title("Start-up trim search (lines: cal_done)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def drift_plot(drift, path):
    folders = glob.glob(os.path.join(drift, "spec", "interpolation",
                                     "tt_temp_*"))
    if len(folders) < 3:
        raise FileNotFoundError(f"fewer than three temperatures in {drift}")
    points = []
    for folder in folders:
        temperature = float(folder.rsplit("tt_temp_", 1)[1])
        figures = printed(os.path.join(folder, "command.log"))
        points.append((temperature, figures["angle_22_signed_lsb"],
                       figures["angle_45_signed_lsb"],
                       figures["angle_22_before_signed_lsb"],
                       figures["angle_45_before_signed_lsb"]))
    points.sort()
    temperature, angle_22, angle_45, before_22, before_45 = \
        np.array(points).T
    figure, axes = plt.subplots(figsize=(7, 3.8))
    axes.plot(temperature, angle_22, "o-", color="C0",
              label="22.5 degrees, calibrated")
    axes.plot(temperature, angle_45, "s-", color="C1",
              label="45 degrees, calibrated")
    axes.plot(temperature, before_22, "o--", color="C0", alpha=0.5,
              label="22.5 degrees, trim 1000")
    axes.plot(temperature, before_45, "s--", color="C1", alpha=0.5,
              label="45 degrees, trim 1000")
    for sign in (1, -1):
        axes.axhline(sign * 0.05, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("crossing error (LSB)")
    axes.set_title("Interpolation crossing drift, tt devices, 1.8 V, weight 3/7")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def spectrum_plot(model, path):
    table = os.path.join(model, "spec", "model", "tt", "codes_10mhz.txt")
    codes = np.loadtxt(table, dtype=int)
    result = analyze_codes(codes)
    # coherent record, so no window
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    spectrum_db = 10 * np.log10(spectrum / np.max(spectrum) + 1e-20)
    frequency = np.arange(spectrum.size) / codes.size * 100.0
    figure, axes = plt.subplots(figsize=(7, 3.8))
    axes.plot(frequency, spectrum_db, linewidth=0.7)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dB of the carrier)")
    axes.set_ylim(-110, 5)
    axes.set_title(f"10 MHz at -0.5 dBFS on the model, tt, SNDR "
                   f"{result.sndr_db:.1f} dB")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# Transistor sine benches at tt, their target frequency and record length
SINE_BENCHES = (("sine10", 10e6), ("sine25", 25e6))
SINE_RECORD  = 512
MARKERS      = {"tt": "o", "ss_cold": "s", "ff_hot": "^"}


def sweep_points(path):
    """{corner: (frequency MHz, SNDR dB, SFDR dB)} of a model_sweep CSV."""
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle
                                   if not line.startswith("#")))
    if not rows:
        raise ValueError(f"{path}: no points")
    points = {}
    for row in rows:
        try:
            point = [float(row[name]) for name in
                     ("frequency_mhz", "sndr_db", "sfdr_db")]
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: unreadable row {row}") from None
        points.setdefault(row["corner"], []).append(point)
    return {corner: np.array(sorted(values)).T
            for corner, values in points.items()}


def transistor_points(run):
    """[(bench, frequency MHz, SNDR, SFDR)] of the sine benches at tt that
    the run holds, and the benches that it lacks. A bench folder without
    its figures is an error."""
    found, absent = [], []
    for bench, target in SINE_BENCHES:
        log = os.path.join(run, "spec", bench, "tt", "post.log")
        if not os.path.isdir(os.path.dirname(log)):
            absent.append(bench)
            continue
        figures = printed(log)
        missing = [name for name in ("sndr_db", "sfdr_db")
                   if name not in figures]
        if missing:
            raise ValueError(f"{log}: no {' or '.join(missing)}")
        frequency = figures.get("frequency_mhz")
        if frequency is None:
            frequency = coherent_frequency(target, SINE_RECORD)[0] / 1e6
        found.append((bench, frequency, figures["sndr_db"],
                      figures["sfdr_db"]))
    return found, absent


def frequency_plot(sweep, run, run_name, path, caption_path,
                   model_name="the model bench"):
    points = sweep_points(sweep)
    measured, absent = transistor_points(run)
    figure, axes = plt.subplots(figsize=(7, 4.2))
    for index, corner in enumerate(CORNERS):
        if corner not in points:
            raise ValueError(f"{sweep}: no points at {corner}")
        frequency, sndr, sfdr = points[corner]
        color = f"C{index}"
        axes.plot(frequency, sndr, "-", marker=MARKERS[corner], color=color,
                  label=f"SNDR, model, {corner}")
        axes.plot(frequency, sfdr, "--", marker=MARKERS[corner],
                  color=color, alpha=0.6, label=f"SFDR, model, {corner}")
    if measured:
        frequency = [point[1] for point in measured]
        axes.plot(frequency, [point[2] for point in measured], "k*",
                  markersize=11, linestyle="none",
                  label="SNDR, transistors, tt")
        axes.plot(frequency, [point[3] for point in measured], "kx",
                  markersize=9, linestyle="none",
                  label="SFDR, transistors, tt")
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("dB")
    axes.set_xlim(0, 50)
    axes.set_title("SNDR and SFDR at -0.5 dBFS, 100 MS/s")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)

    if measured:
        shown = ", ".join(f"{bench} ({frequency:.2f} MHz, SNDR {sndr:.1f} dB, "
                          f"SFDR {sfdr:.1f} dB)"
                          for bench, frequency, sndr, sfdr in measured)
        transistors = (f"The stars and crosses are the {SINE_RECORD}-sample "
                       f"transistor benches at tt from {run_name}: {shown}.")
    else:
        transistors = "No transistor point is shown."
    if absent:
        transistors += (f" {run_name.capitalize()} holds no "
                        f"{' or '.join(absent)} run, so "
                        f"{'that point is' if len(absent) == 1 else 'those points are'} "
                        "missing.")
    caption = ("SNDR and SFDR against input frequency on the model at each "
               "sign-off corner without mismatch, 4096-sample coherent sines "
               "at -0.5 dBFS and 100 MS/s, each corner with the parameters "
               f"that {model_name} extracted from its transistor netlist "
               f"({os.path.basename(sweep)}, written by doc/model_sweep.py). "
               + transistors)
    lines = ["..",
             "   Generated by doc/datasheet.py from the runs named below; "
             "do not edit.",
             "",
             textwrap.fill(caption, 76),
             "",
             f".. image:: {os.path.basename(path)}",
             ""]
    with open(caption_path, "w") as handle:
        handle.write("\n".join(lines))


# =============================================================================
# Power table
# =============================================================================

def flow_power_mw(run):
    logs = glob.glob(os.path.join(run, "spec", "flow", "*", "command.log"))
    if len(logs) != 1:
        raise FileNotFoundError(f"{len(logs)} flow runs in {run}, one "
                                "expected")
    figures = printed(logs[0])
    if "power_uw" not in figures:
        raise ValueError(f"{logs[0]}: no power_uw")
    return figures["power_uw"] * 1e-3


def power_table(run, run_name, path):
    log = os.path.join(run, "spec", "power", "tt", "command.log")
    figures = printed(log)
    names = [f"{key}_{unit}" for key, _, _ in BLOCKS for unit in ("ma", "mw")]
    missing = [name for name in names + ["power_mw", "blocks_mw"]
               if name not in figures]
    if missing:
        raise ValueError(f"{log}: no {', '.join(missing)}")
    logic = flow_power_mw(run)

    source = f"power bench, tt, {SOURCES['power']}"
    rows = [(label, f"{figures[key + '_ma']:.3f}",
             f"{figures[key + '_mw']:.3f}", source)
            for key, label, _ in BLOCKS]
    rows.append(("Analog core", "", f"{figures['power_mw']:.3f}", source))
    rows.append(("Logic (spanfold_logic)", "", f"{logic:.3f}",
                 "flow bench, typical library"))
    rows.append(("Total", "", f"{figures['power_mw'] + logic:.3f}", ""))
    header = ("Block", "Current (mA)", "Power (mW)", "Source")
    widths = [max(len(row[i]) for row in rows + [header]) for i in range(4)]
    rule = " ".join("=" * width for width in widths)

    def line(row):
        return " ".join(text.ljust(width)
                        for text, width in zip(row, widths)).rstrip()

    lines = ["..",
             "   Generated by doc/datasheet.py from the run named below; do "
             "not edit.",
             "",
             textwrap.fill(
                 f"The table below splits the power of {run_name} by block. "
                 "Each block's current is the sum of its device currents at "
                 "vdda and vddd, averaged over the power bench's window, and "
                 "the ladder's reference current is counted at the 1.8 V "
                 "supply that would deliver it. The blocks sum to "
                 f"{figures['blocks_mw']:.3f} mW against the bench's total of "
                 f"{figures['power_mw']:.3f} mW. The logic's power is the stock "
                 "flow's figure for the routed netlist at the typical library "
                 "with OpenSTA's default activity.", 76),
             "",
             rule, line(header), rule]
    lines += [line(row) for row in rows[:-3]]
    lines += [rule] + [line(row) for row in rows[-3:]] + [rule, ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


# =============================================================================
# Results table
# =============================================================================

# What each bench simulates. The whole-core benches and the comparator
# benches take comp_equal and comp_weighted from their extracted layout.
EXTRACTED = "extracted comparators"
SOURCES = {
    "ramp": EXTRACTED, "ramp150": EXTRACTED, "carry": EXTRACTED,
    "calibrate": EXTRACTED, "power": EXTRACTED, "linearity": EXTRACTED,
    "supply": EXTRACTED, "interpolation": EXTRACTED, "stage_ac": EXTRACTED,
    "comparator": EXTRACTED, "input_settling": EXTRACTED,
    "offset_comparator": EXTRACTED, "offset_latch": EXTRACTED,
    "comp_trim": EXTRACTED, "line_zero": EXTRACTED,
    "sine10": EXTRACTED, "sine25": EXTRACTED,
    "folder_dc": "schematic", "input_mux": "schematic",
    "trim_dac": "schematic", "offset_array": "schematic",
    "offset_folder": "schematic", "model": "model",
    "fft": "analysis code", "logic": "model and RTL", "reset": "RTL",
    "flow": "stock flow",
}


def configured_rows():
    """Rows of the converter's configuration and its locked include."""
    rows = []
    for name in ("spanfold.limits.toml", "spanfold.toml"):
        with open(os.path.join(ROOT, "signoff", name), "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def pending_rows():
    keys = set()
    with open(os.path.join(ROOT, "signoff", "pending")) as handle:
        for line in handle:
            words = line.split()
            if words and not words[0].startswith("#") and \
                    words[0].startswith("spanfold:spec:"):
                keys.add(words[0].split(":")[2])
    return keys


def run_values(run):
    values = {}
    with open(os.path.join(run, "spec", "values.csv")) as handle:
        for line in csv.DictReader(handle):
            values.setdefault(line["row"], []).append(
                (line["where"], float(line["value"])))
    return values


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def worst(row, found):
    """The value furthest toward the row's limit, with where it was."""
    if "min" in row and "max" not in row:
        return min(found, key=lambda item: item[1])
    if "max" in row and "min" not in row:
        return max(found, key=lambda item: item[1])
    middle = (row["min"] + row["max"]) / 2
    return max(found, key=lambda item: abs(item[1] - middle))


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and \
        ("max" not in row or value <= row["max"])


def results_table(run, run_name, path):
    values = run_values(run)
    pending = pending_rows()
    lines = [
        "..",
        "   Generated by doc/datasheet.py from the run named below; do not "
        "edit.",
        "",
        f"The values come from {run_name}. Each is the worst over the corners "
        "and samples named beside it.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 18 26 14 16 16 10",
        "",
        "   * - Row",
        "     - Figure",
        "     - Limit",
        "     - Value (where)",
        "     - Corners, samples, from",
        "     - Status",
    ]
    for row in configured_rows():
        bench = row["figure"].split(".", 1)[0]
        if bench not in SOURCES:
            raise ValueError(f"row {row['name']}: no source for bench {bench}")
        corners = ", ".join(row.get("corners", CORNERS))
        if "samples" in row:
            statistic = row.get("statistic", "each")
            corners += f", {row['samples']} samples ({statistic})"
        found = values.get(row["name"], [])
        if found:
            where, value = worst(row, found)
            shown = f"{value:.4g} ({where})"
            status = "met" if meets(row, value) else "missed"
        else:
            shown, status = "not measured", "open"
        if row.get("stretch"):
            status += ", stretch"
        elif status != "met" and row["name"] in pending:
            status += ", listed"
        lines += [
            f"   * - {row['name']}",
            f"     - ``{row['figure']}``",
            f"     - {limit_text(row)}",
            f"     - {shown}",
            f"     - {corners}; {SOURCES[bench]}",
            f"     - {status}",
        ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff",
                                                      "spanfold"))
    parser.add_argument("--drift", required=True)
    parser.add_argument("--model", required=True)
    parser.add_argument("--run-name", required=True)
    parser.add_argument("--sweep", required=True,
                        help="CSV of doc/model_sweep.py")
    parser.add_argument("--model-name", default="the model bench",
                        help="words that name the model bench runs")
    parser.add_argument("--sines", default=None,
                        help="folder of the transistor sine runs (make sines); "
                             "default the sign-off run")
    parser.add_argument("--sines-name", default=None,
                        help="words that name the sine runs")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    options = parser.parse_args()

    os.makedirs(options.out, exist_ok=True)
    results_table(options.run, options.run_name,
                  os.path.join(options.out, "datasheet_results.rst"))
    linearity_plot(options.run, os.path.join(options.out,
                                             "datasheet_linearity.png"))
    ramp_plot(options.run, os.path.join(options.out, "datasheet_ramp.png"))
    calibration_plot(options.run, os.path.join(options.out,
                                               "datasheet_calibration.png"))
    drift_plot(options.drift, os.path.join(options.out,
                                           "datasheet_angle_drift.png"))
    spectrum_plot(options.model, os.path.join(options.out,
                                              "datasheet_spectrum.png"))
    frequency_plot(options.sweep, options.sines or options.run,
                   options.sines_name or options.run_name,
                   os.path.join(options.out, "datasheet_frequency.png"),
                   os.path.join(options.out, "datasheet_frequency.rst"),
                   options.model_name)
    power_table(options.run, options.run_name,
                os.path.join(options.out, "datasheet_power.rst"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
