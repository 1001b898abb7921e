# remora-well datasheet

remora-well is a 16-word by 16-bit 6T SRAM hard macro on SKY130 for always-on designs. The NMOS of every bitcell sit in one isolated p-well over deep n-well, and a static 3-bit trim code forward-biases that well from 0 to 350 mV (k x VDD/39 for code k) to trade read stability against writeability on a skewed die. The macro is clocked at 20 MHz from 1.6 to 1.95 V and 0 to 70 C.

Every figure here names the run that made it and says what it was simulated on. "Extracted" means signoff's capacitance extraction of the drawn blocks: the array of sixteen columns in every whole-macro bench, one column in the margins, offset and column benches. The row decoder, the read timing and the well bias are schematics. The replica column is drawn in the array, which the whole-macro benches simulate, while the trim and replica benches time its schematic. "Model" means the real-number model of model/remora_well.sv with parameters from the trim bench's own characterisation at the same corner.

## Ports

The subcircuit is `remora_well` in spice/remora_well.sp. Its pins, in order:

```
clk we a0 a1 a2 a3 d0 ... d15 q0 ... q15 code0 code1 code2 vdd vss
```

| Port | Pins | Dir | Description |
|---|---|---|---|
| CLK | clk | in | Clock. The high phase is the access, the low phase the precharge |
| WE | we | in | Write enable. Changes only while CLK is low, hold time 0 after CLK falls |
| A[3:0] | a0 to a3 | in | Word address, a0 least significant |
| D[15:0] | d0 to d15 | in | Write data, bit n to column n |
| Q[15:0] | q0 to q15 | out | Read data from the output latches, held until the next read. A write leaves Q unchanged |
| CODE[2:0] | code0 to code2 | in | Well-bias trim code, static |
| VDD, VSS | vdd, vss | supply | 1.6 to 1.95 V |

## Timing

```
            _________________________                         ___________
CLK  ______/                         \_______________________/
      _____ ___________________________________________________ __________
A,D,  _____X___________________________________________________X__________
WE          |<-1 ns set-up           1 ns hold (A, D); 0 (WE)->|
                      __________________________
WL   ________________/                          \__________________________  (write)
                      ______
WL   ________________/      \____________________________________________  (read, cut by SAE)
     ________                                       ____________________
PRE_N        \_____________________________________/   (low = precharge)
                          _________________________
SAE  ____________________/                         \____________________  (reads only)
     _______________________________ _____________________________________
Q    _______________________________X_____________________________________
           |<---- CLK to Q (read) -->|
```

Inputs may change only while CLK is low. A and D must be stable 1 ns before CLK rises and held 1 ns after it falls. Q changes only in a read.

A read is self-timed. CLK raises the addressed word line and the dummy word line together. The dummy word line turns on two replica cells that hold 0, which discharge the replica bitline, a copy of a real one, about twice as fast as one cell discharges a real bitline. When the replica bitline falls through the detector's threshold (about VDD/2), SAE rises, the sense amplifiers decide and the decoder turns every word line off, the dummy one included. SAE then holds until CLK falls. In a write the word line stays on until CLK falls and SAE stays low. The replica sits in the array's deep n-well on VPW, so the trim code speeds it as it speeds the cells.

WE has no hold time after CLK falls, because SAE is gated by CLK. Every write discharges the replica bitline, so WE must not fall before CLK does: a schematic check at ff with WE falling 0.2 ns before CLK raised SAE to 0.52 V in the write (design review, D3).

| Figure | Value | Run |
|---|---|---|
| Clock | 20 MHz, 25 ns high, 25 ns low | every whole-macro bench |
| A and D set-up to CLK rising, hold after CLK falling | 1 ns, 1 ns | checkerboard at every corner with A and D moving exactly at these limits (CI run below) |
| WE hold after CLK falling | 0 | checkerboard and March C- (CI run below) |
| CLK rising to Q at ss, 1.6 V, 70 C | see read access in the table below | access bench, extracted |
| Minimum CLK high time | 2 ns at ss (1.5 ns gave 32 wrong bits) | clock_limits bench (benches/clock_limits.sp) with the low phase at 25 ns, `signoff sim benches/extra.toml clock_limits --corner ss` on commit b8bc123, extracted array. The SAE delay chain gave the same (commit 63233e3). A read needs CLK high until SAE fires; the latch then holds Q |
| Minimum CLK low time | 2 ns at ss (1 ns gave 32 wrong bits) | the same run, with the high phase at 25 ns |

The address limits hold A until the word line is off, and they cover the set-up that the decoder needs. The decoder timing bench (benches/decoder_timing.sp, `signoff sim benches/extra.toml decoder_timing` at the five corners on commit bd900e0, whose decoder is the present one, with the wide cell's 32 access gates and an estimated 6 fF of wire on each word line) found that A needs no hold and 0.25 ns of set-up at the decoder pins at tt and ff, and none at the other corners. On the extracted array, the checkerboard of the CI run below gives 0.139 ns (ff) to 0.296 ns (ss) from a write's word line falling to the precharge turning on, with A and D moving at the 1 ns limits and no unaddressed word line above 0.1 VDD.

Access is timed from CLK at the macro pin, at VDD/2, to the last Q pin crossing VDD/2. Every input comes through a kit buffer (sky130_fd_sc_hd__buf_2) with 0.1 ns source edges, and every Q pin drives a kit inverter (sky130_fd_sc_hd__inv_1) and 10 fF.

## Replica read

The replica's two cells and detector set when a read is sensed. We chose two cells rather than the four first drawn because the bitline, about 25 fF, is fast against the gates: a scratch read at ss, 1.6 V on the schematic put SAE 0.58 ns after the word line with either, with four cells only 0.04 ns sooner, and by then the real bitline had fallen by about 1.5 V. The split at SAE is therefore set by the delay from the detector's trip to SAE, not by k, and the plan's targets of a 200 mV mean swing (300 mV bound) and 35 uA of supply current are missed at every supply of the specification. The split stays large where the trim acts. At fs, 0 C the trim bench prints the weakest split of the characterised column's 32 access devices at each supply against five times the die's offset sigma, and on 2215e02 it was 81.7 mV at code 0 and 111.6 mV at code 7 at 1.10 V, the lowest passing supply, and 54.7 and 78.0 mV at 1.05 V, against 36.0 mV.

| Figure | tt | ss | fs | Run |
|---|---|---|---|---|
| CLK to word line, to dummy word line, to SAE (ns) | 0.34, 0.37, 0.71 | 0.54, 0.58, 1.12 | | scratch read on the schematic macro at 1.8 and 1.6 V, b8e8101 with k = 2 |
| Word line on at SAE, fs, 0 C, 1.1 V, code 7 (ns) | | | 1.82 | the same, at 1.1 V |
| Dummy word line to the replica's trip, code 0 and 7 (ns) | | 0.232, 0.216 | | replica bench, `signoff sim ... replica --corner ss` on 6a5b767 |
| Read access on the extracted array (ns) | | 2.79 | | access bench, CI run below |
| Replica's delay at code 7 over code 0 | | 0.932 | | replica bench, CI run below (1.000 with the replica cells' bodies on VSS) |

## Figures at each corner

The locked corners are tt (1.8 V, 27 C), ss (1.6 V, 70 C), ff (1.95 V, 70 C), sf (1.6 V, 70 C) and fs (1.6 V, 0 C). In the kit's models sf is fast NMOS with slow PMOS, and fs the reverse. Cell sigma is the mean over the standard deviation of the signed read SNM (largest square in the butterfly) or the N-curve write-trip current over the 256 loaded cells of one die.

<!-- figures: written by doc/datasheet_figures.py -->

Every figure below comes from the clean-clone CI run of commit b8bc123 (make check, 2026-12-26), whose figures equal those of the run of fc1fceb. Two numbers are the two dies of a corner.

| Figure | Unit | Simulated on | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| Read cell sigma at the table's code |  | 256 extracted cells | 12.48 / 13.42 | 13.11 / 14.2 | 9.822 / 10.46 | 8.825 / 9.386 | 14.33 / 15.7 |
| Write cell sigma at the table's code |  | 256 extracted cells | 12.21 / 13.77 | 8.852 / 9.975 | 14.49 / 16.43 | 12.23 / 13.82 | 8.38 / 9.462 |
| Read cell sigma at code 0 |  | 256 extracted cells | 12.48 / 13.42 | 13.11 / 14.2 | 9.822 / 10.46 | 8.825 / 9.386 | 14.46 / 15.86 |
| Write cell sigma at code 0 |  | 256 extracted cells | 12.21 / 13.77 | 8.852 / 9.975 | 14.49 / 16.43 | 12.23 / 13.82 | 8.137 / 9.194 |
| Read cell sigma at the trim routine's pick |  | 256 extracted cells | 12.94 / 12.74 | 13.53 / 13.26 | 10.25 / 10.08 | 9.257 / 9.005 | 14.62 / 14.52 |
| Write cell sigma at the trim routine's pick |  | 256 extracted cells | 12.32 / 12.2 | 8.911 / 8.944 | 14.63 / 14.53 | 12.38 / 12.25 | 8.295 / 8.473 |
| Table's code less the pick |  | model | 0 / 0 | 0 / -1 | 0 / 0 | 0 / 0 | 1 / -1 |
| Lowest passing supply at the pick | V | model | 1 / 1 |  |  |  |  |
| Model's access against the whole macro's | % | model, and macro with extracted array | 3.48 / 3.729 | 2.49 / 2.842 | 2.493 / 2.687 | 3.501 / 2.852 | 4.734 / 2.024 |
| Split at SAE of the die's weakest cell, table's code | mV | 512 extracted access devices, read cycles | 985.6 / 946.3 | 665.2 / 615.1 | 1602 / 1579 | 1441 / 1400 | 630.4 / 654.1 |
| Sense-amplifier offset sigma, 30 dies | mV | extracted column | 7.591 | 7.3 | 7.905 | 7.328 | 7.193 |
| Offset hysteresis, worst of 30 dies | mV | extracted column | 0 to 0.01 | 0 to 0.01 | 0 to 0 | 0 to 0.13 | 0 to 0.13 |
| Read access, CLK to Q | ns | macro, extracted array |  | 2.793 |  |  |  |
| Retention leakage per bit, code 0 | nA | macro, extracted array |  |  | 0.5187 |  |  |
| Supply current, write and read at 20 MHz | uA | macro, extracted array | 47.36 |  |  |  |  |
| Supply current at code 7 | uA | macro, extracted array | 56.24 |  |  |  |  |
| Replica's trip delay at code 7 over code 0 |  | decoder, replica and well bias |  | 0.9315 |  |  |  |
| Checkerboard and inverse, bit errors |  | macro, extracted array | 0 | 0 | 0 | 0 | 0 |
| Checkerboard at 1.4 V, bit errors |  | macro, extracted array | 0 |  |  |  |  |
| March C-, bit errors |  | macro, extracted array | 0 |  |  |  |  |
| Word line off to precharge on | ns | macro, extracted array | 0.2019 | 0.296 | 0.1394 | 0.2887 | 0.245 |
| Well dip during writes | mV | macro, extracted array | 3.39 | 3.14 | 3.61 | 2.4 | 4.47 |
| VPW at code 7 | mV | well bias, extracted array |  | 284.7 | 341.8 |  |  |
| Largest VPW error, codes 0 to 7 | mV | well bias, extracted array |  | 3.309 | 8.224 |  |  |
| Largest VPW error at 0.9 V | mV | well bias, extracted array | 3.372 | 2.673 | 1.235 | 2.537 | 3.583 |
| One column written and read back, bit errors |  | one extracted column | 0 | 0 | 0 | 0 | 0 |
| Array written and read back, bit errors |  | extracted array | 0 | 0 | 0 | 0 | 0 |

<!-- end of figures -->

## Crossings

The specification's ranges were also crossed outside CI: each drawn block's shortest bench ran once at each crossing of benches/extra.toml, by `signoff sim benches/extra.toml BENCH --corner CROSSING` on the design of commit 17b5ac3. The two passives crossings put ff transistors with high resistance and capacitance, and ss transistors with low. Each crossing takes the die of the nearest locked corner, whose table code is 0 at all four. Every row held.

| Figure | ss, 1.6 V, 0 C | ff, 1.6 V, 70 C | ss, 1.6 V, 70 C, passives low | ff, 1.95 V, 70 C, passives high |
|---|---|---|---|---|
| Read cell sigma, 2 samples (margins) | 13.46, 14.43 | 9.62, 10.38 | 12.78, 13.74 | 9.60, 10.35 |
| Write cell sigma, 2 samples (margins) | 9.96, 10.61 | 11.85, 12.61 | 9.25, 9.80 | 15.12, 16.03 |
| One column written and read back, bit errors (column_rw) | 0 | 0 | 0 | 0 |
| Array written and read back, bit errors (array_rw) | 0 | 0 | 0 | 0 |

The wide column's crossings (commit bcd4dfe) also ran the offset, access, checkerboard and well benches, and every row held there. Those were not repeated on the thin cell.

## Trim

The trim routine (trim/tester.py) acts as a tester on the model. For each code it runs March C- at 20 MHz from 1.95 V down in 50 mV steps and records the lowest supply at which that step and every step above it pass. The code with the lowest such supply is picked, and ties go to the lower code. The trim bench (trim/bench.py) does this for each die of each corner and then confirms the pick on the die's own 256 extracted cells.

The trim bench characterises the read current, the periphery's delays and the bitline at codes 0 and 7 and fits the codes between, so the shmoo can show a difference between codes. For each code it gives the lowest passing supply of the whole macro and, beside it, that of the cells alone (the model with its periphery made perfect), each with the part that set it. A step passes only where the model's access, 15 % longer, still ends inside the 25 ns high phase, because at the lowest passing supplies the model's access fell 7 to 15 % short of a whole-macro read (design review, C6).

The table below is from `make trim` on commit 1d98ada, two dies a corner, whose dies are those of the CI run. Where two figures are given they are dies 1 and 2.

| Corner | Macro's lowest supply, code 0 | Codes 1 to 7 | Set by | Cells alone, code 0 to code 7 | Picks | Table's code | Does the trim lower it? |
|---|---|---|---|---|---|---|---|
| tt | 1.00 V | 1.00 V | access | 1.00 to 0.95 V | 0, 0 | 0 | no: access ties every code |
| ss | 1.00 / 1.05 V | 1.00 V | access; writes at code 0 on die 2 | 1.00 to 0.95 / 1.05 to 1.00 V | 0, 1 | 0 | by one step on die 2 |
| ff | 0.90 V | 0.90 V | access | 0.90 to 0.85 / 0.90 V | 0, 0 | 0 | no: access ties every code |
| sf | 0.95 V | 0.95 V | access | 0.85 to 0.80 (floor) / 0.85 V | 0, 0 | 0 | no: access ties every code |
| fs | 1.15 V | 1.10 V (from code 1 / code 3) | writes | the same as the macro's | 1, 3 | 2 | by one step |

At the write-worst corner the cells set the lowest supply and the bias lowers it by one 50 mV step, as the plan expected. Elsewhere the cells alone would reach 50 to 150 mV lower with the bias, but the read access reaches the high phase first and ties every code, and this tie is measured, not built in: the periphery's delays were characterised at both codes. The split at SAE never set a limit. The trim bench prints the weakest split of the characterised column's 32 access devices against five times the die's offset sigma at every supply, and at each die's lowest passing supply it was 116 to 277 mV against 26 to 38 mV (fs at 1.10 V: 122.3 mV at code 0 and 160.2 mV at code 7 on die 1).

| Corner | Model's access at the pick's lowest supply | Whole-macro read there | Error |
|---|---|---|---|
| tt, 1.00 V | 17.20 / 16.97 ns | 19.44 / 18.75 ns | 11.5 / 9.5 % |
| ss, 1.00 V | 17.46 / 16.77 ns | 19.12 / 18.50 ns | 8.7 / 9.4 % |
| ff, 0.90 V | 15.67 / 15.55 ns | 18.26 / 17.59 ns | 14.2 / 11.6 % |
| sf, 0.95 V | 21.05 / 21.01 ns | 24.20 / 23.15 ns | 13.0 / 9.2 % |
| fs, 1.10 V | 10.02 / 9.57 ns | 10.80 / 10.42 ns | 7.2 / 8.2 % |

Every whole-macro read at a pick's lowest supply ended inside the high phase. Before the margin, the model passed one tt die at 0.95 V with code 7, where the transistors needed 29.5 ns.

![Shmoo](shmoo.png)

![Cell sigma against code](sigma_code.png)

![Model parameters against the supply](supply.png)

## Cells

![Read butterflies](butterfly.png)

![Write N-curves](ncurves.png)

The cell takes PG 0.42/0.15, PD 0.60/0.15 and PU 0.42/0.25, the smallest nfets of the sizing runs in the design review (C9) that keep read and write cell sigma at 7 or more at sf and fs at 1.6 V. The butterflies of column 0 (ff, die 1, code 0) and the write N-curves (fs, die 1, codes 0 and 7) are from the extracted column. The plots of this datasheet are drawn by doc/plots.py and doc/trim_plots.py from the CI run of fc1fceb, except the shmoo, the cell sigma against code, the N-curves and the model parameters, which are from `make trim` on 1d98ada, and the settling plot, which is from the well settling bench at tt on 6a5b767 (schematic well bias, extracted array as load). Read SNM is the side of the largest square in the smaller lobe, and the write-trip current is the smallest current that the access device draws out of the node holding 1 before the cell flips.

## Well bias

![VPW per code](vpw.png)

![Well settling](settling.png)

VPW per code comes from the well bench with the extracted array as load (CI run below), and the settling from the well settling bench (benches/well_settling.sp, `signoff sim benches/extra.toml well_settling` at tt, ss and ff on commit 63233e3, the extracted array as load): the time for the well to come within half a step of its final level.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| VPW at ff, 1.95 V, 70 C (mV) | 0.0 | 50.0 | 99.9 | 149.9 | 199.8 | 249.3 | 297.6 | 341.8 |
| VPW at ss, 1.6 V, 70 C (mV) | 0.0 | 41.0 | 82.0 | 123.0 | 163.9 | 204.8 | 245.3 | 284.7 |

At code 7 the ladder draws 10.2 uA at ff (6.7 uA at ss), of which 0.28 uA (0.06 uA) is the forward current of the array's junctions and its leakage, and the largest error over the codes, 5 us after a change from code 0 to 7 included, is 8.2 mV at ff (3.3 mV at ss), inside the half step of 25 mV. At code 0 the well bias draws 0.056 nA at ff.

| Event | tt | ss | ff |
|---|---|---|---|
| Power-up at code 7 (us) | 1.82 | 2.27 | 1.29 |
| Code 0 to 7 (us) | 1.92 | 2.38 | 1.40 |
| Code 7 to 3 (us) | 0.76 | 0.97 | 0.59 |
| Code 7 to 0 (us) | 0.07 | 0.11 | 0.06 |

These settling times are of the well bias before its header and tree were resized for low supply (commit 63233e3). The present one settles at tt, 1.8 V in 1.76 us after power-up, 1.86 us from code 0 to 7, 0.71 us from 7 to 3 and 0.01 us from 7 to 0 (the well settling bench on 6a5b767). Run with `--at vdd=0.9` at fs, 0 C, it settles to within half a step in 2.24 us after power-up, 2.21 us from code 0 to 7, 0.93 us from 7 to 3 and 0.12 us from 7 to 0, and in 2.22, 2.27, 0.89 and 0.03 us at ss, 1.6 V (schematic runs of the well settling bench).

The well keeps its range down to 0.9 V. The header is a 32/0.25 pfet, which still feeds the ladder with 0.9 V of gate drive at fs, 0 C, and the tree is three levels of 8 um nfets alone, because the taps sit far below a pfet's threshold at every supply. At 0.9 V the well bench gives these levels, each within 3.5 mV of code x VDD/39 (schematic runs of the well bench with `--at vdd=0.9`, operating points, and VPW 5 us after a change from code 0 to 7); the CI run below holds the largest error at each corner to 11.5 mV, half a step. Below 0.85 V the header runs out of drive at fs, 0 C (145.9 mV at 0.85 V and 96.9 mV at 0.8 V at code 7).

| Corner, 0.9 V | Code 1 | Code 3 | Code 5 | Code 7 | Ideal at code 7 | Largest error |
|---|---|---|---|---|---|---|
| tt, 27 C | 22.65 | 67.93 | 113.22 | 158.50 | 161.54 | 3.35 mV |
| ss, 70 C | 22.87 | 68.61 | 114.33 | 160.00 | 161.54 | 2.62 mV |
| ff, 70 C | 22.92 | 68.76 | 114.58 | 160.36 | 161.54 | 1.23 mV |
| sf, 70 C | 22.76 | 68.28 | 113.80 | 159.28 | 161.54 | 2.48 mV |
| fs, 0 C | 22.68 | 68.04 | 113.39 | 158.75 | 161.54 | 3.54 mV |

The 20 plates that hold the write dip also slow the well, so the code must be set about 2.5 us before the first access after power-up or a code change. When a pass gate first conducts with the full supply across it, the devices push the well above its level for a moment: the checkerboard's highest VPW (CI run below) is 84.5 mV at fs, where the table's code 2 gives 82.1 mV nominal, and 1.8 to 2.6 mV above 0 V at the other corners at code 0, and the trim bench's N-curves at fs, 1.95 V and code 7 (die 1 of `make trim` on commit 63233e3, one column on the ladder) start at 366.5 mV and settle to 349.7 mV.

## Supply current

| Figure | Code 0 | Code 7 | Run |
|---|---|---|---|
| Supply current at tt, 1.8 V, writes and reads alternating at 20 MHz, ladder included | 47.4 uA | 56.2 uA | current bench, CI run below (44.5 uA at code 0 with the SAE delay chain, CI run of 63eafa0) |
| Retention leakage at ff, 1.95 V, 70 C, CLK low | 0.519 nA a bit | | standby bench, CI run below |

The ladder draws about 8.5 uA at tt at any code but 0. The replica's cut of the word line comes after a read's bitline has swung, so it does not lower the current.

![Supply currents](currents.png)

## Layout

The bitcell is a thin cell of 5.10 x 0.905 um (4.62 um2). Its gates are horizontal poly and its diffusions vertical: the access and pull-down devices share an n-strip at each edge of the cell, and the pull-ups sit on two p-strips in the middle. Rows are mirrored in y so that the bitline, supply and ground contacts on their edges are shared, and columns are mirrored in x so that the word line's poly pads on the column edges merge. Q and QB stay in li, met1 carries the word lines across and met2 the bitlines and supplies down, and met3 and above are free over the array. layout/column.tcl gives the rule behind each dimension.

A column is 16 rows between two VPW tap rows, with the deep n-well across its full pitch and the n-well ring along its bottom and top, over a periphery of 26.2 um at the same pitch. The array places sixteen such units, every other one mirrored, so that their deep n-wells, rings, word lines, VPW lines and control rails merge, with the replica column at its left edge, and closes the ring with one pair of side rings. The replica column is a column unit of sixteen cells, each with an li strap from QB to VDD, whose rows 0 and 1 join the dummy word line on met1 at the array's edge and whose other word lines go to VSS, over a periphery of 4.68 um with the precharge, a real bitline's load and the detector. A 0.21 um spacer, the poly spacing, keeps its word-line pads off column 0's. The column alone adds its own side rings, which is why it is wider than its pitch. Every tap is tied by metal to its labelled rail (tests/test_taps.py on the built GDS).

| Block | Size | Area | Source |
|---|---|---|---|
| Bitcell | 5.10 x 0.905 um | 4.62 um2 (target 4, bound 8) | tests/test_cell_area.py on the built array |
| Column, alone with its side rings | 7.74 x 45.22 um | 349.96 um2 (target 250, bound 400) | signoff's lvs figure column.area_um2, CI run below |
| Array of 16 columns and the replica, with their peripheries | 89.55 x 45.22 um | 4,049.0 um2 (target 4,000, bound 6,400) | signoff's lvs figure array.area_um2, CI run below |

The StrongARM's matching is drawn by hand. The input pair is a common centroid over two rows (A B above B A). The cross-coupled nfets are one row of dummy, A, B, B, A, dummy with mirrored source and drain, running down the column because six islands need more than the pitch across. The load pfets are one finger a side between dummies, mirrored about their shared source. BL and BLB run as mirror images down to the amplifier, and VSS shield tracks keep each inner node's neighbours the same on both sides.

![Bitcell layout](bitcell_layout.png)

![Column layout](column_layout.png)

![Array layout](array_layout.png)

## Behavioural view

model/remora_well.sv is the behavioural view of the macro. It has the macro's ports plus `input real VDD`, reads its parameters from a text file written by the trim bench, and draws each cell's read SNM and write-trip current from the fitted normal distributions and its read current from the fitted lognormal one, with a fixed seed. Its access follows the replica: CLK to the dummy word line, plus the replica's discharge to the detector's trip, plus the trip to SAE, plus SAE to Q. A read flips a cell whose SNM is negative, returns the wrong bit where the cell's split at SAE (its read current times the time its word line has been on when SAE fires, over the bitline's effective capacitance) is below the column's sense-amplifier offset, and leaves Q unchanged where the access passes the high phase. With `+cells_only=1` the periphery never fails, which gives the lowest supply that the cells alone allow. A write fails where the write-trip current is negative. `make model` builds it with Verilator, and build/model/march_tb runs March C- on it. model/typical_die.txt holds the parameters of one typical die (die 1 at tt, written by `make typical_die` from the trim bench), so that `build/model/march_tb +params=model/typical_die.txt +code=0 +vdd=1.80 +seed=1` runs without a trim run.

## Integration

| Item | Value | Source |
|---|---|---|
| Subcircuit and pin order | `remora_well` in spice/remora_well.sp, pins as above | |
| Behavioural view | model/remora_well.sv (module `remora_well`, plus `input real VDD`); model/typical_die.txt holds one typical die's parameters | |
| Drawn array | 89.55 x 45.22 um, 4,049.0 um2 | layout/array.tcl and layout/replica.tcl, `make layout` |
| Input capacitance at tt | CLK 77.6 fF, WE 65.1 fF, A0 7.0 fF, D0 8.6 fF, CODE0 12.3 fF | pins bench (benches/pins.sp), `signoff sim benches/extra.toml pins --corner tt` on commit 63233e3, extracted array |
| Minimum CLK high and low times | 2 ns each, at ss | clock_limits bench, timing table above. A low phase under 2 ns also breaks the 1 ns set-up and hold of A and D |
| Q at power-up | undefined until the first read | the output latches come up where the supply ramp leaves them |
| Well settling | about 2.5 us to half a step after power-up or a code change | well settling bench, Well bias above |

The decoder, the read timing, the well bias with its 21.5 pF of MIM and the top are not drawn yet, so the whole macro's area is not known. The MIM plates are meant to go over the array on met3 and above, which the array leaves free.

The charge method of the pins bench gives the capacitance that a driver sees over a full edge, Miller charge included. CLK rises there at the start of a write.

The macro has no Liberty view. It is judged by transistor-level benches and the real-number model, and its timing moves with the trim code and the supply in ways that a table at three corners would not hold. Signoff's models configuration records the same reason.

The code must be set at least 2.5 us before the first access after power-up or a code change, and held static while the macro is in use.
