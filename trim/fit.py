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


def parameter_text(header_lines, supplies_mv, periphery, cells, offsets_mv):
    """periphery: {name: array over supplies_mv}; cells: {name: array [code, supply]}."""
    lines = [f"# {line}" for line in header_lines]
    lines.append("# supply VDD CLK_WL_NS CLK_SAE_NS SAE_Q_NS READ_CURRENT_UA BITLINE_FF (effective)")
    for k, mv in enumerate(supplies_mv):
        delays = [periphery[name][k] for name in ("clk_wl_ns", "clk_sae_ns", "sae_q_ns")]
        text = " ".join("1e9" if d >= FAILED else f"{d:.4f}" for d in delays)
        lines.append(f"supply {mv / 1000:.2f} {text} {periphery['read_current_ua'][k]:.3f} {periphery['bitline_ff'][k]:.2f}")
    lines.append("# cell CODE VDD READ_MEAN_MV READ_SIGMA_MV WRITE_MEAN_UA WRITE_SIGMA_UA")
    for code in CODES:
        for k, mv in enumerate(supplies_mv):
            values = [cells[name][code, k] for name in ("read_mean_mv", "read_sigma_mv", "write_mean_ua", "write_sigma_ua")]
            if values[1] <= 0 or values[3] <= 0:
                raise FitError(f"a fitted sigma is not positive at code {code}, {mv} mV")
            lines.append(f"cell {code} {mv / 1000:.2f} {values[0]:.3f} {values[1]:.3f} {values[2]:.3f} {values[3]:.3f}")
    lines.append("# offset COLUMN OFFSET_MV")
    lines += [f"offset {c} {value:.3f}" for c, value in enumerate(offsets_mv)]
    return "\n".join(lines) + "\n"
