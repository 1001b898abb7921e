import math
import re
import subprocess
from collections import Counter, namedtuple

import pytest

from conftest import CASES, ROOT

MODEL = ROOT / "build" / "model"
WORDS = 16
BITS = 16
READS = 5  # reads of every word in one March C-

FAIL_LINE = re.compile(r"fail word ([0-9]+) bit ([0-9]+) expected ([01]) got ([01]) cause (read|write|sense|access)")
CLOSING_LINE = re.compile(r"march code ([0-7]) vdd ([0-9]+\.[0-9]{2}) errors ([0-9]+)")

Fail = namedtuple("Fail", "word bit expected got cause")


@pytest.fixture(scope="session")
def model():
    done = subprocess.run(["make", "model"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    return MODEL


def run(binary, *arguments):
    return subprocess.run([str(binary), *arguments], capture_output=True, text=True, timeout=60)


def march_output(model, params, code, vdd, seed=1):
    done = run(model / "march_tb", f"+params={CASES / params}", f"+code={code}", f"+vdd={vdd}", f"+seed={seed}")
    assert done.returncode == 0, done.stderr
    return done.stdout


def march(model, params, code, vdd, seed=1):
    """The fail lines of one March, after checking the log's form."""
    *lines, closing = march_output(model, params, code, vdd, seed).splitlines()
    match = CLOSING_LINE.fullmatch(closing)
    assert match, closing
    assert (int(match[1]), match[2]) == (code, vdd)
    assert int(match[3]) == len(lines)

    fails = []
    for line in lines:
        fail = FAIL_LINE.fullmatch(line)
        assert fail, line
        fails.append(Fail(int(fail[1]), int(fail[2]), int(fail[3]), int(fail[4]), fail[5]))
        assert fails[-1].word < WORDS and fails[-1].bit < BITS and fails[-1].got != fails[-1].expected
    return fails


def cells(fails):
    return {(fail.word, fail.bit) for fail in fails}


# REFERENCE DRAWS
# splitmix64 and Box-Muller as the model documents them

MASK = (1 << 64) - 1


def standard_normals(seed):
    state = seed
    z_read, z_write = {}, {}

    def next_value():
        nonlocal state
        state = (state + 0x9E3779B97F4A7C15) & MASK
        z = state
        z = ((z ^ (z >> 30)) * 0xBF58476D1CE4E5B9) & MASK
        z = ((z ^ (z >> 27)) * 0x94D049BB133111EB) & MASK
        return z ^ (z >> 31)

    for word in range(WORDS):
        for bit in range(BITS):
            u1 = 1.0 - (next_value() >> 11) * 2.0 ** -53
            u2 = (next_value() >> 11) * 2.0 ** -53
            radius = math.sqrt(-2.0 * math.log(u1))
            z_read[word, bit] = radius * math.cos(2.0 * math.pi * u2)
            z_write[word, bit] = radius * math.sin(2.0 * math.pi * u2)
    return z_read, z_write


# ACCESS TIME

def test_access_is_sae_plus_output_delay(model):
    done = run(model / "access_tb", f"+params={CASES / 'model_access.txt'}", "+seed=1")
    assert done.returncode == 0, done.stdout + done.stderr
    first = done.stdout.splitlines()[0].split()
    assert first[0] == "PASS"
    figures = dict(zip(first[1::2], first[2::2]))
    assert float(figures["access_ns"]) == pytest.approx(2.58, abs=1e-3)
    assert float(figures["q_delay_ns"]) == pytest.approx(2.58, abs=1e-3)


def test_access_file_holds_the_ss_delays():
    assert "supply 1.60 0.51 1.55 1.03 8 25" in (CASES / "model_access.txt").read_text().splitlines()


# CLEAN DIE

@pytest.mark.parametrize("vdd", ["1.95", "1.80", "1.60"])
def test_positive_margins_pass_at_every_code(model, vdd):
    for code in range(8):
        assert march(model, "model_pass.txt", code, vdd) == []


# ONE FAILING PART

def test_negative_read_snm_flips_every_read_at_its_code(model):
    fails = march(model, "model_read_flip.txt", 3, "1.80")
    assert len(fails) == READS * WORDS * BITS
    assert {fail.cause for fail in fails} == {"read"}


@pytest.mark.parametrize("code", [0, 2, 4, 7])
def test_negative_read_snm_leaves_other_codes(model, code):
    assert march(model, "model_read_flip.txt", code, "1.80") == []


def test_negative_write_trip_keeps_the_old_value(model):
    fails = march(model, "model_write_stuck.txt", 6, "1.60")

    # cells power up at 0, so only the two reads of 1 fail
    assert len(fails) == 2 * WORDS * BITS
    assert {fail.cause for fail in fails} == {"write"}
    assert {(fail.expected, fail.got) for fail in fails} == {(1, 0)}
    assert march(model, "model_write_stuck.txt", 5, "1.60") == []


def test_large_offset_fails_reads_of_one_in_its_column_only(model):
    fails = march(model, "model_sense_offset.txt", 2, "1.60")

    # 500 mV against a 333 mV split favours 0, so the two reads of 1 fail in column 5
    assert len(fails) == 2 * WORDS
    assert {fail.bit for fail in fails} == {5}
    assert {fail.cause for fail in fails} == {"sense"}
    assert {(fail.expected, fail.got) for fail in fails} == {(1, 0)}
    assert cells(fails) == {(word, 5) for word in range(WORDS)}


def test_access_past_the_high_phase_leaves_q(model):
    fails = march(model, "model_slow_access.txt", 0, "1.60")

    # Q keeps its power-up 0, so the reads of 1 fail
    assert len(fails) == 2 * WORDS * BITS
    assert {fail.cause for fail in fails} == {"access"}
    assert {(fail.expected, fail.got) for fail in fails} == {(1, 0)}


def test_access_on_the_falling_edge_passes(model):
    assert march(model, "model_slow_access.txt", 0, "1.80") == []


def test_dead_periphery_fails_on_access(model):
    fails = march(model, "model_slow_access.txt", 0, "1.95")
    assert fails and {fail.cause for fail in fails} == {"access"}


# SPREAD OF THE CELLS

def test_same_seed_gives_the_same_log(model):
    first = march_output(model, "model_spread.txt", 1, "1.80", seed=7)
    assert first == march_output(model, "model_spread.txt", 1, "1.80", seed=7)
    assert "cause read" in first


def test_another_seed_moves_the_failing_cells(model):
    first = cells(march(model, "model_spread.txt", 1, "1.80", seed=7))
    second = cells(march(model, "model_spread.txt", 1, "1.80", seed=8))
    assert first and second and first != second


def test_read_draws_follow_the_documented_generator(model):
    z_read, _ = standard_normals(11)
    expected = {cell for cell, z in z_read.items() if 30.0 + 20.0 * z < 0.0}
    fails = march(model, "model_spread.txt", 1, "1.60", seed=11)
    assert expected
    assert Counter((fail.word, fail.bit) for fail in fails) == dict.fromkeys(expected, READS)


def test_write_draws_follow_the_documented_generator(model):
    _, z_write = standard_normals(12)
    expected = {cell for cell, z in z_write.items() if 3.0 + 2.0 * z < 0.0}
    fails = march(model, "model_spread.txt", 4, "1.95", seed=12)
    assert expected
    assert cells(fails) == expected
    assert {fail.cause for fail in fails} == {"write"}


def test_draws_are_shared_by_every_code(model):
    wider = cells(march(model, "model_spread.txt", 2, "1.80", seed=3))
    narrower = cells(march(model, "model_spread.txt", 1, "1.80", seed=3))
    assert narrower and narrower < wider


def test_one_sigma_fails_one_cell_in_six(model):
    # 15.9 % of 1024 cells is 162, with a standard deviation of 12
    failing = sum(len(cells(march(model, "model_spread.txt", 5, "1.80", seed=seed))) for seed in range(4))
    assert 130 <= failing <= 195


# REFUSED INPUT

@pytest.mark.parametrize("params", [
    "model_missing_cell.txt", "model_missing_offset.txt", "model_garbled_letter.txt", "model_garbled_nan.txt",
    "model_garbled_fields.txt", "model_garbled_record.txt", "model_repeated_cell.txt",
    "model_repeated_offset.txt", "no_such_file.txt",
])
def test_bad_parameter_file_exits_nonzero(model, params):
    done = run(model / "march_tb", f"+params={CASES / params}", "+code=5", "+vdd=1.80", "+seed=1")
    assert done.returncode != 0
    assert done.stderr.strip()
    assert "errors" not in done.stdout


@pytest.mark.parametrize("arguments", [
    ["+code=0", "+vdd=1.70", "+seed=1"],   # supply not in the file
    ["+code=8", "+vdd=1.80", "+seed=1"],
    ["+code=0", "+vdd=1.8", "+seed=1"],
    ["+code=0", "+vdd=1.80"],
    ["+code=0", "+vdd=1.80", "+seed=-1"],
    ["+vdd=1.80", "+seed=1"],
])
def test_bad_arguments_exit_nonzero(model, arguments):
    done = run(model / "march_tb", f"+params={CASES / 'model_pass.txt'}", *arguments)
    assert done.returncode != 0
    assert done.stderr.strip()


def test_typical_die_passes_at_its_corner(model):
    """The committed parameters of one typical die run March C- clean at 1.8 V, as the trim bench found."""
    done = run(model / "march_tb", f"+params={ROOT / 'model' / 'typical_die.txt'}", "+code=0", "+vdd=1.80", "+seed=1")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "march code 0 vdd 1.80 errors 0"
