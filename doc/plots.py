#!/usr/bin/env python3
# Draws the datasheet's plots from signoff run folders (their output, doc/*.png, is committed). Usage:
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


def run_name(folder):
    """'ff_sample_1' reads as 'ff, sample 1'."""
    corner, _, sample = Path(folder).name.partition("_sample_")
    return f"{corner}, sample {sample}" if sample else corner


def butterfly(folder):
    suffix = "code0" if (Path(folder) / "ncurve_q_code0.txt").exists() else "trim"
    forced_q = read_table(Path(folder) / f"ncurve_q_{suffix}.txt")
    forced_qb = read_table(Path(folder) / f"ncurve_qb_{suffix}.txt")
    extracted = "v(xcol0.xcell0_q)" in forced_q
    figure, axes = plt.subplots(figsize=(4, 4), dpi=80)
    for row in range(16):
        q, qb = (f"v(xcol0.xcell{row}_{side})" if extracted else f"v(xcol0.xcell{row}.{side})" for side in ("q", "qb"))
        axes.plot(column(forced_q, q), column(forced_q, qb), "b-", lw=0.6)
        axes.plot(column(forced_qb, q), column(forced_qb, qb), "r-", lw=0.6)
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    code = "code 0" if suffix == "code0" else "trimmed code"
    axes.set_title(f"Read butterflies, column 0, {code}\n{run_name(folder)}, {'extracted' if extracted else 'schematic'} column", fontsize=9)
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
    figure.suptitle(f"Checkerboard at {run_name(folder)}, extracted column: last write, first reads", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "checkerboard.png")


if __name__ == "__main__":
    butterfly(sys.argv[1])
    waveforms(sys.argv[2])
