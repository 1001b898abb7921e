import os
import sys

import pytest

from conftest import CASES
from trim import tester
from trim.tester import CAUSES, Limit, LogError, March, MarchError, Pick, figures, format_table, limiting_part
from trim.tester import macro_and_cells, march, parse_log, pick, shmoo, vdd_text

# Stands in for build/model/march_tb. Its parameter file holds "CODE THRESHOLD_MV CAUSE" lines, with
# the cells' own threshold and cause after them where the cells alone pass lower, or one of the words
# exit, sleep and finish to misbehave.
FAKE_MODEL = """\
import sys
import time

fields = dict(arg[1:].split("=", 1) for arg in sys.argv[1:] if arg.startswith("+"))
known = ["code", "params", "seed", "vdd"]
if len(sys.argv) != len(fields) + 1 or sorted(fields) not in (["access_margin"] + known, ["cells_only"] + known):
    sys.exit("usage: march_tb +params=FILE +code=K +vdd=V +seed=N (+cells_only=1 | +access_margin=P)")
cells_only = fields.get("cells_only") == "1"
records = {}
with open(fields["params"]) as handle:
    for line in handle:
        key, *rest = line.split()
        records[key] = rest
if "exit" in records:
    sys.exit("params: no supply record for " + fields["vdd"])
if "sleep" in records:
    time.sleep(30)

threshold_mv, cause = records[fields["code"]][2:] if cells_only and len(records[fields["code"]]) == 4 else records[fields["code"]][:2]
errors = 0
if round(float(fields["vdd"]) * 1000) < int(threshold_mv):
    print(f"fail word 1 bit 2 expected 0 got 1 cause {cause}")
    errors = 1
print(f"march code {fields['code']} vdd {fields['vdd']} errors {errors}")
if "finish" in records:
    print("- model/march_tb.sv:212: Verilog $finish")
"""


def log(name):
    return (CASES / name).read_text()


def result(code, vdd_mv, **causes):
    counts = dict.fromkeys(CAUSES, 0) | causes
    return March(code, vdd_mv, sum(counts.values()), counts)


def runner(thresholds):
    """Fake tester: a code passes at and above its threshold and fails below it with its cause."""
    def run(code, vdd_mv):
        run.calls.append((code, vdd_mv))
        threshold_mv, cause = thresholds[code]
        if vdd_mv >= threshold_mv:
            return result(code, vdd_mv)
        return result(code, vdd_mv, **{cause: 3})
    run.calls = []
    return run


def both_runner(thresholds, cells_thresholds):
    """Fake tester of the whole macro and of its cells alone."""
    macro, cells = runner(thresholds), runner(cells_thresholds)

    def run(code, vdd_mv, cells_only):
        run.calls.append((code, vdd_mv, cells_only))
        return (cells if cells_only else macro)(code, vdd_mv)
    run.calls = []
    return run


@pytest.fixture
def model(tmp_path):
    binary = tmp_path / "march_tb"
    binary.write_text(f"#!{sys.executable}\n{FAKE_MODEL}")
    binary.chmod(0o755)

    def with_params(text):
        params = tmp_path / "params.txt"
        params.write_text(text)
        return str(binary), str(params)
    return with_params


# LOG

def test_passing_log():
    assert parse_log(log("trim_pass.txt"), 3, 1200) == March(3, 1200, 0, dict.fromkeys(CAUSES, 0))


def test_log_without_the_point_asked_for():
    parsed = parse_log(log("trim_mixed.txt"))
    assert (parsed.code, parsed.vdd_mv, parsed.errors) == (5, 800, 5)
    assert parsed.causes == {"read": 0, "write": 1, "sense": 2, "access": 2}
    assert not parsed.passed


@pytest.mark.parametrize("name", sorted(path.name for path in CASES.glob("trim_garbled_*.txt")))
def test_garbled_log_is_an_error(name):
    with pytest.raises(LogError):
        parse_log(log(name), 3, 1200)


@pytest.mark.parametrize("code, vdd_mv", [(2, 1200), (3, 1250), (3, 120)])
def test_log_for_another_point_is_an_error(code, vdd_mv):
    with pytest.raises(LogError):
        parse_log(log("trim_pass.txt"), code, vdd_mv)


def test_negative_read_snm_names_read():
    parsed = parse_log(log("trim_negative_snm.txt"), 0, 950)
    assert parsed.causes == {"read": 5, "write": 0, "sense": 0, "access": 0}
    assert limiting_part(parsed) == "read"

    def run(code, vdd_mv):
        return parsed if vdd_mv == 950 else result(code, vdd_mv)
    assert shmoo(run, codes=[0]) == [Limit(0, 1000, "read", 950)]


def test_cause_ties_follow_the_fixed_order():
    assert limiting_part(parse_log(log("trim_mixed.txt"))) == "sense"
    assert limiting_part(result(0, 900, access=2, write=2)) == "write"
    assert limiting_part(result(0, 900, access=2, write=2, read=2, sense=2)) == "read"
    assert limiting_part(result(0, 900, access=3, read=2)) == "access"


# SUPPLY TEXT

def test_supply_text():
    assert [vdd_text(mv) for mv in (1950, 1000, 600, 50)] == ["1.95", "1.00", "0.60", "0.05"]
    for bad in (1955, 0, 1.95, -50):
        with pytest.raises(ValueError):
            vdd_text(bad)


# SHMOO

KNOWN = {
    0: (1100, "access"),
    1: (1000, "write"),
    2: (900, "write"),
    3: (850, "read"),
    4: (900, "sense"),
    5: (950, "read"),
    6: (2000, "access"),       # fails at the top step
    7: (1300, "sense"),
}


def test_known_answer():
    run = runner(KNOWN)
    limits = shmoo(run)
    assert limits == [
        Limit(0, 1100, "access", 1050),
        Limit(1, 1000, "write", 950),
        Limit(2, 900, "write", 850),
        Limit(3, 850, "read", 800),
        Limit(4, 900, "sense", 850),
        Limit(5, 950, "read", 900),
        Limit(6, None, "access", 1950),
        Limit(7, 1300, "sense", 1250),
    ]
    assert pick(limits) == Pick(3, 850, all_tied=False, runner_up_gap_mv=50, failed=False)

    # every step from the top down to the first failing one, and none below it
    assert [mv for code, mv in run.calls if code == 3] == list(range(1950, 799, -50))
    assert [mv for code, mv in run.calls if code == 6] == [1950]


# the cells alone, where the periphery set a code's limit above
KNOWN_CELLS = dict(KNOWN) | {0: (900, "write"), 4: (800, "read"), 6: (1000, "write"), 7: (850, "read")}


def test_known_answer_report():
    limits = shmoo(runner(KNOWN))
    cells = shmoo(runner(KNOWN_CELLS))
    rows = format_table(limits, cells).splitlines()
    assert rows[0].split() == ["code", "vmin_v", "limit", "cells_vmin_v", "cells_limit"]
    assert rows[1].split() == ["0", "1.10", "access", "0.90", "write"]
    assert rows[4].split() == ["3", "0.85", "read", "0.85", "read"]
    assert rows[7].split() == ["6", "none", "access", "1.00", "write"]
    assert figures(pick(limits), cells) == ["pick = 3", "vmin_v = 0.85", "runner_up_gap_mv = 50", "all_codes_tied = 0",
                                            "cells_vmin_v = 0.85"]


def test_macro_and_cells_shmoo_every_code_twice():
    run = both_runner(KNOWN, KNOWN_CELLS)
    macro, cells = macro_and_cells(run)
    assert macro == shmoo(runner(KNOWN))
    assert cells[0] == Limit(0, 900, "write", 850)
    assert cells[6] == Limit(6, 1000, "write", 950)

    # the pick stays on the whole macro's figures
    assert pick(macro) == Pick(3, 850, all_tied=False, runner_up_gap_mv=50, failed=False)
    assert pick(cells).code == 4
    assert figures(pick(macro), cells)[-1] == "cells_vmin_v = 0.85"
    assert [mv for code, mv, alone in run.calls if code == 4 and alone] == list(range(1950, 749, -50))
    assert [mv for code, mv, alone in run.calls if code == 4 and not alone] == list(range(1950, 849, -50))


def test_cells_alone_failing_on_the_periphery_is_an_error():
    with pytest.raises(LogError, match=r"code 4 at 0\.85 V, cells alone: fails on sense"):
        macro_and_cells(both_runner(KNOWN, KNOWN), codes=[4])


def test_report_needs_the_same_codes_from_both_shmoos():
    limits = shmoo(runner(KNOWN))
    with pytest.raises(ValueError):
        format_table(limits, limits[:-1])
    with pytest.raises(ValueError):
        format_table(limits, limits[::-1])


def test_pass_below_a_failing_step_does_not_count():
    def run(code, vdd_mv):
        return result(code, vdd_mv, write=1) if vdd_mv == 1500 else result(code, vdd_mv)
    assert shmoo(run, codes=[4]) == [Limit(4, 1550, "write", 1500)]


def test_passing_down_to_the_floor():
    thresholds = dict(KNOWN) | {5: (0, "read")}
    limits = shmoo(runner(thresholds), floor_mv=800)
    assert limits[5] == Limit(5, 800, "floor")
    assert limits[3] == Limit(3, 850, "read", 800)
    assert pick(limits) == Pick(5, 800, all_tied=False, runner_up_gap_mv=50, failed=False)


def test_shmoo_works_in_whole_millivolts():
    run = runner(KNOWN)
    for keywords in ({"floor_mv": 625}, {"floor_mv": 2000}, {"top_mv": 1.95}, {"step_mv": 0}, {"floor_mv": 0}):
        with pytest.raises(ValueError):
            shmoo(run, **keywords)


def test_runner_answering_another_point_is_an_error():
    with pytest.raises(LogError):
        shmoo(lambda code, vdd_mv: result(code, vdd_mv - 50), codes=[0])


# PICK

def test_tie_goes_to_the_lower_code():
    thresholds = dict(KNOWN) | {5: (850, "write")}
    limits = shmoo(runner(thresholds))
    assert pick(limits) == Pick(3, 850, all_tied=False, runner_up_gap_mv=0, failed=False)


def test_every_code_tied():
    limits = shmoo(runner({code: (1200, "access") for code in range(8)}))
    assert all(limit == Limit(limit.code, 1200, "access", 1150) for limit in limits)
    assert pick(limits) == Pick(0, 1200, all_tied=True, runner_up_gap_mv=0, failed=False)
    assert figures(pick(limits), limits)[3] == "all_codes_tied = 1"


@pytest.mark.parametrize("best", [0, 7])
def test_unequal_supplies_in_either_order(best):
    thresholds = {code: (1000 + 50 * abs(code - best), "write") for code in range(8)}
    thresholds[best] = (800, "read")
    limits = shmoo(runner(thresholds))
    assert pick(limits) == Pick(best, 800, all_tied=False, runner_up_gap_mv=250, failed=False)


def test_no_code_passes():
    thresholds = {code: (2000, "sense" if code % 2 else "access") for code in range(8)}
    limits = shmoo(runner(thresholds))
    assert [limit.part for limit in limits] == ["access", "sense"] * 4
    assert all(limit.lowest_mv is None and limit.failed_mv == 1950 for limit in limits)

    choice = pick(limits)
    assert choice == Pick(None, None, all_tied=False, runner_up_gap_mv=None, failed=True)
    assert figures(choice, shmoo(runner(KNOWN))) == ["pick = 1e9", "vmin_v = 1e9", "runner_up_gap_mv = 1e9",
                                                     "all_codes_tied = 0", "cells_vmin_v = 1e9"]


def test_cells_that_fail_at_the_top_at_the_picked_code():
    thresholds = {code: (2000, "access") for code in range(8)} | {6: (1400, "read")}
    choice = pick(shmoo(runner(thresholds)))
    cells = shmoo(runner({code: (2000, "write") for code in range(8)}))
    assert figures(choice, cells)[-1] == "cells_vmin_v = 1e9"


def test_one_code_passes():
    thresholds = {code: (2000, "access") for code in range(8)} | {6: (1400, "read")}
    choice = pick(shmoo(runner(thresholds)))
    assert choice == Pick(6, 1400, all_tied=False, runner_up_gap_mv=None, failed=False)
    assert figures(choice, shmoo(runner(thresholds)))[2] == "runner_up_gap_mv = 1e9"


# MODEL RUN

def test_march_runs_the_model(model):
    binary, params = model("0 650 read\n")
    assert march(binary, params, 0, 650, 1) == result(0, 650)
    assert march(binary, params, 0, 600, 1) == result(0, 600, read=1)


def test_march_runs_the_cells_alone(model):
    binary, params = model("0 650 access 600 write\n")
    assert march(binary, params, 0, 600, 1) == result(0, 600, access=1)
    assert march(binary, params, 0, 600, 1, cells_only=True) == result(0, 600)
    assert march(binary, params, 0, 550, 1, cells_only=True) == result(0, 550, write=1)


def test_cells_alone_failing_on_access_is_an_error(model):
    binary, params = model("0 650 access\n")
    with pytest.raises(LogError, match=r"code 0 at 0\.60 V, cells alone: fails on access"):
        march(binary, params, 0, 600, 1, cells_only=True)


def test_model_exit_names_the_cells_alone(model):
    binary, params = model("exit\n")
    with pytest.raises(MarchError, match=r"code 2 at 1\.45 V, cells alone: .*no supply record"):
        march(binary, params, 2, 1450, 1, cells_only=True)


def test_model_exit_names_the_point(model):
    binary, params = model("exit\n")
    with pytest.raises(MarchError, match=r"code 2 at 1\.45 V.*no supply record"):
        march(binary, params, 2, 1450, 1)


def test_model_time_out(model):
    binary, params = model("sleep\n")
    with pytest.raises(MarchError, match=r"code 0 at 1\.95 V"):
        march(binary, params, 0, 1950, 1, timeout=0.5)


def test_missing_model(tmp_path):
    with pytest.raises(MarchError):
        march(str(tmp_path / "march_tb"), str(tmp_path / "params.txt"), 0, 1950, 1)


def test_model_output_after_the_closing_line(model):
    binary, params = model("finish\n3 0 read\n")
    with pytest.raises(LogError, match=r"code 3 at 1\.20 V"):
        march(binary, params, 3, 1200, 1)


def test_command_line(model, capsys):
    binary, params = model("".join(f"{code} {threshold} {cause} {' '.join(map(str, KNOWN_CELLS[code]))}\n"
                                   for code, (threshold, cause) in KNOWN.items()))
    assert tester.main([binary, params, "1", "--floor", "800"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["code", "vmin_v", "limit", "cells_vmin_v", "cells_limit"]
    assert lines[1].split() == ["0", "1.10", "access", "0.90", "write"]
    assert lines[5].split() == ["4", "0.90", "sense", "0.80", "floor"]
    assert lines[-5:] == ["pick = 3", "vmin_v = 0.85", "runner_up_gap_mv = 50", "all_codes_tied = 0",
                          "cells_vmin_v = 0.85"]


def test_command_line_stops_on_a_bad_log(model, capsys):
    binary, params = model("finish\n" + "".join(f"{code} 1000 read\n" for code in range(8)))
    assert tester.main([binary, params, "1"]) == 1
    captured = capsys.readouterr()
    assert "pick" not in captured.out
    assert "closing line" in captured.err
