import numpy as np

from .sweeps import SweepError

ROOT2 = np.sqrt(2.0)
GRID_POINTS = 4001


def _rotated(x, y):
    """u and v of a curve, sorted along u, which must rise strictly along a falling curve."""
    u = (x - y) / ROOT2
    v = (x + y) / ROOT2
    order = np.argsort(u)
    u, v = u[order], v[order]
    if np.any(np.diff(u) <= 0):
        raise SweepError("a transfer curve is not single-valued in rotated coordinates")
    return u, v


def lobe_sides(q_forced, qb_measured, qb_forced, q_measured):
    """Largest square side in the lobe with Q low and in the lobe with Q high, signed.

    First curve: Q forced, QB measured. Second curve: QB forced, Q measured.
    A lobe that has closed gives a negative side: the smallest gap between the curves
    in that half of the plane, taken with the opposite sign.
    """
    arrays = [np.asarray(a, dtype=float) for a in (q_forced, qb_measured, qb_forced, q_measured)]
    if any(a.ndim != 1 or a.size < 3 for a in arrays):
        raise SweepError("each curve needs at least three points")
    if arrays[0].size != arrays[1].size or arrays[2].size != arrays[3].size:
        raise SweepError("forced and measured vectors differ in length")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise SweepError("a curve holds a value that is not finite")

    u_first, v_first = _rotated(arrays[0], arrays[1])
    u_second, v_second = _rotated(arrays[3], arrays[2])
    low, high = max(u_first[0], u_second[0]), min(u_first[-1], u_second[-1])
    if not (low < 0.0 < high):
        raise SweepError("the curves do not span both lobes")

    u = np.linspace(low, high, GRID_POINTS)
    gap = np.interp(u, u_first, v_first) - np.interp(u, u_second, v_second)

    # Q low: the first curve lies further along the diagonal; Q high: the second does
    q_low = np.max(gap[u < 0.0]) / ROOT2
    q_high = np.max(-gap[u > 0.0]) / ROOT2
    return q_low, q_high


def read_snm(q_forced, qb_measured, qb_forced, q_measured):
    """Signed read SNM: the side of the largest square in the smaller lobe.

    Seevinck, List and Lohstroh, "Static-noise margin analysis of MOS SRAM cells",
    IEEE JSSC, 1987. Along each 45-degree line the distance between the curves is the
    diagonal of a square that fits between them.
    """
    return min(lobe_sides(q_forced, qb_measured, qb_forced, q_measured))
