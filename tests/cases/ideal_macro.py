# An ideal macro's waveforms for the read-data checker, built as piecewise-linear signals
# on a 0.05 ns grid. Each argument plants one known departure from ideal behaviour.
import numpy as np

from measure.patterns import BITS, WORDS, fall_ns, rise_ns

VDD = 1.8
RAMP_NS = 0.2
STEP_NS = 0.05


def ramp(grid, edges, start):
    """A signal at level start that moves to each (time_ns, level) over RAMP_NS."""
    times, values, level = [grid[0]], [start], start
    for time, new in sorted(edges):
        times += [time, time + RAMP_NS]
        values += [level, new]
        level = new
    times.append(grid[-1])
    values.append(level)
    return np.interp(grid, times, values)


def table(before, window, wrong=None, write_flip=None, write_sense=None, gaps=None,
          dip=None, current_ua=30.0, q_start=None, glitch=None, access_ns=2.0):
    """wrong=(cycle, bit) reads the bit inverted; write_flip=(cycle, bit) toggles Q in a write;
    write_sense=cycle pulses SAE in a write; gaps={cycle: ns} sets word line off to precharge on;
    dip=(cycle, volts) dips VPW; q_start=volts leaves Q0 there until the first read;
    glitch=(cycle, word) pulses an unaddressed word line."""
    cycles = before + window
    stop = rise_ns(len(cycles)) + 1.0
    grid = np.arange(0.0, stop, STEP_NS)
    gaps = gaps or {}
    clock, sense, precharge, vpw = [], [], [], []
    lines = {k: [] for k in range(WORDS)}
    q_edges = {bit: [] for bit in range(BITS)}
    q_level = 0
    for n, cycle in enumerate(cycles):
        up, down = rise_ns(n), fall_ns(n)
        clock += [(up, VDD), (down, 0.0)]
        lines[cycle.address] += [(up + 1.0, VDD), (down + 1.0, 0.0)]
        # the word line passes 0.2 VDD 0.16 ns into its fall, PRE_N passes 0.8 VDD 0.04 ns into its
        pre_fall = down + 1.16 + gaps.get(n, 1.0) - 0.04
        precharge += [(up + 0.5, VDD), (pre_fall, 0.0)]
        if not cycle.write or write_sense == n:
            sense += [(up + 1.5, VDD), (down + 0.5, 0.0)]
        if not cycle.write:
            data = cycle.data
            if wrong and wrong[0] == n:
                data ^= 1 << wrong[1]
            for bit in range(BITS):
                if (data ^ q_level) >> bit & 1:
                    q_edges[bit].append((up + access_ns, VDD * (data >> bit & 1)))
            q_level = data
        if write_flip and write_flip[0] == n:
            bit = write_flip[1]
            q_edges[bit] += [(up + 3.0, VDD * (1 - (q_level >> bit & 1))), (up + 6.0, VDD * (q_level >> bit & 1))]
        if dip and dip[0] == n:
            vpw += [(up + 2.0, 0.1 - dip[1]), (up + 4.0, 0.1)]
        if glitch and glitch[0] == n:
            lines[glitch[1]] += [(up + 0.3, 0.3 * VDD), (up + 0.6, 0.0)]

    signals = {"time": grid * 1e-9,
               "v(supply)": np.full_like(grid, VDD), "v(vdd)": np.full_like(grid, VDD - 0.01),
               "i(vsupply)": np.full_like(grid, -current_ua * 1e-6),
               "v(clk)": ramp(grid, clock, 0.0), "v(we)": np.zeros_like(grid),
               "v(xdut.sae)": ramp(grid, sense, 0.0), "v(xdut.vpw)": ramp(grid, vpw, 0.1),
               "v(xdut.pre_n)": ramp(grid, precharge, 0.0)}
    for bit in range(BITS):
        start = q_start if (q_start is not None and bit == 0) else 0.0
        edges = q_edges[bit]
        if q_start is not None and bit == 0:
            first_read = next(rise_ns(n) for n, c in enumerate(cycles) if not c.write)
            if not edges or edges[0][0] > first_read + access_ns:
                edges = [(first_read + access_ns, 0.0)] + edges
        signals[f"v(q{bit})"] = ramp(grid, edges, start)
    for k in range(WORDS):
        signals[f"v(xdut.wl{k})"] = ramp(grid, lines[k], 0.0)
    return signals
