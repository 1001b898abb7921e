import numpy as np
import pytest

from conftest import CASES
from measure import margins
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


# MARGINS REPORT

VDD = 1.8


def write_table(path, columns):
    rows = np.column_stack(list(columns.values()))
    text = " ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    path.write_text(text + "\n")


def write_pass(folder, suffix, code=0, flat=False):
    """N-curve tables of 256 cells whose half-cells trip a few millivolts apart."""
    folder.mkdir(exist_ok=True)
    forced = np.linspace(VDD, 0.0, 201)
    for forced_side, free_side in (("q", "qb"), ("qb", "q")):
        columns = {"time": np.linspace(0.0, 1e-3, forced.size), "v(vdd)": np.full_like(forced, VDD),
                   "v(vpw)": np.zeros_like(forced)}
        columns.update({f"v(code{k})": np.full_like(forced, VDD * (code >> k & 1)) for k in range(3)})
        for number, cell in enumerate(margins.cell_names()):
            column, row = divmod(number, margins.ROWS)
            trip = 0.8 + 0.002 * (number % 37) + (0.03 if forced_side == "qb" else 0.0)
            separator = "_" if flat else "."
            columns[f"v({cell}{separator}{forced_side})"] = forced
            columns[f"v({cell}{separator}{free_side})"] = VDD / (1.0 + np.exp((forced - trip) / 0.03))
            columns[f"i(vm{forced_side}{column}_{row})"] = 20e-6 + 0.1e-6 * (number % 11) + 50e-6 * (forced - 1.2) ** 2
        write_table(folder / f"ncurve_{forced_side}_{suffix}.txt", columns)


def test_extracted_node_names_read_alike(tmp_path):
    write_pass(tmp_path / "schematic", "trim")
    write_pass(tmp_path / "extracted", "trim", flat=True)
    assert margins.report(tmp_path / "extracted") == margins.report(tmp_path / "schematic")


def test_code_zero_die_reuses_its_pass(tmp_path):
    write_pass(tmp_path, "trim")
    lines = margins.report(tmp_path)
    assert lines[-1] == "untrimmed_same_as_trim = 1"
    trimmed, untrimmed = lines[:6], lines[6:12]
    assert [line.replace("_untrimmed", "") for line in untrimmed] == trimmed


def test_trimmed_die_needs_its_code_zero_pass(tmp_path):
    write_pass(tmp_path, "trim", code=6)
    with pytest.raises(SweepError):
        margins.report(tmp_path)
    write_pass(tmp_path, "code0", code=2)
    with pytest.raises(SweepError):
        margins.report(tmp_path)
    write_pass(tmp_path, "code0")
    assert margins.report(tmp_path)[-1] == "untrimmed_same_as_trim = 0"
