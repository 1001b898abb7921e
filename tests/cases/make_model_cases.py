"""Writes the model's parameter files in this folder. Run from anywhere; the files are committed beside it."""

import math
from pathlib import Path

HERE = Path(__file__).parent
SUPPLIES = ("1.95", "1.80", "1.60")
CODES = range(8)

# CLK_WL CLK_DWL DWL_TRIP TRIP_SAE SAE_Q BITLINE_FF READ_LOG_MEAN READ_LOG_SIGMA, the same at every code.
# ss figures at 1.6 V: the word line is on for 0.52 + 0.78 + 0.21 - 0.47 = 1.04 ns when SAE fires,
# so the split is 8 uA x 1.04 ns / 25 fF = 333 mV, and access is 0.52 + 0.78 + 0.21 + 1.03 = 2.54 ns.
PERIPHERY = {"1.95": (0.37, 0.40, 0.60, 0.17, 0.80, 24.0, math.log(12.0), 0.0),
             "1.80": (0.42, 0.45, 0.68, 0.19, 0.90, 24.5, math.log(10.0), 0.0),
             "1.60": (0.47, 0.52, 0.78, 0.21, 1.03, 25.0, math.log(8.0), 0.0)}
CELL = (200.0, 10.0, 30.0, 2.0)
OFFSETS = (3.1, -2.4, 0.8, -6.5, 4.2, -1.7, 5.9, -0.3, 2.6, -4.8, 1.1, -3.3, 6.0, -5.2, 0.4, -2.0)
DEAD = (1e9, 1e9, 1e9, 1e9, 1e9)


def fields(values):
    return " ".join("1e9" if value == 1e9 else f"{value:.12g}" for value in values)


def records(periphery=None, cells=None, offsets=None, supplies=SUPPLIES):
    """The record lines of a passing die, with some points, cells or columns replaced. periphery is
    keyed by supply or by (code, supply), cells by code or by (code, supply)."""
    periphery, cells, offsets = periphery or {}, cells or {}, offsets or {}

    def read_path(code, vdd):
        if (code, vdd) in periphery:
            return periphery[code, vdd]
        return periphery[vdd] if vdd in periphery else PERIPHERY[vdd]

    def cell(code, vdd):
        return cells.get((code, vdd), cells.get(code, CELL))

    lines = [f"supply {code} {vdd} {fields(read_path(code, vdd))}" for code in CODES for vdd in supplies]
    lines.append("")
    lines += [f"cell {code} {vdd} {fields(cell(code, vdd))}" for code in CODES for vdd in supplies]
    lines.append("")
    lines += [f"offset {column} {fields([offsets.get(column, offset)])}" for column, offset in enumerate(OFFSETS)]
    return lines


def text(lines):
    return "# written by make_model_cases.py\n" + "\n".join(lines) + "\n"


def write(name, lines):
    (HERE / name).write_text(text(lines))


def main():
    write("model_pass.txt", records())
    write("model_access.txt", records(supplies=("1.60",)))

    # one failing part each
    write("model_read_flip.txt", records(cells={3: (-20.0, 1.0, 30.0, 2.0)}))
    write("model_write_stuck.txt", records(cells={6: (200.0, 10.0, -5.0, 0.5)}))
    write("model_sense_offset.txt", records(offsets={5: 500.0}))

    # 1.80 V lands on the falling edge exactly, 1.60 V is 1 ps late, and the periphery is dead at
    # 1.95 V; at 1.80 V the replica of code 5 alone never trips
    slow_180 = (0.45, 0.50, 19.0, 0.50, 5.0, 24.5, math.log(10.0), 0.0)
    write("model_slow_access.txt", records(periphery={
        "1.95": DEAD + (24.0, math.log(12.0), 0.0),
        "1.80": slow_180,
        (5, "1.80"): slow_180[:2] + (1e9,) + slow_180[3:],
        "1.60": (0.51, 0.50, 19.0, 0.50, 5.001, 25.0, math.log(8.0), 0.0)}))

    # wide spread: code 1 and 2 fail some reads, code 4 some writes, code 5 fails one cell in six
    write("model_spread.txt", records(cells={1: (30.0, 20.0, 30.0, 2.0),
                                             2: (20.0, 20.0, 30.0, 2.0),
                                             4: (200.0, 10.0, 3.0, 2.0),
                                             5: (15.0, 15.0, 30.0, 2.0)}))

    # known answer at code 4, 1.20 V: a split of 1 uA x 1.25 ns / 5 fF = 250 mV, every write failing,
    # and columns 3 and 12 with offsets of -200 and -300 mV
    write("model_known_answer.txt", records(
        periphery={"1.20": (0.50, 0.50, 1.00, 0.25, 1.50, 5.0, 0.0, 0.0)},
        cells={4: (200.0, 10.0, -5.0, 0.0)},
        offsets={3: -200.0, 12: -300.0},
        supplies=("1.20",)))


if __name__ == "__main__":
    main()
