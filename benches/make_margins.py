"""Writes benches/margins.sp: 16 columns with a forcing source on every cell node."""

from pathlib import Path

COLUMNS = 16
ROWS = 16
RAMP = "1m"  # the forced level falls from VDD to 0 over this time
MAX_STEP = "5u"  # at least 200 points a curve, finer where a node moves fast
SAVE_GROUP = 32  # vectors a save line


def cells():
    return [(column, row) for column in range(COLUMNS) for row in range(ROWS)]


def node(column, row, side):
    return f"xcol{column}.xcell{row}.{side}"


def forcing(column, row, side):
    control = "cq" if side == "q" else "cqb"
    name = f"{side}{column}_{row}"
    return [
        f"bf{name} 0 f{name} i=v({control})*(v(sweep)*v(vdd)-v(f{name}))",
        f"vm{name} f{name} {node(column, row, side)} 0",
    ]


def pins():
    return ["v(vdd)", "v(vpw)", "v(code0)", "v(code1)", "v(code2)"]


def table(name, free_side, forced_side):
    vectors = pins()
    vectors += [f"v({node(c, r, forced_side)})" for c, r in cells()]
    vectors += [f"v({node(c, r, free_side)})" for c, r in cells()]
    vectors += [f"i(vm{forced_side}{c}_{r})" for c, r in cells()]
    return f"wrdata {name} " + " ".join(vectors)


def saves():
    vectors = [" ".join(pins())]
    for column in range(COLUMNS):
        group = [f"v({node(column, r, side)})" for side in ("q", "qb") for r in range(ROWS)]
        group += [f"i(vm{side}{column}_{r})" for side in ("q", "qb") for r in range(ROWS)]
        vectors += [" ".join(group[k:k + SAVE_GROUP]) for k in range(0, len(group), SAVE_GROUP)]
    return ["save " + line for line in vectors]


def ncurves(suffix):
    return [
        "alter vkbl dc=0", "alter vkblb dc=1",
        "alter vcq dc=1", "alter vcqb dc=0", f"tran {MAX_STEP} {RAMP}",
        table(f"ncurve_q_{suffix}.txt", "qb", "q"),
        "alter vkbl dc=1", "alter vkblb dc=0",
        "alter vcq dc=0", "alter vcqb dc=1", f"tran {MAX_STEP} {RAMP}",
        table(f"ncurve_qb_{suffix}.txt", "q", "qb"),
    ]


def deck(head=None, code0_pass=True):
    """head replaces the title and includes, as in the trim bench, which also runs no code-0 pass
    and puts the array first, so that its columns draw the same mismatch as the trim bench's other decks."""
    wordlines = " ".join(f"vdd" for _ in range(ROWS))
    array = [
        "* ARRAY",
        *[f"xcol{c} {wordlines} pre_n clk we sae d q{c} vdd 0 vpw column" for c in range(COLUMNS)],
        "",
    ]
    lines = head or [
        "margins bench: 256 loaded cells, N-curves and butterflies at the trimmed code and at code 0 (written by benches/make_margins.py)",
        ".include spice/column.sp",
        ".include spice/well_bias.sp",
        ".include trim/codes.spice",
    ]
    lines = lines + ([""] + array[:-1] if head else []) + [
        "",
        "* SOLVER",
        "* With KLU's default pivot threshold of 1e-3, Newton failed at every step of the transient on",
        "* the extracted column once the cells had flipped, and the time step fell to 1 ns. A threshold",
        "* of 0.1 keeps it at 2 to 3 iterations a point.",
        ".option pivrel=0.1",
        "",
        "* SUPPLY AND CONTROLS",
        "vdd vdd 0 {vdd}",
        "vpre pre_n 0 {vdd}",
        "vclk clk 0 0",
        "vwe we 0 0",
        "vsae sae 0 0",
        "vd d 0 0",
        "",
        "* TRIM CODE",
        "* The code pins start at the table's code, and the control block drops them to 0 for the code-0 pass.",
        "vcode0 code0_in 0 {vdd*(code - 2*floor(code/2))}",
        "vcode1 code1_in 0 {vdd*(floor(code/2) - 2*floor(code/4))}",
        "vcode2 code2_in 0 {vdd*floor(code/4)}",
        *[f"xbcode{k} code{k}_in 0 0 vdd vdd code{k} sky130_fd_sc_hd__buf_2" for k in range(3)],
        "xwell code0 code1 code2 vpw vdd 0 well_bias",
        "",
        *([] if head else array),
        "* BITLINES",
        "vkbl kbl 0 1",
        "vkblb kblb 0 1",
        *[f"bbl{c} xcol{c}.bl 0 v=v(kbl)*v(vdd)" for c in range(COLUMNS)],
        *[f"bblb{c} xcol{c}.blb 0 v=v(kblb)*v(vdd)" for c in range(COLUMNS)],
        "",
        "* CELL NODE FORCING",
        "* A 1 S conductance to the swept level, switched by cq and cqb, forces one node of every cell",
        "* while the other stays free. The series 0 V sources measure the current drawn from the node.",
        "* The level is ramped in a transient, not stepped in a DC sweep. Every DC step took as many",
        "* iterations as a cold operating point, set by the nodes of the write drivers and sense",
        "* amplifiers that sit between two off devices. A ramp ten times slower gave the same figures.",
        f"vsweep sweep 0 pwl(0 1 {RAMP} 0)",
        "vcq cq 0 1",
        "vcqb cqb 0 0",
    ]
    for column, row in cells():
        lines += forcing(column, row, "q") + forcing(column, row, "qb")
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "",
        "* SAVED VECTORS",
        "* Only the written vectors are kept, since each wrdata took about 4 s with the whole plot.",
        "* ngspice keeps every vector when one save line names them all, so they go in groups.",
        *saves(),
        "",
        "* N-CURVES AT THE TABLE'S CODE",
        "* The node that holds 1 falls from VDD with its bitline at 0. The other node, whose bitline",
        "* stays at VDD, gives the butterfly curve of its half-cell as in a read.",
        *ncurves("trim"),
    ]
    if code0_pass:
        lines += [
            "",
            "* N-CURVES AT CODE 0",
            "* Skipped where the table's code is 0, because the pass above then ran at code 0.",
            "if @vcode0[dc] + @vcode1[dc] + @vcode2[dc] > 0",
            "alter vcode0 dc=0", "alter vcode1 dc=0", "alter vcode2 dc=0",
            *ncurves("code0"),
            "end",
        ]
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("margins.sp").write_text(deck())
