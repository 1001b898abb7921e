import sys
from pathlib import Path

from .columncheck import check_outputs, check_stimulus, post, sense_pulses
from .patterns import BITS, rise_ns
from .readcheck import Run
from .sweeps import read_table

# CYCLES OF THE ARRAY_RW DECK
# (write, word line, word): the word is written, or expected on Q after a read. The opening read
# only sets the output latches, so its word is None and it is not checked.
WORD = 0x5555
INVERSE = 0xAAAA
CYCLES = [
    (False, 0, None),
    (True, 0, WORD),
    (True, 15, INVERSE),
    (False, 0, WORD),
    (False, 15, INVERSE),
    (True, 0, INVERSE),
    (True, 15, WORD),
    (False, 15, WORD),
    (False, 0, INVERSE),
]
DATA = tuple(f"v(d{bit})" for bit in range(BITS))
OUTPUTS = tuple(f"v(q{bit})" for bit in range(BITS))


def check_array(run, cycles):
    """Wrong read bits, Q changes in writes and SAE pulses in writes."""
    check_stimulus(run, cycles, data=DATA, sense_in_writes=True)
    wrong, changes, levels = check_outputs(run, cycles, OUTPUTS)
    pulses = sum(sense_pulses(run, n) for n, (write, _, _) in enumerate(cycles) if write)
    return {"wrong_bits": wrong, "q_changes_in_writes": changes, "sae_pulses_in_writes": pulses}, levels


def report(folder):
    path = Path(folder) / "array.txt"
    run = Run(read_table(path), str(path))
    counts, levels = check_array(run, CYCLES)
    lines = [f"bit_errors = {sum(counts.values())}"]
    lines += [f"{name} = {value}" for name, value in counts.items()]

    # Q pin furthest from a rail at each read
    for n, values in levels.items():
        lines.append(f"q_cycle{n}_rail_gap_v = {max(min(v, run.vdd - v) for v in values):.4f}")
    lines.append(f"vpw_mv = {1e3 * run.at('v(vpw)', rise_ns(1)):.2f}")
    return lines


def main():
    return post("arraycheck", report)


if __name__ == "__main__":
    sys.exit(main())
