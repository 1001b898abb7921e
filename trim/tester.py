import argparse
import re
import subprocess
import sys
from dataclasses import dataclass, field

CODES = range(8)
WORDS = 16
BITS = 16
TOP_MV = 1950
STEP_MV = 50
FLOOR_MV = 600
TIMEOUT_S = 60.0

# Ties at the failing step go to the first cause in this order, the cells ahead of the periphery,
# because the cells are the part that the code moves.
CAUSES = ("read", "write", "sense", "access")
CELL_CAUSES = ("read", "write")
FLOOR = "floor"

# Printed where there is no code, supply or gap, as the parameter file prints a delay where the
# periphery does not work, so that any limit on the figure fails.
MISSING = "1e9"

FAIL_LINE = re.compile(r"fail word (\S+) bit (\S+) expected (\S+) got (\S+) cause (\S+)")
CLOSING_LINE = re.compile(r"march code (\S+) vdd (\S+) errors (\S+)")
INTEGER = re.compile(r"[0-9]+")
SUPPLY = re.compile(r"([0-9]+)\.([0-9]{2})")


class TrimError(Exception):
    pass


class LogError(TrimError):
    """A March log that cannot be read. It never becomes a result."""


class MarchError(TrimError):
    """The model did not run to the end of its March."""


@dataclass(frozen=True)
class March:
    code: int
    vdd_mv: int
    errors: int
    causes: dict = field(default_factory=lambda: dict.fromkeys(CAUSES, 0))  # fail lines by cause

    @property
    def passed(self):
        return self.errors == 0


@dataclass(frozen=True)
class Limit:
    code: int
    lowest_mv: int | None  # None where the top step already fails
    part: str              # a cause, or FLOOR
    failed_mv: int | None = None


@dataclass(frozen=True)
class Pick:
    code: int | None
    vmin_mv: int | None
    all_tied: bool
    runner_up_gap_mv: int | None
    failed: bool           # no code passes at the top step


# SUPPLY TEXT

def vdd_text(vdd_mv):
    """The supply as the tester prints it, in volts with two decimals."""
    if not isinstance(vdd_mv, int) or vdd_mv <= 0 or vdd_mv % 10:
        raise ValueError(f"supply {vdd_mv!r} mV is not a whole number of 10 mV steps")
    return f"{vdd_mv // 1000}.{vdd_mv % 1000 // 10:02d}"


def vdd_mv_of(text, line_number):
    match = SUPPLY.fullmatch(text)
    if not match:
        raise LogError(f"line {line_number}: supply {text!r} is not a number with two decimals")
    return int(match[1]) * 1000 + int(match[2]) * 10


# LOG

def integer(text, name, low, high, line_number):
    if not INTEGER.fullmatch(text):
        raise LogError(f"line {line_number}: {name} {text!r} is not a number")
    value = int(text)
    if not low <= value <= high:
        raise LogError(f"line {line_number}: {name} {value} lies outside {low} to {high}")
    return value


def parse_log(text, code=None, vdd_mv=None):
    """The result of one March from the model's output, checked against the point asked for."""
    lines = text.splitlines()
    if not lines:
        raise LogError("empty log")

    causes = dict.fromkeys(CAUSES, 0)
    closing = None
    for number, line in enumerate(lines, start=1):
        if closing is not None:
            what = "a second closing line" if CLOSING_LINE.fullmatch(line) else "output after the closing line"
            raise LogError(f"line {number}: {what}")

        fail = FAIL_LINE.fullmatch(line)
        if fail:
            integer(fail[1], "word", 0, WORDS - 1, number)
            integer(fail[2], "bit", 0, BITS - 1, number)
            expected = integer(fail[3], "expected", 0, 1, number)
            got = integer(fail[4], "got", 0, 1, number)
            if got == expected:
                raise LogError(f"line {number}: a fail line that reads the expected bit")
            if fail[5] not in CAUSES:
                raise LogError(f"line {number}: unknown cause {fail[5]!r}")
            causes[fail[5]] += 1
            continue

        match = CLOSING_LINE.fullmatch(line)
        if not match:
            raise LogError(f"line {number}: neither a fail line nor the closing line: {line[:80]!r}")
        closing = (integer(match[1], "code", CODES[0], CODES[-1], number),
                   vdd_mv_of(match[2], number),
                   integer(match[3], "error count", 0, sys.maxsize, number))

    if closing is None:
        raise LogError("no closing line")
    log_code, log_vdd_mv, errors = closing
    fails = sum(causes.values())
    if errors != fails:
        raise LogError(f"closing line counts {errors} errors against {fails} fail lines")
    if code is not None and log_code != code:
        raise LogError(f"log is for code {log_code}, not code {code}")
    if vdd_mv is not None and log_vdd_mv != vdd_mv:
        raise LogError(f"log is for {vdd_text(log_vdd_mv)} V, not {vdd_text(vdd_mv)} V")
    return March(log_code, log_vdd_mv, errors, causes)


# MODEL RUN
# The tester passes a step only where the model's access, 15 % longer, still ends inside the high
# phase. At the lowest passing supplies the model's access fell up to 15 % short of a whole-macro
# read, mostly in the spread of SAE to Q over the sixteen amplifiers, and 15 % is the model_access
# row's own limit.
ACCESS_MARGIN_PCT = 15

def march(binary, params, code, vdd_mv, seed, cells_only=False, timeout=TIMEOUT_S):
    """March C- once on the model at one code and supply, of the whole macro or of its cells alone."""
    point = f"code {code} at {vdd_text(vdd_mv)} V" + (", cells alone" if cells_only else "")
    command = [str(binary), f"+params={params}", f"+code={code}", f"+vdd={vdd_text(vdd_mv)}", f"+seed={seed}"]
    command.append("+cells_only=1" if cells_only else f"+access_margin={ACCESS_MARGIN_PCT}")
    try:
        done = subprocess.run(command, capture_output=True, text=True, errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MarchError(f"{point}: the model ran past {timeout:g} s") from None
    except OSError as error:
        raise MarchError(f"{point}: {binary}: {error.strerror}") from None

    if done.returncode != 0:
        last = done.stderr.strip().splitlines()[-1:] or ["no message"]
        raise MarchError(f"{point}: the model exited with status {done.returncode}: {last[0]}")
    try:
        result = parse_log(done.stdout, code, vdd_mv)
    except LogError as error:
        raise LogError(f"{point}: {error}") from None
    return cells_alone(result) if cells_only else result


def cells_alone(result):
    """A run of the cells alone, which can fail only on the cells."""
    periphery = [cause for cause in CAUSES if cause not in CELL_CAUSES and result.causes.get(cause, 0)]
    if periphery:
        raise LogError(f"code {result.code} at {vdd_text(result.vdd_mv)} V, cells alone: fails on {' and '.join(periphery)}")
    return result


# SHMOO

def limiting_part(result):
    # max keeps the first of equal counts, so ties follow CAUSES
    return max(CAUSES, key=lambda cause: result.causes.get(cause, 0))


def shmoo(run, codes=CODES, top_mv=TOP_MV, step_mv=STEP_MV, floor_mv=FLOOR_MV):
    """Lowest passing supply of each code, stepping down until the first failing step."""
    for name, value in (("top", top_mv), ("step", step_mv), ("floor", floor_mv)):
        if not isinstance(value, int) or isinstance(value, bool):
            raise ValueError(f"{name} {value!r} is not a whole number of millivolts")
    if step_mv <= 0 or floor_mv <= 0 or floor_mv > top_mv or (top_mv - floor_mv) % step_mv:
        raise ValueError(f"floor {floor_mv} mV is not a step of {step_mv} mV below {top_mv} mV")
    codes = list(codes)
    if not codes or len(set(codes)) != len(codes):
        raise ValueError("codes must be given, each once")

    limits = []
    for code in codes:
        lowest, limit = None, None
        for vdd_mv in range(top_mv, floor_mv - 1, -step_mv):
            result = run(code, vdd_mv)
            if (result.code, result.vdd_mv) != (code, vdd_mv):
                raise LogError(f"asked for code {code} at {vdd_mv} mV, got code {result.code} at {result.vdd_mv} mV")
            if not result.passed:
                limit = Limit(code, lowest, limiting_part(result), vdd_mv)
                break
            lowest = vdd_mv
        limits.append(limit or Limit(code, lowest, FLOOR))
    return limits


def macro_and_cells(run, codes=CODES, **grid):
    """The shmoo of the whole macro and that of its cells alone, with run(code, vdd_mv, cells_only)."""
    macro = shmoo(lambda code, vdd_mv: run(code, vdd_mv, False), codes, **grid)
    cells = shmoo(lambda code, vdd_mv: cells_alone(run(code, vdd_mv, True)), codes, **grid)
    return macro, cells


def pick(limits):
    """The code with the lowest passing supply, ties to the lower code."""
    passing = sorted((limit.lowest_mv, limit.code) for limit in limits if limit.lowest_mv is not None)
    if not passing:
        return Pick(None, None, all_tied=False, runner_up_gap_mv=None, failed=True)

    vmin_mv, code = passing[0]
    gap = passing[1][0] - vmin_mv if len(passing) > 1 else None
    tied = len(limits) > 1 and len(passing) == len(limits) and passing[-1][0] == vmin_mv
    return Pick(code, vmin_mv, all_tied=tied, runner_up_gap_mv=gap, failed=False)


# REPORT

def volts(vdd_mv):
    return "none" if vdd_mv is None else vdd_text(vdd_mv)


def format_table(macro, cells):
    """Each code's lowest passing supply and the part that set it, for the macro and its cells alone."""
    if [limit.code for limit in macro] != [limit.code for limit in cells]:
        raise ValueError("the macro's and the cells' shmoos cover different codes")
    rows = [("code", "vmin_v", "limit", "cells_vmin_v", "cells_limit")]
    for limit, alone in zip(macro, cells):
        rows.append((str(limit.code), volts(limit.lowest_mv), limit.part, volts(alone.lowest_mv), alone.part))
    return "\n".join(f"{code:>4}  {vmin:>6}  {part:<6}  {cells_vmin:>12}  {cells_part}"
                     for code, vmin, part, cells_vmin, cells_part in rows)


def figures(choice, cells):
    """Figure lines for the pick; a missing code, supply or gap is printed as a failing figure."""
    alone = {limit.code: limit.lowest_mv for limit in cells}.get(choice.code)
    return [
        f"pick = {MISSING if choice.code is None else choice.code}",
        f"vmin_v = {MISSING if choice.vmin_mv is None else vdd_text(choice.vmin_mv)}",
        f"runner_up_gap_mv = {MISSING if choice.runner_up_gap_mv is None else choice.runner_up_gap_mv}",
        f"all_codes_tied = {int(choice.all_tied)}",
        f"cells_vmin_v = {MISSING if alone is None else vdd_text(alone)}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim.tester",
                                     description="March C- shmoo of every trim code on the model, "
                                                 "whole and cells alone, and the pick")
    parser.add_argument("binary")
    parser.add_argument("params")
    parser.add_argument("seed", type=int)
    parser.add_argument("--floor", type=int, default=FLOOR_MV, metavar="MV", help="lowest supply stepped to, in mV")
    arguments = parser.parse_args(argv)
    if arguments.seed < 0:
        parser.error("the seed must not be negative")

    def run(code, vdd_mv, cells_only):
        return march(arguments.binary, arguments.params, code, vdd_mv, arguments.seed, cells_only)

    try:
        macro, cells = macro_and_cells(run, floor_mv=arguments.floor)
    except (TrimError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(format_table(macro, cells))
    for line in figures(pick(macro), cells):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
