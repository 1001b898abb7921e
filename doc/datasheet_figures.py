#!/usr/bin/env python3
# Writes the figure table of doc/datasheet.md, between its two marker lines, from signoff's values.csv. Usage:
#   python3 doc/datasheet_figures.py RUN_NAME MACRO_VALUES_CSV COLUMN_VALUES_CSV ARRAY_VALUES_CSV
import csv
import sys
from collections import defaultdict
from pathlib import Path

DATASHEET = Path(__file__).resolve().with_name("datasheet.md")
BEGIN = "<!-- figures: written by doc/datasheet_figures.py -->"
END = "<!-- end of figures -->"
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# ROWS
# name in values.csv, words for the table, unit, what the figure is simulated on
ROWS = (
    ("read_cell_sigma", "Read cell sigma at the table's code", "", "256 extracted cells"),
    ("write_cell_sigma", "Write cell sigma at the table's code", "", "256 extracted cells"),
    ("read_cell_sigma_untrimmed", "Read cell sigma at code 0", "", "256 extracted cells"),
    ("write_cell_sigma_untrimmed", "Write cell sigma at code 0", "", "256 extracted cells"),
    ("read_cell_sigma_at_pick", "Read cell sigma at the trim routine's pick", "", "256 extracted cells"),
    ("write_cell_sigma_at_pick", "Write cell sigma at the trim routine's pick", "", "256 extracted cells"),
    ("trim_confirmed", "Table's code less the pick", "", "model"),
    ("vmin_model", "Lowest passing supply at the pick", "V", "model"),
    ("model_access", "Model's access against the whole macro's", "%", "model, and macro with extracted array"),
    ("weakest_split", "Split at SAE of the die's weakest cell, table's code", "mV", "512 extracted access devices, read cycles"),
    ("sense_offset_sigma", "Sense-amplifier offset sigma, 30 dies", "mV", "extracted column"),
    ("offset_hysteresis", "Offset hysteresis, worst of 30 dies", "mV", "extracted column"),
    ("read_access", "Read access, CLK to Q", "ns", "macro, extracted array"),
    ("retention_leakage", "Retention leakage per bit, code 0", "nA", "macro, extracted array"),
    ("supply_current", "Supply current, write and read at 20 MHz", "uA", "macro, extracted array"),
    ("supply_current_code7", "Supply current at code 7", "uA", "macro, extracted array"),
    ("replica_tracking", "Replica's trip delay at code 7 over code 0", "", "decoder, replica and well bias"),
    ("checkerboard", "Checkerboard and inverse, bit errors", "", "macro, extracted array"),
    ("vmin_transistors", "Checkerboard at 1.4 V, bit errors", "", "macro, extracted array"),
    ("march_c", "March C-, bit errors", "", "macro, extracted array"),
    ("precharge_gap", "Word line off to precharge on", "ns", "macro, extracted array"),
    ("vpw_dip", "Well dip during writes", "mV", "macro, extracted array"),
    ("vpw_top", "VPW at code 7", "mV", "well bias, extracted array"),
    ("vpw_step_error", "Largest VPW error, codes 0 to 7", "mV", "well bias, extracted array"),
    ("vpw_step_error_09", "Largest VPW error at 0.9 V", "mV", "well bias, extracted array"),
    ("column_read_write", "One column written and read back, bit errors", "", "one extracted column"),
    ("array_read_write", "Array written and read back, bit errors", "", "extracted array"),
)


def values(paths):
    found = defaultdict(dict)
    for path in paths:
        with open(path) as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split()[0].rstrip(",")
                if corner not in CORNERS:
                    continue
                found[record["row"]].setdefault(corner, []).append(float(record["value"]))
    return found


def cell(numbers):
    if not numbers:
        return ""
    text = [f"{value:.4g}" for value in numbers]
    if len(numbers) > 2:
        return f"{min(numbers):.4g} to {max(numbers):.4g}"
    return " / ".join(text)


def table(run_name, paths):
    found = values(paths)
    lines = [BEGIN, "", f"Every figure below comes from {run_name}. Two numbers are the two dies of a corner.", "",
             "| Figure | Unit | Simulated on | " + " | ".join(CORNERS) + " |",
             "|---|---|---|" + "---|" * len(CORNERS)]
    for name, words, unit, source in ROWS:
        if name not in found:
            raise SystemExit(f"datasheet: no row {name} in the values")
        cells = [cell(found[name].get(corner, [])) for corner in CORNERS]
        lines.append(f"| {words} | {unit} | {source} | " + " | ".join(cells) + " |")
    lines += ["", END]
    return "\n".join(lines)


def main(run_name, *paths):
    text = DATASHEET.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise SystemExit("datasheet: the marker lines must appear once each")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    DATASHEET.write_text(head + table(run_name, paths) + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
