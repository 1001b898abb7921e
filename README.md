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

The address limits hold A until the word line is off and cover the set-up that the decoder needs. The decoder timing bench (benches/decoder_timing.sp, run by hand at the five corners with plain ngspice) found that A needs no hold and 0.25 ns of set-up at the decoder pins at ff and sf, 0 elsewhere, and that a word line is below 0.2 VDD within 0.54 ns of CLK falling at ss. Every whole-macro deck changes A and D exactly at these limits.

## Results

All figures are on the schematic, from `signoff sim` runs of this tree with the locked corners (tt 1.8 V 27 C, ss 1.6 V 70 C, ff 1.95 V 70 C, sf 1.6 V 70 C, fs 1.6 V 0 C). In the kit's models sf is fast NMOS with slow PMOS, and fs the reverse. The CI run of `signoff run` repeats every one of them.

RESULTS_TABLE

Cell sigma is the mean over the standard deviation of the signed read SNM (butterfly, largest square) or of the N-curve write-trip current of the 256 loaded cells of one mismatch run. It is far above the limit at every corner and every code, so the trim code changes it by only a few units. The table below gives the well bias at each code from the well bench.

WELL_TABLE

![Read butterflies](doc/butterfly.png)

![Checkerboard waveforms](doc/checkerboard.png)

The plots are drawn by `doc/plots.py` from the margins run at ff (sample 1, code 0) and the checkerboard run at tt.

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

CI_SECTION

## Open items

Every row or part not met or not built yet is in signoff/pending with its reason, and CI prints the list.
