# =============================================================================
# cell_files.py     Header and schematic library files for bench tests
# =============================================================================

import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def library(folder, cells):
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as handle:
        for cell in cells:
            with open(os.path.join(ROOT, "spice", cell + ".spice")) as source:
                handle.write(source.read() + "\n")
    return path


def header(folder):
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write(".param vdd=1.8\n.param vddd=1.8\n")
    return path
