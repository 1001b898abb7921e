"""Rewrites trim/codes.spice from the picks of the trim bench's runs (make trim)."""

import re
import sys
from pathlib import Path

from .table import DIES, TABLE, table_text

CORNERS = {"tt": 1, "ss": 2, "ff": 3, "sf": 4, "fs": 5}
PICK = re.compile(r"^pick = (\S+)$", re.M)


def picks(runs):
    """{die: [pick of each sample]} from the command logs under runs/<corner>/spec/trim/<corner>_sample_<n>/."""
    found = {die: [] for die in DIES}
    for log in sorted(Path(runs).glob("*/spec/trim/*_sample_*/command.log")):
        corner = log.parent.name.split("_sample_")[0]
        values = PICK.findall(log.read_text())
        if corner not in CORNERS or len(values) != 1:
            raise ValueError(f"{log}: expected one pick line of a known corner")
        if values[0] == "1e9":
            raise ValueError(f"{log}: no code passed, so the die has no pick")
        found[CORNERS[corner]].append(int(values[0]))
    missing = [die for die, values in found.items() if not values]
    if missing:
        raise ValueError(f"no trim run for dies {missing}")
    return found


def spread(runs):
    """How often a sample's pick differs from the most common pick at its corner."""
    found = picks(runs)
    lines = []
    for corner, die in CORNERS.items():
        values = found[die]
        common = max(set(values), key=lambda code: (values.count(code), -code))
        moved = sum(value != common for value in values)
        lines.append(f"{corner}: picks {' '.join(map(str, values))}; {moved} of {len(values)} differ from code {common}")
    print("\n".join(lines))
    return 0


def table_code(values):
    """The code whose largest distance to any sample's pick is smallest, the lower on a tie, so that the
    table stays within one code of each sample where it can (picks 1 and 3 give 2)."""
    return min(range(8), key=lambda code: (max(abs(code - value) for value in values), code))


def main(runs):
    found = picks(runs)
    codes = {die: table_code(values) for die, values in found.items()}
    notes = [f"die {die}: picks {' '.join(map(str, found[die]))}, table {codes[die]}" for die in DIES]
    TABLE.write_text(table_text(codes, notes))
    print(TABLE.read_text(), end="")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["--spread"]:
        sys.exit(spread(sys.argv[2]))
    sys.exit(main(sys.argv[1]))
