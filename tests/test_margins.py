import numpy as np
import pytest

from conftest import CASES
from measure.butterfly import lobe_sides, read_snm
from measure.ncurve import write_trip_current
from measure.stats import cell_sigma
from measure.sweeps import SweepError, read_table


def butterfly(name):
    first = read_table(CASES / f"{name}_q.txt")
    second = read_table(CASES / f"{name}_qb.txt")
    return first["v(q)"], first["v(qb)"], second["v(qb)"], second["v(q)"]


def ncurve(name):
    table = read_table(CASES / name)
    return table["v(node)"], table["v(other)"], table["i(vm)"]


# READ SNM

def test_smaller_lobe_with_q_low():
    low, high = lobe_sides(*butterfly("butterfly_low_small"))
    assert low == pytest.approx(0.6, abs=1e-3)
    assert high == pytest.approx(0.9, abs=1e-3)
    assert read_snm(*butterfly("butterfly_low_small")) == pytest.approx(0.6, abs=1e-3)


def test_smaller_lobe_with_q_high():
    low, high = lobe_sides(*butterfly("butterfly_high_small"))
    assert low == pytest.approx(0.9, abs=1e-3)
    assert high == pytest.approx(0.6, abs=1e-3)
    assert read_snm(*butterfly("butterfly_high_small")) == pytest.approx(0.6, abs=1e-3)


def test_closed_lobe_is_negative():
    assert read_snm(*butterfly("butterfly_closed")) == pytest.approx(-0.2, abs=1e-3)


def test_mirrored_butterfly_keeps_its_margin():
    # exchanging the roles of the two inverters mirrors the plot about the diagonal
    q, qb_of_q, qb, q_of_qb = butterfly("butterfly_low_small")
    assert read_snm(qb, q_of_qb, q, qb_of_q) == pytest.approx(0.6, abs=1e-3)
    low, high = lobe_sides(qb, q_of_qb, q, qb_of_q)
    assert (low, high) == pytest.approx((0.9, 0.6), abs=1e-3)


def test_curves_that_miss_a_lobe_fail():
    q, qb_of_q, qb, q_of_qb = butterfly("butterfly_low_small")
    half = q < 0.5
    with pytest.raises(SweepError):
        read_snm(q[half], qb_of_q[half], qb, q_of_qb)


def test_mismatched_lengths_fail():
    q, qb_of_q, qb, q_of_qb = butterfly("butterfly_low_small")
    with pytest.raises(SweepError):
        read_snm(q, qb_of_q[:-1], qb, q_of_qb)


def test_rising_transfer_curve_fails():
    q, qb_of_q, qb, q_of_qb = butterfly("butterfly_low_small")
    with pytest.raises(SweepError):
        read_snm(q, q.copy(), qb, q_of_qb)


# WRITE-TRIP CURRENT

def test_least_current_before_trip():
    assert write_trip_current(*ncurve("ncurve_writable.txt")) == pytest.approx(12e-6, rel=1e-3)


def test_unwritable_cell_is_negative():
    assert write_trip_current(*ncurve("ncurve_stuck.txt")) == pytest.approx(-8e-6, rel=1e-3)


def test_rising_sweep_fails():
    node, other, current = ncurve("ncurve_writable.txt")
    with pytest.raises(SweepError):
        write_trip_current(node[::-1], other[::-1], current[::-1])


def test_cell_holding_zero_fails():
    node, other, current = ncurve("ncurve_writable.txt")
    with pytest.raises(SweepError):
        write_trip_current(node, np.full_like(node, 1.8), current)


def test_no_trip_fails():
    node, other, current = ncurve("ncurve_writable.txt")
    with pytest.raises(SweepError):
        write_trip_current(node, np.zeros_like(node) - 0.1, current)


# CELL SIGMA

def test_cell_sigma_known_answer():
    assert cell_sigma([1.0, 2.0, 3.0]) == pytest.approx(2.0)
    assert cell_sigma([4.0, 6.0]) == pytest.approx(5.0 / np.sqrt(2.0))


def test_cell_sigma_negative_mean():
    assert cell_sigma([-1.0, -2.0, -3.0]) == pytest.approx(-2.0)


def test_cell_sigma_needs_spread_and_numbers():
    for values in ([1.0], [2.0, 2.0], [1.0, float("nan")], []):
        with pytest.raises(SweepError):
            cell_sigma(values)


# TABLES

@pytest.mark.parametrize("name", ["garbled_table.txt", "nan_table.txt", "short_table.txt",
                                  "letter_table.txt", "no_such_table.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(SweepError):
        read_table(CASES / name)
