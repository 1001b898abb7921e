"""Writes the known-answer tables in this folder. Run from anywhere; the tables are committed beside it."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VDD = 1.8
EDGE = 1e-4  # width of an ideal inverter's step


def write(name, columns):
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    text = " ".join(f"{n:>16}" for n in names) + "\n"
    text += "\n".join(" ".join(f"{value:16.9e}" for value in row) for row in rows) + "\n"
    (HERE / name).write_text(text)


def step_curve(trip, high, low):
    """An inverter that switches from high to low at trip, sampled on a grid that holds the step."""
    grid = np.unique(np.concatenate([np.linspace(0.0, VDD, 181), [trip - EDGE, trip + EDGE]]))
    return grid, np.where(grid < trip, high, low)


def butterfly(name, trip_first, trip_second, low_first=0.0, low_second=0.0):
    """First inverter: QB from forced Q. Second inverter: Q from forced QB."""
    q, qb = step_curve(trip_first, VDD, low_first)
    write(f"{name}_q.txt", {"v-sweep": q / VDD, "v(q)": q, "v(qb)": qb})
    qb, q = step_curve(trip_second, VDD, low_second)
    write(f"{name}_qb.txt", {"v-sweep": qb / VDD, "v(qb)": qb, "v(q)": q})


def ncurve(name, trip, minimum_at, minimum, after_trip_drop=0.0):
    """A falling node with a parabolic current whose least value before trip is known."""
    node = np.linspace(VDD, 0.0, 361)
    current = minimum + 40e-6 * (node - minimum_at) ** 2
    current = np.where(node < trip, current - after_trip_drop, current)
    other = np.where(node > trip, 0.05, VDD - 0.05 * node)
    write(name, {"v-sweep": node / VDD, "v(node)": node, "v(other)": other, "i(vm)": current})


if __name__ == "__main__":
    # lobe with Q low is the smaller one: 0.6 V against 0.9 V
    butterfly("butterfly_low_small", 0.6, 0.9)
    # the mirror image: lobe with Q high is the smaller one
    butterfly("butterfly_high_small", 1.2, 0.9)
    # read disturb lifts the first inverter's low level to 0.5 V above the second's trip at 0.3 V: closed lobe
    butterfly("butterfly_closed", 0.9, 0.3, low_first=0.5)
    # writable: least current 12 uA at 0.9 V, trip at 0.7 V, a lower current after the trip that must be ignored
    ncurve("ncurve_writable.txt", trip=0.7025, minimum_at=0.9, minimum=12e-6, after_trip_drop=30e-6)
    # not writable: the current goes negative before the trip
    ncurve("ncurve_stuck.txt", trip=0.5025, minimum_at=0.9, minimum=-8e-6)
