import os
import sys
from pathlib import Path

import numpy as np

from .butterfly import read_snm
from .ncurve import write_trip_current
from .stats import cell_sigma
from .sweeps import SweepError, column, read_table

COLUMNS = 16
ROWS = 16


def cell_names():
    return [f"xcol{c}.xcell{r}" for c in range(COLUMNS) for r in range(ROWS)]


def load(folder, name):
    path = Path(folder) / name
    return read_table(path), str(path)


def read_margins(folder, suffix):
    """Signed read SNM of each cell, in volts."""
    forced_q, path_q = load(folder, f"butterfly_q_{suffix}.txt")
    forced_qb, path_qb = load(folder, f"butterfly_qb_{suffix}.txt")
    margins = []
    for cell in cell_names():
        margins.append(read_snm(
            column(forced_q, f"v({cell}.q)", path_q), column(forced_q, f"v({cell}.qb)", path_q),
            column(forced_qb, f"v({cell}.qb)", path_qb), column(forced_qb, f"v({cell}.q)", path_qb)))
    return np.array(margins)


def write_margins(folder, suffix):
    """Write-trip current of each cell, the worse of its two writes, in amperes."""
    sides = []
    for forced, free in (("q", "qb"), ("qb", "q")):
        table, path = load(folder, f"ncurve_{forced}_{suffix}.txt")
        side = []
        for number, cell in enumerate(cell_names()):
            c, r = divmod(number, ROWS)
            side.append(write_trip_current(
                column(table, f"v({cell}.{forced})", path),
                column(table, f"v({cell}.{free})", path),
                column(table, f"i(vm{forced}{c}_{r})", path)))
        sides.append(side)
    return np.minimum(*np.array(sides))


def report(folder):
    lines = []
    for suffix, tail in (("trim", ""), ("code0", "_untrimmed")):
        snm = read_margins(folder, suffix)
        current = write_margins(folder, suffix)
        lines += [
            f"read_cell_sigma{tail} = {cell_sigma(snm):.4f}",
            f"write_cell_sigma{tail} = {cell_sigma(current):.4f}",
            f"read_snm_mean_mv{tail} = {1e3 * snm.mean():.2f}",
            f"read_snm_min_mv{tail} = {1e3 * snm.min():.2f}",
            f"write_current_mean_ua{tail} = {1e6 * current.mean():.3f}",
            f"write_current_min_ua{tail} = {1e6 * current.min():.3f}",
        ]
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines = report(folder)
    except SweepError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
