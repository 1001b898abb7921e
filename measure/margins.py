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
CODE_PINS = ("v(code0)", "v(code1)", "v(code2)")


def cell_names():
    return [f"xcol{c}.xcell{r}" for c in range(COLUMNS) for r in range(ROWS)]


def load(folder, name):
    path = Path(folder) / name
    return read_table(path), str(path)


def cell_node(table, cell, side, path):
    """v(xcol0.xcell3.q) on the schematic column, v(xcol0.xcell3_q) on the extracted one."""
    for name in (f"v({cell}.{side})", f"v({cell}_{side})"):
        if name in table:
            return table[name]
    raise SweepError(f"{path}: no column v({cell}.{side})")


def trim_code(table, path):
    """The code on the well bias's pins, read against half of VDD."""
    half = column(table, "v(vdd)", path)[0] / 2
    bits = [column(table, pin, path)[0] > half for pin in CODE_PINS]
    return sum(bit << k for k, bit in enumerate(bits))


def cell_margins(forced_q, path_q, forced_qb, path_qb, columns=range(COLUMNS)):
    """Signed read SNM (V) and write-trip current (A) of each cell of the given columns, from the
    tables of one pass, column by column.

    The butterfly is drawn from the N-curves. With Q forced, QB is set by its own half-cell alone,
    whose bitline is at VDD as in a read. The write-trip current is the worse of the two writes.
    """
    snm, current = [], []
    for c in columns:
        for r in range(ROWS):
            cell = f"xcol{c}.xcell{r}"
            q_of_q, qb_of_q = cell_node(forced_q, cell, "q", path_q), cell_node(forced_q, cell, "qb", path_q)
            qb_of_qb, q_of_qb = cell_node(forced_qb, cell, "qb", path_qb), cell_node(forced_qb, cell, "q", path_qb)
            snm.append(read_snm(q_of_q, qb_of_q, qb_of_qb, q_of_qb))
            current.append(min(
                write_trip_current(q_of_q, qb_of_q, column(forced_q, f"i(vmq{c}_{r})", path_q)),
                write_trip_current(qb_of_qb, q_of_qb, column(forced_qb, f"i(vmqb{c}_{r})", path_qb))))
    return np.array(snm), np.array(current)


def pass_margins(folder, suffix):
    """Margins of all 256 cells in one pass of the bench, with the pass's trim code."""
    forced_q, path_q = load(folder, f"ncurve_q_{suffix}.txt")
    forced_qb, path_qb = load(folder, f"ncurve_qb_{suffix}.txt")
    snm, current = cell_margins(forced_q, path_q, forced_qb, path_qb)
    return snm, current, trim_code(forced_q, path_q)


def figures(snm, current, tail):
    return [
        f"read_cell_sigma{tail} = {cell_sigma(snm):.4f}",
        f"write_cell_sigma{tail} = {cell_sigma(current):.4f}",
        f"read_snm_mean_mv{tail} = {1e3 * snm.mean():.2f}",
        f"read_snm_min_mv{tail} = {1e3 * snm.min():.2f}",
        f"write_current_mean_ua{tail} = {1e6 * current.mean():.3f}",
        f"write_current_min_ua{tail} = {1e6 * current.min():.3f}",
    ]


def report(folder):
    snm, current, code = pass_margins(folder, "trim")
    lines = figures(snm, current, "")

    # the deck runs no code-0 pass where the table's code is already 0
    if code != 0:
        snm, current, untrimmed_code = pass_margins(folder, "code0")
        if untrimmed_code != 0:
            raise SweepError(f"the code-0 pass ran at code {untrimmed_code}")
    lines += figures(snm, current, "_untrimmed")
    lines.append(f"untrimmed_same_as_trim = {int(code == 0)}")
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
