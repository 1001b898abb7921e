# remora-well

remora-well is a 16-word by 16-bit 6T SRAM hard macro on SKY130 for the always-on sample buffer of a wearable health monitor. The NMOS of every bitcell share one isolated p-well over deep n-well. A forward body bias on that well, set per die by a 3-bit trim code from 0 to 350 mV, moves the NMOS thresholds against the PMOS loads, so the read and write margins of the cell can be balanced on a die whose NMOS and PMOS came out skewed. The macro runs from 1.6 to 1.95 V and 0 to 70 C at 20 MHz.

Everything here is a first cut on transistors (schematic). Nothing is drawn yet.

## Block diagram

```
            A[3:0]  CLK                     WE  D[15:0]
              |      |                       |     |
      +-------v------v-------+       +-------v-----v---------------------------+
      | row decoder          | WL0   | column 0 ... column 15                  |
      | 2 x 2-to-4 predecode |------>|  16 bitcells (NMOS in VPW)  + BL wire   |
      | NAND2 rows, drivers  | ...   |  precharge, equaliser, write driver     |
      | dummy row -> PRE_N   | WL15  |  StrongARM sense amp, SR latch ---------+--> Q[15:0]
      +----------+-----------+       +----^----------------^-------------------+
                 | PRE_N                  | SAE            | VPW
                 +----------------------->|                |
      +----------------------+            |     +----------+-----------+
      | SAE delay            |------------+     | well bias            |
      | CLK and not WE       |                  | 39-unit ladder, 3-bit|<-- CODE[2:0]
      +----------------------+                  | TG tree, 12.9 pF MIM |
                                                +----------------------+
```

| Block | File | Contents |
|---|---|---|
| Bitcell | spice/bitcell.sp | 6T cell, PG 0.55/0.18, PD 0.82/0.18, PU 0.42/0.30, NMOS bulk on VPW |
| Precharge and write | spice/precharge_write.sp | 3-PMOS precharge and equaliser on PRE_N, write pull-downs gated by CLK, WE and D |
| Sense amplifier | spice/sense_amp.sp | StrongARM latch, buffered NAND SR latch, output inverter; the SAE delay chain (CLK and not WE) |
| Column | spice/column.sp | 16 cells, bitline wire load, precharge and write, sense amplifier |
| Row decoder | spice/decoder.sp | predecoders (low pair gated by CLK), NAND2 rows, word-line drivers, dummy row, PRE_N = OR(CLK, dummy word line) |
| Well bias | spice/well_bias.sp | res_high_po ladder of 39 units, header cut at code 0, transmission-gate tree, 12 MIM plates |
| Top | spice/remora_well.sp | 16 columns, decoder, SAE delay, well bias, word-line and control wire loads |

## Ports and timing

| Port | Dir | Description |
|---|---|---|
| CLK | in | Clock. High phase is the access, low phase the precharge |
| WE | in | Write enable. Changes while CLK is low, hold time 0 after CLK falls |
| A[3:0] | in | Word address. Set-up 1 ns before CLK rises, hold 1 ns after CLK falls |
| D[15:0] | in | Write data. Set-up 1 ns before CLK rises, hold 1 ns after CLK falls |
| Q[15:0] | out | Read data from the output latches, held until the next read. A write leaves Q unchanged |
| CODE[2:0] | in | Well-bias trim code, static. Code k gives k x VDD/39 on the well |
| VDD, VSS | supply | 1.6 to 1.95 V |

The address limits hold A until the word line is off and cover the set-up that the decoder needs. The decoder timing bench (benches/decoder_timing.sp, run by hand at the five corners with plain ngspice) found that A needs no hold and 0.25 ns of set-up at the decoder pins at tt and ff, 0 elsewhere, and that a word line is below 0.2 VDD within 0.63 ns of CLK falling at ss (CLK to word line 0.24 ns at ff to 0.51 ns at ss, word line off to precharge on 0.16 ns at ff to 0.35 ns at ss). The bench ran on the final decoder, about 7.5 CPU minutes a corner. Every whole-macro deck changes A and D exactly at these limits.

## Results

The locked corners are tt (1.8 V, 27 C), ss (1.6 V, 70 C), ff (1.95 V, 70 C), sf (1.6 V, 70 C) and fs (1.6 V, 0 C). In the kit's models sf is fast NMOS with slow PMOS, and fs the reverse. No figure here is from an extracted layout or from the model.

Every figure below is from the CI run of `signoff run signoff/remora_well.toml` on a clean clone of commit 4c6d719 (2026-12-25), on the schematic. Cell sigma has two mismatch samples a corner, and the offset thirty.

| Figure | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| Read cell sigma after trim | at least 5 (stretch 6) | 25.2, 24.5 | 22.3, 21.6 | 21.3, 21.1 | 18.8, 18.5 | 26.6, 25.2 |
| Write cell sigma after trim | at least 5 | 25.2, 25.7 | 21.9, 22.4 | 28.6, 29.2 | 24.0, 24.6 | 20.5, 20.9 |
| Read cell sigma at code 0 | none | 25.2, 24.5 | 24.2, 23.2 | 21.3, 21.1 | 18.8, 18.5 | 27.6, 25.9 |
| Write cell sigma at code 0 | none | 25.2, 25.7 | 20.6, 21.1 | 28.6, 29.2 | 24.0, 24.6 | 19.0, 19.5 |
| Sense-amplifier offset sigma (mV) | at most 10 | 6.30 | 6.01 | 6.84 | 6.54 | 5.82 |
| Second offset search less the first (mV) | at most 0 | 0 | 0 | 0 | 0 | 0 |
| Read access, CLK to Q (ns) | at most 4, at ss | | 2.58 | | | |
| Retention leakage, code 0 (nA a bit) | at most 3, at ff | | | 0.47 | | |
| Supply current, 20 MHz write and read (uA) | at most 60, at tt | 45.4 | | | | |
| Checkerboard and inverse, bit errors | 0 | 0 | 0 | 0 | 0 | 0 |
| Checkerboard at 1.4 V, bit errors (stretch) | 0 | 0 | | | | |
| March C-, bit errors | 0, at tt | 0 | | | | |
| Unaddressed word-line glitches | 0 | 0 | 0 | 0 | 0 | 0 |
| Word line off to precharge on (ns) | above 0 | 0.229 | 0.325 | 0.163 | 0.303 | 0.282 |
| Well dip in writes (mV) | at most 15 | 11.2 | 12.2 | 12.0 | 8.3 | 13.1 |
| Q pins off a rail as a window opens | 0 | 0 | 0 | 0 | | |
| Trim code (trim/codes.spice) | | 0 | 6 | 0 | 0 | 7 |

The trim bench rows (the code picked on the model, cell sigma at that pick, the model's access time and its lowest supply) are not measured yet, because the model and the trim routine are not built. They stand in signoff/pending.

Outside CI, each block's shortest bench and the checkerboard were run once with `signoff sim` at two crossings of the specification's ranges, on the schematic: slow and cold (ss, 1.6 V, 0 C) and fast and hot at the low supply (ff, 1.6 V, 70 C). Every row held:

| Figure | ss, 1.6 V, 0 C | ff, 1.6 V, 70 C |
|---|---|---|
| Read cell sigma, 2 samples | 24.7, 23.6 | 21.4, 20.6 |
| Write cell sigma, 2 samples | 22.0, 22.6 | 22.1, 22.5 |
| Offset sigma, 30 samples (mV) | 5.77 | |
| Read access (ns) | 2.82 | |
| Checkerboard bit errors, also at 1.4 V | 0, 0 | 0 |
| Word line off to precharge on (ns) | 0.366 | 0.224 |
| Well dip in writes (mV) | 11.0 | 10.1 |
| VPW at code 7, step error (mV) | | 281.3, 5.9 |

Cell sigma is the mean over the standard deviation of the signed read SNM (butterfly, largest square) or of the N-curve write-trip current of the 256 loaded cells of one mismatch run. It is far above the limit at every corner and every code, so the trim code changes it by only a few units. The table below gives the well bias at each code from the well bench.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| VPW at ff, 1.95 V, 70 C (mV) | 0.0 | 49.9 | 99.8 | 149.7 | 199.3 | 247.9 | 293.3 | 330.8 |
| VPW at ss, 1.6 V, 70 C (mV) | 0.0 | 40.9 | 81.9 | 122.8 | 163.6 | 204.3 | 244.4 | 283.0 |

The figures are from the well bench in the same CI run, with all 16 columns as load. At code 7 the ladder draws 10.3 uA at ff (6.7 uA at ss), of which 0.63 uA (0.09 uA) is the forward current of the array's junctions, and the well sags below k x VDD/39 by 19.2 mV at ff, inside the half step of 25 mV. At code 0 the well bias draws 0.13 nA. A scratch transient at tt, outside CI, settled the well to within half a step 0.75 us after a code change from 0 to 7 and 0.30 us after 7 to 3.

![Read butterflies](doc/butterfly.png)

![Checkerboard waveforms](doc/checkerboard.png)

The plots are drawn by `doc/plots.py` (its output is committed beside it) from a `signoff sim` margins run at ff (sample 1, code 0) and a `signoff sim` checkerboard run at tt, both on the schematic, made before the sense amplifier's last change.

## Trim

Each die's code is in trim/codes.spice, picked from the margins bench at each corner. The file says how. The trim routine on the model will replace the table later.

## Using the project

The project needs ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with venv, and the `signoff` command installed on this machine. `signoff` is the project's sign-off tool: it runs every bench at every locked corner and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open-items list (signoff/pending).

Two commands do all the set-up:

```
make checkerboard   # main job: checkerboard and its inverse over all 256 bits at tt
make check          # decks regenerated and compared, pytest, then signoff run on signoff/remora_well.toml
```

`make check` is the test command that CI runs (.ci/run). Both build a Python venv under build/ from requirements.txt first.

## CI

CI runs `.ci/run` on a clean clone with an empty HOME. It checks for ngspice, signoff and the kit, installs python3-venv if it is missing, and then runs `make check`: the committed decks are regenerated and compared, pytest runs, and `signoff run` runs every bench at every corner. It prints signoff/pending and the wall time, and fails on SIGNOFF FAIL.

The run on commit 4c6d719 took 1888 s of wall time on 8 cores (179 CPU minutes) and ended SIGNOFF OPEN, with only the trim bench rows open. A second CI run on commit d6f9d7d, which adds the offset_hysteresis row, gave the same figures and ended SIGNOFF OPEN in 2210 s, slowed by five decoder timing runs made beside it. Every run is one ngspice thread with KLU. The run times below are from the same CI run (each run's deck and log times); with eight runs on eight cores they stand for CPU time.

| Bench | Runs | Seconds a run | Seconds in all |
|---|---|---|---|
| margins | 10 (5 corners x 2 samples) | 313 to 856 | 4838 |
| offset | 150 (5 corners x 30 samples) | 14 to 23 | 2784 |
| checkerboard | 6 (5 corners and tt at 1.4 V) | 386 to 418 | 2407 |
| march | 1 (tt) | 821 | 821 |
| current | 1 (tt) | 151 | 151 |
| standby | 1 (ff) | 119 | 119 |
| access | 1 (ss) | 104 | 104 |
| well | 2 (ff, ss) | 24 to 88 | 112 |

The first current run (tt, without KLU) wrote 103.6 time points per 50 ns cycle, and its transient of 27 cycles took 416 s of CPU. The same deck with KLU took 146 s. `minutes` is set on the checkerboard (40) and March C- (60) benches.

A whole-macro run holds about 2.1 GB and a margins run about 2.2 GB, so eight at once need about 18 GB of the machine's 23 GB. With 19 simulations at once, outside CI, the kernel stopped one for lack of memory.

## Open items

Every row or part not met or not built yet is in signoff/pending with its reason, and CI prints the list.
