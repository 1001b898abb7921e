"""Reads the trim bench's tables into the figures that the model's parameters are fitted from."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.margins import cell_margins, load, trim_code
from measure.sweeps import SweepError, column, read_table

from . import decks

ROWS = decks.ROWS


@dataclass(frozen=True)
class Cells:
    code: int
    vdd_mv: int
    read_snm_mv: np.ndarray       # one a cell
    write_current_ua: np.ndarray  # one a cell, the worse of its two writes
    vpw_mv: float


@dataclass(frozen=True)
class Periphery:
    code: int
    vdd_mv: int
    works: bool                   # both reads gave the stored bit before CLK fell at the macro's pin
    clk_wl_ns: float
    clk_dwl_ns: float
    dwl_trip_ns: float            # dummy word line to the replica's detector output, at half VDD
    trip_sae_ns: float
    sae_q_ns: float
    bitline_drop_ns: tuple        # word line at half VDD to the bitline 10 % of VDD down, each read


def cells(folder, code, vdd_mv):
    """Margins of the characterised column at one grid point, in mV and uA."""
    forced_q, path_q = load(folder, f"ncurve_q_{code}_{vdd_mv}.txt")
    forced_qb, path_qb = load(folder, f"ncurve_qb_{code}_{vdd_mv}.txt")
    if trim_code(forced_q, path_q) != code:
        raise SweepError(f"{path_q}: the pass ran at code {trim_code(forced_q, path_q)}, not {code}")
    snm, current = cell_margins(forced_q, path_q, forced_qb, path_qb, columns=(0,))
    vpw = column(forced_q, "v(vpw)", path_q)[0]
    return Cells(code, vdd_mv, 1e3 * snm, 1e6 * current, 1e3 * vpw)


def read_currents_ua(folder, code, vdd_mv):
    """Current that each access device feeds into its node held at 0 V, both sides of every cell."""
    currents = []
    for side in ("q", "qb"):
        path = Path(folder) / f"hold_{side}_{code}_{vdd_mv}.txt"
        table = read_table(path)
        currents += [-1e6 * column(table, f"i(vm{side}0_{row})", path)[-1] for row in range(ROWS)]
    return positive_currents(np.array(currents), f"hold tables at code {code}, {vdd_mv} mV")


def die_currents_ua(folder, code):
    """The same for every access device of the die's sixteen columns, at the corner's supply."""
    currents = []
    for side in ("q", "qb"):
        path = Path(folder) / f"currents_{side}_{code}.txt"
        table = read_table(path)
        currents += [-1e6 * column(table, f"i(vm{side}{c}_{row})", path)[-1]
                     for c in range(decks.COLUMNS) for row in range(ROWS)]
    return positive_currents(np.array(currents), f"die currents at code {code}")


def positive_currents(currents, where):
    if np.any(currents <= 0):
        raise SweepError(f"{where}: a held node draws no current from its bitline")
    return currents


def crossing(time, values, level, start, rising):
    """First time after start at which values cross level in the given direction, or None."""
    after = np.nonzero(time >= start)[0]
    if after.size < 2:
        return None
    t, v = time[after], values[after] - level
    hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0) if rising else (v[:-1] > 0) & (v[1:] <= 0))[0]
    if hits.size == 0:
        return None
    k = hits[0]
    return float(t[k] + (t[k + 1] - t[k]) * (-v[k]) / (v[k + 1] - v[k]))


# Index into read_currents_ua of the access device that each periphery read discharges through:
# cell 1's on the Q side, then cell 0's on the QB side.
READ_DEVICES = (1, ROWS + 0)


def periphery(folder, code, vdd_mv):
    path = Path(folder) / f"periphery_{code}_{vdd_mv}.txt"
    table = read_table(path)
    time = 1e9 * column(table, "time", path)
    half = vdd_mv / 2000
    failed = Periphery(code, vdd_mv, False, *[float("nan")] * 5, (float("nan"),) * 2)
    delays, drops = [], []

    # first read: word 1 holds 0, Q falls; second read: word 0 holds 1, Q rises
    # (the access devices of READ_DEVICES, in that order)
    signal = lambda name: column(table, name, path)
    for cycle, word_line, rising, bitline in ((0, "v(wl1)", False, "v(xcol0.bl)"), (1, "v(wl0)", True, "v(xcol0.blb)")):
        edge = decks.FIRST_EDGE_NS + decks.CYCLE_NS * cycle
        clk = crossing(time, signal("v(clk)"), half, edge - 1, True)
        fall = None if clk is None else crossing(time, signal("v(clk)"), half, clk, False)
        if fall is None:
            return failed
        wl = crossing(time, signal(word_line), half, clk, True)
        dwl = crossing(time, signal("v(dwl)"), half, clk, True)
        trip = crossing(time, signal("v(rep)"), half, clk, True)
        sae = crossing(time, signal("v(sae)"), half, clk, True)
        q = crossing(time, signal("v(q)"), half, clk, rising)
        drop = crossing(time, signal(bitline), 0.9 * 2 * half, clk, False)
        if None in (wl, dwl, trip, sae, q, drop) or max(wl, dwl, trip, sae, q, drop) > fall:
            return failed
        delays.append((wl - clk, dwl - clk, trip - dwl, sae - trip, q - sae))
        drops.append(drop - wl)
    worst = np.max(np.array(delays), axis=0)
    return Periphery(code, vdd_mv, True, *map(float, worst), tuple(drops))


OFFSET_LINE = re.compile(r"offset (\d+) (\S+) clipped (\S+)$")


def offsets_mv(log_text):
    """The sixteen offsets echoed by the offsets deck. A clipped or missing search is an error."""
    found = {}
    for line in log_text.splitlines():
        match = OFFSET_LINE.match(line.strip())
        if not match:
            continue
        column_number, value, clipped = int(match[1]), float(match[2]), float(match[3])
        if column_number in found or not np.isfinite(value):
            raise SweepError(f"offsets: bad line {line.strip()!r}")
        if clipped:
            raise SweepError(f"offsets: the search of column {column_number} never left one end of its bracket")
        found[column_number] = value
    if sorted(found) != list(range(decks.COLUMNS)):
        raise SweepError(f"offsets: {len(found)} of {decks.COLUMNS} columns printed")
    return np.array([found[c] for c in range(decks.COLUMNS)])


def macro_access_ns(folder, vdd_mv, name="macro"):
    """Worst CLK to Q over the sixteen bits of the macro deck's read, falling in the even columns
    and rising in the odd ones."""
    path = Path(folder) / f"{name}.txt"
    table = read_table(path)
    time = 1e9 * column(table, "time", path)
    half = vdd_mv / 2000
    vdd = vdd_mv / 1000

    # every Q must sit at a rail before the read, as the whole-macro benches require
    before = np.searchsorted(time, decks.FIRST_EDGE_NS - 0.5)
    for bit in range(decks.COLUMNS):
        level = column(table, f"v(q{bit})", path)[before]
        if min(level, vdd - level) > 0.1 * vdd:
            raise SweepError(f"{path}: Q{bit} is {level:.3f} V, off a rail, before the read")

    clk = crossing(time, column(table, "v(clk)", path), half, decks.FIRST_EDGE_NS - 1, True)
    if clk is None:
        raise SweepError(f"{path}: no CLK edge")
    fall = crossing(time, column(table, "v(clk)", path), half, clk, False) or time[-1]
    worst = 0.0
    for bit in range(decks.COLUMNS):
        q = crossing(time, column(table, f"v(q{bit})", path), half, clk, rising=bool(bit % 2))
        if q is None or q > fall:
            raise SweepError(f"{path}: Q{bit} does not switch before CLK falls or the run ends")
        worst = max(worst, q - clk)
    return worst
