# =============================================================================
# tables.py     Named-column tables and printed figures of runs
# =============================================================================

import re

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)"
                    r"\s*$")


def load_columns(path, columns, least_rows):
    """Rows of a table whose first line names its columns, as wrdata writes
    it with wr_vecnames. The names must equal columns, and a short, ragged or
    non-finite table fails."""
    with open(path) as handle:
        names = handle.readline().split()
    if names != columns:
        raise ValueError(f"{path}: columns {' '.join(names)}, expected "
                         f"{' '.join(columns)}")
    raw = np.loadtxt(path, skiprows=1, ndmin=2)
    if raw.shape[1] != len(columns) or raw.shape[0] < least_rows:
        raise ValueError(f"{path}: unexpected shape {raw.shape}, expected "
                         f"{len(columns)} columns and {least_rows} rows or "
                         "more")
    if not np.all(np.isfinite(raw)):
        raise ValueError(f"{path}: a value is not finite")
    return raw


def printed(path):
    """Last value printed as name = number under each name in one log."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures
