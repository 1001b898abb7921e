import numpy as np
import pytest

from measure.sweeps import SweepError
from trim import characterise, fit
from trim.table import read_codes, table_text
from trim.write_table import picks, table_code


# CELL SURFACE

def test_surface_keeps_a_negative_snm():
    points = {(code, mv): value for mv, value in ((1000, 50.0), (800, -20.0)) for code in (0, 2, 4, 7)}
    surface = fit.cell_surface(points, [1000, 900, 800])
    assert surface.shape == (8, 3)
    assert np.allclose(surface[:, 2], -20.0)
    assert np.all(surface[:, 1] < 50.0) and np.all(surface[:, 1] > -20.0)


def test_surface_is_quadratic_in_the_code():
    points = {(code, mv): 100 + 3 * code - 0.5 * code ** 2 for mv in (1600, 1000) for code in (0, 2, 4, 7)}
    surface = fit.cell_surface(points, [1600])
    assert np.allclose(surface[:, 0], [100 + 3 * k - 0.5 * k ** 2 for k in range(8)])


def test_surface_refuses_to_extrapolate():
    points = {(code, mv): 1.0 for mv in (1600, 1000) for code in (0, 7)}
    with pytest.raises(fit.FitError):
        fit.cell_surface(points, [1950])


# PERIPHERY DELAYS

def test_delay_fails_below_the_lowest_working_supply():
    delays = fit.delay_curve([800, 1000, 1200, 1600], [np.nan, 10.0, 4.0, 2.0], [1600, 1100, 1000, 950, 800])
    assert delays[0] == pytest.approx(2.0)
    assert 4.0 < delays[1] < 10.0
    assert delays[2] == pytest.approx(10.0)
    assert delays[3] == fit.FAILED and delays[4] == fit.FAILED


def test_delay_below_a_failure_fails_even_where_it_worked():
    delays = fit.delay_curve([800, 1000, 1200, 1400], [5.0, np.nan, 2.0, 1.0], [1400, 1200, 800])
    assert delays[0] == pytest.approx(1.0) and delays[1] == pytest.approx(2.0)
    assert delays[2] == fit.FAILED


def test_delay_of_a_periphery_that_works_at_one_supply_or_none():
    assert list(fit.delay_curve([1600, 1950], [np.nan, 1.5], [1950, 1900])) == [1.5, fit.FAILED]
    assert np.all(fit.delay_curve([1600, 1950], [np.nan, np.nan], [1950, 1600]) == fit.FAILED)


# PARAMETER FILE

def test_parameter_text_marks_a_dead_periphery():
    supplies = [1000, 950]
    periphery = {"clk_wl_ns": np.array([1.0, fit.FAILED]), "clk_sae_ns": np.array([2.0, fit.FAILED]),
                 "sae_q_ns": np.array([1.0, fit.FAILED]), "read_current_ua": np.array([20.0, 15.0]),
                 "bitline_ff": np.array([100.0, 100.0])}
    cells = {name: np.ones((8, 2)) for name in ("read_mean_mv", "read_sigma_mv", "write_mean_ua", "write_sigma_ua")}
    text = fit.parameter_text(["test"], supplies, periphery, cells, np.zeros(16))
    assert "supply 0.95 1e9 1e9 1e9 15.000 100.00" in text
    assert text.count("\ncell ") == 16 and text.count("\noffset ") == 16


# LOGS AND TABLES

def test_offsets_need_every_column():
    lines = "\n".join(f"offset {c} {c - 8}.5 clipped 0" for c in range(16))
    assert characterise.offsets_mv(lines)[0] == pytest.approx(-8.5)
    with pytest.raises(SweepError):
        characterise.offsets_mv(lines.replace("offset 3 ", "offset 33 "))
    with pytest.raises(SweepError):
        characterise.offsets_mv(lines.replace("offset 5 -3.5 clipped 0", "offset 5 -3.5 clipped 1"))


def test_crossing_directions():
    time = np.linspace(0, 10, 11)
    values = np.array([0, 0, 1, 2, 3, 3, 2, 1, 0, 0, 0], float)
    assert characterise.crossing(time, values, 1.5, 0, True) == pytest.approx(2.5)
    assert characterise.crossing(time, values, 1.5, 0, False) == pytest.approx(6.5)
    assert characterise.crossing(time, values, 5.0, 0, True) is None


def test_table_round_trip(tmp_path):
    path = tmp_path / "codes.spice"
    path.write_text(table_text({1: 0, 2: 3, 3: 0, 4: 1, 5: 7}, ["note"]))
    assert read_codes(path) == {1: 0, 2: 3, 3: 0, 4: 1, 5: 7}


def test_picks_refuse_a_die_with_no_passing_code(tmp_path):
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        folder = tmp_path / corner / "spec/trim" / f"{corner}_sample_1"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("pick = 1e9\n" if corner == "fs" else "pick = 0\n")
    with pytest.raises(ValueError):
        picks(tmp_path)


def test_table_code_lies_within_one_code_of_both_picks():
    assert table_code([1, 3]) == 2
    assert table_code([3, 1]) == 2


def test_table_code_ties_to_the_lower_code():
    assert table_code([2, 3]) == 2
    assert table_code([3, 2]) == 2
    assert table_code([0, 0]) == 0
    assert table_code([7]) == 7
