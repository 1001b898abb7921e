Design review
=============

The plan was reviewed from the specification, the plan and the kit facts alone, by working
failing cases through it. A second review of the plan later added two cases (A1, A2). This table
keeps each fault, the fix and the run or test that covers it. Figures are from ``signoff sim`` or the CI run on
the schematic, with the run named; none is from an extracted layout yet.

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
     - Row sense_offset_sigma, offset bench with 30 samples at every corner. R1 run (30 samples, the CI run of commit 4c6d719): sigma 6.30 mV at tt, 6.54 mV at sf, 5.82 mV at fs, 6.01 mV at ss, 6.84 mV at ff. A copy with the input pair at L 0.15, run once by hand at tt, gave 13.7 mV.
       Closed on the schematic. The planted short-pair fault is not built yet (listed).
   * - R2
     - A minimum bitcell loses about 2 sigma of write margin at the fs die and of read margin at
       the sf die.
     - High
     - Cell of PG 0.55/0.18, PD 0.82/0.18, PU 0.42/0.30 (cell ratio 1.5).
     - Rows read_cell_sigma and write_cell_sigma, margins bench with 2 samples at every corner.
       R2 runs (the CI run of commit 4c6d719, at the table's codes): read cell sigma at sf code 0
       18.8 and 18.5, write cell sigma at fs code 7 20.5 and 20.9; at tt code 0 read 25.2 and
       24.5, write 25.2 and 25.7. Closed on the schematic.
   * - R3
     - A ladder of VDD/36 steps gives 379 mV at code 7 and 1.95 V, and the array's forward
       junction current sags the well.
     - High
     - Ladder of 39 units, code k is k x VDD/39. Units of 4.5 um (about 5.4 kOhm), so the ladder
       seen from tap 7 is about 30 kOhm.
     - Rows vpw_top and vpw_step_error, well bench at ff and ss with all 16 columns as load:
       ff 330.8 mV and 19.2 mV, ss 283.0 mV and 4.2 mV (CI run of commit 4c6d719). Closed.
   * - R4
     - Sixteen bitlines falling in a write couple charge into the well, and the ladder does not
       restore it within the phase.
     - Medium
     - MIM of twelve 23 x 23 um plates (12.9 pF); dip budget 15 mV.
     - Row vpw_dip, checkerboard at every corner. The tt checkerboard with 7.5 pF dipped 20.8 mV.
       With 12.9 pF the CI run gave 8.3 to 13.1 mV, the most at fs. A margins run at fs with the well held 13.1 mV
       under its bias (scratch copy of the bench, ``signoff sim``, 2 samples) gave write cell sigma
       20.4 and 20.9, against 20.5 and 20.9 at the full bias.
   * - R5
     - With CLK low both StrongARM outputs are high, so every output latch can start at its
       metastable point and draw crowbar current.
     - High
     - Every whole-macro deck writes every word and reads one before its window, and prints the
       number of Q pins more than 10 % of VDD from a rail as the window opens.
     - Rows access_q_at_rail, standby_q_at_rail, current_q_at_rail: 0 in the CI run.
       Standby at ff written with the inverse checkerboard (scratch copy, ``signoff sim``): 0.458
       nA a bit against 0.465, 1.6 % apart. A copy with no opening read was not caught: every Q
       pin came up at a rail from the operating point and the figure was 0.437 nA a bit. That
       case stays as a listed miss.
   * - R6
     - At CLK falling the precharge turns on before the word line is off, so the equaliser fights
       the selected cell.
     - High
     - Precharge timed from a dummy word line with the load and path of a real one.
     - Row precharge_gap, checkerboard at every corner: 0.163 ns (ff) to 0.325 ns (ss) in the CI
       run, 0.229 ns at tt. The decoder timing bench, run by hand at the five corners, gave 0.164 ns (ff) to 0.352 ns (ss) on the final decoder alone.
   * - R7
     - If WE gated SAE at the chain's output, WE falling just after CLK would let the amplifier
       fire on a written bitline.
     - High
     - WE gates the input of the SAE chain; WE hold time 0 after CLK falls.
     - The checkerboard and March posts count Q changes and SAE pulses in write cycles as errors:
       0 at every corner in the CI run. The stimuli change WE as CLK falls. A scratch copy with WE falling 0.2 ns after CLK at ss:
       0 bit errors, 0 Q changes and 0 SAE pulses in writes.
   * - R8
     - Two mismatch samples can pick codes a code apart, so a row that demands the table's code
       in both fails about half the time.
     - Medium
     - The locked row holds the table's code within one code of each die's pick.
     - The trim bench is not built yet (listed).
   * - R9
     - March C- runs past the default 30-minute run limit, and the whole CI run past an hour.
     - Medium
     - ``minutes`` set on the checkerboard and March benches; KLU for every run, which cut the
       current bench from 416 s to 146 s.
     - The CI run on a clean clone: 1888 s of wall time, 179 CPU minutes, March C- 821 s. Per-bench
       times are in the README's CI section.
   * - A1
     - An offset search by alterparam and reset would draw new mismatch at every step and report
       too small a sigma.
     - High
     - The offset bench steps the bitline sources with ``alter`` and never resets, and signoff
       keeps a run's mismatch across reset. Each run searches twice.
     - Row offset_repeat (second search less the first, at most 0), 30 samples at every corner:
       0 in every sample at all five corners. Each run also searches from the other latch state;
       the two differ by at most 0.125 mV in the 150 CI samples, and row
       offset_hysteresis holds that difference to two search steps (0.25 mV).
   * - A2
     - An address change just after CLK falls can pulse another word line before precharge, and
       write the old bitline data into it.
     - High
     - Set-up and hold times for A and D, with A held until the word line is off.
       The whole-macro stimuli change A and D exactly at those limits.
     - Rows word_line_glitches (checkerboard, every corner) and march_word_line_glitches
       (March C-, tt). The decoder timing bench at the five corners found no hold needed at the decoder pins, and a set-up of 0.25 ns at tt and ff; at zero set-up the old word line stays partly on because its group turns off through the unclocked high predecoder. The first version of the decoder, with L 0.15 pfets, needed 0.25 ns at ff and sf, where zero set-up left 0.38 V on the old word line at ff. A pulse of the next word line appears once A moves before CLK falls, so the 1 ns limits are set well clear of it. The checkerboard at every corner with A and D moving exactly 1 ns after CLK falls and 1 ns before it rises: 0 glitches, 0 bit errors.

Status
------

This first cut closes R1, R2, R3, R4, R6, R7 and R9 on the schematic, and A1 and A2. R5 is covered
by rows that pass, but its planted copy without the opening read was not caught, and R8 waits
for the trim bench. Each open part stands in signoff/pending. Nothing here has been
repeated on an extracted column, because the column is not drawn yet.
