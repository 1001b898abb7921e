import pytest

from cases.ideal_array import table
from cases.tables import write_table
from measure.arraycheck import CYCLES, check_array, main, report
from measure.patterns import rise_ns
from measure.readcheck import Run
from measure.sweeps import SweepError

FIRST_WRITE = 1   # word 0, 0x5555
SECOND_WRITE = 2  # word 15, 0xAAAA
FIRST_READ = 3    # word 0, expects 0x5555
LAST_READ = 8     # word 0, expects 0xAAAA


def check(**plant):
    counts, _ = check_array(Run(table(**plant)), CYCLES)
    return counts


# READS AND WRITES

def test_ideal_array_has_no_error():
    assert check() == {"wrong_bits": 0, "q_changes_in_writes": 0, "sae_pulses_in_writes": 0}


def test_report_known_answer(tmp_path):
    write_table(tmp_path / "array.txt", table())
    lines = report(tmp_path)
    assert lines[0] == "bit_errors = 0"
    assert "q_cycle8_rail_gap_v = 0.0000" in lines
    assert "vpw_mv = 2.00" in lines


@pytest.mark.parametrize("cycle, bit", [(FIRST_READ, 0), (FIRST_READ, 1), (LAST_READ, 15), (LAST_READ, 6)])
def test_one_wrong_bit_either_way(cycle, bit):
    # 0x5555 has bit 0 high and bit 1 low, 0xAAAA bit 15 high and bit 6 low
    assert check(wrong=(cycle, bit))["wrong_bits"] == 1


def test_opening_read_is_not_checked():
    assert check(wrong=(0, 4))["wrong_bits"] == 0


def test_q_off_rail_counts_as_wrong():
    # 1.3 V is on the high side of mid-supply for a 1 in bit 0, but not at a rail
    assert check(q_level=(FIRST_READ, 0, 1.3))["wrong_bits"] == 1
    assert check(q_level=(FIRST_READ, 0, 1.7))["wrong_bits"] == 0


def test_q_change_in_a_write():
    assert check(write_flip=(SECOND_WRITE, 9)) == {"wrong_bits": 0, "q_changes_in_writes": 1, "sae_pulses_in_writes": 0}


def test_sense_pulse_in_a_write_is_an_error(tmp_path):
    write_table(tmp_path / "array.txt", table(write_sense=FIRST_WRITE))
    assert report(tmp_path)[0] == "bit_errors = 1"


# STIMULUS

def test_stuck_write_enable_fails():
    with pytest.raises(SweepError, match="v\\(we\\)"):
        check(stuck_we=True)


def test_wrong_word_line_fails():
    with pytest.raises(SweepError, match="v\\(wl"):
        check(line_swap=FIRST_READ)


def test_wrong_data_pin_fails():
    with pytest.raises(SweepError, match="v\\(d12\\)"):
        check(data_flip=(SECOND_WRITE, 12))


# BAD RUNS

def test_missing_q_column_fails(tmp_path):
    signals = table()
    del signals["v(q11)"]
    write_table(tmp_path / "array.txt", signals)
    with pytest.raises(SweepError, match="v\\(q11\\)"):
        report(tmp_path)


def test_garbled_number_fails(tmp_path, capsys, monkeypatch):
    write_table(tmp_path / "array.txt", table())
    path = tmp_path / "array.txt"
    lines = path.read_text().splitlines()
    fields = lines[200].split()
    fields[30] = fields[30].replace("e", "x", 1)
    lines[200] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1
    assert "not a number" in capsys.readouterr().err


def test_short_run_fails():
    signals = table()
    keep = signals["time"] < rise_ns(len(CYCLES) - 1) * 1e-9
    with pytest.raises(SweepError, match="outside the run"):
        check_array(Run({name: values[keep] for name, values in signals.items()}), CYCLES)


def test_missing_table_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1
    assert "array.txt" in capsys.readouterr().err
