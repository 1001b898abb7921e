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
# periphery runs at codes 0 and 7, skips 1.8, 1.4 and 1.2 V, where its delays are smooth, unless one is
# the corner's supply, and reads between the low grid points, where the cells and the replica slow
# fastest, so that the tester's 50 mV steps there are simulated and not assumed.
GRID_MV = (1950, 1800, 1600, 1400, 1200, 1100, 1000, 900, 800)
PERIPHERY_MV = (1950, 1600, 1100, 1050, 1000, 950, 900)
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


def characterise_die(folder, corner_mv, table_code):
    points = [(code, corner_mv) for code in range(8)]
    points += [(code, mv) for mv in GRID_MV if mv != corner_mv for code in SPARSE_CODES]
    simulate(folder, "cells", decks.cells_deck(folder, [(c, mv / 1000) for c, mv in points], [mv / 1000 for mv in GRID_MV]))
    simulate(folder, "periphery", decks.periphery_deck(folder, [mv / 1000 for mv in periphery_supplies(corner_mv)]))
    offsets = characterise.offsets_mv(simulate(folder, "offsets", decks.offsets_deck(folder)))
    simulate(folder, "currents", decks.currents_deck(folder, corner_mv / 1000, [table_code]))
    simulate(folder, "macro", decks.macro_deck(folder, corner_mv / 1000, table_code))

    cells = {point: characterise.cells(folder, *point) for point in points}
    reads = {(code, mv): characterise.read_currents_ua(folder, code, mv) for code in decks.READ_CODES for mv in GRID_MV}
    periphery = {(code, mv): characterise.periphery(folder, code, mv)
                 for code in decks.READ_CODES for mv in periphery_supplies(corner_mv)}
    die_currents = {table_code: characterise.die_currents_ua(folder, table_code)}
    return cells, reads, periphery, offsets, die_currents, characterise.macro_access_ns(folder, corner_mv)


def log_statistics(currents):
    logs = np.log(currents)
    return logs.mean(), logs.std(ddof=1)


def parameters(cells, reads, periphery, offsets, seed):
    supplies = fit.supply_grid(GRID_MV[0], FLOOR_MV)
    surface = {
        "read_mean_mv": {p: c.read_snm_mv.mean() for p, c in cells.items()},
        "read_sigma_mv": {p: c.read_snm_mv.std(ddof=1) for p, c in cells.items()},
        "write_mean_ua": {p: c.write_current_ua.mean() for p, c in cells.items()},
        "write_sigma_ua": {p: c.write_current_ua.std(ddof=1) for p, c in cells.items()},
    }
    fitted_cells = {name: fit.cell_surface(values, supplies) for name, values in surface.items()}

    # Delays, bitline and read current at codes 0 and 7 over the supplies, then straight between
    # the two codes
    by_code = {name: {} for name in (*fit.TIMING, "bitline_ff", "read_log_mean", "read_log_sigma")}
    cells_grid = sorted(GRID_MV)
    for code in decks.READ_CODES:
        grid = sorted(mv for c, mv in periphery if c == code)
        delay = lambda name: [getattr(periphery[code, mv], name) if periphery[code, mv].works else np.nan for mv in grid]
        for name in fit.TIMING:
            by_code[name][code] = fit.delay_curve(grid, delay(name), supplies)

        statistics = np.array([log_statistics(reads[code, mv]) for mv in cells_grid])
        working = [mv for mv in grid if periphery[code, mv].works]
        capacitance = [bitline_ff(periphery[code, mv], reads, code) for mv in working]
        if working:
            by_code["bitline_ff"][code] = np.interp(np.clip(supplies, working[0], working[-1]), working, capacitance)
        else:
            by_code["bitline_ff"][code] = np.full(len(supplies), fit.FAILED)
        by_code["read_log_mean"][code] = np.interp(supplies, cells_grid, statistics[:, 0])
        by_code["read_log_sigma"][code] = np.interp(supplies, cells_grid, statistics[:, 1])
    timing = {name: fit.between_codes(values[0], values[7], log=name in fit.TIMING) for name, values in by_code.items()}

    header = [
        f"remora-well model parameters, {os.environ.get('SIGNOFF_CORNER', '?')} corner, seed {seed}, written by trim/bench.py",
        f"cells: N-curves of one loaded column at {len(cells)} grid points; supply grid {', '.join(f'{mv / 1000:.2f}' for mv in GRID_MV)} V",
        "periphery: read cycles of the decoder, replica, read timing and one loaded column at codes 0 and 7, at "
        + ", ".join(f"{mv / 1000:.2f}" for mv in sorted({mv for _, mv in periphery}, reverse=True)) + " V; codes between are fitted",
        "read current: lognormal fit over the column's 32 access devices, node held at 0 V, codes 0 and 7",
        "offsets: the die's sixteen sense amplifiers searched side by side at the corner's supply",
    ]
    return fit.parameter_text(header, supplies, timing, fitted_cells, offsets), supplies, timing


def device_current_ua(reads, code, device, vdd_mv):
    grid = sorted(GRID_MV)
    return np.exp(np.interp(vdd_mv, grid, np.log([reads[code, mv][device] for mv in grid])))


def bitline_ff(read, reads, code):
    """Effective bitline capacitance: each read cell's own held-node current times the time from the
    word line at half VDD to its bitline 10 % of VDD down, the larger of the two reads. The word line
    is still rising then, so it is larger than the bitline's own and makes the split conservative."""
    return max(device_current_ua(reads, code, device, read.vdd_mv) * drop / (0.1 * read.vdd_mv / 1000)
               for device, drop in zip(characterise.READ_DEVICES, read.bitline_drop_ns))


def read_window(clk_wl, clk_dwl, dwl_trip, trip_sae):
    """Time the selected word line has been on when SAE fires."""
    return max(clk_dwl + dwl_trip + trip_sae - clk_wl, 0.0)


def window_ns(timing, code, k):
    edges = [timing[name][code, k] for name in fit.TIMING]
    return None if max(edges) >= fit.FAILED else read_window(*edges[:4])


def access_ns(timing, code, k):
    edges = [timing[name][code, k] for name in fit.TIMING[1:]]
    return None if max(edges) >= fit.FAILED else sum(edges)


def access_lines(prefix, model, macro):
    """The model's access against the whole macro's; a model that never delivers prints failing figures."""
    return [f"{prefix}model_access_ns = {1e9 if model is None else model:.4f}",
            f"{prefix}macro_access_ns = {macro:.4f}",
            f"{prefix}access_error_pct = {1e9 if model is None else 100 * abs(model - macro) / macro:.3f}"]


def split_table(periphery, reads, offset_sigma_mv):
    """Weakest split at SAE of the characterised column's 32 access devices at each periphery supply
    and code, from its own read cycles, against 5 offset sigma of the die."""
    cells_grid = sorted(GRID_MV)
    lines = [f"weakest split at SAE (mV) of the column's 32 access devices; 5 offset sigma = {5 * offset_sigma_mv:.1f} mV",
             "supply  " + "  ".join(f"code {code}" for code in decks.READ_CODES)]
    for mv in sorted({mv for _, mv in periphery}, reverse=True):
        row = []
        for code in decks.READ_CODES:
            read = periphery[code, mv]
            if not read.works:
                row.append("  none")
                continue
            weakest = np.exp(np.interp(mv, cells_grid, np.log([reads[code, g].min() for g in cells_grid])))
            capacitance = bitline_ff(read, reads, code)
            window = read_window(read.clk_wl_ns, read.clk_dwl_ns, read.dwl_trip_ns, read.trip_sae_ns)
            row.append(f"{1e3 * weakest * window / capacitance:6.1f}")
        lines.append(f"{mv / 1000:6.2f}  " + "  ".join(row))
    return "\n".join(lines)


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
        cells, reads, periphery, offsets, die_currents, macro_access = characterise_die(folder, corner_mv, table_code)
        text, supplies, timing = parameters(cells, reads, periphery, offsets, seed)
    except (SweepError, fit.FitError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    params = Path(folder) / "model_parameters.txt"
    params.write_text(text)

    try:
        limits, cells_limits = tester.macro_and_cells(
            lambda code, mv, cells_only: tester.march(MODEL, params, code, mv, seed, cells_only), floor_mv=FLOOR_MV)
    except tester.TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    choice = tester.pick(limits)
    shmoo = tester.format_table(limits, cells_limits)
    splits = split_table(periphery, reads, offsets.std(ddof=1))
    Path(folder, "shmoo.txt").write_text(shmoo + "\n\n" + splits + "\n")
    print(shmoo)
    print(splits)
    print("\n".join(tester.figures(choice, cells_limits)))

    # weakest of the die's 512 access devices at the table's code and the corner's supply
    k = supplies.index(corner_mv)
    window = window_ns(timing, table_code, k)
    capacitance = timing["bitline_ff"][table_code, k]
    weakest = die_currents[table_code].min()
    print(f"weakest_current_ua = {weakest:.4f}")
    print(f"mean_current_ua = {die_currents[table_code].mean():.4f}")
    print(f"weakest_split_mv = {-1e9 if window is None else 1e3 * weakest * window / capacitance:.3f}")

    # model's access as the model adds it up, against the whole macro's, at the corner's supply
    print("\n".join(access_lines("", access_ns(timing, table_code, k), macro_access)))
    # The same at the pick's lowest passing supply. A whole-macro read there takes minutes at the
    # corners that pass near 0.95 V, so `make trim` asks for it and CI does not.
    if os.environ.get("TRIM_LOW_ACCESS") == "1" and not choice.failed and choice.vmin_mv < corner_mv:
        try:
            simulate(folder, "macro_low", decks.macro_deck(folder, choice.vmin_mv / 1000, choice.code,
                                                           stop_ns=decks.FIRST_EDGE_NS + decks.HIGH_NS + 5, name="macro_low"))
            low_macro = characterise.macro_access_ns(folder, choice.vmin_mv, "macro_low")
        except SweepError as error:
            print(f"trim: {error}", file=sys.stderr)
            return 1
        print("\n".join(access_lines("low_", access_ns(timing, choice.code, supplies.index(choice.vmin_mv)), low_macro)))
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
