# remora-well

remora-well is a 16-word by 16-bit 6T SRAM hard macro on SKY130 for the always-on sample buffer of a wearable health monitor. The NMOS of every bitcell share one isolated p-well over deep n-well. A forward body bias on that well, set per die by a 3-bit trim code from 0 to 350 mV, moves the NMOS thresholds against the PMOS loads, so the read and write margins of the cell can be balanced on a die whose NMOS and PMOS came out skewed. The macro runs from 1.6 to 1.95 V and 0 to 70 C at 20 MHz.

The column (16 cells in their deep n-well, precharge, write driver and sense amplifier) is drawn in Magic, and every bench simulates its extracted netlist. The row decoder, the SAE delay chain and the well bias are still schematics. A real-number SystemVerilog model (model/) takes its parameters from the trim bench's own characterisation of each die, and a tester routine (trim/) picks each die's code on it. The datasheet is doc/datasheet.md.

## Block diagram

```
            A[3:0]  CLK                     WE  D[15:0]
              |      |                       |     |
      +-------v------v-------+       +-------v-----v---------------------------+
      | row decoder          | WL0   | column 0 ... column 15 (drawn)          |
      | 2 x 2-to-4 predecode |------>|  16 bitcells (NMOS in VPW)              |
      | NAND2 rows, drivers  | ...   |  precharge, equaliser, write driver     |
      | dummy row -> PRE_N   | WL15  |  StrongARM sense amp, SR latch ---------+--> Q[15:0]
      +----------+-----------+       +----^----------------^-------------------+
                 | PRE_N                  | SAE            | VPW
                 +----------------------->|                |
      +----------------------+            |     +----------+-----------+
      | SAE delay            |------------+     | well bias            |
      | CLK and not WE       |                  | 39-unit ladder, 3-bit|<-- CODE[2:0]
      +----------------------+                  | TG tree, 21.5 pF MIM |
                                                +----------------------+
```

| Block | File | Contents |
|---|---|---|
| Bitcell | spice/bitcell.sp | 6T cell, PG 0.55/0.18, PD 0.82/0.18, PU 0.42/0.30, NMOS bulk on VPW |
| Precharge and write | spice/precharge_write.sp | 3-PMOS precharge and equaliser on PRE_N, write pull-downs gated by CLK, WE and D |
| Sense amplifier | spice/sense_amp.sp | StrongARM latch (input pair of two 1.5/0.5 fingers a side, cross-coupled nfets and load pfets of two 2/0.25 fingers a side), buffered NAND SR latch, output inverter; the SAE delay chain (CLK and not WE) |
| Column | spice/column.sp, layout/column.tcl | 16 cells, precharge and write, sense amplifier; drawn by one Magic script |
| Row decoder | spice/decoder.sp | predecoders (low pair gated by CLK), NAND2 rows, word-line drivers, dummy row, PRE_N = OR(CLK, dummy word line) |
| Well bias | spice/well_bias.sp | res_high_po ladder of 39 units, header cut at code 0, transmission-gate tree, 20 MIM plates (21.5 pF) |
| Top | spice/remora_well.sp | 16 columns, decoder, SAE delay, well bias |

## Ports and timing

The subcircuit `remora_well` in spice/remora_well.sp takes its pins in this order:

```
clk we a0 a1 a2 a3 d0 ... d15 q0 ... q15 code0 code1 code2 vdd vss
```

In every bus the bit with index 0 is the least significant and comes first (a0 is the least significant address bit, code0 the least significant bit of the trim code). Bit n of D is written to and bit n of Q read from column n.

| Port | Pins | Dir | Description |
|---|---|---|---|
| CLK | clk | in | Clock. The high phase is the access, the low phase the precharge |
| WE | we | in | Write enable. Changes while CLK is low, hold time 0 after CLK falls |
| A[3:0] | a0 to a3 | in | Word address |
| D[15:0] | d0 to d15 | in | Write data |
| Q[15:0] | q0 to q15 | out | Read data from the output latches, held until the next read. A write leaves Q unchanged |
| CODE[2:0] | code0 to code2 | in | Well-bias trim code, static. Code k gives k x VDD/39 on the well |
| VDD, VSS | vdd, vss | supply | 1.6 to 1.95 V |

| Timing | Value | Source |
|---|---|---|
| Clock | 20 MHz, 25 ns high | every whole-macro bench |
| A and D set-up to CLK rising | 1 ns | limit; the benches change A and D exactly here |
| A and D hold after CLK falling | 1 ns | limit; the benches change A and D exactly here |
| WE hold after CLK falling | 0 | the benches change WE as CLK falls |
| CLK rising to Q, at ss, 1.6 V, 70 C | 3.13 ns (at most 4) | access bench, CI run below, extracted column |

Every figure assumes the loads and edges of the benches. Every input comes from an ideal source with 0.1 ns edges through a kit buffer (sky130_fd_sc_hd__buf_2) on the macro's supply, and every Q pin drives a kit inverter (sky130_fd_sc_hd__inv_1) and 10 fF. Access is timed from CLK at the macro pin, at VDD/2, to the last Q pin to cross VDD/2.

The address limits hold A until the word line is off, and they cover the set-up that the decoder needs. The decoder timing bench (benches/decoder_timing.sp, run once at the five corners with `signoff sim benches/extra.toml decoder_timing` on commit bd900e0, whose decoder is the present one, about 7.5 CPU minutes a corner) found that A needs no hold and 0.25 ns of set-up at the decoder pins at tt and ff, and none at the other corners. It drives the schematic decoder with the access gates of 32 cells and an estimated 6 fF of wire on each word line, which is lighter than the extracted rows, so its delays are a lower bound. It gave CLK to word line 0.24 ns (ff) to 0.51 ns (ss) and word line off to precharge on 0.16 ns (ff) to 0.35 ns (ss). On the extracted columns, the checkerboard in the CI run below gave a precharge gap of 0.112 ns (ff) to 0.243 ns (ss), with A and D moving at the 1 ns limits and no unaddressed word line above 0.1 VDD.

## Results

The locked corners are tt (1.8 V, 27 C), ss (1.6 V, 70 C), ff (1.95 V, 70 C), sf (1.6 V, 70 C) and fs (1.6 V, 0 C). In the kit's models sf is fast NMOS with slow PMOS, and fs the reverse.

Every figure in this table is from the CI run of `make check` on a clean clone of commit 8dadb35 (CI below), which ended SIGNOFF PASS for both configurations. Each bench simulates all 16 columns as signoff's extraction of the drawn column (capacitance only), with the decoder, SAE delay chain and well bias as schematics, which is why signoff labels these rows "met on the schematic". The trim rows come from the trim bench's model of each die. Cell sigma and the trim rows have two dies a corner, and the offset has thirty. The datasheet (doc/datasheet.md) holds every figure at each corner, written from the same run by doc/datasheet_figures.py.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| Read cell sigma at the table's code | at least 5 (stretch 6) | 17.2 | sf, die 1 |
| Write cell sigma at the table's code | at least 5 | 18.3 | fs, die 1 |
| Sense-amplifier offset sigma, 30 dies | at most 10 mV (8 mV at tt) | 7.48 mV (tt 7.05 mV) | ff |
| Second offset search less the first | at most 0 | 0 | every die |
| Offset from Q high less offset from Q low | at most 0.25 mV | 0.09 mV | ff |
| Read access, CLK to Q | at most 4 ns at ss | 3.14 ns | ss |
| Retention leakage, code 0 | at most 3 nA a bit at ff | 0.41 nA | ff |
| Supply current, write and read at 20 MHz | at most 60 uA at tt | 56.2 uA | tt |
| Checkerboard and inverse, bit errors | 0 | 0 | every corner |
| March C-, bit errors | 0 at tt | 0 | tt |
| Checkerboard at 1.4 V, bit errors (stretch) | 0 | 0 | tt |
| Table's code less the trim routine's pick | -1 to 1 | 0 | every die |
| Read cell sigma at the pick | at least 5 | 18.2 | sf, die 1 |
| Write cell sigma at the pick | at least 5 | 17.7 | fs, die 1 |
| Model's access against the whole macro's | at most 15 % | 5.8 % | tt, die 1 |
| Lowest passing supply on the model (stretch) | at most 1.4 V at tt | 1.05 V | tt, die 1 |
| Word line off to precharge on | above 0 | 0.112 ns | ff |
| Unaddressed word-line glitches | 0 | 0 | every corner |
| Well dip in writes | at most 15 mV | 9.1 mV | ff |
| Q pins off a rail as a window opens | 0 | 0 | ss, ff, tt |
| VPW at code 7 | at most 350 mV | 330.8 mV | ff |
| Largest VPW error, codes 0 to 7 | at most 25 mV | 19.2 mV | ff |

Every die picked code 0 on the model, because the periphery sets the lowest supply at every code (Trim below). trim/codes.spice therefore holds code 0 for every die, so the trimmed and untrimmed cell sigmas are the same run.

The drawn column has its own configuration, signoff/column.toml. In the same CI run it ended SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, the capacitance extracted, and the bench column_rw (one extracted column alone writes 0 and 1 into its first and last cells and reads each back at 20 MHz at the die's code) with 0 errors at all five corners. The column is 993.7 um2.

Signoff notes that the offset bench's operating point converged only by ngspice's transient fallback, so a node may start unsettled. The bench sets the output latch with a full read and restores the bitlines with the column's precharge before each trial, and the repeat and hysteresis rows show that the searches repeat exactly and agree from either latch state.

## Well bias

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| VPW at ff, 1.95 V, 70 C (mV) | 0.0 | 49.9 | 99.8 | 149.7 | 199.3 | 247.9 | 293.3 | 330.8 |
| VPW at ss, 1.6 V, 70 C (mV) | 0.0 | 40.9 | 81.9 | 122.8 | 163.6 | 204.0 | 243.5 | 280.3 |

These are from the well bench in the same CI run, with all 16 extracted columns as load. At code 7 the ladder draws 10.3 uA at ff (6.7 uA at ss), of which 0.62 uA (0.17 uA) is the forward current of the array's junctions and its leakage. The well sits below k x VDD/39 by 19.2 mV at ff (6.9 mV at ss), inside the half step of 25 mV. At code 0 the well bias draws 0.13 nA at ff.

The well settling bench (benches/well_settling.sp, `signoff sim benches/extra.toml well_settling` at tt, ss and ff on commit bd900e0, whose well bias and array are the present ones, loaded by the 16 extracted columns) timed how long the well takes to come within half a step of its final level:

| Event | tt | ss | ff |
|---|---|---|---|
| Power-up at code 7 (us) | 1.77 | 2.10 | 1.10 |
| Code 0 to 7 (us) | 2.03 | 2.40 | 1.35 |
| Code 7 to 3 (us) | 0.81 | 1.01 | 0.61 |
| Code 7 to 0 (us) | 0.08 | 0.12 | 0.06 |

The 20 plates that hold the write dip also slow the well, so the code must be set about 2.5 us before the first access after power-up or a code change.

## Crossings

The specification's ranges were also crossed outside CI. Each bench ran once at each crossing of benches/extra.toml, by `signoff sim` on the design of commit bcd4dfe (the present one) with the extracted column. The two passives crossings put ff transistors with high resistance and capacitance, and ss transistors with low. Each crossing takes the die (and trim code) of the nearest locked corner. Every row held. The two ss crossings first ran with the earlier table's code 6 for that die. Their margins, access and checkerboard runs were repeated at code 0 on commit e93ebb0, and the table gives those. Their column_rw, offset and well runs were not repeated (the offset and well benches do not depend on the table's code).

| Figure | ss, 1.6 V, 0 C | ff, 1.6 V, 70 C | ss, 1.6 V, 70 C, passives low | ff, 1.95 V, 70 C, passives high |
|---|---|---|---|---|
| Read cell sigma, 2 samples | 23.5, 24.2 | 19.3, 20.3 | 21.9, 22.9 | 19.5, 20.6 |
| Write cell sigma, 2 samples | 19.7, 20.6 | 21.3, 22.1 | 19.9, 20.6 | 27.7, 28.6 |
| Offset sigma, 30 samples (mV) | 6.56 | 6.93 | 6.80 | 7.48 |
| Read access (ns) | 3.32 | 2.16 | 3.28 | 1.46 |
| Checkerboard bit errors, and at 1.4 V | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Word line off to precharge on (ns) | 0.297 | 0.162 | 0.245 | 0.112 |
| Well dip in writes (mV) | 7.3 | 7.8 | 9.5 | 7.3 |
| VPW at code 7 (mV) | 286.5 | 281.3 | 281.4 | 327.4 |
| Step error (mV) | 0.7 | 5.9 | 5.8 | 22.6 |
| column_rw bit errors | 0 | 0 | 0 | 0 |

## Layout

![Column layout](doc/column_layout.png)

layout/column.tcl draws the column in batch Magic from the kit's device generators (`make layout` writes build/layout/column.gds, and doc/layout.py draws the PNG from it with KLayout). The 16 cells sit in one deep n-well with its n-well ring, with p-well taps (VPW) at both ends and between cells 7 and 8. Precharge, write driver and the StrongARM with its latch sit below, outside the deep n-well, in rows of devices with routing channels between them. The matching that the circuit needs is drawn by hand:

- The StrongARM input pair is a common centroid over two rows (A B above B A).
- The cross-coupled nfets and the load pfets are interdigitated (B A B A) with a dummy at each end.
- BL and BLB are mirror-image met2 lines with equal length, and in the periphery each crosses the same tracks. VSS shield tracks separate the output, mid and tail tracks in the StrongARM channels.

In signoff's extraction (CI run above) BL carries 17.13 fF of wire capacitance and BLB 17.11 fF. Each cell is 7.91 x 3.2 um and the column 10.78 x 94.5 um. Signoff names each extracted net after the schematic net that it matched (xcell3_q for xcell3.q), and the margins and offset benches force and read those names.

## Trim

Each die's code is in trim/codes.spice, which `make trim` writes from the trim bench's picks (the file says so). The trim bench is a command bench (`python3 -m trim.bench`) that treats each mismatch sample as one die:

1. It characterises the die in its own run, on the extracted column, through signoff's header and netlist. One loaded column (16 cells) gives the signed read SNM and write-trip current at every code at the corner's supply and at codes 0, 3 and 7 on 1.95, 1.8, 1.6, 1.4, 1.2, 1.1, 1.0, 0.9 and 0.8 V, with the read current of each access device. A periphery deck (decoder, SAE delay chain and one extracted column, the other fifteen columns as lumped gates and fifteen times the column's own extracted metal on each shared line) times CLK to word line, CLK to SAE and SAE to Q at 1.95, 1.6, 1.2, 1.1, 1.05, 1.0, 0.95, 0.9, 0.85 and 0.8 V and at the corner's own supply. The die's sixteen sense amplifiers are searched side by side, and the whole macro reads once at the corner's supply.
2. trim/fit.py fits smooth surfaces (a quadratic in the code at each supply, a monotone cubic in the supply) and writes the model's parameter file on the tester's 50 mV grid.
3. trim/tester.py runs March C- on the model (model/remora_well.sv, built by `make model` with Verilator) for each code from 1.95 V down in 50 mV steps, records the lowest passing supply and the part that set it, and picks the code with the lowest supply, ties going to the lower code.
4. The die's own 256 extracted cells are simulated at the pick (the margins deck with the array first, whose column 0 must match the characterised column), and the model's access is compared with the whole macro's.

At every corner and on every die the periphery sets the lowest supply: the read access passes the 25 ns high phase before any cell fails, so all eight codes tie and the pick is code 0. The trim therefore has no effect at these corners, and the table holds code 0 for every die. The datasheet (doc/datasheet.md) shows the shmoo and the cell sigma against the supply and the code.

![Read butterflies](doc/butterfly.png)

![Checkerboard waveforms](doc/checkerboard.png)

The two plots above are drawn by `doc/plots.py` and the trim and well plots of the datasheet by `doc/trim_plots.py` (their output is committed beside them), from the run folders named in the datasheet.

## Using the project

We need ngspice, Magic, Verilator, the SKY130 kit under `$PDK_ROOT`, Python 3 with venv, and the `signoff` command installed on this machine. `signoff` is the project's sign-off tool. It runs every bench at every locked corner, with DRC, LVS and extraction of the drawn column, and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open-items list (signoff/pending).

```
make test           # quick test: pytest on the measuring scripts, the trim routine and the model (builds the model first)
make checkerboard   # main job: checkerboard and its inverse over all 256 bits, at tt and at tt with 1.4 V
make check          # the whole check that CI runs: decks regenerated and compared, pytest, layout, model, signoff run on every configuration
make model          # the real-number model and its testbenches, with Verilator, into build/model/
make trim           # the trim bench at every corner (two dies each), then trim/codes.spice rewritten from the picks
make trim_spread    # the trim bench on ten dies a corner, and how often the pick moves
```

Each target builds a Python venv under build/ from requirements.txt first. `make checkerboard` runs two simulations side by side. On a clean clone of commit 6be2a13 with two cores free it took 8 min 50 s of wall time and 17.5 CPU minutes, and one simulation held at most 2.2 GB. Its run folders are build/signoff/remora_well.sim.checkerboard/spec/checkerboard/tt and .../tt_vdd_1.4, and the summary table is build/signoff/remora_well.sim.checkerboard/spec/table.md. `make layout` alone draws the column into build/layout/. The decoder timing, well settling, crossing, input capacitance (pins) and clock limit runs are in benches/extra.toml, and each runs with `signoff sim benches/extra.toml BENCH --corner CORNER`.

## CI

CI runs `.ci/run` on a clean clone with an empty HOME. It checks for ngspice, Magic, Verilator, signoff and the kit, installs python3-venv if it is missing, and then runs `make check`. It prints signoff/pending, the wall time and the CPU time of the check, and fails on SIGNOFF FAIL.

The run on commit 8dadb35 (`CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone beside ../shared) ended SIGNOFF PASS for both configurations and took 1838 s of wall time on 8 cores and 182.8 CPU minutes (180.2 user, 2.6 system), within the 200 that CI is held to. Both planted circuit faults were caught: the short input pair (tests/faults/short_input_pair.patch, L 0.15 in the schematic and the layout script) gave an offset sigma of 16.2 mV at tt against the row's 8 mV, and the SAE chain's first pull-up typed as l=10 (tests/faults/long_sae_chain.patch) gave a read access of 9.98 ns at ss against 4 ns. The missing bitline via (tests/faults/missing_bitline_via.patch) failed LVS with BL split in two. Two earlier clean-clone runs with the trim bench, on commits 1a6eca5 and 98b2a8b, also passed but took 201.9 and 203.6 CPU minutes, and the trim bench was cut to the present one (doc/failures.md).

Every run is one ngspice thread with KLU, eight at a time. The seconds below are from the run on 8dadb35 (each run's deck and log times), and with eight runs on eight cores they stand for CPU time.

| Bench | Runs | Seconds a run | Seconds in all |
|---|---|---|---|
| offset | 150 (5 corners x 30 samples) | 24 to 33 | 4055 |
| checkerboard | 6 (5 corners and tt at 1.4 V) | 442 to 511 | 2829 |
| trim | 10 (5 corners x 2 dies) | 145 to 155 | 1503 |
| march | 1 (tt) | 938 | 938 |
| margins | 10 (5 corners x 2 samples) | 25 to 28 | 263 |
| current | 1 (tt) | 151 | 151 |
| standby | 1 (ff) | 123 | 123 |
| access | 1 (ss) | 104 | 104 |
| well | 2 (ff, ss) | 31 to 37 | 68 |
| column_rw | 5 (column configuration) | 4 to 5 | 20 |

The two circuit faults' reruns (30 offset runs at tt, one access run at ss) took 201 s of wall time. A trim run is one die: the cell grid (about 25 s), the periphery reads (about 25 s), the offsets of its sixteen amplifiers (about 50 s), one whole-macro read (about 20 s), March C- on the model at every code and supply (about 1 s) and the confirmation on its 256 cells (about 25 s), by the run-folder times of the CI run.

`make trim` and `make trim_spread` run outside CI. On the bench of commit 21fe26d, `make trim_spread` (ten dies a corner, 50 runs) picked code 0 on every die, with every code tied on the periphery, the lowest passing supply 0.90 to 1.05 V, the model's access within 4.6 % of the whole macro's, and the offset sigma of each die's sixteen amplifiers from 5.6 to 11.2 mV.

The margins bench took 4838 s in the CI run of commit 4c6d719, on the schematic. It now ramps the forced node in a slow transient instead of stepping a DC sweep, reads the butterflies from the N-curve ramps and skips the code-0 pass where the die's code is 0. On the same samples its figures moved by at most 0.26 %.

A whole-macro run holds about 2.2 GB, so eight at once need about 18 GB of the machine's 23 GB. With 19 simulations at once, outside CI, the kernel stopped one for lack of memory.

## Open items

Every row or part not met or not built yet is in signoff/pending with its reason, and CI prints the list.
