#!/usr/bin/env python3
# Draws the datasheet's trim, well and current plots from run folders (their output, doc/*.png, is
# committed). Usage:
#   python3 doc/trim_plots.py TRIM_RUNS MACRO_RUNS SETTLING_RUN
# TRIM_RUNS holds <corner>/spec/trim/<corner>_sample_1 (make trim) or trim/<corner>_sample_1 (a whole
# signoff run); MACRO_RUNS is signoff's spec folder of a whole run, with well/<corner>, current/tt and
# standby/ff; SETTLING_RUN is a well_settling run folder.
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.sweeps import column, read_table  # noqa: E402
from trim import characterise  # noqa: E402

HERE = Path(__file__).resolve().parent
CORNERS = {"tt": 1800, "ss": 1600, "ff": 1950, "sf": 1600, "fs": 1600}


def first_die(runs, corner):
    """Die 1 of a corner, in a folder of make trim (one signoff run a corner) or of a whole signoff run."""
    for folder in (Path(runs) / corner / "spec/trim" / f"{corner}_sample_1", Path(runs) / "trim" / f"{corner}_sample_1"):
        if folder.is_dir():
            return folder
    raise SystemExit(f"no trim run of die 1 at {corner} under {runs}")


def sigma_against_code(runs):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), dpi=80, sharex=True)
    for corner, supply in CORNERS.items():
        folder = first_die(runs, corner)
        read, write = [], []
        for code in range(8):
            cells = characterise.cells(folder, code, supply)
            read.append(cells.read_snm_mv.mean() / cells.read_snm_mv.std(ddof=1))
            write.append(cells.write_current_ua.mean() / cells.write_current_ua.std(ddof=1))
        axes[0].plot(range(8), read, "o-", ms=3, label=corner)
        axes[1].plot(range(8), write, "o-", ms=3, label=corner)
    for axis, title in zip(axes, ("Read cell sigma", "Write cell sigma")):
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("trim code")
        axis.axhline(5, color="k", lw=0.6, ls="--")
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=7)
    figure.suptitle("One extracted column (16 cells) at each corner's supply, die 1 of the trim bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "sigma_code.png")


def ncurves(runs, corner="fs"):
    folder = first_die(runs, corner)
    figure, axes = plt.subplots(figsize=(4, 3), dpi=80)
    for code, style in ((0, "b-"), (7, "r-")):
        table = read_table(folder / f"ncurve_q_{code}_{CORNERS[corner]}.txt")
        for row in range(16):
            axes.plot(column(table, f"v(xcol0.xcell{row}_q)"), 1e6 * column(table, f"i(vmq0_{row})"), style, lw=0.5,
                      label=f"code {code}" if row == 0 else None)
    axes.axhline(0, color="k", lw=0.5)
    axes.set_xlabel("forced Q (V)")
    axes.set_ylabel("current drawn from Q (uA)")
    axes.set_title(f"Write N-curves, {corner} die 1, extracted column", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / "ncurves.png")


SHMOO_ROW = re.compile(r"^\s*(\d)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def shmoo(runs):
    figure, axes = plt.subplots(figsize=(4.5, 3), dpi=80)
    for offset, corner in enumerate(CORNERS):
        rows = [SHMOO_ROW.match(line) for line in (first_die(runs, corner) / "shmoo.txt").read_text().splitlines()]
        rows = [row for row in rows if row]
        codes = np.array([int(row[1]) for row in rows]) + 0.06 * (offset - 2)
        volts = lambda k: [float(row[k]) if row[k] != "none" else np.nan for row in rows]
        line, = axes.plot(codes, volts(2), "o-", ms=3, label=corner)
        axes.plot(codes, volts(4), "x--", ms=3, lw=0.6, color=line.get_color())
    axes.set_xlabel("trim code")
    axes.set_ylabel("lowest passing supply (V)")
    axes.set_title("Shmoo of the model, March C- at 20 MHz, die 1\n(solid: whole macro, dashed: cells alone)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / "shmoo.png")


def parameters(folder):
    supply, cell = {}, {}
    for line in (folder / "model_parameters.txt").read_text().splitlines():
        words = line.split()
        if words[:1] == ["supply"]:
            supply[int(words[1]), float(words[2])] = [float(word) for word in words[3:]]
        elif words[:1] == ["cell"]:
            cell[int(words[1]), float(words[2])] = [float(word) for word in words[3:]]
    return supply, cell


def against_supply(runs):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3), dpi=80)
    for corner in CORNERS:
        supply, cell = parameters(first_die(runs, corner))
        volts = sorted({v for _, v in supply})
        for code, style in ((0, "o-"), (7, "x--")):
            access = [sum(supply[code, v][1:5]) for v in volts]
            working = [a < 1e8 for a in access]
            axes[2].plot([v for v, w in zip(volts, working) if w], [a for a, w in zip(access, working) if w], style, ms=2,
                         label=f"{corner} code {code}")
        if corner in ("sf", "fs"):
            for code, style in ((0, "-"), (7, "--")):
                values = [cell[code, v] for v in volts]
                axes[0].plot(volts, [m / s for m, s, _, _ in values], style, label=f"{corner} code {code}")
                axes[1].plot(volts, [m / s for _, _, m, s in values], style, label=f"{corner} code {code}")
    for axis, title in zip(axes, ("Read cell sigma (model)", "Write cell sigma (model)", "Access through the replica (model)")):
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("VDD (V)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6)
    axes[0].axhline(5, color="k", lw=0.6, ls=":")
    axes[1].axhline(5, color="k", lw=0.6, ls=":")
    axes[2].axhline(25, color="k", lw=0.6, ls=":")
    axes[2].set_ylabel("ns")
    figure.suptitle("Fitted model parameters of die 1 against the supply (dotted: sigma 5 and the 25 ns high phase)", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "supply.png")


VPW_LINE = re.compile(r"vpw_code(\d)_mv = (\S+)")


def well(runs):
    figure, axes = plt.subplots(figsize=(4, 3), dpi=80)
    for corner, supply in (("ff", 1950), ("ss", 1600)):
        values = dict(VPW_LINE.findall((Path(runs) / corner / "run.log").read_text()))
        codes = sorted(int(code) for code in values)
        axes.plot(codes, [float(values[str(code)]) for code in codes], "o-", ms=3, label=f"{corner}, {supply / 1000:.2f} V")
        axes.plot(codes, [code * supply / 39 for code in codes], "k:", lw=0.6)
    axes.set_xlabel("trim code")
    axes.set_ylabel("VPW (mV)")
    axes.set_title("Well bias loaded by 16 extracted columns\n(dotted: code x VDD/39)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "vpw.png")


def settling(folder):
    table = read_table(Path(folder) / "well.txt")
    figure, axes = plt.subplots(figsize=(5, 3), dpi=80)
    axes.plot(1e6 * column(table, "time"), 1e3 * column(table, "v(vpw)"), lw=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VPW (mV)")
    axes.set_title(f"Well bias: power-up at code 7, then codes 0, 7 and 3 ({Path(folder).name})", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "settling.png")


def currents(runs):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), dpi=80)

    # write and read cycles at tt, with the mean over the last ten cycles
    table = read_table(Path(runs) / "current/tt/macro.txt")
    time, current = 1e9 * column(table, "time"), -1e6 * column(table, "i(vsupply)")
    late = time > time[-1] - 500
    mean = np.trapezoid(current[late], time[late]) / (time[late][-1] - time[late][0])
    axes[0].plot(time[late], current[late], lw=0.6)
    axes[0].axhline(mean, color="r", lw=0.8, label=f"mean {mean:.1f} uA")
    axes[0].set_ylabel("supply current (uA)")
    axes[0].set_title("Write and read at 20 MHz, tt", fontsize=9)

    # standby at ff after the last access, in nA a bit
    table = read_table(Path(runs) / "standby/ff/macro.txt")
    time, current = 1e9 * column(table, "time"), -1e9 * column(table, "i(vsupply)") / 256
    # the raw current rings about the mean in the solver's steps, so it is drawn as 50 ns means
    late = time > 0.7 * time[-1]
    edges = np.arange(time[late][0], time[-1], 50.0)
    means = [np.trapezoid(current[(time >= a) & (time <= a + 50)], time[(time >= a) & (time <= a + 50)]) / 50 for a in edges[:-1]]
    axes[1].step(edges[:-1], means, where="post", lw=0.8)
    axes[1].set_ylim(0, 1)
    axes[1].set_ylabel("supply current (nA a bit)")
    axes[1].set_title("Standby, CLK low, code 0, ff", fontsize=9)
    for axis in axes:
        axis.set_xlabel("time (ns)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle("Supply current of the whole macro, extracted columns", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "currents.png")


if __name__ == "__main__":
    sigma_against_code(sys.argv[1])
    ncurves(sys.argv[1])
    shmoo(sys.argv[1])
    against_supply(sys.argv[1])
    well(Path(sys.argv[2]) / "well")
    currents(sys.argv[2])
    settling(sys.argv[3])
