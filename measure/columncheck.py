import os
import sys
from pathlib import Path

import numpy as np

from .patterns import HIGH_NS, PERIOD_NS, rise_ns
from .readcheck import RAIL_FRACTION, STROBE_BEFORE_RISE_NS, Run
from .sweeps import SweepError, read_table

# CYCLES OF THE COLUMN_RW DECK
# (write, word line, data): data is written, or expected on Q after a read. The opening read
# only sets the output latch, so its data is None and it is not checked.
CYCLES = [
    (False, 0, None),
    (True, 0, 0),
    (True, 15, 1),
    (False, 0, 0),
    (False, 15, 1),
    (True, 0, 1),
    (True, 15, 0),
    (False, 15, 0),
    (False, 0, 1),
]
WORD_LINES = (0, 15)
LEVEL = 0.1  # of VDD: how far a control input may sit from its rail mid-phase


def level(run, name, time_ns):
    """1 or 0 for an input at a rail, None between."""
    value = run.at(name, time_ns) / run.vdd
    if value > 1 - LEVEL:
        return 1
    if value < LEVEL:
        return 0
    return None


def check_stimulus(run, cycles, word_lines=WORD_LINES, data=("v(d)",), sense_in_writes=False):
    """Refuse a run whose inputs do not follow the cycle list, since its reads would prove nothing.
    Bit k of a cycle's data is on the k-th data pin. SAE pulses in writes are left to the caller
    where sense_in_writes is set."""
    for n, (write, line, word) in enumerate(cycles):
        access, precharge = rise_ns(n) + HIGH_NS / 2, rise_ns(n) + HIGH_NS + (PERIOD_NS - HIGH_NS) / 2
        wanted = {"v(we)": int(write), "v(pre_n)": 1}
        if write:
            wanted |= {f"v(wl{other})": int(other == line) for other in word_lines}
            wanted |= {name: (word >> bit) & 1 for bit, name in enumerate(data)}
        for name, value in wanted.items():
            if level(run, name, access) != value:
                raise SweepError(f"{run.path}: cycle {n}: {name} is not {value} in the access")
        # a read's word line is cut by SAE, so it must have pulsed and be low again mid-phase
        if not write:
            for other in word_lines:
                name = f"v(wl{other})"
                if pulses(run, name, n) != (other == line) or level(run, name, access) != 0:
                    raise SweepError(f"{run.path}: cycle {n}: {name} does not {'pulse' if other == line else 'stay low'} in the read")
        for name in ["v(pre_n)", *(f"v(wl{other})" for other in word_lines)]:
            if level(run, name, precharge) != 0:
                raise SweepError(f"{run.path}: cycle {n}: {name} is not low in the precharge")
        if write and sense_in_writes:
            continue
        if sense_pulses(run, n) == write:
            raise SweepError(f"{run.path}: cycle {n}: SAE {'pulses in a write' if write else 'never rises in a read'}")


def pulses(run, name, n):
    _, values = run.span(name, rise_ns(n), rise_ns(n + 1))
    return bool(np.max(values) > run.vdd / 2)


def sense_pulses(run, n):
    return pulses(run, "v(sae)", n)


def check_outputs(run, cycles, outputs):
    """Read bits that are wrong or off a rail at the end of the cycle, Q changes in writes, and the
    level of each output at each checked read."""
    wrong = changes = 0
    levels = {}
    for n, (write, _, word) in enumerate(cycles):
        if write:
            for name in outputs:
                _, q = run.span(name, rise_ns(n), rise_ns(n + 1))
                high = q > run.vdd / 2
                changes += int(np.any(high != high[0]))
        elif word is not None:
            levels[n] = [run.at(name, rise_ns(n + 1) - STROBE_BEFORE_RISE_NS) for name in outputs]
            for bit, value in enumerate(levels[n]):
                off_rail = min(value, run.vdd - value) > RAIL_FRACTION * run.vdd
                wrong += int(off_rail or (value > run.vdd / 2) != bool((word >> bit) & 1))
    return wrong, changes, levels


def check_column(run, cycles):
    """Reads whose Q is wrong or off a rail at the end of the cycle, and Q changes in writes."""
    wrong, changes, levels = check_outputs(run, cycles, ["v(q)"])
    return wrong, changes, {n: values[0] for n, values in levels.items()}


def report(folder):
    path = Path(folder) / "column.txt"
    run = Run(read_table(path), str(path))
    check_stimulus(run, CYCLES)
    wrong, changes, levels = check_column(run, CYCLES)
    lines = [f"bit_errors = {wrong + changes}", f"wrong_reads = {wrong}", f"q_changes_in_writes = {changes}"]
    lines += [f"q_cycle{n}_v = {value:.4f}" for n, value in levels.items()]
    lines.append(f"vpw_mv = {1e3 * run.at('v(vpw)', rise_ns(1)):.2f}")
    return lines


def post(name, report):
    """Prints the figures that report makes of the run folder, or the error and a failing status."""
    try:
        lines = report(os.environ.get("SIGNOFF_DIR", "."))
    except SweepError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main():
    return post("columncheck", report)


if __name__ == "__main__":
    sys.exit(main())
