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

READ_PATH = {"clk_wl_ns": 0.5, "clk_dwl_ns": 0.6, "dwl_trip_ns": 1.2, "trip_sae_ns": 0.3, "sae_q_ns": 1.0,
             "bitline_ff": 100.0, "read_log_mean": 2.5, "read_log_sigma": 0.4}
CELL_FIGURES = ("read_mean_mv", "read_sigma_mv", "write_mean_ua", "write_sigma_ua")


def surfaces(supplies=2):
    timing = {name: np.full((8, supplies), value) for name, value in READ_PATH.items()}
    cells = {name: np.ones((8, supplies)) for name in CELL_FIGURES}
    return timing, cells


def test_parameter_text_has_a_record_for_every_code_and_supply():
    timing, cells = surfaces()
    timing["read_log_mean"][3, 1] = -1.25
    text = fit.parameter_text(["test"], [1000, 950], timing, cells, np.zeros(16))
    supply = [line.split() for line in text.splitlines() if line.startswith("supply ")]
    assert [(fields[1], fields[2]) for fields in supply] == [(str(code), vdd) for code in range(8) for vdd in ("1.00", "0.95")]
    assert {len(fields) for fields in supply} == {11}
    assert "supply 3 0.95 0.5000 0.6000 1.2000 0.3000 1.0000 100.000 -1.25000 0.40000" in text
    assert text.count("\ncell ") == 16 and text.count("\noffset ") == 16


def test_parameter_text_marks_a_dead_periphery():
    timing, cells = surfaces()
    for name in ("clk_wl_ns", "clk_dwl_ns", "dwl_trip_ns", "trip_sae_ns", "sae_q_ns"):
        timing[name][5, 1] = fit.FAILED
    timing["trip_sae_ns"][6, 0] = 2 * fit.FAILED
    text = fit.parameter_text(["test"], [1000, 950], timing, cells, np.zeros(16))
    assert "supply 5 0.95 1e9 1e9 1e9 1e9 1e9 100.000 2.50000 0.40000" in text
    assert "supply 6 1.00 0.5000 0.6000 1.2000 1e9 1.0000 100.000 2.50000 0.40000" in text
    assert "supply 5 1.00 0.5000 0.6000 1.2000 0.3000 1.0000 100.000 2.50000 0.40000" in text


@pytest.mark.parametrize("name, value", [
    ("dwl_trip_ns", -0.1), ("clk_wl_ns", np.nan), ("bitline_ff", 0.0), ("bitline_ff", np.inf),
    ("read_log_mean", np.nan), ("read_log_sigma", -0.01), ("read_log_sigma", np.inf), ("write_sigma_ua", 0.0),
    ("read_mean_mv", np.nan),
])
def test_parameter_text_refuses_what_the_model_would(name, value):
    timing, cells = surfaces()
    (timing if name in timing else cells)[name][4, 1] = value
    with pytest.raises(fit.FitError):
        fit.parameter_text(["test"], [1000, 950], timing, cells, np.zeros(16))


def test_parameter_text_needs_every_surface_and_offset():
    timing, cells = surfaces()
    del timing["read_log_sigma"]
    with pytest.raises(fit.FitError):
        fit.parameter_text(["test"], [1000, 950], timing, cells, np.zeros(16))
    timing, cells = surfaces(supplies=3)
    with pytest.raises(fit.FitError):
        fit.parameter_text(["test"], [1000, 950], timing, cells, np.zeros(16))
    timing, cells = surfaces()
    with pytest.raises(fit.FitError):
        fit.parameter_text(["test"], [1000, 950], timing, cells, np.zeros(15))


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
