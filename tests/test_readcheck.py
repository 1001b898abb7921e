import numpy as np
import pytest

from cases.ideal_macro import table
from measure import patterns, readcheck
from measure.readcheck import (Run, access_time, average_current, bits_of, check_data, well_dip, well_peak,
                               word_line_timing)
from measure.patterns import rise_ns
from measure.sweeps import SweepError

BEFORE, WINDOW = patterns.checkerboard()
START = len(BEFORE)
FIRST_WRITE = START            # the window opens with sixteen writes
FIRST_READ = START + 16


def check(**plant):
    return check_data(Run(table(BEFORE, WINDOW, **plant)), BEFORE, WINDOW)


# READ DATA

def test_ideal_macro_has_no_error():
    assert check() == {"wrong_bits": 0, "q_changes_in_writes": 0, "sae_pulses_in_writes": 0, "q_off_rail": 0}


def test_one_wrong_bit():
    assert check(wrong=(FIRST_READ + 3, 7))["wrong_bits"] == 1


def test_wrong_bit_in_the_opening_read_counts():
    assert check(wrong=(START - 1, 0))["wrong_bits"] == 1


def test_q_change_in_a_write():
    result = check(write_flip=(FIRST_WRITE + 2, 5))
    assert result["q_changes_in_writes"] == 1
    assert result["wrong_bits"] == 0


def test_sense_pulse_in_a_write():
    assert check(write_sense=FIRST_WRITE + 4)["sae_pulses_in_writes"] == 1


def test_sense_pulse_in_an_opening_write_counts():
    assert check(write_sense=2)["sae_pulses_in_writes"] == 1


def test_q_between_rails_at_the_window():
    # Q0 sits at mid-supply until the opening read, then the read sets it
    assert check(q_start=0.9)["q_off_rail"] == 0
    signals = table(BEFORE, WINDOW)
    signals["v(q0)"] = np.full_like(signals["v(q0)"], 0.9)
    assert bits_of(Run(signals), rise_ns(START))[1] == 1


# WORD LINE AND PRECHARGE

def test_gap_known_answer():
    gap, glitches = word_line_timing(Run(table(BEFORE, WINDOW)), BEFORE + WINDOW)
    assert gap == pytest.approx(1.0, abs=0.02)
    assert glitches == 0


@pytest.mark.parametrize("gaps", [{20: 0.3, 40: 0.6}, {20: 0.6, 40: 0.3}])
def test_smallest_gap_in_either_order(gaps):
    gap, _ = word_line_timing(Run(table(BEFORE, WINDOW, gaps=gaps)), BEFORE + WINDOW)
    assert gap == pytest.approx(0.3, abs=0.02)


def test_precharge_before_word_line_off_is_negative():
    gap, _ = word_line_timing(Run(table(BEFORE, WINDOW, gaps={30: -0.5})), BEFORE + WINDOW)
    assert gap == pytest.approx(-0.5, abs=0.02)


def test_glitch_on_another_word_line():
    _, glitches = word_line_timing(Run(table(BEFORE, WINDOW, glitch=(FIRST_READ, 4))), BEFORE + WINDOW)
    assert glitches == 1


# WELL, CURRENT, ACCESS

def test_well_dip_known_answer():
    lowest, dip = well_dip(Run(table(BEFORE, WINDOW, dip=(FIRST_WRITE + 1, 0.015))), BEFORE, WINDOW)
    assert dip == pytest.approx(0.015, abs=1e-4)
    assert lowest == pytest.approx(0.085, abs=1e-4)


def test_dip_in_a_read_is_not_a_write_dip():
    _, dip = well_dip(Run(table(BEFORE, WINDOW, dip=(FIRST_READ + 1, 0.015))), BEFORE, WINDOW)
    assert dip == pytest.approx(0.0, abs=1e-6)


def test_well_peak_known_answer(monkeypatch):
    # VPW sits at 100 mV and rises by 23 mV in one read
    signals = table(BEFORE, WINDOW, dip=(FIRST_READ + 2, -0.023))
    assert well_peak(Run(signals)) == pytest.approx(0.123, abs=1e-6)
    monkeypatch.setattr(readcheck, "read_table", lambda path: signals)
    assert "vpw_peak_mv = 123.00" in readcheck.report("checkerboard", ".")


def test_average_current_sign_and_scale():
    run = Run(table(BEFORE, WINDOW, current_ua=42.0))
    assert average_current(run, rise_ns(START), rise_ns(START + 4)) == pytest.approx(42e-6, rel=1e-6)


def test_access_known_answer():
    before, window = patterns.access()
    # the ideal Q passes mid-supply half a ramp after it starts; CLK passes it half a ramp after its rise
    assert access_time(Run(table(before, window, access_ns=2.5)), before, window) == pytest.approx(2.5, abs=0.02)


def test_access_takes_the_slower_edge():
    before, window = patterns.access()
    signals = table(before, window, access_ns=2.0)
    grid = signals["time"] * 1e9
    start = rise_ns(len(before) + 1)
    # bit 3 rises 1.5 ns later than the others in the second (rising) read
    late = (grid > start) & (grid < start + 3.7)
    signals["v(q3)"][late] = 0.0
    assert access_time(Run(signals), before, window) == pytest.approx(3.5, abs=0.1)


def test_access_without_a_q_edge_fails():
    before, window = patterns.access()
    signals = table(before, window)
    signals["v(q9)"] = np.zeros_like(signals["v(q9)"])
    with pytest.raises(SweepError):
        access_time(Run(signals), before, window)


# BAD RUNS

def test_missing_column_fails():
    signals = table(BEFORE, WINDOW)
    del signals["v(xdut.sae)"]
    with pytest.raises(SweepError):
        check_data(Run(signals), BEFORE, WINDOW)


def test_short_run_fails():
    signals = table(BEFORE, WINDOW)
    keep = signals["time"] < rise_ns(START + 10) * 1e-9
    with pytest.raises(SweepError):
        check_data(Run({name: values[keep] for name, values in signals.items()}), BEFORE, WINDOW)


def test_missing_word_line_edge_fails():
    signals = table(BEFORE, WINDOW)
    signals["v(xdut.pre_n)"] = np.full_like(signals["v(xdut.pre_n)"], 1.8)
    with pytest.raises(SweepError):
        word_line_timing(Run(signals), BEFORE + WINDOW)
