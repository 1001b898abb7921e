#!/usr/bin/env python3
# Draws the datasheet's plots from signoff run folders. Usage:
#   python3 doc/plots.py MARGINS_RUN_FOLDER CHECKERBOARD_RUN_FOLDER
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.patterns import rise_ns  # noqa: E402
from measure.sweeps import column, read_table  # noqa: E402

HERE = Path(__file__).resolve().parent


def butterfly(folder):
    forced_q = read_table(Path(folder) / "butterfly_q_code0.txt")
    forced_qb = read_table(Path(folder) / "butterfly_qb_code0.txt")
    figure, axes = plt.subplots(figsize=(4, 4), dpi=80)
    for row in range(16):
        cell = f"xcol0.xcell{row}"
        axes.plot(column(forced_q, f"v({cell}.q)"), column(forced_q, f"v({cell}.qb)"), "b-", lw=0.6)
        axes.plot(column(forced_qb, f"v({cell}.q)"), column(forced_qb, f"v({cell}.qb)"), "r-", lw=0.6)
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title("Read butterflies, column 0, code 0")
    figure.tight_layout()
    figure.savefig(HERE / "butterfly.png")


def waveforms(folder):
    run = read_table(Path(folder) / "macro.txt")
    time = column(run, "time") * 1e9
    first, last = rise_ns(31) - 5, rise_ns(35)
    inside = (time >= first) & (time <= last)
    figure, axes = plt.subplots(4, 1, figsize=(6, 5), dpi=80, sharex=True)
    names = [("v(clk)", "CLK"), ("v(we)", "WE"), ("v(xdut.pre_n)", "PRE_N"), ("v(xdut.sae)", "SAE"),
             ("v(xdut.wl15)", "WL15"), ("v(xdut.wl0)", "WL0"), ("v(q0)", "Q0"), ("v(q1)", "Q1")]
    for number, (name, label) in enumerate(names):
        axes[number // 2].plot(time[inside], column(run, name)[inside], lw=0.8, label=label)
    for axis in axes:
        axis.legend(loc="upper right", fontsize=7)
        axis.set_ylabel("V")
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle("Checkerboard at tt: last write, first reads")
    figure.tight_layout()
    figure.savefig(HERE / "checkerboard.png")


if __name__ == "__main__":
    butterfly(sys.argv[1])
    waveforms(sys.argv[2])
