#!/usr/bin/env python3
# =============================================================================
# model_sweep.py     Model SNDR and SFDR against input frequency
# =============================================================================

import argparse
import csv
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from spanfold import model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
TARGETS = (1e6, 5e6, 10e6, 17e6, 25e6, 33e6, 41e6, 49e6)    # Hz
DBFS    = -0.5
RECORD  = 4096
COLUMNS = ("corner", "frequency_mhz", "cycles", "sndr_db", "sfdr_db",
           "trim")


def params_file(folder, corner):
    return os.path.join(folder, "spec", "model", corner, "model_params.txt")


def sweep(folder, corner, work):
    """Rows of one corner from the parameters that the model bench
    extracted there."""
    params = model.read_params(params_file(folder, corner))
    rows = []
    for target in TARGETS:
        stimulus = model.coherent_sine(target, DBFS, RECORD)
        spectrum, result = model.sine_sndr(
            work, params, target, DBFS, RECORD,
            name=f"{corner}_{target / 1e6:g}mhz")
        rows.append({"corner": corner,
                     "frequency_mhz": f"{stimulus.frequency_hz / 1e6:.6f}",
                     "cycles": stimulus.cycles,
                     "sndr_db": f"{spectrum.sndr_db:.3f}",
                     "sfdr_db": f"{spectrum.sfdr_db:.3f}",
                     "trim": f"{result.trim:04b}"})
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", required=True,
                        help="folder of a model bench run (signoff sim --out)")
    parser.add_argument("--out", required=True, help="CSV to write")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    options = parser.parse_args()

    work = os.path.join(os.path.dirname(os.path.abspath(options.out)),
                        "model_sweep")
    try:
        rows = [row for corner in options.corners
                for row in sweep(options.model, corner, work)]
    except (ValueError, model.ModelError) as problem:
        print(f"model_sweep: {problem}", file=sys.stderr)
        return 1

    with open(options.out, "w", newline="") as handle:
        handle.write("# written by doc/model_sweep.py from the model_params.txt "
                     f"of each corner in {options.model}\n")
        handle.write(f"# {RECORD}-sample coherent sines at {DBFS:g} dBFS, "
                     f"{model.SAMPLE_RATE / 1e6:g} MS/s, on the model with "
                     "noise\n")
        table = csv.DictWriter(handle, COLUMNS)
        table.writeheader()
        table.writerows(rows)
    print(f"model_sweep: {len(rows)} points in {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
