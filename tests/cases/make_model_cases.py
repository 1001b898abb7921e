"""Writes the model's parameter files in this folder. Run from anywhere; the files are committed beside it."""

from pathlib import Path

HERE = Path(__file__).parent
SUPPLIES = ("1.95", "1.80", "1.60")
CODES = range(8)

# ss figures at 1.6 V: the split is 8 uA x 1.04 ns / 25 fF = 333 mV
PERIPHERY = {"1.95": (0.40, 1.20, 0.80, 12.0, 24.0),
             "1.80": (0.45, 1.35, 0.90, 10.0, 24.5),
             "1.60": (0.51, 1.55, 1.03, 8.0, 25.0)}
CELL = (200.0, 10.0, 30.0, 2.0)
OFFSETS = (3.1, -2.4, 0.8, -6.5, 4.2, -1.7, 5.9, -0.3, 2.6, -4.8, 1.1, -3.3, 6.0, -5.2, 0.4, -2.0)


def records(periphery=None, cells=None, offsets=None, supplies=SUPPLIES):
    """The record lines of a passing die, with some supplies, cells or columns replaced."""
    periphery, cells, offsets = periphery or {}, cells or {}, offsets or {}
    lines = [f"supply {vdd} " + " ".join(f"{value:g}" for value in periphery.get(vdd, PERIPHERY[vdd]))
             for vdd in supplies]
    lines.append("")
    lines += [f"cell {code} {vdd} " + " ".join(f"{value:g}" for value in cells.get(code, CELL))
              for code in CODES for vdd in supplies]
    lines.append("")
    lines += [f"offset {column} {offsets.get(column, offset):g}" for column, offset in enumerate(OFFSETS)]
    return lines


def write(name, lines):
    text = "# written by make_model_cases.py\n" + "\n".join(lines) + "\n"
    (HERE / name).write_text(text)


def replace(lines, old, new):
    index = lines.index(old)
    return lines[:index] + new + lines[index + 1:]


def main():
    passing = records()
    write("model_pass.txt", passing)
    write("model_access.txt", records(supplies=("1.60",)))

    # one failing part each
    write("model_read_flip.txt", records(cells={3: (-20.0, 1.0, 30.0, 2.0)}))
    write("model_write_stuck.txt", records(cells={6: (200.0, 10.0, -5.0, 0.5)}))
    write("model_sense_offset.txt", records(offsets={5: 500.0}))

    # 1.80 V lands on the falling edge exactly, 1.60 V is 1 ps late, and the periphery is dead at 1.95 V
    write("model_slow_access.txt", records(periphery={"1.95": (1e9, 1e9, 1e9, 12.0, 24.0),
                                                      "1.80": (0.45, 20.0, 5.0, 10.0, 24.5),
                                                      "1.60": (0.51, 20.0, 5.001, 8.0, 25.0)}))

    # wide spread: code 1 and 2 fail some reads, code 4 some writes, code 5 fails one cell in six
    write("model_spread.txt", records(cells={1: (30.0, 20.0, 30.0, 2.0),
                                             2: (20.0, 20.0, 30.0, 2.0),
                                             4: (200.0, 10.0, 3.0, 2.0),
                                             5: (15.0, 15.0, 30.0, 2.0)}))

    # each must be refused
    write("model_missing_cell.txt", [line for line in passing if line != "cell 5 1.80 200 10 30 2"])
    write("model_missing_offset.txt", [line for line in passing if line != "offset 15 -2"])
    write("model_garbled_letter.txt", replace(passing, "cell 7 1.95 200 10 30 2", ["cell 7 1.95 200 1O 30 2"]))
    write("model_garbled_nan.txt", replace(passing, "supply 1.95 0.4 1.2 0.8 12 24", ["supply 1.95 0.4 nan 0.8 12 24"]))
    write("model_garbled_fields.txt", replace(passing, "supply 1.80 0.45 1.35 0.9 10 24.5",
                                              ["supply 1.80 0.45 1.35 0.9 10"]))
    write("model_garbled_record.txt", replace(passing, "offset 3 -6.5", ["ofset 3 -6.5"]))
    write("model_repeated_cell.txt", replace(passing, "cell 2 1.60 200 10 30 2",
                                             ["cell 2 1.60 200 10 30 2", "cell 2 1.6 210 10 30 2"]))
    write("model_repeated_offset.txt", replace(passing, "offset 9 -4.8", ["offset 9 -4.8", "offset 9 4.8"]))


if __name__ == "__main__":
    main()
