# Design failures

Each entry is a failure met in a run, its cause and the fix. Runs are `signoff sim` on the schematic unless stated.

## Well bias step error at ff
- Symptom: the well bench at ff gave a step error of 28.2 mV against the 25 mV limit (VPW at code 7 was 321.8 mV).
- Cause: the array's forward junction current at code 7 (0.49 uA at ff, 70 C) leaves tap 7 through about 51 kOhm of ladder, which alone sags the tap by about 25 mV. No plain divider of the old current could hold half a step.
- Fix: ladder units shortened from 9 um to 4.5 um (about 5.4 kOhm each) and the selector nfets widened from 1 um to 2 um. ff now gives 19.2 mV. The ladder draws about 10 uA at 1.95 V, twice the first budget.

## Well bias header leakage at code 0
- Symptom: at ff, code 0, the well bias drew 49 nA from VDD with its header off.
- Cause: the kit's pfet at L 0.15 leaks about 24 nA/um at ff, 70 C, and the header was 2 um wide.
- Fix: header drawn at W 16, L 0.35. It now leaks about 0.13 nA in all, and drops about 4 mV at 10 uA.

## Well dip during writes
- Symptom: the tt checkerboard reported a 20.8 mV well dip in its write cycles, against the 15 mV budget.
- Cause: 16 bitlines falling couple through the access devices' junctions into VPW, and 7.5 pF of MIM was too little.
- Fix: twelve MIM plates (12.9 pF). The CI run of 4c6d719 gave 8.3 to 13.1 mV over the five corners.

## Read window ending on the last time point
- Symptom: the read-data post of the current bench stopped with "860.0 to 1360.0 ns lies outside the run".
- Cause: the measuring window ends on the deck's stop time, and 1360 x 1e-9 rounds above the last time point that ngspice writes.
- Fix: windows may reach 1 fs past either end of the run.

## Margins deck stopped after its sweeps
- Symptom: both tt mismatch runs of the margins bench were voided after 20 minutes each, with "vector code_pins is not available".
- Cause: a `print name = expression` line in the control block; ngspice's print takes no name.
- Fix: the line is gone. The post was run by hand on the written sweeps of that run (read and write cell sigma 22.7 to 26.0 at tt).

## Retention leakage at ff
- Symptom: the standby bench at ff gave 11.75 nA a bit (3.0 uA for the macro) against the 3 nA limit.
- Cause: periphery pfets at L 0.15 that sit off in standby with the full supply across them, above all the 17 word-line driver pull-ups (3 um each), the predecode inverters, the PRE_N and SAE drivers and the Q inverters. A scratch operating-point run of single devices at ff, 1.95 V, 70 C gave a pfet off-current of 30 nA/um at L 0.15, 0.64 nA/um at L 0.18 and 0.05 nA/um at L 0.20, for an on-current 7 % and 21 % lower. The nfet leaks 23 pA/um at L 0.15.
- Fix: every periphery pfet that can sit off in standby drawn at L 0.18.

## Read access at ss after the leakage fix
- Symptom: the access bench at ss gave 4.34 ns against the 4 ns limit, where it had given 3.35 ns before the sense amplifier was resized and the periphery pfets lengthened.
- Cause: SAE rose 3.29 ns after CLK, 2.8 ns after the word line. The delay chain's two L 2.0 devices, slower again behind L 0.18 pfets and a larger load, set almost all of it.
- Fix: the two long devices at L 1.2. A scratch run of the chain alone at ss, loaded by 16 amplifier tails and 6 fF, gave 1.55 ns from CLK to SAE (3.12 ns at L 2.0, 1.28 ns at L 1.0).

## Offset bench steered by the output latch
- Symptom: the first offset runs at tt gave a sigma of 42.9 mV with many samples stuck near the +-64 mV ends, and -61 mV with no mismatch at all.
- Cause: the StrongARM outputs drove the SR latch directly. While both outputs dip together in a decision, the latch's held state loads one of them more and pushes the decision toward that state. Each trial also started from an operating point that left the latch in an arbitrary state.
- Fix: two matched inverters a side between the StrongARM and the latch, and a bench that first sets the latch by a read and then searches from Q high and from Q low. The two searches now differ by at most one step (0.125 mV), which the offset_hysteresis row holds.

## Offset above the limit after the latch fix
- Symptom: 10.75 mV of offset sigma at tt against the 10 mV limit.
- Cause: the input pair leaves saturation as the cross-coupled nfets turn on, so their threshold mismatch reaches the input about one for one (a factor of 0.9 to 1.5 in runs on the amplifier alone).
- Fix: cross-coupled nfets of two 4/0.25 fingers a side (wide rather than long, since a longer channel raised that factor faster than it lowered the mismatch), input pair of three 1.5/0.5 fingers a side. The CI run gave 5.8 to 6.8 mV over the five corners.

## Whole-macro run stopped for lack of memory
- Symptom: one checkerboard run at fs ended with exit code -9 while 19 simulations ran at once.
- Cause: each whole-macro run holds about 2.1 GB, and the machine has 23 GB.
- Fix: no more than eight simulations at once, which is what a signoff run uses. Not a design failure; the fs checkerboard passed in the CI run.

## Column layout: a generated device rebuilt in place
- Symptom: Magic's DRC of the first whole column found an nfet of the write driver overlapping a 4 um pfet, and diffusion running from the precharge row into the write-driver row.
- Cause: two devices had the same instance name (xpbl for the precharge pfet and for the StrongARM load). `magic::gencell` with a name that already exists changes that instance's parameters instead of placing a new device, so the precharge pfet became the 4 um load.
- Fix: every instance in the periphery has its own name (the StrongARM loads are xpload_bl and xpload_blb).

## Column layout: tap rows and cells placed off their origin
- Symptom: the array's DRC reported n-diffusion 0.34 um from the ring's n-well and p-taps inside it, with every cell 0.2 um right of where it was drawn.
- Cause: `getcell` places a cell by the lower-left corner of its bounding box, not by its origin.
- Fix: cells are placed with `getcell NAME child 0 0`.

## Column layout: PD2's source and drain swapped in the pad list
- Symptom: signoff's extraction of the array alone did not match: VSS held one storage node of every cell, and PD2's source was a net of its own.
- Cause: the top channel's pad list took PD2's drain (the QB side) to the VSS line instead of its source.
- Fix: PD2's left terminal goes to VSS. The array then matched, with the cells' nets named xcell3_q and so on.

## Column layout: asymmetric coupling of SAE into the bitlines
- Symptom: in the first LVS-clean extraction BLB coupled 0.30 fF to SAE against 0.11 fF for BL, and carried 1.1 fF more to VSS. With about 43 fF on a bitline at the SAE edge, 0.2 fF of difference kicks the bitlines apart by about 8 mV as SAE rises.
- Cause: the SAE link and the tail device's gate crossed only the BLB track in the channel under the second input row, and the supply tracks crossed only one of the bitline lines in three channels.
- Fix: the BL and BLB tracks span the full width in both input-pair channels, a VSS track sits between the bitlines and SAE, and the VSS tracks that cross one bitline line cross the other. The extraction now gives BL 17.70 fF and BLB 17.67 fF, with 0.16 and 0.19 fF to SAE.

## Margins sweeps on the extracted column
- Symptom: the margins bench on the extracted column (tt, nominal) needed dynamic gmin stepping at nearly every point of its DC sweeps, and its first sample had run 16 minutes when it was stopped. A one-column copy of the N-curve sweep took 48 s with 201 gmin steppings, against 2 s on the schematic.
- Cause: KLU with its default pivot threshold. The extraction's 557 capacitors a column stay in the matrix, and Newton then fails where it converged on the schematic. The one-column copy converged without gmin stepping once the capacitors were taken out, or with Sparse 1.3 in place of KLU.
- Fix: the bench ramps the forced node in a slow transient in place of the DC sweeps, reads the butterflies from the N-curve ramps, and sets `.option pivrel=0.1`, which keeps KLU at 2 to 3 iterations a point on the extracted column. A run at tt takes about 24 s, and the cell sigmas agree with the DC-swept bench within 0.26 %.

## Offset bench on the extracted column
- Symptom: the offset deck of the schematic, run on the extracted column at tt (30 samples, three-finger amplifier, `signoff sim`), gave 7.05 mV, and its searches from Q high and from Q low came apart in 22 of the 30 samples.
- Cause: SAE was low for 4.4 ns between the latch-setting read and the trial, and on the extracted column the StrongARM's precharge needs about 6 ns at ss to clear the last decision, so each trial started from the preset's side. The ideal bitline sources also absorbed the amplifier's kickback.
- Fix: the deck that the design review asked for in its second round (B1), with the column's own precharge restoring the bitlines, bench currents building the split on floating bitlines and SAE low for 6.4 ns (4.4 ns left 0.5 mV between the two searches, 5.4 ns up to 0.15 mV). The same samples gave 5.75 mV, and the CI run of 6be2a13 gives at most 0.09 mV between the searches in 150 samples.

## Well dip with the extracted column
- Symptom: with twelve MIM plates the checkerboard on the extracted column dipped the well 16.57 mV in its writes at fs and 18.05 mV at the passives crossing (ss devices, res and cap low, 1.6 V, 70 C), against the 15 mV row. The schematic had given 13.1 mV at fs.
- Cause: the extraction couples about 1.6 fF of each bitline into VPW, on top of the access devices' junctions, and the falling bitlines of a write push that charge into the well.
- Fix: twenty plates (21.5 pF). The same runs gave 10.71 mV at fs and 11.78 mV at the crossing. The well now settles in 2.40 us after a code change from 0 to 7 at ss, over the 2 us target of the plan's budget, which no row holds.

## Read access on the extracted column
- Symptom: the access bench at ss on the extracted column gave 3.94 ns against the 4 ns limit, where the schematic gave 2.58 ns.
- Cause: the word line reached 50 % 0.69 ns after CLK (0.51 ns on the schematic), and SAE 2.38 ns after CLK, because the columns' extracted SAE wire is about 86 fF where the schematic estimated 6 fF. SAE to Q took 1.55 ns against 1.03 ns, with 11.5 fF of wire on each StrongARM output. A probe of column 0 showed the read bitline already swung by more than 1.4 V when SAE rose.
- Fix: the SAE driver doubled (pfet 4 um, nfet 2 um), which gave 3.63 ns, and the delay chain's two long devices shortened from L 1.2 to L 1.0, which gave 3.46 ns (`signoff sim` access at ss on copies of the SAE chain). The bitline still swings by more than 1.4 V before SAE at ss and fs.

## Supply current on the extracted column
- Symptom: the current bench at tt gave 65.7 uA on the extracted column against the 60 uA limit (45.4 uA on the schematic).
- Cause: the extraction's wire capacitance, and a sense amplifier that draws most of a read's charge. Integrated over a cycle, a read drew 4.7 pC and a write 1.9 pC. Copies of the extracted netlist without the bitline wire capacitance gave 54.3 uA, and with the sense amplifier's wire capacitance halved 61.1 uA. A split of the columns' supply put about 60 % of a read's charge in the sense amplifier, and its input gates kicked the other bitline down by about 0.58 V at SAE, which the precharge then had to restore.
- Attempt 1, reverted: word lines cut by SAE in reads (each row NAND a NAND3 with NOT SAE) and SAE fired soon after the word line. The current rose to 67.1 uA. At tt a read still took its bitline down to 0.23 V before the word line fell, and NOT SAE carried about 110 fF of its own. Read access at ss fell to 2.36 ns, and every checkerboard passed, but the change bought no current.
- Fix: the StrongARM with two input fingers a side instead of three, cross-coupled nfets of two 2 um fingers instead of 4 um, and load pfets of 2 um instead of 4 um. Copies of the extracted netlist with these sizes gave 61.2 uA for the cross-coupled devices alone and 59.3 uA with the input fingers too. Drawn and extracted with the shields of the next note, the column gave 57.77 uA and a read access of 3.21 ns at ss (`signoff sim`, while the top still held its word-line and control wire estimates), and the CI run of 6be2a13, without those estimates, gives 56.2 uA, 3.13 ns and an offset sigma of 7.05 mV at tt, within the design's 8 mV.

## Systematic offset of the redrawn sense amplifier
- Symptom: after the resize, 30 samples at tt read offsets from 7.6 to 36.3 mV, a mean of +20.3 mV, against -4.3 mV before.
- Cause: in the channel under the cross-coupled nfets the MID_BL track ran beside the OUT_BLB track, and MID_BLB beside the tail, so one output took 0.52 fF from the opposite mid node against 0.11 fF on the other side.
- Fix: VSS shield tracks between the output, mid and tail tracks in the three StrongARM channels. The nominal offset is now -4.3 mV (`signoff sim` at tt), and the 30 samples at tt in the CI run of 6be2a13 give a mean of -5.3 mV and a sigma of 7.05 mV.

## Trim bench access against itself
- Symptom: the first trim runs (all five corners, two dies, before commit 01196fd) gave a model access error of 0 to 0.023 % at every corner.
- Cause: the model's access and the transistors' were both taken from the same periphery deck, so the row compared the fit with its own points.
- Fix: the bench reads the whole macro (16 extracted columns, decoder, SAE chain, well bias) once at the corner's supply and compares the model with that. The first such run at ss gave 2.79 ns for the model and 3.10 ns for the macro (next note).

## Periphery deck faster than the macro
- Symptom: at ss the periphery deck (one extracted column with the other fifteen as lumped loads) gave CLK to SAE 1.55 ns and CLK to Q 2.79 ns, while the whole macro gave 1.76 ns and 3.10 ns.
- Cause: the lumped loads were copied from the column_rw bench, which puts 6 fF of wire on SAE and on each word line. Each extracted column carries 5.95 fF of metal on SAE and 2.65 fF on each word line, so fifteen columns carry about 89 fF and 40 fF.
- Fix: the deck reads the extracted column's capacitance on each shared line from the bench's netlist and adds fifteen times it. The same run at ss then gave 1.77 ns and 3.11 ns.

## Gap in the periphery grid
- Symptom: at tt one die's lowest passing supply came out at 1.2 V and the other's at 1.0 V.
- Cause: the periphery grid went from 1.2 V to 1.0 V, and on the first die the read at 1.0 V ended after CLK fell. The model counts every supply below the lowest working grid point as failing, so the whole 50 mV range between was lost.
- Fix: 1.1 V added to the grid. Every die now lands at 0.9 to 1.1 V.

## Planted SAE-chain fault not caught
- Symptom: the first version of the planted fault, the chain's first pull-up at L 2.0 instead of 1.0, gave a read access of 3.96 ns at ss (`signoff sim` access on a patched copy), inside the 4 ns row.
- Cause: the pull-up sets only part of the chain's delay, and at 3.13 ns the row had 0.87 ns of room.
- Fix: the fault is now the same device typed as l=10, a slip of the decimal point, which gave 9.96 ns.

## CI over its CPU budget
- Symptom: the first clean-clone CI run with the trim bench (commit 1a6eca5) passed, but took 201.9 CPU minutes (199.3 user, 2.6 system) against the 200 that CI is held to. The ten trim runs took 206 to 228 s each.
- Cause: the trim bench as first built read the periphery at twelve supplies with a 100 ps step, characterised codes 0, 2, 4 and 7 off the corner's supply, and searched the offsets in six trials.
- Attempt 1: codes 0, 3 and 7 off the corner's supply, no periphery reads at 1.8 and 1.4 V except at the corner's own supply, five offset trials (a 4.7 mV final bracket, against offsets of 6 to 11 mV sigma) from an earlier start, and a 200 ps step in the periphery deck. The last raised the model's access error against the whole macro from at most 2.3 % to at most 5.8 % (`make trim` on each bench). The trim runs fell to 177 to 212 s, but the clean-clone CI run of commit 98b2a8b took 203.6 CPU minutes (201.0 user, 2.7 system), because the checkerboard runs took 5 minutes more than in the run before.
- Fix: the whole-macro read is one read of a word that holds 1 in the odd columns into latches that hold the opposite, so Q falls in half the columns and rises in the other half, and the cell grid ramps in 10 us steps (each cell's SNM within 1.3 mV and the cell sigmas within 0.3 % of 5 us steps, scratch run at fs). One trim run at ss then took about 135 s. Reading the offset trials 2 ns after SAE instead of 3 ns was tried and dropped, because it moved the mean offset of a die by up to 4 mV. The CI run's time is in the README.

## Present column's taps traced by metal
- Symptom: `python3 -m layout.taps build/layout/column.gds` on the column of commit 1aa1abf found 8 of its 18 taps floating: the VPW tap rows at y 28.0 and 55.2 (two tap shapes each) and four of the five substrate taps. With only the tied taps counted, 53 of the 91 nfet channels lay more than 15 um from a tap of their own well, some cells 51 um from the nearest tied tap.
- Cause: the `vpw` label sat on the bottom tap row's met1 alone, and nothing on met1 to met3 joined the other rows to it. The substrate taps of the periphery had li but no metal to VSS. Capacitance-only extraction and LVS join every piece of a well into one node, so DRC, LVS and every bench passed.
- Fix: the redrawn column ties both VPW tap rows to one met2 line and the n-taps to VDD in li, and every periphery tap sits on a VSS or VDD rail. The check now runs in `make test` on the built column and array.

## Thin cell: word-line end cap under the pull-down's diffusion
- Symptom: Magic's full rules flagged poly.4 (poly to diffusion 0.075) on every cell of the first thin-cell draft, 0.875 um tall.
- Cause: the n-strip widens from the access device's 0.42 um to the pull-down's 0.60 um between the two gates. The pull-down needs 0.25 um of full-width diffusion below its gate (poly.7), which put the jog 0.045 um above the word line, whose end cap runs under the wide part.
- Fix: the row grew by 0.03 um to 0.905 um, so the jog lies 0.075 um above the word line and 0.25 um below the pull-down.

## Thin cell: poly contact to p-diffusion
- Symptom: the draft with 0.19 um between the inverter poly contacts and the pull-up strips failed licon.9 + psdm.5a (0.235 um).
- Cause: a poly contact must keep 0.235 um from p-diffusion, not the 0.19 um that holds for n-diffusion.
- Fix: each pull-up strip keeps 0.235 um from the inverter contacts beside it, with the contact pads 0.48 um apart centre to centre, which sets the cell's width of 5.10 um.

## Array drawn from the column's GDS
- Symptom: an array script that read build/layout/column.gds back into Magic and placed sixteen copies gave 98 implant faults in KLayout's deck (nsdm.2, psdm.2 and nsdm_psdm_overlap), where the column alone was clean.
- Cause: Magic turns the implants that it wrote back into diffusion types on reading, and regenerates them on writing, which left slivers of implant between the cells' strips.
- Fix: the array script sources the column script and draws the column unit in the same session, so no GDS goes through Magic twice.

## Trim table outside one code of a die's pick
- Symptom: the CI run of commit 17b5ac3 failed row trim_confirmed at fs, die 2: the table's code 0 against a pick of code 3 (die 1 picked code 1).
- Cause: with the small cell, the write-worst die's cells set its lowest supply (1.15 V at code 0, 1.10 V from code 1 or 3 up), so the picks left code 0 for the first time. trim/write_table.py took the lower of the two middle picks, which for picks of 1 and 3 is 1, two codes from the second die.
- Fix: the table takes the code nearest to every die's pick (the smallest largest distance, the lower on a tie), 2 for picks of 1 and 3. `make trim` also stopped at the corner whose row missed, before its last step, because signoff sim ends with a failing status there; it now reads every corner's picks whatever that status, and trim/write_table.py still fails on a run without a pick. The table was rewritten from that `make trim` run's picks.

## Column and array reads checked against a word line held high
- Symptom: with the replica read, the column_rw and array_rw posts stopped with "cycle 0: v(wl0) is not 1 in the access".
- Cause: the posts refused any run whose addressed word line was not high halfway through every high phase, and SAE now ends a read's word line about 1 ns after CLK.
- Fix: in reads the post asks for a word-line pulse in the high phase that is over by its middle; writes keep the old check.

## Replica bench lost its first code's figures
- Symptom: the first replica bench stopped with `RHS "(rep0 - dwl0)*1e9" invalid`.
- Cause: each `tran` makes a new plot, and the measures of the code-0 run stay in the old one.
- Fix: the code-0 delay is carried in a control variable across the second run.

## Trim bench without the replica's subcircuit
- Symptom: every trim run stopped in its periphery deck with "unknown subckt: xrep ... replica".
- Cause: the extracted array is flat, so the replica's subcircuit reached the bench's netlist only through the array's schematic, which the extraction replaces.
- Fix: the replica is listed as a schematic cell of the macro's configuration, as the decoder and the read timing are.

## Well bias at low supply
- Symptom: at fs, 0 C and code 7 the well sat at 78.6 mV at 0.9 V and 14.2 mV at 0.8 V against 161.5 and 143.6 mV, and the well bench at 0.9 V gave a step error of 82.9 mV at fs and 77.1 mV at tt.
- Cause: a probe of the ladder top, tap 7, the tree's inner nodes and VPW at fs, 0 C showed the tree passing tap 7 to VPW within 20 uV and the ladder dividing exactly, while the header at L 0.35, near its threshold with 0.9 V of gate drive, held the ladder top 0.46 V below VDD. With the header mended, the tree's 2 um nfets still left VPW 12 mV short 6 us after a change to code 7, which the bench's operating points could not see.
- Fix: header at W 32, L 0.25 and a tree of 8 um nfets without pfets, and the well bench also reads VPW 5 us after a change from code 0 to 7. The step error at 0.9 V is at most 3.5 mV at every corner (schematic runs of the well bench with `--at vdd=0.9`), and code 0 draws 0.056 nA at ff instead of 0.13 nA.

## Model passing a step that the transistors fail
- Symptom: with the whole-macro read at the pick's lowest supply, the trim bench at tt stopped with "Q0 does not switch before CLK falls or the run ends": the model had passed die 1 at 0.95 V and code 7 with an access of 24.99 ns, and the macro's read took 29.5 ns. At ss the same optimism let die 1 pick code 6, six codes from die 2's pick, which no table code can follow.
- Cause: the macro read stopped 25 ns after the first CLK edge, before the bench's 35 ns high phase, and the model's access was short. Its replica was the schematic without the drawn bitline's metal, and it takes SAE to Q from one column, where the sixteen amplifiers of the macro spread by about 3 ns at 0.95 V.
- Fix: the macro read runs to the end of the high phase, the trim periphery deck gives the replica the extracted bitline's metal, and the tester passes a step only with the model's access 15 % inside the high phase. `make trim` then gave picks within one code of the table at every corner, and every whole-macro read at a pick's lowest supply ended inside the high phase. That read takes minutes near 0.95 V, so CI leaves it to `make trim`.
