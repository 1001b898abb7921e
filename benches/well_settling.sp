well settling bench: well bias after power-up at code 7 and code changes 7 to 0, 0 to 7 and 7 to 3, loaded by the 16-column array
.include spice/column.sp
.include spice/well_bias.sp

* TIMING
* The supplies ramp in 100 ns, near enough a step that a slower ramp can only shorten the
* power-up figure. Code 7 is held 6 us, over six time constants at ss, so each span ends
* within a millivolt of its final level.
.param ramp = 100n edge = 100p
.param to_zero = 6u to_seven = 7u to_three = 13u stop = 16u
.csparam supply = {vdd}
.csparam ramp = {ramp}
.csparam to_zero = {to_zero}
.csparam to_seven = {to_seven}
.csparam to_three = {to_three}
.csparam stop = {stop}

* SUPPLIES
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vbench bench 0 pwl(0 0 {ramp} {vdd})

* TRIM CODE
* Codes 7, 0, 7 and 3, with the pins up from power-on
vcode0 code0_source 0 pwl(0 0 {ramp} {vdd} {to_zero} {vdd} {to_zero+edge} 0
+ {to_seven} 0 {to_seven+edge} {vdd})
vcode1 code1_source 0 pwl(0 0 {ramp} {vdd} {to_zero} {vdd} {to_zero+edge} 0
+ {to_seven} 0 {to_seven+edge} {vdd})
vcode2 code2_source 0 pwl(0 0 {ramp} {vdd} {to_zero} {vdd} {to_zero+edge} 0
+ {to_seven} 0 {to_seven+edge} {vdd} {to_three} {vdd} {to_three+edge} 0)
xbufcode0 code0_source 0 0 bench bench code0 sky130_fd_sc_hd__buf_2
xbufcode1 code1_source 0 0 bench bench code1 sky130_fd_sc_hd__buf_2
xbufcode2 code2_source 0 0 bench bench code2 sky130_fd_sc_hd__buf_2

* WELL BIAS
xwell code0 code1 code2 vpw vdd 0 well_bias

* ARRAY
* Idle: word lines, PRE_N, CLK and WE low, so the bitlines follow VDD
xcol0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q0 vdd 0 vpw column
xcol1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q1 vdd 0 vpw column
xcol2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q2 vdd 0 vpw column
xcol3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q3 vdd 0 vpw column
xcol4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q4 vdd 0 vpw column
xcol5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q5 vdd 0 vpw column
xcol6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q6 vdd 0 vpw column
xcol7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q7 vdd 0 vpw column
xcol8 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q8 vdd 0 vpw column
xcol9 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q9 vdd 0 vpw column
xcol10 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q10 vdd 0 vpw column
xcol11 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q11 vdd 0 vpw column
xcol12 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q12 vdd 0 vpw column
xcol13 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q13 vdd 0 vpw column
xcol14 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q14 vdd 0 vpw column
xcol15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q15 vdd 0 vpw column

.control
save vpw
tran 1n $&stop 0 5n
set wr_singlescale
set wr_vecnames
wrdata well.txt v(vpw)

* SETTLING
* The last time point outside half a step of the level that each code's span ends at, from
* the code change, or from the end of the supply ramp at power-up. The maximum step of 5 ns
* bounds the error of each figure.
let half_step = supply/78
compose starts values $&ramp $&to_zero $&to_seven $&to_three
compose ends values $&to_zero $&to_seven $&to_three $&stop
set index = 0
foreach change power_up 7_to_0 0_to_7 7_to_3
  let from_time = starts[$index]
  let to_time = ends[$index]
  let probe = to_time - 10e-9
  meas tran vpw_after_$change find v(vpw) at=$&probe
  let final = vpw_after_$change
  let outside = (time gt from_time) * (time lt to_time) * (abs(v(vpw) - final) gt half_step)
  let settled = (vecmax(time*outside) - from_time)*1e6
  echo "settle_{$change}_us = $&settled"
  let next = $index + 1
  set index = "$&next"
end
.endc

.end
