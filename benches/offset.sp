sense amplifier offset: binary search on the bitline differential, from both latch states and repeated
.include spice/column.sp

* SUPPLY AND CONTROLS
* SAE fires the first read at 1.4 ns and falls at 2.9 ns, and the column's own precharge restores both
* bitlines until 7.9 ns. SAE stays low for 6.4 ns before the trial read at 9.3 ns, because on the
* extracted column the StrongARM's precharge needs about 6 ns at ss to clear the last decision: 4.4 ns
* left 0.5 mV of hysteresis, and 5.4 ns up to 0.15 mV. Q is read 4.5 ns after the trial. A trial
* 0.04 mV from the trip point decides in up to 3.9 ns (extracted, ss and fs), and one still undecided
* keeps the preset state, which moves its pass by one step at most.
vdd vdd 0 {vdd}
vsae_in sae_in 0 pwl(0 0 1.3n 0 1.4n {vdd} 2.8n {vdd} 2.9n 0 9.3n 0 9.4n {vdd})
xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* COLUMN
* Word lines off, no write, well at 0 V
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 0 sae 0 q vdd 0 0 column

* READ CURRENTS
* Bench currents stand in for a cell on the floating bitlines, switched by windows with 0.1 ns edges.
* The first read draws 10 uA for 0.9 ns, about 250 mV on the extracted column, from BLB when preset
* is positive (Q set high) and from BL when negative. The trial draws 4.5 uA from each bitline for
* 1.1 ns, split by the searched current, and ends as SAE starts to rise, so the amplifier fires on
* floating bitlines and its kickback stays on them.
vpreset preset 0 dc 10
vsplit split 0 dc 0
vset_window set_window 0 pwl(0 0 0.3n 0 0.4n 1 1.2n 1 1.3n 0)
vread_window read_window 0 pwl(0 0 8.1n 0 8.2n 1 9.2n 1 9.3n 0)
bbl xcol.bl 0 i = 1u*(max(-v(preset), 0)*v(set_window) + (4.5 - v(split)*1.2/1024)*v(read_window))
bblb xcol.blb 0 i = 1u*(max(v(preset), 0)*v(set_window) + (4.5 + v(split)*1.2/1024)*v(read_window))

* OUTPUT LOAD
xload q 0 0 vdd vdd q_b sky130_fd_sc_hd__inv_1
cq q 0 10f

* PRECHARGE
* Mismatch is drawn in instance order, so moving this buffer ahead of the column would give every
* sample a different column. The SAE buffer above already comes first, so a sample's column here
* is not the same draw as column 0 of the same sample in other decks.
vpre_in pre_in 0 pwl(0 0 0.1n 0 0.2n {vdd} 2.9n {vdd} 3n 0 7.8n 0 7.9n {vdd})
xbpre pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2

.control
save q vdd sae xcol.bl xcol.blb

* The operating point comes from a short transient alone. The idle cells and the SR latch sit at
* their metastable points, where gmin and source stepping fail slowly, and the first read sets the latch anyway.
optran 0 0 0 100p 2n 0

* SEARCH
* The split current is searched, but every trial measures V(BL) - V(BLB) where SAE crosses half the
* supply, and the offset is the mean of the differentials measured at the two ends of the final
* bracket. A positive offset favours reading 0. Pass 0 starts each trial from Q high, pass 1 from
* Q low, and pass 2 repeats pass 0. The split is moved by alter only, because reset would draw new mismatch.
* The split runs from -1024 to 1024 in units of 2.4 uA/1024, so 11 halvings stay on whole numbers.
* The window covers +-64 mV on up to 41 fF of differential load. One unit moves the differential by
* 0.075 to 0.078 mV on the extracted column, and by 0.18 to 0.19 mV on the schematic one, whose
* bitlines carry less capacitance as they fall.
* Each pass first searches a narrow bracket: pass 0 from -256 to 256 in 9 halvings (19 mV, about
* 2.5 sigma, on the extracted column), and passes 1 and 2 from 8 units below to 8 units above the low
* end of pass 0's final bracket in 4. The ends of a bracket are never tried, so a pass that finishes
* on an end of its narrow bracket is searched again over the whole window. After a clipped pass 0
* the other two passes search the whole window at once.
* A vector made after a transient goes with that transient's plot, so those that must outlive one are made here.
let pass = 0
let step = 0
let middle = 0
let halvings = 0
let start_low = 0
let start_high = 0
let narrow = 0
let searching = 0
while pass < 3
  if pass = 1
    alter vpreset dc = -10
  else
    alter vpreset dc = 10
  end

  * Narrow bracket
  let start_low = -256
  let start_high = 256
  let halvings = 9
  let narrow = 1
  if pass > 0
    let start_low = $first_low - 8
    let start_high = $first_low + 8
    let halvings = 4
    let narrow = ($first_clipped = 0) and (start_low >= -1024) and (start_high <= 1024)
  end

  let searching = 1
  while searching
    if narrow = 0
      let start_low = -1024
      let start_high = 1024
      let halvings = 11
    end
    set low = "$&start_low"
    set high = "$&start_high"
    set low_mv = 0
    set high_mv = 0
    let step = 0
    while step < halvings
      let middle = ($low + $high)/2
      alter vsplit dc = $&middle

      * A 20 ps step limit keeps the trip point within 0.15 mV of a 5 ps run at ff, where the error is largest.
      tran 10p 13.8n 0 20p

      * Differential at the SAE edge
      let level = v(vdd)[0]/2
      let waiting = (time gt 5n) and (v(sae) lt level)
      let settled = time le 5n
      let edge = floor(mean(waiting)*length(waiting) + mean(settled)*length(settled) - 0.5)
      let fraction = (level - v(sae)[edge])/(v(sae)[edge + 1] - v(sae)[edge])
      let before = v(xcol.bl)[edge] - v(xcol.blb)[edge]
      let after = v(xcol.bl)[edge + 1] - v(xcol.blb)[edge + 1]
      let differential = 1000*(before + fraction*(after - before))

      let last = length(v(q)) - 1
      if v(q)[last] > v(vdd)[last]/2
        set high = "$&middle"
        set high_mv = "$&differential"
      else
        set low = "$&middle"
        set low_mv = "$&differential"
      end
      let step = step + 1
    end

    let searching = 0
    if narrow
      if ($low <= start_low) or ($high >= start_high)
        let narrow = 0
        let searching = 1
      end
    end
  end

  * The offset is rounded to 0.01 mV, well under one step, so that two passes ending in the same
  * bracket agree exactly and do not differ by the microvolts that the precharge leaves.
  let found = floor(50*($low_mv + $high_mv) + 0.5)/100

  * A search that never left one end of the bracket has no offset inside it.
  let clipped = 0
  if $high >= 1024
    let clipped = 1
  end
  if $low <= -1024
    let clipped = 1
  end
  if pass = 0
    set first = "$&found"
    set first_clipped = "$&clipped"
    set first_low = "$low"
  end
  if pass = 1
    set second = "$&found"
    set second_clipped = "$&clipped"
  end
  if pass = 2
    set third = "$&found"
    set third_clipped = "$&clipped"
  end
  let pass = pass + 1
end

* FIGURES
* A clipped search prints 999 for the offset and for the repeat. The repeat row holds every sample,
* so it fails even if every sample clips and the sigma of the offsets comes out as zero.
let offset_mv = ($first + $second)/2
let offset_repeat_mv = abs($third - $first)
let offset_hysteresis_mv = abs($second - $first)
let offset_clipped = $first_clipped + $second_clipped + $third_clipped
if offset_clipped > 0
  let offset_mv = 999
  let offset_repeat_mv = 999
end
echo "offset_mv = $&offset_mv"
echo "offset_repeat_mv = $&offset_repeat_mv"
echo "offset_hysteresis_mv = $&offset_hysteresis_mv"
echo "offset_clipped = $&offset_clipped"
.endc

.end
