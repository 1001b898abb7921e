Design review
=============

The plan was reviewed from the specification, the plan and the kit facts alone, by working
failing cases through it. A second review of the plan later added two cases (A1, A2), and a
review of the first landing added B1 to B12, and a review of the trim bench and the model added
T1 to T6. This table keeps each fault, the fix and the run or test that covers it, and the faults
that the extracted column and the trim bench brought (X1 to X5). The review of the second landing
and of the plan beyond the specification added C1 to C13, of which the thin cell and the drawn
array close C1 to C3, C8, C9 and C13. The replica-bitline read and the well bias at low supply
answer C4 to C7 and C10 to C12, and a fresh review of that change added D1 to D10. Unless a row
says otherwise, figures in rows R1 to C3, C8, C9 and C13 are from the CI run of ``make check`` on a
clean clone of commit 63eafa0, with the decoder, SAE delay chain and well bias as schematics, and
"the CI run below" in rows C4 to D10 is the clean-clone run of commit fc1fceb, with the decoder,
read timing and well bias as schematics. In both every whole-macro bench simulates signoff's
extraction of the drawn array and the margins, offset and column benches that of the drawn column
(capacitance only).
Figures named as runs of 8dadb35 or earlier are of the wide column, before the thin cell, and
figures named as schematic runs come from before the column was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit multiplies nfet mismatch by its geometry factor, so a minimum nfet has a Vth sigma
       of 55 mV and a 0.5 um2 input pair alone gives 10 mV of offset.
     - High
     - No minimum nfet in the sense amplifier: input fingers of at least 1 um width and 0.5 um
       length, at least 1.5 um2 a side, cross-coupled pairs of at least 0.5 um2.
     - Row sense_offset_sigma, offset bench with 30 samples at every corner, and the project row
       sense_offset_tt (8 mV at tt). The resize for supply current (X3) left two input fingers of
       1.5/0.5 a side (1.5 um2) and cross-coupled pairs of two 2/0.25 fingers (1 um2). Sigma on
       the extracted column: 7.59 mV at tt, 7.30 at ss, 7.91 at ff, 7.33 at sf, 7.19 at fs (7.05
       at tt on the wide column, CI run of 8dadb35). The planted short-pair fault (L 0.15 in the
       schematic and the layout script) gave 17.9 mV at tt and was caught. Closed.
   * - R2
     - A minimum bitcell loses about 2 sigma of write margin at the fs die and of read margin at
       the sf die.
     - High
     - First a cell of PG 0.55/0.18, PD 0.82/0.18, PU 0.42/0.30 (cell ratio 1.5), then, once its
       sigmas near 20 showed the room, the thin cell of PG 0.42/0.15, PD 0.60/0.15, PU 0.42/0.25
       (C9). The minimum access device costs less than this case feared, because the pull-down is
       wider than minimum and the well bias is there for the fs die.
     - Rows read_cell_sigma and write_cell_sigma, margins bench with 2 samples at every corner, at
       the table's codes (code 2 at fs, 0 elsewhere): read cell sigma at sf 8.70 and 9.26, write
       cell sigma at fs 9.26 and 8.75; at tt read 12.2 and 13.1, write 13.6 and 12.8. The wide cell
       gave read 17.2 at sf and write 18.3 at fs in the CI run of 8dadb35. Closed.
   * - R3
     - A ladder of VDD/36 steps gives 379 mV at code 7 and 1.95 V, and the array's forward
       junction current sags the well.
     - High
     - Ladder of 39 units, code k is k x VDD/39. Units of 4.5 um (about 5.4 kOhm), so the ladder
       seen from tap 7 is about 30 kOhm.
     - Rows vpw_top and vpw_step_error, well bench at ff and ss with the extracted array as load:
       ff 341.2 mV and 8.8 mV, ss 284.2 mV and 3.0 mV; the thin cell's smaller junctions draw
       0.27 uA of forward current at ff, code 7, against 0.62 uA. On the wide column ff gave
       330.8 mV and 19.2 mV (CI run of 8dadb35), and 327.4 mV and 22.6 mV at the passives crossing.
       Closed.
   * - R4
     - Sixteen bitlines falling in a write couple charge into the well, and the ladder does not
       restore it within the phase.
     - Medium
     - MIM of twenty 23 x 23 um plates (21.5 pF); dip budget 15 mV.
     - Row vpw_dip, checkerboard at every corner at the table's codes: 2.7 to 4.5 mV, the most at
       fs at code 2 (6.3 to 9.1 mV on the wide column at code 0, CI run of 8dadb35). Twelve plates
       (12.9 pF) held 8.3 to 13.1 mV on the schematic but gave 16.6 mV at fs on the extracted
       column (X2). A margins run at fs with the well held 13.1 mV under its bias (scratch copy of
       the bench on the schematic, ``signoff sim``, 2 samples) gave write cell sigma 20.4 and 20.9,
       against 20.5 and 20.9 at the full bias.
   * - R5
     - With CLK low both StrongARM outputs are high, so every output latch can start at its
       metastable point and draw crowbar current.
     - High
     - Every whole-macro deck writes every word and reads one before its window, and prints the
       number of Q pins more than 10 % of VDD from a rail as the window opens.
     - Rows access_q_at_rail, standby_q_at_rail, current_q_at_rail: 0 in the CI run.
       Standby at ff written with the inverse checkerboard (scratch copy on the schematic, ``signoff sim``): 0.458
       nA a bit against 0.465, 1.6 % apart. A copy with no opening read, on the schematic, was not caught: every Q
       pin came up at a rail from the operating point and the figure was 0.437 nA a bit. That
       case stays as a listed miss.
   * - R6
     - At CLK falling the precharge turns on before the word line is off, so the equaliser fights
       the selected cell.
     - High
     - Precharge timed from a dummy word line with the load and path of a real one.
     - Row precharge_gap, checkerboard at every corner: 0.154 ns (ff) to 0.332 ns (ss), 0.216 ns at
       tt (0.112 to 0.245 ns on the wide column, CI run of 8dadb35). The decoder timing bench (``signoff sim`` at the five corners, schematic decoder with
       estimated word-line loads) gave 0.162 ns (ff) to 0.353 ns (ss).
   * - R7
     - If WE gated SAE at the chain's output, WE falling just after CLK would let the amplifier
       fire on a written bitline.
     - High
     - WE gates the input of the SAE chain; WE hold time 0 after CLK falls.
     - The checkerboard and March posts count Q changes and SAE pulses in write cycles as errors:
       0 at every corner in the CI run. The stimuli change WE as CLK falls. A scratch copy on the schematic with WE falling 0.2 ns after CLK at ss:
       0 bit errors, 0 Q changes and 0 SAE pulses in writes.
   * - R8
     - Two mismatch samples can pick codes a code apart, so a row that demands the table's code
       in both fails about half the time.
     - Medium
     - The locked row holds the table's code within one code of each die's pick. Ties go to the
       lower code, the supply steps are 50 mV, the read SNM is signed, and no passing code prints
       a failing figure (unit tests in tests/test_trim.py).
     - Row trim_confirmed: with the thin cell the picks spread for the first time. ``make trim``
       (two dies a corner) picked 1 and 3 at fs and 0 and 1 at ss, and code 0 elsewhere; the
       table's code 2 at fs lies within one code of both, after the table rule was mended (doc/failures.md).
       ``make trim_spread`` on the wide column's bench of commit 21fe26d, ten dies a corner: all
       50 dies picked code 0. It was not rerun on the thin cell.
   * - R9
     - March C- runs past the default 30-minute run limit, and the whole CI run past an hour.
     - Medium
     - ``minutes`` set on the checkerboard and March benches; KLU for every run, which cut the
       current bench from 416 s to 146 s.
     - The CI run: 1899 s of wall time on 8 cores, 176.0 CPU minutes, March C- 1157 s. Per-bench
       times are in doc/ci.md. See also B4 and C13.
   * - A1
     - An offset search by alterparam and reset would draw new mismatch at every step and report
       too small a sigma.
     - High
     - The offset bench steps the bitline sources with ``alter`` and never resets, and signoff
       keeps a run's mismatch across reset. Each run searches twice.
     - Row offset_repeat (second search less the first, at most 0), 30 samples at every corner:
       0 in every sample at all five corners. Each run also searches from the other latch state;
       the two differ by at most 0.13 mV in the 150 CI samples, and row
       offset_hysteresis holds that difference to 0.25 mV.
   * - A2
     - An address change just after CLK falls can pulse another word line before precharge, and
       write the old bitline data into it.
     - High
     - Set-up and hold times for A and D, with A held until the word line is off.
       The whole-macro stimuli change A and D exactly at those limits.
     - Rows word_line_glitches (checkerboard, every corner) and march_word_line_glitches
       (March C-, tt). The decoder timing bench at the five corners found no hold needed at the decoder pins, and a set-up of 0.25 ns at tt and ff; at zero set-up the old word line stays partly on because its group turns off through the unclocked high predecoder. The first version of the decoder, with L 0.15 pfets, needed 0.25 ns at ff and sf, where zero set-up left 0.38 V on the old word line at ff. A pulse of the next word line appears once A moves before CLK falls, so the 1 ns limits are set well clear of it. The checkerboard at every corner with A and D moving exactly 1 ns after CLK falls and 1 ns before it rises: 0 glitches, 0 bit errors.

   * - B1, B11
     - The offset bench drove the bitlines from ideal sources, which absorbed the amplifier's
       kickback and any unequal loading of the extracted bitlines. A plain series resistance would
       leave the latch-setting read's swing on the bitlines at the trial.
     - High
     - The column's own precharge restores both bitlines after the latch is set. Bench currents
       drawn from the floating bitlines until SAE build the trial split, so the amplifier fires
       on floating bitlines, and the offset is the bitline differential at the SAE edge.
     - Offset rows at every corner. Paired runs at tt, 30 samples, ``signoff sim`` with the
       three-finger amplifier: on the schematic 6.30 mV with the old deck and 4.72 mV with the
       new; on the extracted column 7.05 mV with the old deck (searches from Q high and Q low
       apart in 22 of 30 samples) and 5.75 mV with the new. After the resize for supply current
       (X3) the CI run of 8dadb35 gave 7.05 mV at tt; the thin cell's column gives 7.59 mV and at
       most 0.13 mV between the two searches, at 12 to 17 s a run with the narrow brackets of C13.
   * - B2
     - The column's schematic held estimated bitline wire capacitors, which LVS refuses and which
       the extraction would count twice.
     - Medium
     - The wire capacitors are gone from spice/column.sp, and the top lost its estimates for the
       lines that the extracted columns carry (word lines, CLK, WE, PRE_N, SAE).
     - lvs of the column, which matches in the CI run. The extraction gives BL 9.77 fF and BLB
       9.47 fF of wire (17.13 and 17.11 fF on the wide column).
   * - B3
     - Inner nets of the extracted column lose the names that the margins and offset decks force.
     - High
     - The array was drawn and matched first. Signoff names each extracted net after the schematic
       net it matched (xcell3_q), and the decks and posts use those names.
     - The array alone matched in signoff's extraction before the column was put together. One
       margins run at tt on the first whole extracted column (``signoff sim``, 2 samples, DC
       sweeps as the bench then had them): the forced storage node followed the sweep and the
       other traced the inverter. The margins post fails on a flat curve, and every margins run of the CI run
       passed. doc/butterfly.png is drawn from the ff run.
   * - B4
     - CI outgrows its limit: extraction, fault reruns and the margins bench near 300 CPU minutes.
     - Medium
     - The margins bench ramps its forced node in a slow transient with ``pivrel=0.1`` instead of a
       DC sweep, and skips its code-0 pass where the die's code is 0. The two-core risk is
       accepted.
     - Margins 4838 s in the CI run of commit 4c6d719 and 371 s now (335 s when the transient
       replaced the sweep), figures within 0.26 % on the same samples. The whole CI run: 1899 s of
       wall time on 8 cores, 176.0 CPU minutes, inside the 45-minute hold, though over the
       specification's 30-minute aim. The table of every bench is in doc/ci.md.
   * - B5, B12
     - A fault on the offset row would rerun 150 simulations. ``make check`` ran only the macro's
       configuration, and a patched layout script would leave the old extraction.
     - Medium
     - The short-pair fault is aimed at the project row sense_offset_tt (30 samples at tt, 8 mV).
       ``make check`` runs every configuration in signoff/, and each fault on the layout script
       has ``build = "make layout"``.
     - Both faults caught in the CI run: the short input pair at 17.9 mV against 8 mV (30 runs),
       and the missing bitline via failed the column's lvs.
   * - B6
     - Every code can tie in the tester, because the periphery may set the lowest supply at every
       code, so the trim does nothing.
     - Medium
     - The shmoo names the part that set each code's lowest supply, and the datasheet reports the
       tie. The model carries the cell margins down to 0.8 V.
     - The trim bench at every corner, two dies each (``make trim`` on commit 63233e3). With the
       thin cell the fs dies' writes set 1.15 V at code 0 and 1.10 V at the biased codes, so they
       picked codes 1 and 3; at tt, ff and sf the read access sets 1.00 V (ff 0.90 V) at every
       code and the pick is 0, and the datasheet's shmoo shows each tie. On the wide column every
       code tied on the access at every corner (``make trim`` of commit 21fe26d).
   * - B7
     - A cell-sizing slip fails nothing, so it cannot be the planted fault that moves a model figure.
     - Medium
     - The planted circuit fault is the first pull-up of the SAE delay chain typed as l=10 instead
       of l=1.0 (tests/faults/long_sae_chain.patch), aimed at row read_access, which runs once at ss.
     - ``signoff sim`` of the access bench at ss with the patch: 9.96 ns against 4 ns. The trim
       bench of commit 98d4b88 at ss with the patch (two dies): the model's access moves from
       3.04 and 3.11 ns to 10.55 and 11.02 ns, and its lowest passing supply from 1.00 V to 1.3
       and 1.6 V. Caught in CI: 9.26 ns against 4 ns on the thin cell.
   * - B8
     - A trim run at 8 CPU minutes was out of reach with 256 cells on every grid point.
     - Medium
     - One loaded column (16 cells) on the grid: every code at the corner's supply, codes 0, 3
       and 7 at 1.95, 1.8, 1.6, 1.4, 1.2, 1.1, 1.0, 0.9 and 0.8 V. All 256 cells only at the pick.
       ``minutes = 10`` on the bench.
     - The characterisation and confirmation timed at ss before the model existed (a scratch run
       of the first bench, other jobs on the machine): 183 s of wall time, 179 s of CPU. One trim
       run at ss with nothing else running (``signoff sim``, commit 01196fd): 201 s, of which
       cells 39, periphery 35, offsets 58, whole-macro read 43, model and tester 1, confirmation
       25. The whole-macro read, the grid and the offset search were then cut to hold CI to its
       budget (failure note "CI over its CPU budget"): 162 to 195 s a run in the CI run, against
       the ten-minute hold of ``minutes = 10``.
   * - B9
     - The model's access counted the word line and the bitline split twice.
     - High
     - Access is CLK to SAE plus SAE to Q. The word line and the split enter only the sense test.
     - model/access_tb.sv: 0.51, 1.55 and 1.03 ns give 2.58 ns, and Q moves 2.58 ns after CLK
       (``make test``). Row model_access, the model's access against a whole-macro read of the
       extracted array in the same run: 0.13 to 8.6 % over the five corners.
   * - B10
     - The model's periphery was known only at the corner's supply.
     - Medium
     - CLK to word line, CLK to SAE, SAE to Q and the bitline capacitance on the supply grid,
       1.95 V included, and the weakest read current of the column's 32 access devices. The die's
       16 sense amplifiers are searched side by side in the same run.
     - The shmoo's limiting part at each code (writes at fs, access elsewhere, and every step
       simulated down to the first failing one). The side-by-side search gave an offset sigma of
       5.1 to 7.7 mV over each die's 16 amplifiers in ``make trim`` on commit 63233e3. On the wide
       column, eight dies at ss in a scratch run gave 5.9 to 10.3 mV, and 7.3 mV over all 128,
       against 6.80 mV from the offset bench's 30 samples.
   * - T1
     - The periphery deck judged a read against the PWL source's fall, which reaches the CLK pin 2.5
       to 4.2 ns late at 1.0 V, so reads that met the model's 25 ns were counted as failing and the
       lowest supply came out 100 mV high at ss, sf and ff.
     - Medium
     - A 35 ns high phase in the deck, each read judged against the CLK pin's own fall, and the
       model alone holding the access to 25 ns.
     - ``make trim``: lowest supply 1.00 V at ss (1.10 V before), 0.90 V at ff.
   * - T2
     - The confirmation deck put the code buffers and the well bias ahead of the array, so its
       cells were other draws than the characterised column's.
     - Medium
     - The confirmation puts the array first, and the bench fails unless its column 0 matches the
       characterised column within 0.5 mV and 0.5 uA at every cell.
     - Every run of ``make trim`` passed the match.
   * - T3
     - The cells deck loads the ladder with one column, so at ff and code 7 its cells see about
       18 mV (0.36 of a step) more bias than in the macro.
     - Low
     - Not changed, because loading the ladder with the other fifteen columns would multiply the
       deck's time. With the thin cell's smaller junctions the difference is about 9 mV.
     - The well bench gives 341.2 mV at ff, code 7, with the extracted array, against 349.7 mV
       at the end of the cells deck's N-curves at fs, 1.95 V (die 1 of ``make trim``); 330.8 mV
       against 347.5 to 350.5 mV on the wide column.
   * - T4
     - A periphery that worked at fewer than two supplies, or failed above a supply where it worked,
       ended the bench instead of giving a failing figure.
     - Low
     - Such delays are printed as failing (1e9) below the highest failing supply, and a periphery
       that works only at 1.95 V keeps that one point.
     - tests/test_fit.py.
   * - T5
     - Between the lowest working and the first failing grid supply the tester's 50 mV steps were
       assumed failing, not simulated.
     - Low
     - The periphery also reads at 1.05, 0.95 and 0.85 V.
     - The shmoo of every ``make trim`` die stops at a simulated failing step.
   * - T6
     - The model's bitline capacitance (113 to 343 fF) is an effective figure, several times the
       bitline's own.
     - Low
     - Named as effective in the parameter file and the model. It makes the split conservative
       (949 mV against 1473 mV simulated at SAE at 1.6 V).
     - Review's own runs on the trim folders.
   * - X1
     - The extracted SAE wire (about 86 fF against the 6 fF estimate) and output wires slowed read
       access at ss to 3.94 ns against the 4 ns limit.
     - High
     - SAE driver doubled (pfet 4 um, nfet 2 um) and the delay chain's long devices at L 1.0.
     - Row read_access: 2.86 ns at ss on the extracted array (3.14 ns on the wide column, CI run
       of 8dadb35, and 3.32 ns at its cold crossing).
   * - X2
     - About 1.6 fF of each extracted bitline couples into VPW, so writes dipped the well 16.6 mV
       at fs and 18.1 mV at the low-passives crossing with twelve plates.
     - High
     - Twenty plates (21.5 pF). The well settles 2.40 us after a code change from 0 to 7 at ss.
     - Row vpw_dip: at most 4.47 mV, at fs at code 2 (9.1 mV at code 0 on the wide column, CI run
       of 8dadb35, and 11.6 mV at its low-passives crossing at code 6).
   * - X3
     - The extraction's wire capacitance raised the supply current at tt to 65.7 uA against the
       60 uA limit.
     - High
     - The StrongARM resized (two input fingers a side, cross-coupled and load devices of 2 um).
       Cutting the word lines with SAE was tried first and reverted (67.1 uA).
     - Row supply_current: 44.5 uA (56.2 uA on the wide column, CI run of 8dadb35).
   * - X4
     - After the resize, output and mid tracks ran side by side in the StrongARM channels and gave
       a systematic offset of +20.3 mV (30 samples at tt from 7.6 to 36.3 mV).
     - High
     - VSS shield tracks between the output, mid and tail tracks in the three StrongARM channels.
     - Offset mean -0.19 mV at tt (-0.82 to 0.47 mV over the corners), sigma 7.59 mV, with the
       shields kept in the thin cell's periphery and the cross-coupled nfets of C3 (-5.3 mV and
       7.05 mV on the wide column, CI run of 8dadb35).
   * - X5
     - The trim bench's first periphery deck, with the column_rw bench's lumped loads for the other
       fifteen columns (6 fF of wire on SAE and on each word line), gave CLK to Q 2.79 ns at ss
       against 3.10 ns for the whole macro, 10 % of the 15 % row.
     - Medium
     - The periphery deck adds fifteen times the extracted column's own metal on each shared line,
       read from the bench's netlist (89 fF on SAE, 40 fF on each word line).
     - Scratch runs at ss: 3.11 ns against the macro's 3.10 ns. The column_rw bench keeps its
       6 fF estimates, because its word lines and PRE_N come from sources whose delays were
       matched to the access bench, so those loads only shape its edges.

   * - C1
     - Two of the column's three VPW tap rows and four of its five substrate taps had no metal to
       their rail. A metal-only trace of the column of commit 1aa1abf found 8 of its 18 taps
       floating and 53 of its 91 nfet channels more than 15 um from a tied tap of their own well.
       Capacitance-only extraction and LVS join every piece of a well, so every check passed.
     - High
     - Both VPW tap rows of the redrawn column sit on one met2 line with the ``vpw`` label, the
       n-taps join VDD in li, and every periphery tap sits on a VSS or VDD rail. layout/taps.py
       traces tap, contacts and metal alone and fails on a floating tap, a tap on the wrong rail,
       a tap it cannot classify, an nfet more than 15 um from a tied tap of its own well, and a
       missing or tapless GDS.
     - tests/test_taps.py in ``make test``: on the built column 18 of 18 taps tied, on the array
       288 of 288, and no nfet beyond 15 um; synthetic cases for each fault. Its run on the column
       of 1aa1abf is in doc/failures.md. Rows vpw_dip and vpw_top on the extracted array.
   * - C2
     - The column could not be tiled: two abutted columns' deep n-wells 1.32 um apart against
       6.3 um, their rings 0.52 um apart against 1.27 um, and word lines and control tracks ending
       inside the column.
     - High
     - Thin cell of 5.10 x 0.905 um; a column unit at that pitch with its deep n-well across the
       full width and the ring along its bottom and top; every other unit mirrored in x, so that
       word-line pads, rings and rails merge. The column alone adds side rings, and the array one
       pair round all sixteen. The array is its own drawn block (spice/array.sp, layout/array.tcl,
       signoff/array.toml) under every whole-macro bench.
     - Array: DRC clean in the kit's KLayout deck and Magic's full rules, LVS match,
       array.area_um2 3,808.9 um2 (target 4,000, bound 6,400). Column: column.area_um2
       349.96 um2 (target 250, bound 400). Cell: 4.62 um2 (bound 8), by
       tests/test_cell_area.py. Row array_read_write: 0 bit errors at every corner, and 0 at the four crossings. A
       ``signoff sim`` at tt (commit ee66c3a) showed the access deck simulating the extracted
       array and the margins deck the extracted column, with both listed as drawn cells.
   * - C3
     - The StrongARM's cross-coupled nfets were interdigitated B A B A, with centroids 1.13 um
       apart and every A drain on one side, and the load pfets were one finger a side, not the
       documented two.
     - Medium
     - Cross-coupled nfets drawn dummy, A, B, B, A, dummy in one row, each on its own island with
       mirrored source and drain. The row runs down the column, because six islands need 6.03 um
       across against the 5.10 um pitch. The load pfets are one 2/0.25 finger a side between
       dummies, mirrored about their shared source, and the documents say so.
     - Offset at tt, 30 samples: sigma 7.05 mV and mean -5.3 mV before (CI run of 8dadb35, old
       cell and layout), 7.59 mV and mean -0.19 mV after (-0.82 to 0.47 mV over the corners).
   * - C8
     - The documents carried stale and disagreeing figures, and the README ran to about 3,950
       words.
     - Low
     - Every figure of the README, the datasheet and this table names one run. The README keeps
       the IP, its block diagram, ports, results and set-up; run provenance, crossings and CPU
       tables moved to the datasheet and doc/ci.md. WE is described once: it changes only while
       CLK is low, with hold time 0 after CLK falls.
     - Reading.
   * - C9
     - A pull-up of 0.42/0.15 leaks about 30 nA/um off at ff, 70 C, 12.6 nA a bit against the
       specification's 3 nA.
     - High
     - Only the nfets shrank. The cell takes PG 0.42/0.15, PD 0.60/0.15 and PU 0.42/0.25, the
       smallest sizing of the runs below that keeps read and write cell sigma at 7 or more at sf
       and fs, codes 0 and 7.
     - Row retention_leakage: 0.544 nA a bit at ff (0.41 nA with the old cell in the CI run of
       8dadb35). Sizing runs below.
   * - C13
     - The CPU budget did not close for the additions: 17 CPU-minutes were left and the array's
       extraction and row alone would cost several.
     - Medium
     - A table of every bench's CPU time in the last CI run first (doc/ci.md). The offset bench
       searches a narrow bracket first and falls back to the full window only on a result at its
       end, with the same figures at about half the time, which pays for the array.
     - The CI run of 63eafa0: 176.0 CPU-minutes, 1899 s of wall time on 8 cores. The offset
       bench took 2075 s against 4055 s, the array's row 376 s; per-bench table in doc/ci.md.
       The clean-clone run of c8ac08c gave the same figures in 1877 s and 173.0 CPU-minutes.
       Reopened by the replica read: the run of fc1fceb took 243.5 CPU-minutes (the final run, of
       b8bc123, 226.3), about a fifth of
       the rise from a slower machine (the old tree's access bench took 171 s against 143 s) and
       the rest from the replica read's additions, which were not paid for (doc/ci.md).
   * - C4
     - The trim shmoo could not show a difference between codes, because the read current, the
       periphery's delays and the bitline were characterised at code 0 only.
     - High
     - The trim bench reads the periphery (decoder, replica, read timing and one extracted
       column) at codes 0 and 7 and the read currents at both codes, and fits the codes between.
       The shmoo prints each code's lowest supply for the whole macro beside the cells' alone,
       with the part that set each.
     - ``make trim`` on 1d98ada, shmoo in the datasheet. At fs, 0 C the writes set 1.15 V at code
       0 and 1.10 V from code 1 (die 1) or 3 (die 2), the same for the cells alone, so the bias
       lowers the lowest supply by one step. At tt, ff and sf the cells alone reach 50 to 150 mV
       lower with the bias, but the read access ties every code, and at ss it lowers die 2's by
       one step.
   * - C5
     - The model's tests passed mutants with the split halved, the word-line term dropped, the
       read sigma doubled and the mean read current in place of the weakest.
     - Medium
     - A split boundary test (offsets at the split plus and minus 1 mV), unit tests of the
       parameter reader for every kind of bad record, and a known-answer March C- run through
       the built testbench (tests/cases/model_known_answer.txt).
     - tests/test_model.py. Each of the four mutants, built on a scratch copy of the model,
       failed at least one test: the split halved and the window without CLK_WL failed the
       boundary, generator and known-answer tests; the doubled sigma and the mean current failed
       the read-current generator test.
   * - C6
     - The model's access was compared only at the corner's supply, not where the pick is made.
     - Medium
     - ``make trim`` runs one whole-macro read at each die's lowest passing supply and prints the
       model's error there (low_access_error_pct); CI leaves it out for its time. The trim
       periphery deck gives its schematic replica the extracted bitline's metal, which brought the
       error at the corner's supply from up to 6.8 % to up to 3.5 % at ss, and the tester passes a
       step only with the model's access 15 % inside the high phase.
     - Trim bench at fs on 2215e02: 7.3 % and 5.1 % at 1.6 V, and 12.6 % and 7.1 % at 1.10 V
       (8.96 ns against 10.25 ns on die 1). At tt on the same commit the model passed die 1 at
       0.95 V, code 7, with an access of 24.99 ns, where the whole macro's read took 29.5 ns (SAE
       1.5 ns later than in the periphery deck's read), so near its lowest supply the model is
       optimistic by about 15 % and can pass a step that the transistors fail. With the margin,
       ``make trim`` on 1d98ada gave 7.2 to 14.2 % at every die's lowest passing supply, and
       every whole-macro read there ended inside the high phase (table in the datasheet). ``make trim`` figures in the
       datasheet.
   * - C7
     - The supply-current row was met only at code 0, where the ladder is cut.
     - Medium
     - Project row supply_current_code7, the current bench at tt at code 7.
     - CI run below: 56.2 uA at code 7 and 47.4 uA at code 0 (44.5 uA with the SAE chain), against
       60. The replica's cut comes after the bitline has swung (D4), so it saved no current.
   * - C10
     - At fs, 0 C the well bias lost its range below 1.0 V.
     - High
     - Traced and fixed in the well bias; the failure note gives the device. The selector is
       nfets alone, and the header is sized to feed the ladder at 0.9 V.
     - Row vpw_step_error_09 in the CI run below: 1.2 to 3.6 mV at 0.9 V over the corners, against
       11.5; at the corners' own supplies 8.2 mV (ff) and 3.3 mV (ss) against 25. Standby at ff
       0.519 nA a bit (0.544 before).
   * - C11
     - Nothing caught a replica slip, because every die but fs runs code 0.
     - Medium
     - A short replica bench (benches/replica.sp) at ss times the dummy word line to the
       replica's trip at codes 0 and 7 in one run; row replica_tracking holds the ratio below
       0.95. The planted fault puts the replica cells' bodies on VSS.
     - CI run below: 0.932 without the slip (the detector pfet at L 0.18, D9), and the fault
       entry caught with 1.000. A trim run at ss with the slip, on a copy of 6a5b767,
       moved the periphery's code-7 figures that the model takes up: dummy word line to trip from
       0.234 to 0.257 ns (the code-0 value) and the model's access at code 7 from 2.556 to
       2.575 ns. Its whole-macro read could not run, because the patched schematic no longer
       matches the drawn array.
   * - C12
     - A replica tuned at 1.6 V could lose the weakest cell at the tester's low supplies.
     - High
     - Two replica cells (k = 2) and a detector near VDD/2. The bitline of about 25 fF is so fast
       against the gates that the split at SAE is set by the delay from the trip to SAE, so k
       moves the access by only 0.04 ns at ss and the split little. The trim bench prints the
       weakest split of the characterised column at each supply and code against 5 offset sigma,
       and row weakest_split holds the die's weakest of 512 at the table's code.
     - ``make trim`` on 1d98ada: at fs, 0 C, die 1, 122.3 mV at code 0 and 160.2 mV at code 7 at
       1.10 V and 82.4 and 110.3 mV at 1.05 V, against 36.0 mV (5 x the die's 7.2 mV), so the
       cells' writes, not the sense amplifier, set the lowest supply; 116 to 277 mV at every
       die's lowest passing supply. Row weakest_split in the CI run below: 615 to 1602 mV at the
       corners' supplies.
   * - D1
     - The trim bench stopped at every corner: the extracted array is flat, so the replica's
       subcircuit was missing from its netlist.
     - High
     - The replica is listed as a schematic cell of the macro's configuration. The trim, replica
       and column benches therefore time a replica without its drawn bitline wire, while the
       whole-macro benches simulate the drawn one.
     - Trim bench at every corner.
   * - D2
     - After the cut the replica bitline floats and leaks back up (0.27 V/us at ff, 70 C), so in
       a high phase of several microseconds SAE fell and the word line fired again.
     - Medium
     - SAE holds itself on until CLK falls (a feedback input to the SAE gate in
       spice/read_timing.sp).
     - Reading of the gate; not run with a long high phase.
   * - D3
     - Every write discharges the replica bitline, so in a write SAE is held off only by CLK
       falling before WE does: with WE falling 0.2 ns before CLK at ff, SAE rose to 0.52 V.
     - Medium
     - The decoder drives the replica's dummy word line from a dummy row of its own whose low
       predecode gate takes the read (not WE) in place of a tied input, so the replica bitline
       stays precharged through every write. A second dummy row, unconditional, still holds
       PRE_N off until the word lines have fallen.
     - Checkerboard and March posts count SAE pulses in writes at every corner (CI run below).
       The 0.2 ns skew case was not rerun.
   * - D4
     - The read swing is not cut at 1.6 V and above: the bitline is fully discharged by SAE.
     - Medium
     - Not fixed; the mean-swing target (200 mV) and the plan's 300 mV bound are missed with
       their reason (C12). The supply-current row is met.
     - Open, recorded in the datasheet.
   * - D5
     - Row weakest_split is held at the corner's supply, where it cannot fail; the binding case
       is at the pick's lowest supply, where only one column's 32 devices are printed.
     - Medium
     - Not fixed beyond the printed table. The minimum of 512 draws lies about 0.9 sigma of ln I
       below that of 32, so the printed splits can overstate the weakest by 1.3 to 1.5 times.
     - Open; the fs table keeps more than 1.5 times 5 offset sigma at the lowest passing supply.
   * - D6
     - The effective bitline capacitance used the mean cell's current with two particular
       cells' drop times.
     - Low
     - Each read cell's own held-node current, the larger of the two reads.
     - tests/test_trim.py and the trim bench.
   * - D7
     - The planted replica fault and its row act on the schematic replica only.
     - Medium
     - Accepted: the fault is in the circuit, and the drawn replica's body ties are traced by
       tests/test_taps.py and matched by LVS.
     - Fault entry on replica_tracking; LVS of the array.
   * - D8
     - After a write at 0.9 V the replica bitline takes about 15 ns to recover, which the model
       does not carry.
     - Low
     - Gone with D3's fix: a write no longer discharges the replica bitline.
     - Reading of the decoder.
   * - D9
     - The replica adds about 19 nA of standby current at ff, mostly its detector pfet at L 0.15.
     - Low
     - Detector pfet at L 0.18, redrawn with its drain contact widened (the first draft failed li
       spacing). The replica's ratio at ss moved from 0.926 to 0.932.
     - Row retention_leakage (CI run below); DRC and LVS of the array.
   * - D10
     - The replica trips earliest at fs, where the split is smallest, and two cells give its mean
       current a sigma of 0.18 in ln I at fs, 1.1 V.
     - Low
     - Not fixed; two samples a corner do not bound it.
     - Open.

Cell sizing runs (C9)
---------------------

The margins bench on the schematic column, 256 loaded cells at 1.6 V, two samples, run as
``signoff sim signoff/remora_well.toml margins --schematic --samples 2 --at code=7`` (which gives
code 7 and code 0 in one run) at sf and fs, and the standby bench at ff on the schematic, on
scratch copies of the design that changed only spice/bitcell.sp. Each pair is the two samples.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12

   * - PG, PD, PU (W/L, um)
     - Read, sf, code 0
     - Read, sf, code 7
     - Write, fs, code 0
     - Write, fs, code 7
     - Standby, ff (nA a bit)
   * - 0.42/0.15, 0.55/0.15, 0.42/0.25
     - 7.82, 8.23
     - 6.58, 6.98
     - 8.19, 8.94
     - 9.16, 9.95
     - 0.454
   * - 0.42/0.15, 0.60/0.15, 0.42/0.25 (chosen)
     - 9.25, 9.71
     - 7.98, 8.46
     - 8.04, 8.76
     - 9.00, 9.78
     - 0.456
   * - 0.42/0.15, 0.64/0.15, 0.42/0.25
     - 10.38, 10.89
     - 9.11, 9.63
     - 7.97, 8.68
     - 8.93, 9.72
     - 0.458
   * - 0.42/0.18, 0.55/0.18, 0.42/0.25
     - 11.40, 12.10
     - 9.57, 10.25
     - 10.35, 11.25
     - 11.64, 12.62
     - 0.444
   * - 0.42/0.18, 0.64/0.18, 0.42/0.25
     - 14.60, 15.44
     - 12.63, 13.46
     - 10.24, 11.14
     - 11.52, 12.50
     - 0.441
   * - 0.55/0.18, 0.82/0.18, 0.42/0.30 (the old cell)
     - 18.07, 19.13
     - 15.26, 16.30
     - 17.45, 18.95
     - 18.83, 20.31
     - 0.428

The chosen cell has the smallest nfets that keep both figures at 7 or more; a pull-down of 0.55 um
gave a read cell sigma of 6.58 at sf and code 7. Every candidate keeps the pull-up at L 0.25 or
longer, and none moves the standby figure by more than 7 %, because at L 0.25 the off pull-up no
longer dominates it. Extracted, in the CI run below, the chosen cell gives 8.70 and 9.26 (read, sf, code 0)
and 9.26 and 8.75 (write, fs, at the table's code 2).

Status
------

R1 to R4 and R6 to R9, A1 and A2, B1 to B12, T1, T2, T4, T5 and T6 stay closed, and C1 to C3, C8,
C9 stay closed from the thin cell. The replica read closes C4, C5, C7, C10 and C11, and C6
and C12 are closed as far as their rows and tables reach, with the limits written in their rows.
T3 stays as written, with its reason. R5 is covered by rows that pass, but its planted copy
without the opening read was not caught (run on the schematic only), and stays a listed miss in
signoff/pending. A fresh review of the replica change, from the specification, the plan and the
changed netlists alone, added D1 to D10: D1 to D3, D6, D8 and D9 are fixed, D7 is accepted with
its reason, and D4, D5 and D10 stay open as written. C13 is open again: CI took 226.3
CPU-minutes in its final run (b8bc123) against its budget of 200. The cell's area has no signoff goal, because
a lone bitcell cannot be a listed drawn cell; its pending row says so and tests/test_cell_area.py
stands in.
