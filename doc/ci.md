# CI

CI runs `.ci/run` on a clean clone with an empty HOME (`CI=true HOME=$(mktemp -d) bash .ci/run`, in a folder beside ../shared). It checks for ngspice, Magic, Verilator, signoff and the kit, installs python3-venv if it is missing, and runs `make check`: the typed-out decks regenerated and compared, pytest (after the layout and the model are built), then `signoff run` on signoff/array.toml, signoff/column.toml and signoff/remora_well.toml. It prints signoff/pending, the wall time and the CPU time of the check, and fails on SIGNOFF FAIL. CI is held to 200 CPU-minutes, because its machine may have only two cores and its limit is 120 minutes.

## Runs

| Commit | Result | Wall time, 8 cores | CPU time | What changed |
|---|---|---|---|---|
| 8dadb35 | SIGNOFF PASS on both configurations | 1838 s | 182.8 min (180.2 user, 2.6 system) | last run of the wide column |
| 17b5ac3 | SIGNOFF PASS on array and column, FAIL on remora_well (trim_confirmed at fs, doc/failures.md) | 1820 s | 166.4 min (163.3 user, 3.0 system) | thin cell, column at its pitch, drawn array |
| 63eafa0 | SIGNOFF PASS on array, column and remora_well | 1899 s | 176.0 min (172.9 user, 3.1 system) | trim table rewritten by `make trim` (fs die at code 2) |
| c8ac08c | SIGNOFF PASS on array, column and remora_well, every figure as in 63eafa0 | 1877 s | 173.0 min (169.8 user, 3.2 system) | documents, and the side rings, post entry point and test table writer shared (GDS identical) |

## CPU time of every bench

Every run is one ngspice thread with KLU, eight at a time. The seconds are each run folder's deck and log times (command and log times for the trim bench), and with eight runs on eight cores they stand for CPU time.

| Bench | Runs | 8dadb35, s a run | 8dadb35, s in all | 63eafa0, s a run | 63eafa0, s in all |
|---|---|---|---|---|---|
| offset | 150 (5 corners x 30 samples) | 24 to 33 | 4055 | 12 to 17 | 2075 |
| checkerboard | 6 (5 corners and tt at 1.4 V) | 442 to 511 | 2829 | 555 to 622 | 3525 |
| trim | 10 (5 corners x 2 dies) | 145 to 155 | 1503 | 162 to 195 | 1703 |
| march | 1 (tt) | 938 | 938 | 1157 | 1157 |
| array_rw | 5 (array configuration) | | | 71 to 78 | 376 |
| margins | 10 (5 corners x 2 samples) | 25 to 28 | 263 | 32 to 51 | 371 |
| current | 1 (tt) | 151 | 151 | 210 | 210 |
| standby | 1 (ff) | 123 | 123 | 166 | 166 |
| access | 1 (ss) | 104 | 104 | 143 | 143 |
| well | 2 (ff, ss) | 31 to 37 | 68 | 29 to 46 | 74 |
| column_rw | 5 (column configuration) | 4 to 5 | 20 | 3 to 4 | 18 |

The faults' reruns are the 30 offset runs at tt of the short input pair and one access run at ss for the SAE chain (142 s of wall time in the run of 63eafa0), and one LVS of the column for the missing via (3 s).

## Where the array is paid for

The array adds its DRC, LVS and extraction (about 20 s) and the array_read_write row at five corners (376 s). The offset bench pays for it: each of its three searches used to run eleven halvings over the full window, and now the first searches a quarter of the window in nine halvings and the two repeats search 16 units round the first result in four, falling back to the full window on a result at a bracket's end. On the same samples the figures are identical (ten samples at tt and ss on the schematic, and the fallback and clipping paths forced in scratch copies), and a run takes about 12 s against 23 s. The whole-macro benches take 20 to 40 % longer on the extracted array than on sixteen extracted columns (the checkerboard 696 s more over its six runs), and the offset bench pays for that too: the run of 63eafa0 took 176.0 CPU-minutes against 182.8.

## Faults

| Fault | Patch | Row | Figure |
|---|---|---|---|
| StrongARM input pair at L 0.15, schematic and layout | tests/faults/short_input_pair.patch | sense_offset_tt (8 mV at tt) | caught: 17.87 mV |
| SAE chain's first pull-up typed as l=10 | tests/faults/long_sae_chain.patch | read_access (4 ns at ss) | caught: 9.26 ns |
| Via from BL to the lower input gate left out | tests/faults/missing_bitline_via.patch | lvs of the column | caught: LVS of the column fails |

## Memory

A whole-macro run holds about 2.2 GB, so eight at once need about 18 GB of the machine's 23 GB. With 19 simulations at once, outside CI, the kernel stopped one for lack of memory.
