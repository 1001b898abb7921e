"""Smooth surfaces through the characterised figures, written out on the tester's supply grid."""

import numpy as np
from scipy.interpolate import PchipInterpolator

CODES = range(8)
FAILED = 1e9  # delay printed where the periphery does not work


class FitError(ValueError):
    pass


def code_polynomial(codes, values):
    """Least-squares quadratic in the code, or a straight line through fewer than four codes."""
    codes, values = np.asarray(codes, float), np.asarray(values, float)
    degree = 2 if codes.size >= 4 else min(1, codes.size - 1)
    return np.polynomial.polynomial.Polynomial.fit(codes, values, degree)


def cell_surface(points, supplies_mv):
    """points: {(code, vdd_mv): value}. A quadratic in the code at each characterised supply, and a
    monotone cubic in the supply through each code's values, evaluated on supplies_mv (all codes)."""
    grid = sorted({mv for _, mv in points})
    if len(grid) < 2:
        raise FitError("the cell surface needs at least two supplies")
    by_code = np.empty((len(CODES), len(grid)))
    for column_index, mv in enumerate(grid):
        codes = sorted(code for code, at in points if at == mv)
        if len(codes) < 2:
            raise FitError(f"at {mv} mV only {len(codes)} code was characterised")
        curve = code_polynomial(codes, [points[(code, mv)] for code in codes])
        by_code[:, column_index] = curve(np.array(CODES, float))
    low, high = grid[0], grid[-1]
    wanted = np.asarray(supplies_mv, float)
    if wanted.min() < low or wanted.max() > high:
        raise FitError(f"supplies {wanted.min():.0f} to {wanted.max():.0f} mV leave the characterised {low} to {high} mV")
    return np.array([PchipInterpolator(grid, by_code[code])(wanted) for code in CODES])


def delay_curve(supplies_mv, delays_ns, wanted_mv):
    """Monotone cubic through the logarithm of a delay over the supplies at and above the highest one
    at which the periphery failed (nan). Every wanted supply below the lowest working grid point is
    FAILED, and so is the gap down to the next grid point, which was not simulated as working."""
    grid = np.asarray(supplies_mv, float)
    delays = np.asarray(delays_ns, float)
    order = np.argsort(grid)
    grid, delays = grid[order], delays[order]
    wanted = np.asarray(wanted_mv, float)
    result = np.full(wanted.shape, FAILED)

    # a failure above a working supply makes every lower one count as failing too
    failed = np.nonzero(~np.isfinite(delays))[0]
    first = failed[-1] + 1 if failed.size else 0
    if first >= grid.size:
        return result
    if first == grid.size - 1:
        result[wanted == grid[-1]] = delays[-1]
        return result
    curve = PchipInterpolator(grid[first:], np.log(delays[first:]))
    inside = (wanted >= grid[first]) & (wanted <= grid[-1])
    result[inside] = np.exp(curve(wanted[inside]))
    return result


def supply_grid(top_mv, floor_mv, step_mv=50):
    return list(range(top_mv, floor_mv - 1, -step_mv))


# the read path's delays, in the order of the parameter file's supply records
TIMING = ("clk_wl_ns", "clk_dwl_ns", "dwl_trip_ns", "trip_sae_ns", "sae_q_ns")


def parameter_text(header_lines, supplies_mv, timing, cells, offsets_mv):
    """timing and cells: {name: array [code, supply]}, over CODES and supplies_mv."""
    delay_names = TIMING
    read_path = delay_names + ("bitline_ff", "read_log_mean", "read_log_sigma")
    cell_figures = ("read_mean_mv", "read_sigma_mv", "write_mean_ua", "write_sigma_ua")
    shape = (len(CODES), len(supplies_mv))
    for name in read_path + cell_figures:
        table = timing if name in read_path else cells
        if name not in table:
            raise FitError(f"no {name} surface")
        if np.shape(table[name]) != shape:
            raise FitError(f"{name} has shape {np.shape(table[name])}, not {shape}")

    lines = [f"# {line}" for line in header_lines]
    lines.append("# supply CODE VDD CLK_WL_NS CLK_DWL_NS DWL_TRIP_NS TRIP_SAE_NS SAE_Q_NS BITLINE_FF READ_LOG_MEAN READ_LOG_SIGMA")
    for code in CODES:
        for k, mv in enumerate(supplies_mv):
            point = f"code {code}, {mv} mV"
            delays = [timing[name][code, k] for name in delay_names]
            bitline, log_mean, log_sigma = (timing[name][code, k] for name in read_path[len(delay_names):])
            if any(np.isnan(d) or d < 0 for d in delays):
                raise FitError(f"a delay is negative or nan at {point}")
            if not (np.isfinite(bitline) and bitline > 0):
                raise FitError(f"the bitline capacitance is not above 0 at {point}")
            if not (np.isfinite(log_mean) and np.isfinite(log_sigma) and log_sigma >= 0):
                raise FitError(f"the read current's lognormal fit is not finite or its sigma is negative at {point}")
            text = " ".join("1e9" if d >= FAILED else f"{d:.4f}" for d in delays)
            lines.append(f"supply {code} {mv / 1000:.2f} {text} {bitline:.3f} {log_mean:.5f} {log_sigma:.5f}")
    lines.append("# cell CODE VDD READ_MEAN_MV READ_SIGMA_MV WRITE_MEAN_UA WRITE_SIGMA_UA")
    for code in CODES:
        for k, mv in enumerate(supplies_mv):
            values = [cells[name][code, k] for name in cell_figures]
            if not np.all(np.isfinite(values)):
                raise FitError(f"a fitted cell figure is not finite at code {code}, {mv} mV")
            if values[1] <= 0 or values[3] <= 0:
                raise FitError(f"a fitted sigma is not positive at code {code}, {mv} mV")
            lines.append(f"cell {code} {mv / 1000:.2f} {values[0]:.3f} {values[1]:.3f} {values[2]:.3f} {values[3]:.3f}")
    if len(offsets_mv) != 16 or not np.all(np.isfinite(offsets_mv)):
        raise FitError("the offsets are not sixteen finite figures")
    lines.append("# offset COLUMN OFFSET_MV")
    lines += [f"offset {c} {value:.3f}" for c, value in enumerate(offsets_mv)]
    return "\n".join(lines) + "\n"


def between_codes(at_zero, at_seven, log=False):
    """Rows for codes 0 to 7, straight between the two characterised codes (in the logarithm where
    log is set). A supply at which either code fails (FAILED) fails at every code between, and at
    the code that failed."""
    at_zero, at_seven = np.asarray(at_zero, float), np.asarray(at_seven, float)
    failed_zero, failed_seven = at_zero >= FAILED, at_seven >= FAILED
    share = np.array(CODES, float)[:, None] / 7
    if log:
        low = np.log(np.where(failed_zero, 1.0, at_zero))
        high = np.log(np.where(failed_seven, 1.0, at_seven))
        rows = np.exp((1 - share) * low + share * high)
    else:
        rows = (1 - share) * at_zero + share * at_seven
    rows[:, failed_zero | failed_seven] = FAILED
    rows[0, ~failed_zero] = at_zero[~failed_zero]
    rows[-1, ~failed_seven] = at_seven[~failed_seven]
    return rows
