import numpy as np

from .sweeps import SweepError


def cell_sigma(margins):
    """Mean over sample standard deviation, so a negative mean gives a negative sigma."""
    values = np.asarray(margins, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise SweepError("cell sigma needs at least two margins")
    if not np.all(np.isfinite(values)):
        raise SweepError("a margin is not finite")
    spread = np.std(values, ddof=1)
    if spread == 0.0:
        raise SweepError("the margins have no spread")
    return float(np.mean(values) / spread)
