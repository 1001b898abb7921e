sense amplifier offset: binary search on the bitline differential, from both latch states and repeated
.include spice/column.sp

* SUPPLY AND CONTROLS
* A first read at 0.5 ns sets the SR latch to a known state. SAE then stays low for 4.4 ns, long enough
* for the StrongARM's precharge at ss, and the trial read starts at 6 ns. Q is read 3.5 ns later, which
* leaves more than 1 ns beyond the slowest decision met within 0.1 mV of the trip point.
vdd vdd 0 {vdd}
vsae_in sae_in 0 pwl(0 0 0.5n 0 0.6n {vdd} 1.5n {vdd} 1.6n 0 6n 0 6.1n {vdd})
xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* COLUMN
* Word lines off, precharge off, no write, well at 0 V
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 sae 0 q vdd 0 0 column

* BITLINES
* Both bitlines sit 50 mV under the supply, split by the searched differential.
* For the first read one of them drops by 300 mV more: BLB when preset is positive (Q set high), BL when negative.
vcm cm 0 {vdd-0.05}
vpreset preset 0 dc 0.3
vwindow window 0 pwl(0 1 1.6n 1 2n 0)
bdrop_bl bl_drop cm v = min(v(preset), 0)*v(window)
bdrop_blb blb_drop cm v = -max(v(preset), 0)*v(window)
vbl xcol.bl bl_drop dc 0
vblb xcol.blb blb_drop dc 0

* OUTPUT LOAD
xload q 0 0 vdd vdd q_b sky130_fd_sc_hd__inv_1
cq q 0 10f

.control
save q vdd

* The operating point comes from a short transient alone. The idle cells and the SR latch sit at
* their metastable points, where gmin and source stepping fail slowly, and the first read sets the latch anyway.
optran 0 0 0 100p 2n 0

* SEARCH
* offset_mv is V(BL) - V(BLB) at which Q turns high, so a positive offset favours reading 0.
* Pass 0 starts each trial from Q high, pass 1 from Q low, and pass 2 repeats pass 0.
* The differential is moved by alter only, because reset would draw new mismatch.
let pass = 0
while pass < 3
  if pass = 1
    alter vpreset dc = -0.3
  else
    alter vpreset dc = 0.3
  end
  set low = -64
  set high = 64
  let step = 0
  while step < 10
    let middle = ($low + $high)/2
    let half = middle/2000
    alter vbl dc = $&half
    let minus_half = -half
    alter vblb dc = $&minus_half
    tran 10p 9.5n
    let last = length(v(q)) - 1
    if v(q)[last] > v(vdd)[last]/2
      set high = "$&middle"
    else
      set low = "$&middle"
    end
    let step = step + 1
  end

  * A search that never left one end of the bracket has no offset inside it.
  let found = ($low + $high)/2
  let clipped = 0
  if $high >= 64
    let clipped = 1
  end
  if $low <= -64
    let clipped = 1
  end
  if pass = 0
    set first = "$&found"
    set first_clipped = "$&clipped"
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
