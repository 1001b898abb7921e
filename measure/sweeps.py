import numpy as np


class SweepError(ValueError):
    """A table that is missing, empty or not what the bench should have written."""


def read_table(path):
    """Return {name: column} from a table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise SweepError(f"{path}: fewer than two rows of data")

    names = lines[0].split()
    if len(set(names)) != len(names):
        raise SweepError(f"{path}: repeated column names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SweepError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SweepError(f"{path}:{number}: a field is not a number") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name, path="table"):
    try:
        return table[name]
    except KeyError:
        raise SweepError(f"{path}: no column {name}") from None
