#!/usr/bin/env python3
# =============================================================================
# demo.py     Codes and plot of a finished typical ramp run
# =============================================================================
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spanfold.plots import plot_ramp  # noqa: E402


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: demo.py RUN_FOLDER PNG")
    folder, png = sys.argv[1], sys.argv[2]
    table = os.path.join(folder, "ramp_codes.txt")
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    subprocess.run([sys.executable, "bench/codes_post.py", "ramp", "--codes", table],
                   check=True, env=environment)
    data = np.loadtxt(table)
    vd, codes = data[:, 0], data[:, 1].astype(int)

    # codes, eight to a line
    for start in range(0, codes.size, 8):
        row = " ".join(f"{code:2d}" for code in codes[start:start + 8])
        print(f"{vd[start] * 1e3:8.2f} mV  {row}")

    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    plot_ramp(vd, codes, png, title="Ramp at 100 MS/s, tt, comparators extracted")
    print(f"plot written to {png}")


if __name__ == "__main__":
    main()
