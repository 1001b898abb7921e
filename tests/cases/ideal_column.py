# An ideal column's waveforms for the column checker, piecewise linear on a 0.05 ns grid.
# Each argument plants one known departure from ideal behaviour.
import numpy as np

from measure.columncheck import CYCLES
from measure.patterns import fall_ns, rise_ns
from cases.ideal_macro import STEP_NS, VDD, ramp


def table(wrong=None, write_flip=None, q_level=None, stuck_we=False, write_sense=None, line_swap=None, uncut=None):
    """wrong=cycle reads the inverted bit; write_flip=cycle toggles Q in a write and back;
    q_level=(cycle, volts) leaves Q there from that read on; stuck_we holds WE low;
    write_sense=cycle pulses SAE in a write; line_swap=cycle raises the other word line;
    uncut=cycle keeps a read's word line on until CLK falls."""
    stop = rise_ns(len(CYCLES)) + 1.0
    grid = np.arange(0.0, stop, STEP_NS)
    clock, write, data, sense, precharge = [], [], [], [], []
    lines = {0: [], 15: []}
    q_edges, q = [], 0.0
    for n, (is_write, line, value) in enumerate(CYCLES):
        up, down = rise_ns(n), fall_ns(n)
        clock += [(up, VDD), (down, 0.0)]
        write.append((down - 50.0 if n else 0.0, VDD * (is_write and not stuck_we)))
        if is_write:
            data.append((up - 1.0, VDD * value))
        addressed = 15 - line if line_swap == n else line
        # SAE cuts a read's word line; a write's lasts until CLK falls
        lines[addressed] += [(up + 0.5, VDD), (down + 0.5 if is_write or uncut == n else up + 1.5, 0.0)]
        precharge += [(up + 0.3, VDD), (down + 0.9, 0.0)]
        if not is_write or write_sense == n:
            sense += [(up + 1.2, VDD), (down + 0.3, 0.0)]
        if not is_write:
            bit = 0 if value is None else value ^ (wrong == n)
            new = q_level[1] if q_level and q_level[0] == n else VDD * bit
            q_edges.append((up + 2.0, new))
        if write_flip == n:
            q_edges += [(up + 3.0, VDD - q), (up + 6.0, q)]
        q = q_edges[-1][1] if q_edges else q

    return {"time": grid * 1e-9,
            "v(supply)": np.full_like(grid, VDD),
            "v(clk)": ramp(grid, clock, 0.0), "v(we)": ramp(grid, write, 0.0),
            "v(d)": ramp(grid, data, 0.0), "v(wl0)": ramp(grid, lines[0], 0.0),
            "v(wl15)": ramp(grid, lines[15], 0.0), "v(pre_n)": ramp(grid, precharge, 0.0),
            "v(sae)": ramp(grid, sense, 0.0), "v(q)": ramp(grid, q_edges, VDD / 2),
            "v(vpw)": np.full_like(grid, 0.25)}
