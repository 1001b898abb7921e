import numpy as np

from .sweeps import SweepError


def write_trip_current(node, other, current):
    """Smallest current drawn out of the node that holds 1 before the cell flips.

    N-curve method of Wann et al., "SRAM cell design for stability methodology",
    VLSI-TSA 2005. node is forced down from VDD, other is the opposite node and current
    is drawn out of node. Positive where the access device always wins.
    """
    node, other, current = (np.asarray(a, dtype=float) for a in (node, other, current))
    if node.ndim != 1 or node.size < 3 or other.shape != node.shape or current.shape != node.shape:
        raise SweepError("the N-curve needs three equal vectors of at least three points")
    if not (np.all(np.isfinite(node)) and np.all(np.isfinite(other)) and np.all(np.isfinite(current))):
        raise SweepError("the N-curve holds a value that is not finite")
    if np.any(np.diff(node) >= 0):
        raise SweepError("the forced node must fall strictly along the sweep")
    if other[0] >= node[0]:
        raise SweepError("the cell does not hold 1 on the forced node at the start of the sweep")

    crossed = np.nonzero(other >= node)[0]
    if crossed.size == 0:
        raise SweepError("the opposite node never rises past the forced one")
    return float(np.min(current[:crossed[0]]))
