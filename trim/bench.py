"""Trim bench: characterise one die, fit the model, run the tester on it, confirm the pick on transistors."""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.margins import pass_margins
from measure.stats import cell_sigma
from measure.sweeps import SweepError

from . import characterise, decks, fit, tester
from .table import read_codes

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build/model/march_tb"

# CHARACTERISATION GRID
# Every code at the corner's supply, and codes 0, 3 and 7 on the lower and higher supplies. The
# periphery skips 1.8 and 1.4 V, where its delays are smooth, unless one is the corner's supply, and
# reads between the low grid points, where it stops working, so that the tester's 50 mV steps there
# are simulated and not assumed.
GRID_MV = (1950, 1800, 1600, 1400, 1200, 1100, 1000, 900, 800)
PERIPHERY_MV = (1950, 1600, 1200, 1100, 1050, 1000, 950, 900, 850, 800)
SPARSE_CODES = (0, 3, 7)
FLOOR_MV = GRID_MV[-1]

# ngspice only warns of an .ic on a node that is not there, and the run goes on from an unset state
SIMULATION_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command"
                              r"|ic on non-existent node", re.I | re.M)


def simulate(folder, name, text):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    text = log.read_text()
    bad = SIMULATION_ERROR.search(text)
    if status != 0 or bad:
        raise SweepError(f"{deck.name}: ngspice exit {status}" + (f", {bad.group(0).strip()!r}" if bad else ""))
    return text


def margins_module():
    spec = importlib.util.spec_from_file_location("make_margins", ROOT / "benches/make_margins.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    # this deck is not rewritten by signoff, so it names the extracted column's nets itself
    module.node = lambda column, row, side: f"xcol{column}.xcell{row}_{side}"
    return module


def periphery_supplies(corner_mv):
    return sorted(set(PERIPHERY_MV) | {corner_mv}, reverse=True)


def characterise_die(folder, corner_mv):
    points = [(code, corner_mv) for code in range(8)]
    points += [(code, mv) for mv in GRID_MV if mv != corner_mv for code in SPARSE_CODES]
    simulate(folder, "cells", decks.cells_deck(folder, [(c, mv / 1000) for c, mv in points], [mv / 1000 for mv in GRID_MV]))
    simulate(folder, "periphery", decks.periphery_deck(folder, [mv / 1000 for mv in periphery_supplies(corner_mv)]))
    offsets = characterise.offsets_mv(simulate(folder, "offsets", decks.offsets_deck(folder)))

    simulate(folder, "macro", decks.macro_deck(folder, corner_mv / 1000))

    cells = {point: characterise.cells(folder, *point) for point in points}
    reads = {mv: characterise.read_currents_ua(folder, mv) for mv in GRID_MV}
    periphery = {mv: characterise.periphery(folder, mv) for mv in periphery_supplies(corner_mv)}
    return cells, reads, periphery, offsets, characterise.macro_access_ns(folder, corner_mv)


def parameters(cells, reads, periphery, offsets, corner_mv, seed):
    supplies = fit.supply_grid(GRID_MV[0], FLOOR_MV)
    surface = {
        "read_mean_mv": {p: c.read_snm_mv.mean() for p, c in cells.items()},
        "read_sigma_mv": {p: c.read_snm_mv.std(ddof=1) for p, c in cells.items()},
        "write_mean_ua": {p: c.write_current_ua.mean() for p, c in cells.items()},
        "write_sigma_ua": {p: c.write_current_ua.std(ddof=1) for p, c in cells.items()},
    }
    fitted_cells = {name: fit.cell_surface(values, supplies) for name, values in surface.items()}

    grid = sorted(periphery)
    delay = lambda name: [getattr(periphery[mv], name) if periphery[mv].works else np.nan for mv in grid]
    fitted = {name: fit.delay_curve(grid, delay(name), supplies) for name in ("clk_wl_ns", "clk_sae_ns", "sae_q_ns")}

    # Effective bitline capacitance: the mean cell's held-node current times the time from the word
    # line at half VDD to the bitline 10 % of VDD down. The word line is still rising then and the
    # node is above 0 V, so it is several times the bitline's own and makes the split conservative.
    cells_grid = sorted(GRID_MV)
    mean_current = lambda mv: np.exp(np.interp(mv, cells_grid, np.log([reads[g].mean() for g in cells_grid])))
    working = [mv for mv in grid if periphery[mv].works]
    capacitance = [mean_current(mv) * periphery[mv].bitline_drop_ns / (0.1 * mv / 1000) for mv in working]
    if working:
        fitted["bitline_ff"] = np.interp(np.clip(supplies, working[0], working[-1]), working, capacitance)
    else:
        fitted["bitline_ff"] = np.full(len(supplies), fit.FAILED)
    weakest = [reads[mv].min() for mv in cells_grid]
    fitted["read_current_ua"] = np.exp(np.interp(supplies, cells_grid, np.log(weakest)))

    header = [
        f"remora-well model parameters, {os.environ.get('SIGNOFF_CORNER', '?')} corner, seed {seed}, written by trim/bench.py",
        f"cells: N-curves of one loaded column at {len(cells)} grid points; supply grid {', '.join(f'{mv / 1000:.2f}' for mv in GRID_MV)} V",
        f"periphery: read cycles of the decoder, SAE delay and one loaded column at code 0, at {', '.join(f'{mv / 1000:.2f}' for mv in sorted(periphery, reverse=True))} V",
        "read current: the weakest of the column's 32 access devices, node held at 0 V, code 0",
        "offsets: the die's sixteen sense amplifiers searched side by side at the corner's supply",
    ]
    return fit.parameter_text(header, supplies, fitted, fitted_cells, offsets), supplies, fitted


def confirm(folder, code, corner_mv, characterised):
    """Cell sigma of the die's own 256 loaded cells at the picked code. Its column 0 must be the
    characterised column, cell for cell."""
    head = decks.head(f"trim bench: 256 loaded cells at the picked code {code}", folder)
    text = margins_module().deck(head + [f".param code = {code}"], code0_pass=False)
    simulate(folder, "confirm", text)
    snm, current, measured_code = pass_margins(folder, "trim")
    if measured_code != code:
        raise SweepError(f"the confirmation ran at code {measured_code}, not {code}")
    # The grid ramps in 10 us steps and the confirmation in the margins bench's 5 us, which moves a
    # cell by up to 1.3 mV and 0.1 uA. Another draw of the same cell differs by 16 uA or 23 mV or more.
    same = characterised[(code, corner_mv)]
    if not (np.allclose(1e3 * snm[:16], same.read_snm_mv, atol=3) and np.allclose(1e6 * current[:16], same.write_current_ua, atol=1)):
        raise SweepError("column 0 of the confirmation is not the characterised column")
    return cell_sigma(snm), cell_sigma(current)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner_mv = int(round(1000 * float(os.environ["SIGNOFF_VDD"])))
    seed = int(os.environ["SIGNOFF_SEED"])
    die = int(os.environ["SIGNOFF_DIE"])
    table_code = read_codes()[die]
    if not MODEL.exists():
        print(f"trim: no model binary at {MODEL}; run make model", file=sys.stderr)
        return 1

    try:
        cells, reads, periphery, offsets, macro_access = characterise_die(folder, corner_mv)
        text, supplies, fitted = parameters(cells, reads, periphery, offsets, corner_mv, seed)
    except (SweepError, fit.FitError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    params = Path(folder) / "model_parameters.txt"
    params.write_text(text)

    try:
        limits = tester.shmoo(lambda code, mv: tester.march(MODEL, params, code, mv, seed), floor_mv=FLOOR_MV)
    except tester.TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    choice = tester.pick(limits)
    shmoo = tester.format_table(limits)
    Path(folder, "shmoo.txt").write_text(shmoo + "\n")
    print(shmoo)
    print("\n".join(tester.figures(choice)))

    # model's access at the corner's supply, as the model adds it up, against the whole macro's
    k = supplies.index(corner_mv)
    model_access = fitted["clk_sae_ns"][k] + fitted["sae_q_ns"][k]
    print(f"model_access_ns = {model_access:.4f}")
    print(f"column_access_ns = {periphery[corner_mv].clk_q_ns:.4f}")
    print(f"macro_access_ns = {macro_access:.4f}")
    print(f"access_error_pct = {100 * abs(model_access - macro_access) / macro_access:.3f}")
    print(f"offset_mean_mv = {offsets.mean():.3f}")
    print(f"offset_sigma_mv = {offsets.std(ddof=1):.3f}")

    if choice.failed:
        # no passing code: every figure that depends on the pick fails
        print("code_change = 1e9")
        print("read_cell_sigma = -1e9")
        print("write_cell_sigma = -1e9")
        return 0

    try:
        read_sigma, write_sigma = confirm(folder, choice.code, corner_mv, cells)
    except SweepError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"table_code = {table_code}")
    print(f"code_change = {table_code - choice.code}")
    print(f"read_cell_sigma = {read_sigma:.4f}")
    print(f"write_cell_sigma = {write_sigma:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
