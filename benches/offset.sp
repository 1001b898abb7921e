sense amplifier offset: binary search on the bitline differential, run twice
.include spice/column.sp

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vsae_in sae_in 0 pwl(0 0 2n 0 2.1n {vdd})
xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* COLUMN
* Word lines off, precharge off, no write, well at 0 V
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 sae 0 q vdd 0 0 column

* BITLINES
* The forcing sources sit on a common-mode source 50 mV under the supply.
vcm cm 0 {vdd-0.05}
vbl xcol.bl cm dc 0
vblb xcol.blb cm dc 0

* OUTPUT LOAD
xload q 0 0 vdd vdd q_b sky130_fd_sc_hd__inv_1
cq q 0 10f

.control
save q vdd

* Each step runs SAE low then high from a fresh operating point, so the latch decides anew.
* The differential is moved by alter only, because reset would draw new mismatch.
let pass = 0
while pass < 2
  set low = -64
  set high = 64
  let step = 0
  while step < 10
    let middle = ($low + $high)/2
    let half = middle/2000
    alter vbl dc = $&half
    let minus_half = -half
    alter vblb dc = $&minus_half
    tran 10p 5n
    meas tran q_end find v(q) at=5n
    meas tran vdd_end find v(vdd) at=5n
    if q_end > vdd_end/2
      set high = "$&middle"
    else
      set low = "$&middle"
    end
    let step = step + 1
  end
  let found = ($low + $high)/2
  if pass = 0
    set first = "$&found"
  else
    set second = "$&found"
  end
  let pass = pass + 1
end

let offset_mv = $first
let offset_repeat_mv = abs($first - $second)
echo "offset_mv = $&offset_mv"
echo "offset_repeat_mv = $&offset_repeat_mv"
.endc

.end
