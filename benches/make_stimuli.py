#!/usr/bin/env python3
# Writes the whole-macro decks (checkerboard, march, access, current, standby) from the
# cycle lists in measure/patterns.py. Run from the project root: python3 benches/make_stimuli.py
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import patterns  # noqa: E402
from measure.patterns import (BITS, EDGE_NS, STANDBY_AVERAGE_NS, STANDBY_SETTLE_NS,  # noqa: E402
                              change_ns, fall_ns, rise_ns)

TITLES = {
    "checkerboard": "checkerboard bench: checkerboard and inverse written and read over all 256 bits",
    "march": "march bench: March C- over all 256 bits",
    "access": "access bench: read access with falling and rising Q",
    "current": "current bench: writes and reads alternating at 20 MHz",
    "standby": "standby bench: retention leakage with CLK held low at code 0",
}

def pwl(points):
    """PWL text from (time_ns, level 0/1) steps, each taking EDGE_NS."""
    parts = ["0 0" if points[0][1] == 0 else "0 {vdd}"]
    level = points[0][1]
    for time, new in points[1:]:
        if new == level:
            continue
        parts.append(f"{time:.3f}n {'{vdd}' if level else '0'}")
        parts.append(f"{time + EDGE_NS:.3f}n {'{vdd}' if new else '0'}")
        level = new
    lines, line = [], []
    for part in parts:
        line.append(part)
        if len(line) == 6:
            lines.append(" ".join(line))
            line = []
    if line:
        lines.append(" ".join(line))
    return "pwl(" + "\n+ ".join(lines) + ")"


def waveforms(cycles):
    clock = [(0.0, 0)]
    for n in range(len(cycles)):
        clock += [(rise_ns(n), 1), (fall_ns(n), 0)]

    write = [(0.0, int(cycles[0].write))]
    for n in range(1, len(cycles)):
        write.append((fall_ns(n - 1), int(cycles[n].write)))

    address = {bit: [(0.0, (cycles[0].address >> bit) & 1)] for bit in range(4)}
    data = {bit: [(0.0, (cycles[0].data >> bit) & 1 if cycles[0].write else 0)] for bit in range(BITS)}
    held = cycles[0].data if cycles[0].write else 0
    for n in range(1, len(cycles)):
        time = change_ns(n)
        for bit in range(4):
            address[bit].append((time, (cycles[n].address >> bit) & 1))
        if cycles[n].write:
            held = cycles[n].data
        for bit in range(BITS):
            data[bit].append((time, (held >> bit) & 1))
    return clock, write, address, data


def deck(name):
    before, window = patterns.PATTERNS[name]()
    cycles = before + window
    clock, write, address, data = waveforms(cycles)
    stop = rise_ns(len(cycles))
    if name == "standby":
        stop += STANDBY_SETTLE_NS + STANDBY_AVERAGE_NS

    out = [TITLES[name], ".include spice/remora_well.sp", ".include trim/codes.spice", ""]
    out += ["* SUPPLIES",
            "* The macro's supply comes through its own series resistance and source, so the",
            "* bench's buffers and loads stay out of the measured current.",
            "vsupply supply 0 {vdd}",
            "rsupply supply vdd 1",
            "vbench bench 0 {vdd}", ""]

    out.append("* CLOCK AND CONTROLS")
    sources = [("clk", clock), ("we", write)] + [(f"a{b}", address[b]) for b in range(4)]
    sources += [(f"d{b}", data[b]) for b in range(BITS)]
    for net, points in sources:
        out.append(f"v{net} {net}_source 0 {pwl(points)}")
        out.append(f"xbuf{net} {net}_source 0 0 bench bench {net} sky130_fd_sc_hd__buf_2")
    out.append("")

    out.append("* TRIM CODE")
    if name == "standby":
        out.append("* standby holds code 0, so the ladder is cut")
        levels = ["0", "0", "0"]
    else:
        levels = ["{vdd*(code - 2*floor(code/2))}", "{vdd*(floor(code/2) - 2*floor(code/4))}",
                  "{vdd*floor(code/4)}"]
    for bit, level in enumerate(levels):
        out.append(f"vcode{bit} code{bit}_source 0 {level}")
        out.append(f"xbufcode{bit} code{bit}_source 0 0 bench bench code{bit} sky130_fd_sc_hd__buf_2")
    out.append("")

    pins = "clk we a0 a1 a2 a3 " + " ".join(f"d{b}" for b in range(BITS))
    pins += "\n+ " + " ".join(f"q{b}" for b in range(BITS)) + " code0 code1 code2 vdd 0"
    out += ["* MACRO", f"xdut {pins} remora_well", ""]

    out.append("* OUTPUT LOADS")
    for bit in range(BITS):
        out.append(f"xload{bit} q{bit} 0 0 bench bench qb{bit} sky130_fd_sc_hd__inv_1")
        out.append(f"cload{bit} q{bit} 0 10f")
    out.append("")

    probes = ["v(supply)", "v(vdd)", "i(vsupply)", "v(clk)", "v(we)"]
    probes += [f"v(q{b})" for b in range(BITS)]
    probes += ["v(xdut.sae)", "v(xdut.vpw)", "v(xdut.pre_n)"] + [f"v(xdut.wl{k})" for k in range(16)]
    out += [".control",
            "save " + " ".join(probes),
            f"tran 1n {stop:.1f}n",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=7",
            "wrdata macro.txt " + " ".join(probes),
            ".endc",
            ".end"]
    return "\n".join(out) + "\n"


def main():
    for name in TITLES:
        (ROOT / "benches" / f"{name}.sp").write_text(deck(name))


if __name__ == "__main__":
    main()
