import math
import re
import subprocess
from collections import Counter, namedtuple

import numpy as np
import pytest

from cases.make_model_cases import CELL, OFFSETS, PERIPHERY, records, text
from conftest import CASES, ROOT
from trim import fit, tester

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


def march_output(model, params, code, vdd, seed=1, *extra):
    done = run(model / "march_tb", f"+params={CASES / params}", f"+code={code}", f"+vdd={vdd}", f"+seed={seed}", *extra)
    assert done.returncode == 0, done.stderr
    return done.stdout


def march(model, params, code, vdd, seed=1, *extra):
    """The fail lines of one March, after checking the log's form."""
    *lines, closing = march_output(model, params, code, vdd, seed, *extra).splitlines()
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


def parameter_file(folder, lines, name="params.txt"):
    path = folder / name
    path.write_text(text(lines))
    return path


# REFERENCE DRAWS
# splitmix64 and Box-Muller as the model documents them

MASK = (1 << 64) - 1


def standard_normals(seed):
    state = seed
    z_read, z_write, z_current = {}, {}, {}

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
    for word in range(WORDS):
        for bit in range(BITS):
            u1 = 1.0 - (next_value() >> 11) * 2.0 ** -53
            u2 = (next_value() >> 11) * 2.0 ** -53
            z_current[word, bit] = math.sqrt(-2.0 * math.log(u1)) * math.cos(2.0 * math.pi * u2)
    return z_read, z_write, z_current


# ACCESS TIME

def test_access_is_the_replica_path_to_q(model):
    done = run(model / "access_tb", f"+params={CASES / 'model_access.txt'}", "+seed=1")
    assert done.returncode == 0, done.stdout + done.stderr
    first = done.stdout.splitlines()[0].split()
    assert first[0] == "PASS"
    figures = dict(zip(first[1::2], first[2::2]))
    assert float(figures["access_ns"]) == pytest.approx(2.54, abs=1e-3)
    assert float(figures["q_delay_ns"]) == pytest.approx(2.54, abs=1e-3)


def test_access_file_holds_the_ss_delays():
    lines = (CASES / "model_access.txt").read_text().splitlines()
    supply = [line.split()[3:8] for line in lines if line.startswith("supply ")]
    assert supply == [["0.47", "0.52", "0.78", "0.21", "1.03"]] * 8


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

    # 500 mV against a split of 8 uA x 1.04 ns / 25 fF = 333 mV favours 0, so the two reads of 1 fail in column 5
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


def test_access_margin_fails_an_access_on_the_falling_edge(model):
    fails = march(model, "model_slow_access.txt", 0, "1.80", 1, "+access_margin=15")
    assert len(fails) == 2 * WORDS * BITS
    assert {fail.cause for fail in fails} == {"access"}


def test_access_margin_keeps_a_fast_access(model):
    assert march(model, "model_pass.txt", 0, "1.60", 1, "+access_margin=15") == []


@pytest.mark.parametrize("margin", ["-1", "101", "1.5", "x"])
def test_bad_access_margin_exits_nonzero(model, margin):
    done = run(model / "march_tb", f"+params={CASES / 'model_pass.txt'}", "+code=0", "+vdd=1.60", "+seed=1", f"+access_margin={margin}")
    assert done.returncode != 0


def test_dead_periphery_fails_on_access(model):
    fails = march(model, "model_slow_access.txt", 0, "1.95")
    assert fails and {fail.cause for fail in fails} == {"access"}


def test_replica_that_never_trips_fails_its_own_code(model):
    fails = march(model, "model_slow_access.txt", 5, "1.80")
    assert len(fails) == 2 * WORDS * BITS
    assert {fail.cause for fail in fails} == {"access"}
    assert march(model, "model_slow_access.txt", 4, "1.80") == []


# CELLS ALONE

@pytest.mark.parametrize("params, code, vdd", [
    ("model_slow_access.txt", 0, "1.60"), ("model_slow_access.txt", 0, "1.95"),
    ("model_slow_access.txt", 5, "1.80"), ("model_sense_offset.txt", 2, "1.60"),
])
def test_cells_alone_pass_whatever_the_periphery(model, params, code, vdd):
    assert march(model, params, code, vdd) != []
    assert march(model, params, code, vdd, 1, "+cells_only=1") == []


@pytest.mark.parametrize("params, code, vdd", [
    ("model_read_flip.txt", 3, "1.80"), ("model_write_stuck.txt", 6, "1.60"), ("model_spread.txt", 5, "1.80"),
])
def test_cells_alone_keep_the_cells_failures(model, params, code, vdd):
    whole = march(model, params, code, vdd, 9)
    assert whole and {fail.cause for fail in whole} <= {"read", "write"}
    assert march(model, params, code, vdd, 9, "+cells_only=1") == whole
    assert march(model, params, code, vdd, 9, "+cells_only=0") == whole


# BITLINE SPLIT
# One supply at which the word line is on for 0.25 + 0.75 + 0.5 - 0.5 = 1 ns when SAE fires, and
# every cell reads 1 uA into 5 fF: a split of 200 mV.

SPLIT_READ_PATH = (0.5, 0.25, 0.75, 0.5, 1.0, 5.0, 0.0, 0.0)


def split_mv(clk_wl, clk_dwl, dwl_trip, trip_sae, sae_q, bitline_ff, log_mean, log_sigma, z=0.0):
    window = max(clk_dwl + dwl_trip + trip_sae - clk_wl, 0.0)
    return math.exp(log_mean + log_sigma * z) * window / bitline_ff * 1000.0


def test_split_boundary(model, tmp_path):
    split = split_mv(*SPLIT_READ_PATH)
    assert split == pytest.approx(200.0)

    # columns 2 and 10 lie 1 mV past the split, 6 and 13 1 mV inside it
    offsets = {2: split + 1.0, 6: split - 1.0, 10: -(split + 1.0), 13: -(split - 1.0)}
    params = parameter_file(tmp_path, records(periphery={"1.40": SPLIT_READ_PATH}, offsets=offsets, supplies=("1.40",)))
    fails = march(model, params, 6, "1.40")

    expected = Counter({(word, 2, 1, 0, "sense"): 2 for word in range(WORDS)})
    expected.update({(word, 10, 0, 1, "sense"): 3 for word in range(WORDS)})
    assert Counter((fail.word, fail.bit, fail.expected, fail.got, fail.cause) for fail in fails) == expected


def test_word_line_after_sae_leaves_no_split(model, tmp_path):
    late = (3.0,) + SPLIT_READ_PATH[1:]
    params = parameter_file(tmp_path, records(periphery={"1.40": late}, supplies=("1.40",)))
    fails = march(model, params, 0, "1.40")

    # with no split every column reads its offset's favourite: 0 where it is positive, 1 where negative
    expected = Counter()
    for bit, offset in enumerate(OFFSETS):
        expected_bit, reads = (1, 2) if offset > 0 else (0, 3)
        expected.update({(word, bit, expected_bit, 1 - expected_bit, "sense"): reads for word in range(WORDS)})
    assert Counter((fail.word, fail.bit, fail.expected, fail.got, fail.cause) for fail in fails) == expected


def test_read_current_draws_follow_the_documented_generator(model, tmp_path):
    read_path = SPLIT_READ_PATH[:-1] + (0.5,)
    offsets = dict.fromkeys(range(BITS), 300.0)
    params = parameter_file(tmp_path, records(periphery={"1.40": read_path}, offsets=offsets, supplies=("1.40",)))
    fails = march(model, params, 1, "1.40", 13)

    _, _, z_current = standard_normals(13)
    weak = {cell for cell, z in z_current.items() if split_mv(*read_path, z=z) <= 300.0}
    assert 0.5 * WORDS * BITS < len(weak) < 0.95 * WORDS * BITS
    assert Counter((fail.word, fail.bit) for fail in fails) == dict.fromkeys(weak, 2)
    assert {(fail.expected, fail.cause) for fail in fails} == {(1, "sense")}


# KNOWN ANSWER

def test_known_answer(model):
    """Code 4 at 1.20 V: a split of 1 uA x (0.5 + 1 + 0.25 - 0.5) ns / 5 fF = 250 mV in every cell,
    and every write fails, so every cell holds its power-up 0. A read of 1 fails with cause write in
    every column but 12, whose offset of -300 mV turns the held 0 into 1, and a read of 0 fails with
    cause sense in column 12 alone. Column 3's -200 mV stays inside the split."""
    def read_fails(word, value):
        if value == 0:
            return [f"fail word {word} bit 12 expected 0 got 1 cause sense"]
        return [f"fail word {word} bit {bit} expected 1 got 0 cause write" for bit in range(BITS) if bit != 12]

    up, down = range(WORDS), range(WORDS - 1, -1, -1)
    expected = []
    for order, value in ((up, 0), (up, 1), (down, 0), (down, 1), (up, 0)):
        for word in order:
            expected += read_fails(word, value)
    assert len(expected) == 3 * WORDS + 2 * WORDS * (BITS - 1)
    expected.append(f"march code 4 vdd 1.20 errors {len(expected)}")
    assert march_output(model, "model_known_answer.txt", 4, "1.20").splitlines() == expected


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
    z_read, _, _ = standard_normals(11)
    expected = {cell for cell, z in z_read.items() if 30.0 + 20.0 * z < 0.0}
    fails = march(model, "model_spread.txt", 1, "1.60", seed=11)
    assert expected
    assert Counter((fail.word, fail.bit) for fail in fails) == dict.fromkeys(expected, READS)


def test_write_draws_follow_the_documented_generator(model):
    _, z_write, _ = standard_normals(12)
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


# PARAMETER READER

GOOD = records()
SUPPLY_LINE = "supply 3 1.80 0.42 0.45 0.68 0.19 0.9 24.5 2.30258509299 0"
CELL_LINE = "cell 7 1.95 200 10 30 2"
OFFSET_LINE = "offset 9 -4.8"


def test_good_file_loads(model, tmp_path):
    assert SUPPLY_LINE in GOOD and CELL_LINE in GOOD and OFFSET_LINE in GOOD
    params = parameter_file(tmp_path, GOOD)
    assert march(model, params, 3, "1.80") == []


# each bad line stands in for the good one, and the message names its line
@pytest.mark.parametrize("old, new, message", [
    (SUPPLY_LINE, [SUPPLY_LINE.rsplit(" ", 1)[0]], "supply record has 10 fields, not 11"),
    (SUPPLY_LINE, [SUPPLY_LINE + " 0"], "supply record has 12 fields, not 11"),
    (CELL_LINE, ["cell 7 1.95 200 10 30"], "cell record has 6 fields, not 7"),
    (OFFSET_LINE, ["offset 9 -4.8 1"], "offset record has 4 fields, not 3"),
    (CELL_LINE, ["cell 7 1.95 200 1O 30 2"], "'1O' is not a number"),
    (SUPPLY_LINE, [SUPPLY_LINE.replace(" 0.68 ", " 0.68x ")], "'0.68x' is not a number"),
    (SUPPLY_LINE, [SUPPLY_LINE.replace(" 0.45 ", " nan ")], "'nan' is not a number"),
    (SUPPLY_LINE, [SUPPLY_LINE.replace(" 2.30258509299 ", " inf ")], "'inf' is not a number"),
    (SUPPLY_LINE, [SUPPLY_LINE.replace(" 24.5 ", " 1e999 ")], "'1e999' is not finite"),
    (SUPPLY_LINE, [SUPPLY_LINE, SUPPLY_LINE.replace(" 1.80 ", " 1.8 ")], "second supply record for code 3"),
    (CELL_LINE, [CELL_LINE, CELL_LINE.replace(" 200 ", " 210 ")], "second cell record for code 7"),
    (OFFSET_LINE, [OFFSET_LINE, "offset 9 4.8"], "second offset for column 9"),
    (SUPPLY_LINE, [SUPPLY_LINE.replace(" 0.19 ", " -0.19 ")], "trip to SAE -0.19 is negative"),
    (SUPPLY_LINE, [SUPPLY_LINE.replace(" 24.5 ", " 0 ")], "bitline capacitance 0 is not above 0"),
    (SUPPLY_LINE, [SUPPLY_LINE[:-2] + " -0.1"], "read current log sigma -0.1 is negative"),
    (CELL_LINE, ["cell 7 1.95 200 -10 30 2"], "read SNM sigma -10 is negative"),
    (OFFSET_LINE, ["ofset 9 -4.8"], "unknown record 'ofset'"),
    (SUPPLY_LINE, [SUPPLY_LINE.replace("supply 3 ", "supply 8 ")], "code 8 is above 7"),
    (CELL_LINE, [CELL_LINE.replace("cell 7 ", "cell 8 ")], "code 8 is above 7"),
    (OFFSET_LINE, ["offset 16 -4.8"], "column 16 is above 15"),
])
def test_bad_record_stops_the_model(model, tmp_path, old, new, message):
    index = GOOD.index(old)
    params = parameter_file(tmp_path, GOOD[:index] + new + GOOD[index + 1:])
    line_number = index + 2 + len(new) - 1  # after the file's comment line, at the last line put in
    done = run(model / "march_tb", f"+params={params}", "+code=3", "+vdd=1.80", "+seed=1")
    assert done.returncode != 0
    assert f"remora_well: {params}:{line_number}: " in done.stderr
    assert message in done.stderr
    assert "errors" not in done.stdout


@pytest.mark.parametrize("missing, message", [
    ("offset 15 -2", "no offset for column 15"),
    ("supply 5 1.80 0.42 0.45 0.68 0.19 0.9 24.5 2.30258509299 0", "no supply record for code 5 at 1.800 V"),
    ("cell 0 1.60 200 10 30 2", "no cell record for code 0 at 1.600 V"),
])
def test_missing_record_stops_the_model(model, tmp_path, missing, message):
    params = parameter_file(tmp_path, [line for line in GOOD if line != missing])
    assert len(params.read_text().splitlines()) == len(GOOD)
    done = run(model / "march_tb", f"+params={params}", "+code=3", "+vdd=1.95", "+seed=1")
    assert done.returncode != 0
    assert f"remora_well: {params}: {message}" in done.stderr
    assert "errors" not in done.stdout


def test_missing_file_stops_the_model(model, tmp_path):
    done = run(model / "march_tb", f"+params={tmp_path / 'no_such_file.txt'}", "+code=3", "+vdd=1.80", "+seed=1")
    assert done.returncode != 0
    assert "cannot open parameter file" in done.stderr


# THE FIT'S FILE

def test_fit_writes_what_the_model_reads(model, tmp_path):
    supplies = [1800, 1600]
    timing = {name: np.tile(values, (8, 1)) for name, values in zip(
        ("clk_wl_ns", "clk_dwl_ns", "dwl_trip_ns", "trip_sae_ns", "sae_q_ns", "bitline_ff", "read_log_mean", "read_log_sigma"),
        np.transpose([PERIPHERY["1.80"], PERIPHERY["1.60"]]))}
    timing["dwl_trip_ns"][6, 1] = fit.FAILED
    cell_figures = {name: np.full((8, 2), value) for name, value in zip(
        ("read_mean_mv", "read_sigma_mv", "write_mean_ua", "write_sigma_ua"), CELL)}
    params = tmp_path / "params.txt"
    params.write_text(fit.parameter_text(["test"], supplies, timing, cell_figures, np.zeros(16) + 0.5))

    assert march(model, params, 6, "1.80") == []
    fails = march(model, params, 6, "1.60")
    assert len(fails) == 2 * WORDS * BITS and {fail.cause for fail in fails} == {"access"}
    assert march(model, params, 5, "1.60") == []


# THE TESTER ON THE MODEL

def test_tester_shmoos_the_macro_and_its_cells_alone(model, tmp_path):
    # code 2's periphery stops at 1.85 V and its writes at 1.80 V
    supplies = ("1.95", "1.90", "1.85", "1.80")
    dead = (1e9,) * 5 + PERIPHERY["1.80"][5:]
    params = parameter_file(tmp_path, records(
        periphery={"1.90": PERIPHERY["1.95"], "1.85": PERIPHERY["1.95"], (2, "1.85"): dead, (2, "1.80"): dead},
        cells={(2, "1.80"): (200.0, 10.0, -5.0, 0.5)}, supplies=supplies))

    def run_model(code, vdd_mv, cells_only):
        return tester.march(model / "march_tb", params, code, vdd_mv, 1, cells_only)

    macro, cells_alone = tester.macro_and_cells(run_model, codes=[2, 5], floor_mv=1800)
    assert macro == [tester.Limit(2, 1900, "access", 1850), tester.Limit(5, 1800, "floor")]
    assert cells_alone == [tester.Limit(2, 1850, "write", 1800), tester.Limit(5, 1800, "floor")]


# REFUSED ARGUMENTS


@pytest.mark.parametrize("arguments", [
    ["+code=0", "+vdd=1.70", "+seed=1"],   # supply not in the file
    ["+code=8", "+vdd=1.80", "+seed=1"],
    ["+code=0", "+vdd=1.8", "+seed=1"],
    ["+code=0", "+vdd=1.80"],
    ["+code=0", "+vdd=1.80", "+seed=-1"],
    ["+vdd=1.80", "+seed=1"],
    ["+code=0", "+vdd=1.80", "+seed=1", "+cells_only=2"],
    ["+code=0", "+vdd=1.80", "+seed=1", "+cells_only="],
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
