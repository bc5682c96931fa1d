# =============================================================================
# gmid.py     gm/ID tables of the four MOS flavours
# =============================================================================
"""Sweeps each device at the lengths the design uses and writes one table per
corner, device and length under build/gmid/CORNER/DEVICE_L<um>.csv, plus a
short summary at a few gm/ID points (build/gmid/summary.txt)."""
import argparse
import concurrent.futures
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spanfold.corners import CORNERS, header, spice_environment  # noqa: E402

DEVICES = {
    "nfet_01v8_lvt": {"type": "n", "lengths": [0.15, 0.25, 0.5, 1.0]},
    "nfet_01v8":     {"type": "n", "lengths": [0.15, 0.5, 1.0, 2.0, 8.0]},
    "pfet_01v8":     {"type": "p", "lengths": [0.15, 0.35, 1.0, 2.0, 4.0]},
    "pfet_01v8_lvt": {"type": "p", "lengths": [0.35, 1.0]},
}
WIDTH = 4.0
VDS = 0.6
COLUMNS = ["vgs", "id_per_um", "gm_id", "gm_gds", "ft_ghz", "vdsat", "vth"]


def deck(corner, device, length):
    kind = DEVICES[device]["type"]
    model = f"sky130_fd_pr__{device}"
    probe = f"@m.xm1.m{model}"
    sign = 1 if kind == "n" else -1
    diff = WIDTH * 0.29 * 2 + 2 * 0.58
    body = "0" if kind == "n" else "vdd_node"
    supply = "" if kind == "n" else "vb vdd_node 0 {vdd}\n"
    source = "0" if kind == "n" else "vdd_node"
    return f"""* gm/ID sweep {device} L={length} at {corner}
{header(corner)}
{supply}vd d 0 {{{'%g' % VDS if kind == 'n' else 'vdd-%g' % VDS}}}
vg g 0 0
xm1 d g {source} {body} {model} w={WIDTH} l={length} ad={WIDTH*0.29:.3f} as={WIDTH*0.29:.3f} pd={diff:.3f} ps={diff:.3f}
.control
save v(g) {probe}[id] {probe}[gm] {probe}[gds] {probe}[cgg] {probe}[vdsat] {probe}[vth]
{'dc vg 0 1.8 0.01' if kind == 'n' else 'dc vg %g 0 -0.01' % CORNERS[corner]['vdd']}
let id = abs({probe}[id])
let vgs = {'v(g)' if kind == 'n' else '%g - v(g)' % CORNERS[corner]['vdd']}
wrdata sweep.dat vgs id {probe}[gm] {probe}[gds] {probe}[cgg] {probe}[vdsat] {probe}[vth]
.endc
.end
"""


def sweep(corner, device, length, out_dir):
    work = os.path.join(out_dir, "work", f"{corner}_{device}_{length}")
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "sweep.sp"), "w") as handle:
        handle.write(deck(corner, device, length))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work,
                            env=spice_environment(work), capture_output=True,
                            text=True, timeout=600)
    data_path = os.path.join(work, "sweep.dat")
    if result.returncode != 0 or not os.path.exists(data_path):
        raise RuntimeError(f"ngspice failed for {device} L={length} at {corner}:\n"
                           + result.stdout[-2000:] + result.stderr[-2000:])
    raw = np.loadtxt(data_path)
    # wrdata repeats the sweep value before every vector
    vgs, ident, gm, gds, cgg, vdsat, vth = (raw[:, 2 * i + 1] for i in range(7))
    keep = ident > 1e-12
    gm_id = np.where(keep, gm / np.where(keep, ident, 1), 0)
    table = np.column_stack([vgs, ident / WIDTH, gm_id, gm / np.maximum(gds, 1e-15),
                             gm / (2 * np.pi * np.maximum(np.abs(cgg), 1e-18)) / 1e9,
                             np.abs(vdsat), np.abs(vth)])
    table = table[keep]
    path = os.path.join(out_dir, corner, f"{device}_L{length:g}.csv")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    np.savetxt(path, table, delimiter=",", header=",".join(COLUMNS), comments="",
               fmt="%.6g")
    return corner, device, length, table


def summary_lines(results):
    lines = [f"{'corner':8s} {'device':14s} {'L':>5s} {'gm/ID':>6s} {'uA/um':>8s} "
             f"{'gm/gds':>7s} {'fT GHz':>7s} {'vgs':>6s}"]
    for corner, device, length, table in sorted(results, key=lambda r: r[:3]):
        peak = int(np.argmax(table[:, 2]))
        for target in (8, 12, 16, 20):
            # strong-inversion side of the peak, where leakage cannot fake gm/ID
            rows = np.nonzero(table[peak:, 2] <= target)[0]
            if table[peak, 2] < target or rows.size == 0:
                continue
            row = table[peak + rows[0]]
            lines.append(f"{corner:8s} {device:14s} {length:5g} {target:6d} "
                         f"{row[1]*1e6:8.3f} {row[3]:7.1f} {row[4]:7.2f} {row[0]:6.3f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    jobs = [(corner, device, length) for corner in CORNERS
            for device, info in DEVICES.items() for length in info["lengths"]]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: sweep(*job, args.out), jobs))
    lines = summary_lines(results)
    with open(os.path.join(args.out, "summary.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
