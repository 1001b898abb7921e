# An ideal array's waveforms for the array checker, piecewise linear on a 0.05 ns grid.
# Each argument plants one known departure from ideal behaviour.
import numpy as np

from measure.arraycheck import CYCLES
from measure.patterns import BITS, fall_ns, rise_ns
from cases.ideal_macro import STEP_NS, VDD, ramp


def table(wrong=None, write_flip=None, write_sense=None, q_level=None, stuck_we=False, line_swap=None,
          data_flip=None):
    """wrong=(cycle, bit) reads the bit inverted; write_flip=(cycle, bit) toggles Q in a write and back;
    write_sense=cycle pulses SAE in a write; q_level=(cycle, bit, volts) leaves Q there from that read on;
    stuck_we holds WE low; line_swap=cycle raises the other word line; data_flip=(cycle, bit) drives
    the wrong level on that D pin in a write."""
    stop = rise_ns(len(CYCLES)) + 1.0
    grid = np.arange(0.0, stop, STEP_NS)
    clock, write, sense, precharge = [], [], [], []
    lines = {0: [], 15: []}
    data = {bit: [] for bit in range(BITS)}
    q_edges = {bit: [] for bit in range(BITS)}
    held = 0
    for n, (is_write, line, word) in enumerate(CYCLES):
        up, down = rise_ns(n), fall_ns(n)
        clock += [(up, VDD), (down, 0.0)]
        write.append((down - 50.0 if n else 0.0, VDD * (is_write and not stuck_we)))
        addressed = 15 - line if line_swap == n else line
        # SAE cuts a read's word line; a write's lasts until CLK falls
        lines[addressed] += [(up + 0.5, VDD), (down + 0.5 if is_write else up + 1.5, 0.0)]
        precharge += [(up + 0.3, VDD), (down + 0.9, 0.0)]
        if not is_write or write_sense == n:
            sense += [(up + 1.2, VDD), (down + 0.3, 0.0)]
        if is_write:
            driven = word ^ (1 << data_flip[1]) if data_flip and data_flip[0] == n else word
            for bit in range(BITS):
                data[bit].append((up - 1.0, VDD * (driven >> bit & 1)))
        else:
            read = 0 if word is None else word
            if wrong and wrong[0] == n:
                read ^= 1 << wrong[1]
            for bit in range(BITS):
                new = VDD * (read >> bit & 1)
                if q_level and q_level[:2] == (n, bit):
                    new = q_level[2]
                q_edges[bit].append((up + 2.0, new))
            held = read
        if write_flip and write_flip[0] == n:
            bit = write_flip[1]
            level = VDD * (held >> bit & 1)
            q_edges[bit] += [(up + 3.0, VDD - level), (up + 6.0, level)]

    signals = {"time": grid * 1e-9,
               "v(supply)": np.full_like(grid, VDD),
               "v(clk)": ramp(grid, clock, 0.0), "v(we)": ramp(grid, write, 0.0),
               "v(wl0)": ramp(grid, lines[0], 0.0), "v(wl15)": ramp(grid, lines[15], 0.0),
               "v(pre_n)": ramp(grid, precharge, 0.0), "v(sae)": ramp(grid, sense, 0.0),
               "v(vpw)": np.full_like(grid, 0.002)}
    signals |= {f"v(d{bit})": ramp(grid, data[bit], 0.0) for bit in range(BITS)}
    signals |= {f"v(q{bit})": ramp(grid, q_edges[bit], VDD / 2) for bit in range(BITS)}
    return signals
