# remora-well datasheet

remora-well is a 16-word by 16-bit 6T SRAM hard macro on SKY130 for always-on designs. The NMOS of every bitcell sit in one isolated p-well over deep n-well, and a static 3-bit trim code forward-biases that well from 0 to 350 mV (k x VDD/39 for code k) to trade read stability against writeability on a skewed die. The macro is clocked at 20 MHz from 1.6 to 1.95 V and 0 to 70 C.

Every figure here names the run that made it and says what it was simulated on. "Extracted" means signoff's capacitance extraction of the drawn column, with the row decoder, SAE delay chain and well bias as schematics. "Model" means the real-number model of model/remora_well.sv with parameters from the trim bench's own characterisation at the same corner.

## Ports

The subcircuit is `remora_well` in spice/remora_well.sp. Its pins, in order:

```
clk we a0 a1 a2 a3 d0 ... d15 q0 ... q15 code0 code1 code2 vdd vss
```

| Port | Pins | Dir | Description |
|---|---|---|---|
| CLK | clk | in | Clock. The high phase is the access, the low phase the precharge |
| WE | we | in | Write enable, sampled while CLK is high |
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
WL   ________________/                          \__________________________
     ________                                       ____________________
PRE_N        \_____________________________________/   (low = precharge)
                           _____________________
SAE  _____________________/                     \________________________  (reads only)
     _______________________________ _____________________________________
Q    _______________________________X_____________________________________
           |<---- CLK to Q (read) -->|
```

Inputs may change only while CLK is low. A and D must be stable 1 ns before CLK rises and held 1 ns after it falls. WE has no hold time after CLK falls, because the SAE chain's input is CLK and not WE. Q changes only in a read.

| Figure | Value | Run |
|---|---|---|
| Clock | 20 MHz, 25 ns high, 25 ns low | every whole-macro bench |
| A and D set-up to CLK rising, hold after CLK falling | 1 ns, 1 ns | checkerboard at every corner with A and D moving exactly at these limits (CI run below) |
| WE hold after CLK falling | 0 | checkerboard and March C- (CI run below) |
| CLK rising to Q at ss, 1.6 V, 70 C | see read access in the table below | access bench, extracted |
| Minimum CLK high time | 2 ns at ss (1.5 ns gave 32 wrong bits); 1.5 ns passed at ff and fs | clock_limits bench (benches/clock_limits.sp) with the low phase at 25 ns, `signoff sim benches/extra.toml clock_limits` at ss, ff and fs on commit 4e83b6b, extracted |
| Minimum CLK low time | 2 ns at ss (1 ns gave 32 wrong bits); 1 ns passed at ff and fs | the same runs, with the high phase at 25 ns |

Access is timed from CLK at the macro pin, at VDD/2, to the last Q pin crossing VDD/2. Every input comes through a kit buffer (sky130_fd_sc_hd__buf_2) with 0.1 ns source edges, and every Q pin drives a kit inverter (sky130_fd_sc_hd__inv_1) and 10 fF.

## Figures at each corner

The locked corners are tt (1.8 V, 27 C), ss (1.6 V, 70 C), ff (1.95 V, 70 C), sf (1.6 V, 70 C) and fs (1.6 V, 0 C). In the kit's models sf is fast NMOS with slow PMOS, and fs the reverse. Cell sigma is the mean over the standard deviation of the signed read SNM (largest square in the butterfly) or the N-curve write-trip current over the 256 loaded cells of one die.

<!-- figures: written by doc/datasheet_figures.py -->

Every figure below comes from the clean-clone CI run of commit 8dadb35 (make check, 2026-12-26). Two numbers are the two dies of a corner.

| Figure | Unit | Simulated on | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| Read cell sigma at the table's code |  | 256 extracted cells | 22.86 / 24.04 | 21.92 / 22.85 | 19.52 / 20.63 | 17.2 / 18.01 | 24.97 / 25.77 |
| Write cell sigma at the table's code |  | 256 extracted cells | 24.4 / 25.27 | 19.86 / 20.65 | 27.7 / 28.55 | 23.19 / 24.1 | 18.29 / 19.11 |
| Read cell sigma at code 0 |  | 256 extracted cells | 22.86 / 24.04 | 21.92 / 22.85 | 19.52 / 20.63 | 17.2 / 18.01 | 24.97 / 25.77 |
| Write cell sigma at code 0 |  | 256 extracted cells | 24.4 / 25.27 | 19.86 / 20.65 | 27.7 / 28.55 | 23.19 / 24.1 | 18.29 / 19.11 |
| Read cell sigma at the trim routine's pick |  | 256 extracted cells | 24.39 / 25.44 | 23.54 / 24.2 | 20.56 / 21.85 | 18.2 / 19.03 | 27.05 / 27.39 |
| Write cell sigma at the trim routine's pick |  | 256 extracted cells | 23.47 / 26.95 | 19.14 / 21.94 | 26.65 / 30.58 | 22.34 / 25.59 | 17.7 / 20.24 |
| Table's code less the pick |  | model | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Lowest passing supply at the pick | V | model | 1.05 / 1 |  |  |  |  |
| Model's access against the whole macro's | % | model, and macro with extracted columns | 5.848 / 1.297 | 0.002 / 3.143 | 1.215 / 3.505 | 2.811 / 3.027 | 3.081 / 4.376 |
| Sense-amplifier offset sigma, 30 dies | mV | extracted column | 7.051 | 6.799 | 7.482 | 6.857 | 6.637 |
| Offset hysteresis, worst of 30 dies | mV | extracted column | 0 to 0.08 | 0 to 0.08 | 0 to 0.09 | 0 to 0.09 | 0 to 0.08 |
| Read access, CLK to Q | ns | macro, extracted columns |  | 3.136 |  |  |  |
| Retention leakage per bit, code 0 | nA | macro, extracted columns |  |  | 0.4127 |  |  |
| Supply current, write and read at 20 MHz | uA | macro, extracted columns | 56.18 |  |  |  |  |
| Checkerboard and inverse, bit errors |  | macro, extracted columns | 0 | 0 | 0 | 0 | 0 |
| Checkerboard at 1.4 V, bit errors |  | macro, extracted columns | 0 |  |  |  |  |
| March C-, bit errors |  | macro, extracted columns | 0 |  |  |  |  |
| Word line off to precharge on | ns | macro, extracted columns | 0.164 | 0.2445 | 0.1124 | 0.2274 | 0.2067 |
| Well dip during writes | mV | macro, extracted columns | 8.41 | 7.63 | 9.06 | 6.29 | 8.42 |
| VPW at code 7 | mV | well bias, 16 extracted columns |  | 280.3 | 330.8 |  |  |
| Largest VPW error, codes 0 to 7 | mV | well bias, 16 extracted columns |  | 6.902 | 19.15 |  |  |
| One column written and read back, bit errors |  | one extracted column | 0 | 0 | 0 | 0 | 0 |

<!-- end of figures -->

## Trim

The trim routine (trim/tester.py) acts as a tester on the model. For each code it runs March C- at 20 MHz from 1.95 V down in 50 mV steps and records the lowest supply at which that step and every step above it pass. The code with the lowest such supply is picked, and ties go to the lower code. The trim bench (trim/bench.py) does this for each die of each corner and then confirms the pick on the die's own 256 extracted cells.

At every corner and on every die the periphery sets the lowest supply, not the cells. Every code passes down to 0.90 to 1.05 V, and one 50 mV step lower the read access (CLK to SAE plus SAE to Q) passes the 25 ns high phase or the periphery stops reading. Every code therefore ties, the pick is code 0, and the trim has no effect on the lowest supply at these corners. trim/codes.spice holds code 0 for every die, and cell sigma at code 0 is far above the specification's 5 at every corner at the corner's own supply.

The cells would limit only a little lower. On the fitted model of die 1 at fs, the write cell sigma at 1.0 V is 3.9 at code 0 and 4.5 at code 7, so the write-worst die would fail on its cells near 0.95 V. Below 1.0 V the well bias also loses its range at fs, 0 C: code 7 gives 174.7 mV at 1.0 V, 77.7 mV at 0.9 V and 14.0 mV at 0.8 V against 144 mV nominal. Which device of the well bias stops conducting there was not traced. The supply plot shows the cell sigmas and the access against the supply (die 1 of the same CI run).

![Shmoo](shmoo.png)

![Cell sigma against code](sigma_code.png)

![Model parameters against the supply](supply.png)

## Cells

![Read butterflies](butterfly.png)

![Write N-curves](ncurves.png)

The butterflies of column 0 (ff, die 1, code 0) and the write N-curves (fs, die 1, codes 0 and 7) are from the extracted column. Read SNM is the side of the largest square in the smaller lobe, and the write-trip current is the smallest current that the access device draws out of the node holding 1 before the cell flips.

## Well bias

![VPW per code](vpw.png)

![Well settling](settling.png)

VPW per code comes from the well bench with all 16 extracted columns as load, and the settling from the well settling bench at tt (power-up at code 7, then codes 0, 7 and 3). The well comes within half a step 1.77 us after power-up and 2.03 us after a change from code 0 to 7 at tt.

## Supply current

![Supply currents](currents.png)

## Layout

![Column layout](column_layout.png)

## Behavioural view

model/remora_well.sv is the behavioural view of the macro. It has the macro's ports plus `input real VDD`, reads its parameters from a text file written by the trim bench, and draws each cell's read SNM and write-trip current from the fitted normal distributions with a fixed seed. A read flips a cell whose SNM is negative, returns the wrong bit where the bitline split at SAE is below the column's sense-amplifier offset, and leaves Q unchanged where CLK to SAE plus SAE to Q passes the high phase. A write fails where the write-trip current is negative. `make model` builds it with Verilator, and build/model/march_tb runs March C- on it.

## Integration

| Item | Value | Source |
|---|---|---|
| Subcircuit and pin order | `remora_well` in spice/remora_well.sp, pins as above | |
| Behavioural view | model/remora_well.sv (module `remora_well`, plus `input real VDD`) | |
| Drawn column | 10.78 x 94.5 um | layout/column.tcl, `make layout` |
| Whole macro, estimate | about 30,000 um2 | 16 columns side by side (16,300 um2), 20 MIM plates of 23 x 23 um beside the array (10,580 um2 of plate, about 12,000 um2 with spacing, because the array's word lines use met3), and 3,000 um2 allowed for the undrawn decoder, SAE chain, ladder and tree |
| Input capacitance at tt | CLK 73 fF, WE 61 fF, A0 7.0 fF, D0 3.8 fF, CODE0 12.3 fF | pins bench (benches/pins.sp), `signoff sim benches/extra.toml pins --corner tt` on commit 01196fd, extracted |
| Minimum CLK high and low times | 2 ns each, at ss | clock_limits bench, timing table above. A low phase under 2 ns also breaks the 1 ns set-up and hold of A and D |
| Q at power-up | undefined until the first read | the output latches come up where the supply ramp leaves them |
| Well settling | about 2.5 us to half a step after power-up or a code change | well settling bench, README |

The charge method of the pins bench gives the capacitance that a driver sees over a full edge, Miller charge included. CLK rises there at the start of a write.

The macro has no Liberty view. It is judged by transistor-level benches and the real-number model, and its timing moves with the trim code and the supply in ways that a table at three corners would not hold. Signoff's models configuration records the same reason.

The code must be set at least 2.5 us before the first access after power-up or a code change, and held static while the macro is in use.
