# CI

CI runs `.ci/run` on a clean clone with an empty HOME (`CI=true HOME=$(mktemp -d) bash .ci/run`, in a folder beside ../shared). It checks for ngspice, Magic, Verilator, signoff and the kit, installs python3-venv if it is missing, and runs `make check`: the typed-out decks regenerated and compared, pytest (after the layout and the model are built), then `signoff run` on signoff/array.toml, signoff/column.toml and signoff/remora_well.toml. It prints signoff/pending, the wall time and the CPU time of the check, and fails on SIGNOFF FAIL. CI is held to 200 CPU-minutes, because its machine may have only two cores and its limit is 120 minutes.

## Runs

| Commit | Result | Wall time, 8 cores | CPU time | What changed |
|---|---|---|---|---|
| 8dadb35 | SIGNOFF PASS on both configurations | 1838 s | 182.8 min (180.2 user, 2.6 system) | last run of the wide column |
| 17b5ac3 | SIGNOFF PASS on array and column, FAIL on remora_well (trim_confirmed at fs, doc/failures.md) | 1820 s | 166.4 min (163.3 user, 3.0 system) | thin cell, column at its pitch, drawn array |
| 63eafa0 | SIGNOFF PASS on array, column and remora_well | 1899 s | 176.0 min (172.9 user, 3.1 system) | trim table rewritten by `make trim` (fs die at code 2) |
| c8ac08c | SIGNOFF PASS on array, column and remora_well, every figure as in 63eafa0 | 1877 s | 173.0 min (169.8 user, 3.2 system) | documents, and the side rings, post entry point and test table writer shared (GDS identical) |
| fc1fceb | SIGNOFF PASS on array, column and remora_well | 2555 s | 243.5 min (239.9 user, 3.7 system) | replica-bitline read, well bias to 0.9 V, trim at codes 0 and 7, new rows and the replica fault |
| b8bc123 | SIGNOFF PASS on array, column and remora_well, every figure as in fc1fceb | 2465 s | 226.3 min (221.8 user, 4.4 system) | documents, plots, and the trim bench's window, shmoo and access lines each written once (trim output identical at fs) |

## CPU time of every bench

Every run is one ngspice thread with KLU, eight at a time. The seconds are each run folder's deck and log times (command and log times for the trim bench), and with eight runs on eight cores they stand for CPU time.

| Bench | Runs | 63eafa0, s a run | 63eafa0, s in all | fc1fceb, s a run | fc1fceb, s in all | b8bc123, s in all |
|---|---|---|---|---|---|---|
| checkerboard | 6 (5 corners and tt at 1.4 V) | 555 to 622 | 3525 | 689 to 842 | 4763 | 4617 |
| trim | 10 (5 corners x 2 dies) | 162 to 195 | 1703 | 257 to 329 | 2809 | 2662 |
| offset | 150 (5 corners x 30 samples) | 12 to 17 | 2075 | 14 to 22 | 2421 | 2663 |
| march | 1 (tt) | 1157 | 1157 | 1646 | 1646 | 1525 |
| current | 1 (tt); 2 (codes 0 and 7) from fc1fceb | 210 | 210 | 246 to 293 | 539 | 510 |
| array_rw | 5 (array configuration) | 71 to 78 | 376 | 92 to 103 | 492 | 513 |
| margins | 10 (5 corners x 2 samples) | 32 to 51 | 371 | 33 to 65 | 415 | 482 |
| well | 2 (ff, ss); 7 (and every corner at 0.9 V) from fc1fceb | 29 to 46 | 74 | 42 to 57 | 357 | 331 |
| standby | 1 (ff) | 166 | 166 | 205 | 205 | 212 |
| access | 1 (ss) | 143 | 143 | 184 | 184 | 184 |
| column_rw | 5 (column configuration) | 3 to 4 | 18 | 14 to 15 | 72 | 60 |
| replica | 1 (ss) | | | 5 | 5 | 5 |

The faults' reruns are the 30 offset runs at tt of the short input pair and one replica run at ss for the replica slip (152 s of wall time in the run of fc1fceb), and one LVS of the column for the missing via.

## Over the budget

The run of fc1fceb took 243.5 CPU-minutes, and the final run, of b8bc123, 226.3 CPU-minutes, against the 200 that CI is held to. Part of the rise is the machine: the access bench of commit 63eafa0, rerun on the same day outside CI, took 170.9 s of user time against 143 s in that commit's CI run, and the present tree's took 172.4 s, so the replica read itself costs a whole-macro run about 1 % and the machine about 20 %. The rest are the additions of the replica read. The trim bench characterises the periphery at two codes and reads the die's 512 currents (a run went from about 170 s to 290 s), the supply current is run again at code 7 (about 290 s), and the well is run at 0.9 V at every corner with a 5 us settling read (about 280 s), and the column and array benches now simulate the real decoder and read timing. These were not paid for. The CI limit of 120 minutes still holds with room on eight cores, but a two-core machine would need about 113 to 122 minutes of wall time.

## Faults

| Fault | Patch | Row | Figure |
|---|---|---|---|
| StrongARM input pair at L 0.15, schematic and layout | tests/faults/short_input_pair.patch | sense_offset_tt (8 mV at tt) | caught: 17.87 mV |
| Replica cells' bodies on VSS instead of VPW | tests/faults/replica_slip.patch | replica_tracking (ratio below 0.95 at ss) | caught: 1.000 (0.932 without the slip) |
| Via from BL to the lower input gate left out | tests/faults/missing_bitline_via.patch | lvs of the column | caught: LVS of the column fails |

## Memory

A whole-macro run holds about 2.2 GB, so eight at once need about 18 GB of the machine's 23 GB. With 19 simulations at once, outside CI, the kernel stopped one for lack of memory.
