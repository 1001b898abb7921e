"""ngspice decks of the trim bench, written into the run folder."""

import os
from pathlib import Path

ROWS = 16
COLUMNS = 16
RAMP = "1m"
MAX_STEP = "10u"  # against 5 us, each cell's SNM moved by at most 1.3 mV and the cell sigmas by 0.3 %
STANDARD_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_1")


def standard_cells(folder):
    """Copies the few standard cells that the decks use out of the PDK's library."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    lines, keep = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and words[1] in STANDARD_CELLS:
            keep = True
        if keep:
            lines.append(line)
        if keep and words[:1] == [".ends"]:
            keep = False
    path = Path(folder) / "standard_cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path.name


def head(title, folder):
    return [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {standard_cells(folder)}",
    ]


def code_pins():
    return [
        "vcode0 code0_in 0 {vdd*(code - 2*floor(code/2))}",
        "vcode1 code1_in 0 {vdd*(floor(code/2) - 2*floor(code/4))}",
        "vcode2 code2_in 0 {vdd*floor(code/4)}",
        *[f"xbcode{k} code{k}_in 0 0 vdd vdd code{k} sky130_fd_sc_hd__buf_2" for k in range(3)],
    ]


def millivolts(volts):
    return int(round(1000 * volts))


# CELLS: one loaded column, N-curves at each grid point and read currents at code 0

def cell_node(row, side):
    return f"xcol0.xcell{row}_{side}"


def cell_table(name, free_side, forced_side):
    vectors = ["v(vdd)", "v(vpw)", "v(code0)", "v(code1)", "v(code2)"]
    vectors += [f"v({cell_node(r, forced_side)})" for r in range(ROWS)]
    vectors += [f"v({cell_node(r, free_side)})" for r in range(ROWS)]
    vectors += [f"i(vm{forced_side}0_{r})" for r in range(ROWS)]
    return f"wrdata {name} " + " ".join(vectors)


def hold_table(name):
    vectors = ["v(vdd)", "v(vpw)"]
    vectors += [f"i(vm{side}0_{r})" for side in ("q", "qb") for r in range(ROWS)]
    return f"wrdata {name} " + " ".join(vectors)


READ_CODES = (0, 7)


def cells_deck(folder, points, hold_supplies):
    """points: (code, vdd) pairs for the N-curves; hold_supplies: supplies for the read currents at
    codes 0 and 7."""
    wordlines = " ".join("vdd" for _ in range(ROWS))
    lines = head("trim bench: one loaded column, N-curves over codes and supplies, read currents", folder)
    lines += [
        ".param code = 0",
        ".option pivrel=0.1",
        "",
        "* COLUMN",
        "* The column comes first, because mismatch is drawn in instance order and column 0 of",
        "* the die should be the same column in every deck of the bench.",
        f"xcol0 {wordlines} pre_n clk we sae d q0 vdd 0 vpw column",
        "",
        "* SUPPLY AND CONTROLS",
        "vdd vdd 0 {vdd}",
        "vpre pre_n 0 {vdd}",
        "vclk clk 0 0",
        "vwe we 0 0",
        "vsae sae 0 0",
        "vd d 0 0",
        "",
        "* WELL BIAS",
        *code_pins(),
        "xwell code0 code1 code2 vpw vdd 0 well_bias",
        "",
        "* BITLINES",
        "vkbl kbl 0 1",
        "vkblb kblb 0 1",
        "bbl xcol0.bl 0 v=v(kbl)*v(vdd)",
        "bblb xcol0.blb 0 v=v(kblb)*v(vdd)",
        "",
        "* CELL NODE FORCING",
        "* As in the margins bench. kramp at 0 holds the forced node at 0 V for the read currents.",
        f"vsweep sweep 0 pwl(0 1 {RAMP} 0)",
        "vkramp kramp 0 1",
        "vcq cq 0 1",
        "vcqb cqb 0 0",
    ]
    for row in range(ROWS):
        for side, control in (("q", "cq"), ("qb", "cqb")):
            name = f"{side}0_{row}"
            lines += [
                f"bf{name} 0 f{name} i=v({control})*(v(sweep)*v(kramp)*v(vdd)-v(f{name}))",
                f"vm{name} f{name} {cell_node(row, side)} 0",
            ]
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save v(vdd) v(vpw) v(code0) v(code1) v(code2)",
        "save " + " ".join(f"v({cell_node(r, s)})" for s in ("q", "qb") for r in range(ROWS)),
        "save " + " ".join(f"i(vm{s}0_{r})" for s in ("q", "qb") for r in range(ROWS)),
    ]
    for code, vdd in points:
        tag = f"{code}_{millivolts(vdd)}"
        lines += [
            "",
            f"* CODE {code} AT {vdd:.2f} V",
            f"alterparam vdd = {vdd:.3f}",
            f"alterparam code = {code}",
            "reset",
            "alter vkramp dc=1",
            "alter vkbl dc=0", "alter vkblb dc=1", "alter vcq dc=1", "alter vcqb dc=0",
            f"tran {MAX_STEP} {RAMP}",
            cell_table(f"ncurve_q_{tag}.txt", "qb", "q"),
            "alter vkbl dc=1", "alter vkblb dc=0", "alter vcq dc=0", "alter vcqb dc=1",
            f"tran {MAX_STEP} {RAMP}",
            cell_table(f"ncurve_qb_{tag}.txt", "q", "qb"),
        ]
    for vdd, code in ((vdd, code) for vdd in hold_supplies for code in READ_CODES):
        tag = f"{code}_{millivolts(vdd)}"
        lines += [
            "",
            f"* READ CURRENTS AT CODE {code}, {vdd:.2f} V",
            "* Each node is held at 0 V with both bitlines at VDD, so the access device alone feeds it.",
            f"alterparam vdd = {vdd:.3f}",
            f"alterparam code = {code}",
            "reset",
            "alter vkramp dc=0", "alter vkbl dc=1", "alter vkblb dc=1",
            "alter vcq dc=1", "alter vcqb dc=0",
            "tran 1n 10n",
            hold_table(f"hold_q_{tag}.txt"),
            "alter vcq dc=0", "alter vcqb dc=1",
            "tran 1n 10n",
            hold_table(f"hold_qb_{tag}.txt"),
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# PERIPHERY: decoder, SAE delay and one column with the rest of the macro as load

CYCLE_NS = 50
FIRST_EDGE_NS = 10
# The high phase is longer than the macro's 25 ns so that a slow read at a low supply still finishes
# and is timed. The model then holds the access to its own 25 ns.
HIGH_NS = 35
# words 0 and 1 start at 1 and 0, and Q at 1: Q falls in the first read and rises in the second
READ_WORDS = (1, 0)


def pulses(levels):
    """PWL text of a signal that holds levels[k] (0 or 1) from halfway through the low phase before cycle k."""
    points = ["0", "0" if not levels[0] else "{vdd}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            start = FIRST_EDGE_NS + CYCLE_NS * k - (CYCLE_NS - HIGH_NS) / 2
            points += [f"{start:.3f}n", "0" if levels[k - 1] == 0 else "{vdd}",
                       f"{start + 0.1:.3f}n", "0" if levels[k] == 0 else "{vdd}"]
    return "pwl(" + " ".join(points) + ")"


def clock():
    points = ["0", "0"]
    for k in range(len(READ_WORDS)):
        rise = FIRST_EDGE_NS + CYCLE_NS * k
        points += [f"{rise:.3f}n", "0", f"{rise + 0.1:.3f}n", "{vdd}",
                   f"{rise + HIGH_NS:.3f}n", "{vdd}", f"{rise + HIGH_NS + 0.1:.3f}n", "0"]
    return "pwl(" + " ".join(points) + ")"


SHARED_NETS = ("wl0", "wl1", "pre_n", "clk", "we", "sae")


def wire_loads(netlist, nets=SHARED_NETS):
    """Extracted capacitance on each named net of one column, couplings counted to ground."""
    loads = dict.fromkeys(nets, 0.0)
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "column"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "cC" and len(words) >= 4:
            for net in set(words[1:3]) & set(nets):
                loads[net] += float(words[3])
    if not all(loads.values()):
        raise ValueError(f"{netlist}: no extracted capacitance on some named net of the column")
    return loads


def supplies_and_inputs(write_inputs, grounded_address=()):
    """The macro's supply through 1 Ohm, the bench's own, and CLK, A0 and the code through kit
    buffers, with the deck's own WE and D lines after CLK. The order is kept, because mismatch is
    drawn in instance order."""
    return [
        "* SUPPLIES",
        "vsupply supply 0 {vdd}",
        "rsupply supply vdd 1",
        "vbench bench 0 {vdd}",
        "",
        "* INPUTS",
        f"vclk clk_source 0 {clock()}",
        "xbufclk clk_source 0 0 bench bench clk sky130_fd_sc_hd__buf_2",
        *write_inputs,
        f"va0 a0_source 0 {pulses(READ_WORDS)}",
        "xbufa0 a0_source 0 0 bench bench a0 sky130_fd_sc_hd__buf_2",
        *grounded_address,
        *code_pins(),
    ]


def periphery_deck(folder, supplies):
    wordlines = " ".join(f"wl{r}" for r in range(ROWS))
    lines = head("trim bench: read cycles of the decoder, replica, read timing and one loaded column at codes 0 and 7", folder)
    lines += [
        ".param code = 0",
        "",
        "* COLUMN",
        f"xcol0 {wordlines} pre_n clk we sae d q vdd 0 vpw column",
        "",
        "* DECODER, REPLICA, READ TIMING AND WELL BIAS",
        f"xdec a0 a1 a2 a3 clk we sae {wordlines} dwl pre_n vdd 0 decoder",
        "xrep dwl pre_n rep vdd 0 vpw replica",
        "xtiming clk we rep sae vdd 0 read_timing",
        "xwell code0 code1 code2 vpw vdd 0 well_bias",
        "",
        "* REPLICA BITLINE WIRE",
        "* The replica is a schematic here, so its bitline gets the metal of the extracted column's own.",
        f"cwire_rbl xrep.rbl 0 {wire_loads(os.environ['SIGNOFF_NETLIST'], ('bl',))['bl']:.4g}",
        "",
        "* REST OF THE MACRO",
        "* The other fifteen columns on the shared lines: each group of gates as one wide device, as",
        "* in the column_rw bench, and fifteen times the extracted column's own metal on each line.",
        *[f"xrestwl{r} 0 wl{r} 0 0 sky130_fd_pr__nfet_01v8 w=16.5 l=0.18 as=4.79 ad=4.79 ps=33.58 pd=33.58" for r in (0, 1)],
        "xrestpre vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=18.9 l=0.15 as=5.48 ad=5.48 ps=38.38 pd=38.38",
        "xrestclkn 0 clk 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58",
        "xrestclkp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 as=1.46 ad=1.46 ps=10.66 pd=10.66",
        "xrestwe 0 we 0 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 as=8.7 ad=8.7 ps=60.58 pd=60.58",
        "xrestsaen 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 as=4.35 ad=4.35 ps=30.58 pd=30.58",
        "xrestsaep vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 as=7.31 ad=7.31 ps=50.98 pd=50.98",
        *[f"cwire_{net} {net} 0 {15 * load:.4g}" for net, load in wire_loads(os.environ["SIGNOFF_NETLIST"]).items()],
        "",
        *supplies_and_inputs([
            "vwe we_source 0 0",
            "xbufwe we_source 0 0 bench bench we sky130_fd_sc_hd__buf_2",
            "vd d_source 0 0",
            "xbufd d_source 0 0 bench bench d sky130_fd_sc_hd__buf_2",
        ], [f"va{k} a{k} 0 0" for k in (1, 2, 3)]),
        "",
        "* OUTPUT LOAD",
        "xload q 0 0 bench bench qb sky130_fd_sc_hd__inv_1",
        "cload q 0 10f",
        "",
        "* STORED STATE",
        "* The two cells and the output latch start from their stored states rather than being",
        "* written and read first, which more than halves the length of each run.",
        ".ic v(xcol0.xcell0_q)={vdd} v(xcol0.xcell0_qb)=0 v(xcol0.xcell1_q)=0 v(xcol0.xcell1_qb)={vdd}",
        ".ic v(xcol0.xsa_latch)={vdd} v(xcol0.xsa_latch_b)=0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"save {' '.join(PERIPHERY_VECTORS)}",
    ]
    # A 200 ps step limit takes a third less time than 100 ps, which the CI budget needs. It raised
    # the model's access error against the whole macro from 2.3 % to 5.8 % at worst over the five
    # corners. The whole-macro read keeps 100 ps, where 200 ps moved it by 4 %.
    stop = FIRST_EDGE_NS + CYCLE_NS * len(READ_WORDS)
    for code in READ_CODES:
        for vdd in supplies:
            lines += [
                "",
                f"alterparam vdd = {vdd:.3f}",
                f"alterparam code = {code}",
                "reset",
                f"tran 20p {stop}n 0 200p",
                f"wrdata periphery_{code}_{millivolts(vdd)}.txt {' '.join(PERIPHERY_VECTORS)}",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


PERIPHERY_VECTORS = ("v(vdd)", "v(clk)", "v(wl0)", "v(wl1)", "v(dwl)", "v(rep)", "v(sae)", "v(q)", "v(xcol0.bl)", "v(xcol0.blb)")


# CURRENTS: the read current of every access device of the die at the corner's supply

def currents_deck(folder, vdd, codes):
    """Each of the 512 cell nodes of sixteen loaded columns held at 0 V, word lines and bitlines at
    VDD, at each code. The columns come first, so they are the die's columns of the confirmation."""
    wordlines = " ".join("vdd" for _ in range(ROWS))
    lines = head("trim bench: read currents of the die's 512 access devices", folder)
    lines += [
        ".param code = 0",
        "",
        "* COLUMNS",
        *[f"xcol{c} {wordlines} vdd 0 0 0 0 q{c} vdd 0 vpw column" for c in range(COLUMNS)],
        "",
        "* SUPPLY AND WELL",
        "vdd vdd 0 {vdd}",
        *code_pins(),
        "xwell code0 code1 code2 vpw vdd 0 well_bias",
        "",
        "* BITLINES AND HELD NODES",
        "vcq cq 0 1",
        "vcqb cqb 0 0",
    ]
    for c in range(COLUMNS):
        lines += [f"vbl{c} xcol{c}.bl vdd 0", f"vblb{c} xcol{c}.blb vdd 0"]
        for row in range(ROWS):
            for side, control in (("q", "cq"), ("qb", "cqb")):
                name = f"{side}{c}_{row}"
                lines += [f"bf{name} 0 f{name} i=v({control})*(-v(f{name}))",
                          f"vm{name} f{name} xcol{c}.xcell{row}_{side} 0"]
    currents = " ".join(f"i(vm{side}{c}_{r})" for side in ("q", "qb") for c in range(COLUMNS) for r in range(ROWS))
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"save v(vpw) {currents}"]
    for code in codes:
        lines += [
            "",
            f"alterparam vdd = {vdd:.3f}",
            f"alterparam code = {code}",
            "reset",
            "alter vcq dc=1", "alter vcqb dc=0",
            "tran 1n 10n",
            f"wrdata currents_q_{code}.txt v(vpw) {currents}",
            "alter vcq dc=0", "alter vcqb dc=1",
            "tran 1n 10n",
            f"wrdata currents_qb_{code}.txt v(vpw) {currents}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# OFFSETS: the die's sixteen sense amplifiers searched side by side

SEARCH_STEPS = 5
SEARCH_UNITS = 1024  # one unit moves the differential by about 0.075 mV on the extracted column


def offsets_deck(folder):
    lines = head("trim bench: input offsets of the die's sixteen sense amplifiers, searched side by side", folder)
    lines += [
        "",
        "* COLUMNS",
        "* Word lines off, no write, well at 0 V",
        *[f"xcol{c} {' '.join('0' for _ in range(ROWS))} pre_n 0 0 sae 0 q{c} vdd 0 0 column" for c in range(COLUMNS)],
        "",
        "* OUTPUT LOADS",
        *[f"xload{c} q{c} 0 0 vdd vdd q{c}_b sky130_fd_sc_hd__inv_1" for c in range(COLUMNS)],
        *[f"cq{c} q{c} 0 10f" for c in range(COLUMNS)],
        "",
        "* SUPPLY, PRECHARGE AND SENSE ENABLE",
        "* The precharge is released at 0.5 ns and SAE rises at 1.9 ns. Q is read 3 ns later.",
        "vdd vdd 0 {vdd}",
        "vpre_in pre_in 0 pwl(0 0 0.5n 0 0.6n {vdd})",
        "xbpre pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_8",
        "vsae_in sae_in 0 pwl(0 0 1.8n 0 1.9n {vdd})",
        "xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8",
        "",
        "* READ CURRENTS",
        "* As in the offset bench: 4.5 uA from each floating bitline for 1 ns, split by the searched",
        "* current, ending as SAE starts to rise.",
        "vread_window read_window 0 pwl(0 0 0.7n 0 0.8n 1 1.7n 1 1.8n 0)",
    ]
    for c in range(COLUMNS):
        lines += [
            f"vsplit{c} split{c} 0 dc 0",
            f"bbl{c} xcol{c}.bl 0 i = 1u*(4.5 - v(split{c})*1.2/{SEARCH_UNITS})*v(read_window)",
            f"bblb{c} xcol{c}.blb 0 i = 1u*(4.5 + v(split{c})*1.2/{SEARCH_UNITS})*v(read_window)",
        ]
    lines += [
        "",
        ".control",
        "save vdd sae " + " ".join(f"q{c} xcol{c}.bl xcol{c}.blb" for c in range(COLUMNS)),
        "optran 0 0 0 100p 2n 0",
    ]
    for c in range(COLUMNS):
        lines += [f"let low{c} = -{SEARCH_UNITS}", f"let high{c} = {SEARCH_UNITS}",
                  f"let low_mv{c} = 0", f"let high_mv{c} = 0", f"let middle{c} = 0"]
    lines += ["let step = 0", f"while step < {SEARCH_STEPS}"]
    for c in range(COLUMNS):
        lines += [f"  let middle{c} = (low{c} + high{c})/2", f"  alter vsplit{c} dc = $&middle{c}"]
    lines += [
        "  tran 10p 4.9n 0 40p",
        "  let level = v(vdd)[0]/2",
        "  let last = length(v(sae)) - 1",
    ]
    for c in range(COLUMNS):
        lines += [
            f"  let differential = 1000*(v(xcol{c}.bl) - v(xcol{c}.blb))",
            f"  meas tran found{c} find differential when v(sae)=level rise=1",
            f"  if v(q{c})[last] > level",
            f"    let high{c} = middle{c}",
            f"    let high_mv{c} = found{c}",
            "  else",
            f"    let low{c} = middle{c}",
            f"    let low_mv{c} = found{c}",
            "  end",
        ]
    lines += ["  let step = step + 1", "end", ""]
    for c in range(COLUMNS):
        lines += [f"let offset{c} = (low_mv{c} + high_mv{c})/2",
                  f"let clipped{c} = (high{c} >= {SEARCH_UNITS}) + (low{c} <= -{SEARCH_UNITS})",
                  f"echo \"offset {c} $&offset{c} clipped $&clipped{c}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# MACRO: the whole macro reads at the corner's supply, the transistors' access against the model's

def top_subcircuit(folder):
    """spice/remora_well.sp without its includes, because the bench's netlist already holds the blocks."""
    text = (Path(__file__).resolve().parent.parent / "spice/remora_well.sp").read_text()
    lines = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    path = Path(folder) / "top.spice"
    path.write_text("\n".join(lines) + "\n")
    return path.name


# One read of word 1, which holds 1 in the odd columns, into latches that hold the opposite, so Q
# falls in the even columns and rises in the odd ones. The run stops 12 ns into the read, four
# times the slowest corner's access, to save time.
MACRO_STOP_NS = FIRST_EDGE_NS + 12


def stored(bit):
    return "{vdd}" if bit else "0"


def array_node(column, net):
    return f"xdut.xarray.xcol{column}_{net}"


def macro_deck(folder, vdd, code, stop_ns=MACRO_STOP_NS, name="macro"):
    bits = range(COLUMNS)
    lines = head("trim bench: a whole-macro read, for the access of the transistors", folder)
    lines += [
        f".include {top_subcircuit(folder)}",
        f".param code = {code}",
        "",
        "* MACRO",
        "xdut clk we a0 0 0 0 " + " ".join("0" for _ in bits) + " " + " ".join(f"q{b}" for b in bits)
        + " code0 code1 code2 vdd 0 remora_well",
        "",
        *supplies_and_inputs(["vwe we 0 0"]),
        "",
        "* OUTPUT LOADS",
        *[f"xload{b} q{b} 0 0 bench bench q{b}_b sky130_fd_sc_hd__inv_1" for b in bits],
        *[f"cload{b} q{b} 0 10f" for b in bits],
        "",
        "* STORED STATE",
        "* Word 1 holds 1 in the odd columns and Q the opposite, from the start. The extracted array",
        "* is flat, so a column's nets carry its instance name (xcol3_xcell1_q).",
        *[f".ic v({array_node(b, 'xcell1_q')})={stored(b % 2)} v({array_node(b, 'xcell1_qb')})={stored(1 - b % 2)} "
          f"v({array_node(b, 'xsa_latch')})={stored(1 - b % 2)} v({array_node(b, 'xsa_latch_b')})={stored(b % 2)}" for b in bits],
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save v(vdd) v(clk) v(xdut.sae) v(xdut.wl0) v(xdut.wl1) " + " ".join(f"v(q{b})" for b in bits),
        f"alterparam vdd = {vdd:.3f}",
        "reset",
        f"tran 20p {stop_ns}n 0 100p",
        f"wrdata {name}.txt v(vdd) v(clk) v(xdut.sae) v(xdut.wl0) v(xdut.wl1) " + " ".join(f"v(q{b})" for b in bits),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
