import pytest

from cases.ideal_column import VDD, table
from cases.tables import write_table
from measure.columncheck import CYCLES, check_column, check_stimulus, report
from measure.patterns import rise_ns
from measure.readcheck import Run
from measure.sweeps import SweepError

FIRST_READ = 3     # cell 0, expects 0
SECOND_WRITE = 2   # cell 15, data 1
LAST_READ = 8      # cell 0, expects 1


def check(**plant):
    run = Run(table(**plant))
    check_stimulus(run, CYCLES)
    return check_column(run, CYCLES)


# READS AND WRITES

def test_ideal_column_has_no_error():
    wrong, changes, levels = check()
    assert (wrong, changes) == (0, 0)
    assert levels == {3: pytest.approx(0.0), 4: pytest.approx(VDD), 7: pytest.approx(0.0), 8: pytest.approx(VDD)}


@pytest.mark.parametrize("cycle", [FIRST_READ, LAST_READ])
def test_one_wrong_read(cycle):
    assert check(wrong=cycle)[:2] == (1, 0)


def test_opening_read_is_not_checked():
    assert check(wrong=0)[:2] == (0, 0)


def test_q_change_in_a_write():
    assert check(write_flip=SECOND_WRITE)[:2] == (0, 1)


def test_q_off_rail_counts_as_wrong():
    # 1.3 V is on the right side of mid-supply for a 1, but not at a rail
    assert check(q_level=(LAST_READ, 1.3))[0] == 1
    assert check(q_level=(LAST_READ, 1.7))[0] == 0


def test_report_adds_both_counts(tmp_path):
    write_table(tmp_path / "column.txt", table(wrong=FIRST_READ, write_flip=SECOND_WRITE))
    lines = report(tmp_path)
    assert "bit_errors = 2" in lines
    assert "q_cycle3_v = 1.8000" in lines


# STIMULUS

def test_stuck_write_enable_fails():
    with pytest.raises(SweepError, match="v\\(we\\)"):
        check(stuck_we=True)


def test_wrong_word_line_fails():
    with pytest.raises(SweepError, match="v\\(wl"):
        check(line_swap=FIRST_READ)


def test_read_word_line_left_on_fails():
    with pytest.raises(SweepError, match="v\\(wl0\\) does not pulse"):
        check(uncut=FIRST_READ)


def test_sense_pulse_in_a_write_fails():
    with pytest.raises(SweepError, match="SAE"):
        check(write_sense=SECOND_WRITE)


# BAD RUNS

def test_short_run_fails():
    signals = table()
    keep = signals["time"] < rise_ns(len(CYCLES) - 1) * 1e-9
    with pytest.raises(SweepError):
        check_column(Run({name: values[keep] for name, values in signals.items()}), CYCLES)


def test_missing_q_fails():
    signals = table()
    del signals["v(q)"]
    with pytest.raises(SweepError):
        check_column(Run(signals), CYCLES)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SweepError):
        report(tmp_path)

