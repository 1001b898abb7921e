# remora-well

remora-well is a 16-word by 16-bit 6T SRAM hard macro on SKY130 for the always-on sample buffer of a wearable health monitor. The NMOS of every bitcell share one isolated p-well over deep n-well. A forward body bias on that well, set per die by a 3-bit trim code from 0 to 350 mV, moves the NMOS thresholds against the PMOS loads, so the read and write margins of a small cell can be balanced on a die whose NMOS and PMOS came out skewed. The macro runs from 1.6 to 1.95 V and 0 to 70 C at 20 MHz.

The bitcell, the column and the array of sixteen columns with its replica column are drawn in Magic, and every bench simulates their extracted netlists. A read is self-timed: a replica bitline fires the sense amplifiers and ends the word line. The row decoder, the read timing and the well bias are still schematics. A real-number SystemVerilog model (model/) takes its parameters from the trim bench's characterisation of each die, and a tester routine (trim/) picks each die's code on it. The datasheet is doc/datasheet.md.

## Block diagram

```
            A[3:0]  CLK                     WE  D[15:0]
              |      |                       |     |
      +-------v------v-------+       +-------v-----v---------------------------+
      | row decoder          | WL0   | array (drawn): 16 columns, one deep     |
      | 2 x 2-to-4 predecode |------>| n-well, VPW shared                      |
      | NAND2 rows, drivers  | ...   |  16 thin bitcells a column (NMOS in VPW)|
      | dummy row -> DWL     | WL15  |  precharge, equaliser, write driver     |
      | PRE_N, cut by SAE    | DWL   |  StrongARM sense amp, SR latch ---------+--> Q[15:0]
      +----------+-----------+------>|  replica column: 2 cells on DWL -> REP  |
                 ^ SAE               +----^-------+--------^-------------------+
                 |                        | SAE   | REP    | VPW
      +----------+-----------+            |       |   +----+-----------------+
      | read timing          |<-----------+-------+   | well bias            |
      | REP and CLK, not WE  |                        | 39-unit ladder, 3-bit|<-- CODE[2:0]
      +----------------------+                        | nfet tree, 21.5 pF   |
                                                      +----------------------+
```

| Block | File | Contents |
|---|---|---|
| Bitcell | spice/bitcell.sp | Thin 6T cell, PG 0.42/0.15, PD 0.60/0.15, PU 0.42/0.25, NMOS bulk on VPW |
| Precharge and write | spice/precharge_write.sp | 3-PMOS precharge and equaliser on PRE_N, write pull-downs gated by CLK, WE and D |
| Sense amplifier | spice/sense_amp.sp | StrongARM latch (input pair of two 1.5/0.5 fingers a side, cross-coupled nfets of two 2/0.25 fingers a side, one 2/0.25 load pfet a side), buffered NAND SR latch, output inverter |
| Column | spice/column.sp, layout/column.tcl | 16 cells between two VPW tap rows, precharge and write, sense amplifier, at the cell's pitch |
| Replica | spice/replica.sp, layout/replica.tcl | 16 cells with QB strapped to VDD, two on the dummy word line; precharge, a real bitline's load and the detector inverter (REP) |
| Array | spice/array.sp, layout/array.tcl | Replica column and 16 columns abutted, every other one mirrored, one deep n-well and ring, word lines, VPW and control lines across |
| Row decoder | spice/decoder.sp | Predecoders (low pair gated by CLK, cut by SAE), NAND2 rows, word-line drivers, dummy row driving the replica (DWL), PRE_N = OR(CLK, DWL) |
| Read timing | spice/read_timing.sp | SAE = REP and CLK and not WE, held until CLK falls, with its driver |
| Well bias | spice/well_bias.sp | res_high_po ladder of 39 units, header cut at code 0, three-level nfet tree, 20 MIM plates (21.5 pF) |
| Top | spice/remora_well.sp | Array, decoder, read timing, well bias |

## Ports

The subcircuit `remora_well` in spice/remora_well.sp takes its pins in this order:

```
clk we a0 a1 a2 a3 d0 ... d15 q0 ... q15 code0 code1 code2 vdd vss
```

| Port | Pins | Dir | Description |
|---|---|---|---|
| CLK | clk | in | Clock. The high phase is the access, the low phase the precharge |
| WE | we | in | Write enable. Changes only while CLK is low, hold time 0 after CLK falls |
| A[3:0] | a0 to a3 | in | Word address, a0 least significant. Set-up 1 ns to CLK rising, hold 1 ns after CLK falls |
| D[15:0] | d0 to d15 | in | Write data, bit n to column n. Set-up and hold as A |
| Q[15:0] | q0 to q15 | out | Read data from the output latches, held until the next read. A write leaves Q unchanged |
| CODE[2:0] | code0 to code2 | in | Well-bias trim code, static. Code k gives k x VDD/39 on the well |
| VDD, VSS | vdd, vss | supply | 1.6 to 1.95 V |

The timing diagram, the loads behind every figure and the integration notes are in the datasheet.

## Results

Every figure below is from the CI run of `make check` on a clean clone of commit fc1fceb, which ended SIGNOFF PASS for all three configurations (doc/ci.md); the final run, of b8bc123, gave the same figures. The whole-macro benches simulate signoff's extraction of the drawn array with its replica column (capacitance only), and the margins, offset and column benches the extracted column, with the decoder, read timing and well bias as schematics, which is why signoff labels the macro's rows "met on the schematic". The trim rows come from the trim bench's model of each die. Cell sigma and the trim rows have two dies a corner, and the offset has thirty. The datasheet holds every figure at each corner.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| Read cell sigma at the table's code | at least 5 (stretch 6) | 8.83 | sf, die 1 |
| Write cell sigma at the table's code | at least 5 | 8.38 | fs, die 1 |
| Sense-amplifier offset sigma, 30 dies | at most 10 mV (8 mV at tt) | 7.91 mV (tt 7.59 mV) | ff |
| Second offset search less the first | at most 0 | 0 | every die |
| Offset from Q high less offset from Q low | at most 0.25 mV | 0.13 mV | sf, fs |
| Read access, CLK to Q | at most 4 ns at ss | 2.79 ns | ss |
| Retention leakage, code 0 | at most 3 nA a bit at ff | 0.519 nA | ff |
| Supply current, write and read at 20 MHz | at most 60 uA at tt | 47.4 uA (56.2 uA at code 7) | tt |
| Split at SAE of the die's weakest cell, table's code | at least 50 mV | 615 mV | ss, die 2 |
| Replica's delay at code 7 over code 0 | below 0.95 | 0.932 | ss |
| Checkerboard and inverse, bit errors | 0 | 0 | every corner |
| March C-, bit errors | 0 at tt | 0 | tt |
| Checkerboard at 1.4 V, bit errors (stretch) | 0 | 0 | tt |
| Table's code less the trim routine's pick | -1 to 1 | -1 and 1 | ss die 2, fs dies 1 and 2 |
| Read cell sigma at the pick | at least 5 | 9.00 | sf, die 2 |
| Write cell sigma at the pick | at least 5 | 8.30 | fs, die 1 |
| Model's access against the whole macro's | at most 15 % | 4.7 % | fs, die 1 |
| Lowest passing supply on the model (stretch) | at most 1.4 V at tt | 1.00 V | tt |
| Word line off to precharge on | above 0 | 0.139 ns | ff |
| Unaddressed word-line glitches | 0 | 0 | every corner |
| Well dip in writes | at most 15 mV | 4.47 mV | fs |
| Q pins off a rail as a window opens | 0 | 0 | ss, ff, tt |
| VPW at code 7 | at most 350 mV | 341.8 mV | ff |
| Largest VPW error, codes 0 to 7 | at most 25 mV | 8.2 mV | ff |
| Largest VPW error at 0.9 V | at most 11.5 mV | 3.6 mV | fs |
| One column written and read back, bit errors | 0 | 0 | every corner |
| Array written and read back, bit errors | 0 | 0 | every corner |

| Drawn block | Area | Target | Bound | Source |
|---|---|---|---|---|
| Bitcell, 5.10 x 0.905 um | 4.62 um2 | 4 | 8 | tests/test_cell_area.py on the built array |
| Column alone, with its side rings | 349.96 um2 | 250 | 400 | signoff's column.area_um2 |
| Array of 16 columns and the replica, with their peripheries | 4,049.0 um2 | 4,000 | 6,400 | signoff's array.area_um2 |

The read is self-timed by the replica, which cut the read access at ss from 2.86 to 2.79 ns (target 2.0 ns). The bitline of about 25 fF is fast against the gates, so it has swung fully by the time SAE fires, and the plan's targets of a 200 mV read swing and 35 uA of supply current are missed (design review, C12 and D4). The trim acts where the cells set the lowest supply: at fs the writes set 1.15 V at code 0 and 1.10 V with the bias, and the two dies picked codes 1 and 3 (table code 2). At the other corners the cells alone would reach 50 to 150 mV lower with the bias, but the read access ties every code. The well bias keeps its range down to 0.9 V.

## Using the project

We need ngspice, Magic, Verilator, the SKY130 kit under `$PDK_ROOT`, Python 3 with venv, and the `signoff` command installed on this machine. `signoff` is the project's sign-off tool: it runs every bench at every locked corner, with DRC, LVS and extraction of the drawn blocks, and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open-items list, signoff/pending.

```
make venv           # Python packages pinned in requirements.txt, into build/venv
make check          # what CI runs: decks compared, pytest, layout, model, signoff run on every configuration
```

Other targets: `make layout` (column and array GDS into build/layout/), `make model` (the real-number model and its testbenches, with Verilator), `make checkerboard` (the main job at tt and at tt with 1.4 V), `make trim` (the trim bench at every corner, then trim/codes.spice rewritten from its picks), `make trim_spread` (ten dies a corner) and `make typical_die` (rewrites model/typical_die.txt). The model runs on the committed parameters of one typical die without `make trim`:

```
make model
build/model/march_tb +params=model/typical_die.txt +code=0 +vdd=1.80 +seed=1
```

Crossings, the datasheet's own benches and their run provenance are in doc/datasheet.md. CI's runs and the CPU time of every bench are in doc/ci.md.

## CI

CI runs `.ci/run` on a clean clone with an empty HOME. It checks for ngspice, Magic, Verilator, signoff and the kit, installs python3-venv if it is missing, and runs `make check`. It prints signoff/pending, the wall time and the CPU time of the check, and fails on SIGNOFF FAIL. CI is held to 200 CPU-minutes. The final clean-clone run (commit b8bc123) took 2465 s of wall time on 8 cores and 226.3 CPU-minutes (243.5 in the run of fc1fceb, with the same figures), over that budget: the machine ran the old tree's access bench about 20 % slower than in its own CI run, and the replica read added about 25 CPU-minutes (the trim bench at two codes, the current at code 7, the well at 0.9 V). doc/ci.md has the table.

## Open items

Every row or part not met or not built yet is in signoff/pending with its reason, and CI prints the list. It holds two rows: the planted copy of the standby deck without its opening read, which the rail check did not catch, and the bitcell's area, which signoff cannot give for a cell that cannot pass DRC alone, so that tests/test_cell_area.py stands in. The CI budget of 200 CPU-minutes is not met (above), and the review rows left open are in doc/design_review.rst.
