#!/usr/bin/env python3
# =============================================================================
# demo.py     Codes and plot of a whole-circuit ramp run
# =============================================================================
import argparse
import importlib.util
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from spanfold.codes import code_errors, ideal_codes  # noqa: E402
from spanfold.plots import plot_ramp  # noqa: E402

MINIMUM = 32


def codes_post():
    spec = importlib.util.spec_from_file_location(
        "codes_post", os.path.join(ROOT, "bench", "codes_post.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding codes.dat")
    parser.add_argument("png", nargs="?", help="plot, by default ramp_tt.png in the folder")
    args = parser.parse_args()
    if not args.folder:
        raise SystemExit("usage: demo.py RUN_FOLDER [PNG]")
    post = codes_post()
    time, vd, clk, code, done, _ = post.load(args.folder)
    vd, codes = post.valid_samples(MINIMUM, time, vd, clk, code, done)

    # codes, eight to a line
    for start in range(0, codes.size, 8):
        row = " ".join(f"{code:2d}" for code in codes[start:start + 8])
        print(f"{vd[start] * 1e3:8.2f} mV  {row}")

    png = args.png or os.path.join(args.folder, "ramp_tt.png")
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    plot_ramp(vd, codes, png, title="Ramp at 100 MS/s, tt, comparators extracted")
    print(f"note: plot written to {png}")
    print(f"valid_codes = {codes.size}")
    print(f"code_errors = {code_errors(codes, ideal_codes(vd), 1)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
