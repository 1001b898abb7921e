"""The trim table, trim/codes.spice: one code a die, indexed by the corner parameter die."""

import re
from pathlib import Path

TABLE = Path(__file__).with_name("codes.spice")
DIES = range(1, 6)
ENTRY = re.compile(r"die == (\d) \? (\d)")


def read_codes(path=TABLE):
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith(".param code")]
    if len(lines) != 1:
        raise ValueError(f"{path}: {len(lines)} .param code lines")
    codes = {int(die): int(code) for die, code in ENTRY.findall(lines[0])}
    if sorted(codes) != list(DIES) or not all(0 <= code <= 7 for code in codes.values()):
        raise ValueError(f"{path}: the table does not give a code from 0 to 7 for each of dies 1 to 5")
    return codes


def table_text(codes, notes):
    entries = " : ".join(f"die == {die} ? {codes[die]}" for die in DIES)
    lines = ["* Per-die trim codes, indexed by the corner parameter die",
             "* Written by `make trim` (trim/write_table.py) from the trim bench's picks. Do not edit by hand."]
    lines += [f"* {note}" for note in notes]
    lines.append(f".param code = {{{entries} : 0}}")
    return "\n".join(lines) + "\n"
