"""Writes benches/margins.sp: 16 columns with a forcing source on every cell node."""

from pathlib import Path

COLUMNS = 16
ROWS = 16
STEP = 0.01  # share of VDD per sweep point; 101 points hold the run near 8 minutes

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


def sweep(direction):
    return "dc vsweep 0 1 {0}".format(STEP) if direction == "up" else "dc vsweep 1 0 -{0}".format(STEP)


def table(name, free_side, forced_side, currents):
    vectors = ["v(vdd)", "v(vpw)"]
    vectors += [f"v({node(c, r, forced_side)})" for c, r in cells()]
    vectors += [f"v({node(c, r, free_side)})" for c, r in cells()]
    if currents:
        vectors += [f"i(vm{forced_side}{c}_{r})" for c, r in cells()]
    return f"wrdata {name} " + " ".join(vectors)


def analyses(suffix):
    return [
        "* butterfly, Q forced then QB forced, bitlines at VDD",
        "alter vkbl dc=1", "alter vkblb dc=1",
        "alter vcq dc=1", "alter vcqb dc=0", sweep("up"),
        table(f"butterfly_q_{suffix}.txt", "qb", "q", False),
        "alter vcq dc=0", "alter vcqb dc=1", sweep("up"),
        table(f"butterfly_qb_{suffix}.txt", "q", "qb", False),
        "* N-curves, the node that holds 1 falls from VDD with its bitline at 0",
        "alter vkbl dc=0", "alter vkblb dc=1",
        "alter vcq dc=1", "alter vcqb dc=0", sweep("down"),
        table(f"ncurve_q_{suffix}.txt", "qb", "q", True),
        "alter vkbl dc=1", "alter vkblb dc=0",
        "alter vcq dc=0", "alter vcqb dc=1", sweep("down"),
        table(f"ncurve_qb_{suffix}.txt", "q", "qb", True),
    ]


def deck():
    wordlines = " ".join(f"vdd" for _ in range(ROWS))
    lines = [
        "margins bench: 256 loaded cells, butterflies and N-curves at the trimmed code and at code 0 (written by benches/make_margins.py)",
        ".include spice/column.sp",
        ".include spice/well_bias.sp",
        ".include trim/codes.spice",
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
        "* The code pins start at the table's code; the control block drops them to 0 for the second pass.",
        "vcode0 code0_in 0 {vdd*(code - 2*floor(code/2))}",
        "vcode1 code1_in 0 {vdd*(floor(code/2) - 2*floor(code/4))}",
        "vcode2 code2_in 0 {vdd*floor(code/4)}",
        *[f"xbcode{k} code{k}_in 0 0 vdd vdd code{k} sky130_fd_sc_hd__buf_2" for k in range(3)],
        "xwell code0 code1 code2 vpw vdd 0 well_bias",
        "",
        "* ARRAY",
        *[f"xcol{c} {wordlines} pre_n clk we sae d q{c} vdd 0 vpw column" for c in range(COLUMNS)],
        "",
        "* BITLINES",
        "vkbl kbl 0 1",
        "vkblb kblb 0 1",
        *[f"bbl{c} xcol{c}.bl 0 v=v(kbl)*v(vdd)" for c in range(COLUMNS)],
        *[f"bblb{c} xcol{c}.blb 0 v=v(kblb)*v(vdd)" for c in range(COLUMNS)],
        "",
        "* CELL NODE FORCING",
        "* A 1 S conductance to the swept level, switched by cq and cqb, forces one node of every cell",
        "* while the other stays free. The series 0 V sources measure the current drawn from the node.",
        "vsweep sweep 0 0",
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
        "op",
        *analyses("trim"),
        "alter vcode0 dc=0", "alter vcode1 dc=0", "alter vcode2 dc=0",
        *analyses("code0"),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("margins.sp").write_text(deck())
