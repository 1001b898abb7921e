import os
import sys
from pathlib import Path

import numpy as np

from . import patterns
from .patterns import BITS, STANDBY_AVERAGE_NS, STANDBY_SETTLE_NS, WORDS, fall_ns, rise_ns
from .sweeps import SweepError, column, read_table

NS = 1e-9
SLACK = 1e-15                # seconds: a window that ends on the last time point is inside the run
STROBE_BEFORE_RISE_NS = 1.0  # Q is sampled this long before the next CLK rise
RAIL_FRACTION = 0.1          # a Q pin further than this from a rail is not at a level
WORD_LINE_OFF = 0.2          # of VDD
PRECHARGE_ON = 0.8           # of VDD: PRE_N below this starts to turn the precharge on
GLITCH = 0.1                 # of VDD, on a word line that is not addressed


class Run:
    def __init__(self, table, path="table"):
        self.path = path
        self.time = column(table, "time", path)
        if np.any(np.diff(self.time) <= 0):
            raise SweepError(f"{path}: time does not rise")
        self.table = table
        self.vdd = float(np.median(column(table, "v(supply)", path)))
        if not self.vdd > 0:
            raise SweepError(f"{path}: no supply")

    def signal(self, name):
        return column(self.table, name, self.path)

    def at(self, name, time_ns):
        if not self.time[0] - SLACK <= time_ns * NS <= self.time[-1] + SLACK:
            raise SweepError(f"{self.path}: {time_ns} ns lies outside the run")
        return float(np.interp(time_ns * NS, self.time, self.signal(name)))

    def span(self, name, start_ns, stop_ns):
        if start_ns * NS < self.time[0] - SLACK or stop_ns * NS > self.time[-1] + SLACK:
            raise SweepError(f"{self.path}: {start_ns} to {stop_ns} ns lies outside the run")
        inside = (self.time >= start_ns * NS) & (self.time <= stop_ns * NS)
        times = np.concatenate([[start_ns * NS], self.time[inside], [stop_ns * NS]])
        values = np.interp(times, self.time, self.signal(name))
        return times, values

    def crossing(self, name, start_ns, stop_ns, level, falling):
        """First time in ns that the signal passes level in the given direction."""
        times, values = self.span(name, start_ns, stop_ns)
        above = values > level
        edges = np.nonzero(above[:-1] & ~above[1:])[0] if falling else np.nonzero(~above[:-1] & above[1:])[0]
        if edges.size == 0:
            return None
        k = edges[0]
        fraction = (level - values[k]) / (values[k + 1] - values[k])
        return (times[k] + fraction * (times[k + 1] - times[k])) / NS


def bits_of(run, time_ns):
    """Logic level of each Q pin, and how many are not within RAIL_FRACTION of a rail."""
    levels, off_rail = 0, 0
    for bit in range(BITS):
        value = run.at(f"v(q{bit})", time_ns)
        if value > run.vdd / 2:
            levels |= 1 << bit
        if min(value, run.vdd - value) > RAIL_FRACTION * run.vdd:
            off_rail += 1
    return levels, off_rail


def check_data(run, before, window):
    """Wrong read bits, Q changes and SAE pulses in write cycles, and Q pins off a rail at the window."""
    cycles = before + window
    start = len(before)
    wrong = q_changes = sae_pulses = 0
    for n, cycle in enumerate(cycles):
        end = rise_ns(n + 1)
        if cycle.write:
            _, sae = run.span("v(xdut.sae)", rise_ns(n), end)
            sae_pulses += int(np.max(sae) > run.vdd / 2)
            if n >= start:
                for bit in range(BITS):
                    _, q = run.span(f"v(q{bit})", rise_ns(n), end)
                    high = q > run.vdd / 2
                    q_changes += int(np.any(high != high[0]))
        else:
            got, _ = bits_of(run, end - STROBE_BEFORE_RISE_NS)
            wrong += bin(got ^ cycle.data).count("1")
    _, off_rail = bits_of(run, rise_ns(start))
    return {"wrong_bits": wrong, "q_changes_in_writes": q_changes,
            "sae_pulses_in_writes": sae_pulses, "q_off_rail": off_rail}


def word_line_timing(run, cycles):
    """Smallest gap from the addressed word line off to precharge on, and glitches on the others."""
    gaps, glitches = [], 0
    for n, cycle in enumerate(cycles):
        line = f"v(xdut.wl{cycle.address})"
        # a read's word line is cut by SAE well before CLK falls, a write's follows CLK
        off = run.crossing(line, rise_ns(n), rise_ns(n + 1), WORD_LINE_OFF * run.vdd, falling=True)
        on = run.crossing("v(xdut.pre_n)", fall_ns(n), rise_ns(n + 1), PRECHARGE_ON * run.vdd, falling=True)
        if off is None or on is None:
            raise SweepError(f"{run.path}: cycle {n} has no word-line fall or no precharge edge")
        gaps.append(on - off)
        for other in range(WORDS):
            if other != cycle.address:
                _, values = run.span(f"v(xdut.wl{other})", rise_ns(n), rise_ns(n + 1))
                glitches += int(np.max(values) > GLITCH * run.vdd)
    return min(gaps), glitches


def well_dip(run, before, window):
    """Lowest VPW in the window's write cycles, and its drop from VPW as the window starts."""
    start = len(before)
    reference = run.at("v(xdut.vpw)", rise_ns(start))
    lowest = min(np.min(run.span("v(xdut.vpw)", rise_ns(n), rise_ns(n + 1))[1])
                 for n, cycle in enumerate(before + window) if n >= start and cycle.write)
    return lowest, reference - lowest


def well_peak(run):
    """Highest VPW over the whole run."""
    return float(np.max(run.signal("v(xdut.vpw)")))


def average_current(run, start_ns, stop_ns):
    times, current = run.span("i(vsupply)", start_ns, stop_ns)
    return -np.trapezoid(current, times) / ((stop_ns - start_ns) * NS)


def access_time(run, before, window):
    """Worst CLK-to-Q over every bit that changes in the window's reads."""
    worst = None
    previous, _ = bits_of(run, rise_ns(len(before)))
    for n, cycle in enumerate(before + window):
        if n < len(before) or cycle.write:
            continue
        clock = run.crossing("v(clk)", rise_ns(n) - 1.0, fall_ns(n), run.vdd / 2, falling=False)
        if clock is None:
            raise SweepError(f"{run.path}: no CLK edge in cycle {n}")
        for bit in range(BITS):
            old, new = (previous >> bit) & 1, (cycle.data >> bit) & 1
            if old == new:
                continue
            edge = run.crossing(f"v(q{bit})", clock, rise_ns(n + 1), run.vdd / 2, falling=bool(old))
            if edge is None:
                raise SweepError(f"{run.path}: Q{bit} never switches in cycle {n}")
            worst = max(worst or 0.0, edge - clock)
        previous = cycle.data
    if worst is None:
        raise SweepError(f"{run.path}: no Q edge to time")
    return worst


def report(bench, folder):
    path = Path(folder) / "macro.txt"
    run = Run(read_table(path), str(path))
    before, window = patterns.PATTERNS[bench]()
    cycles = before + window
    lines = []
    if bench in ("checkerboard", "march"):
        data = check_data(run, before, window)
        errors = sum(data.values())
        lines.append(f"bit_errors = {errors}")
        lines += [f"{name} = {value}" for name, value in data.items()]
        gap, glitches = word_line_timing(run, cycles)
        lowest, dip = well_dip(run, before, window)
        lines += [f"precharge_gap_ns = {gap:.4f}", f"word_line_glitches = {glitches}",
                  f"vpw_write_min_mv = {1e3 * lowest:.2f}", f"vpw_dip_mv = {1e3 * dip:.2f}"]
        if bench == "checkerboard":
            lines.append(f"vpw_peak_mv = {1e3 * well_peak(run):.2f}")
    elif bench == "access":
        _, off_rail = bits_of(run, rise_ns(len(before)))
        lines += [f"access_ns = {access_time(run, before, window):.4f}", f"q_off_rail = {off_rail}"]
    elif bench == "current":
        start, stop = rise_ns(len(before)), rise_ns(len(cycles))
        _, off_rail = bits_of(run, start)
        inside = np.count_nonzero((run.time >= start * NS) & (run.time <= stop * NS))
        lines += [f"supply_current_ua = {1e6 * average_current(run, start, stop):.4f}",
                  f"q_off_rail = {off_rail}",
                  f"points_per_cycle = {inside / len(window):.1f}"]
    elif bench == "standby":
        start = rise_ns(len(cycles)) + STANDBY_SETTLE_NS
        _, off_rail = bits_of(run, rise_ns(len(cycles)))
        leakage = average_current(run, start, start + STANDBY_AVERAGE_NS)
        lines += [f"leakage_per_bit_na = {1e9 * leakage / (WORDS * BITS):.4f}", f"q_off_rail = {off_rail}"]
    else:
        raise SweepError(f"no bench {bench}")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.readcheck BENCH", file=sys.stderr)
        return 2
    try:
        lines = report(argv[1], os.environ.get("SIGNOFF_DIR", "."))
    except SweepError as error:
        print(f"readcheck: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
