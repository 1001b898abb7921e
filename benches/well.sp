well bench: well bias at codes 0 to 7, loaded by the 16-column array
.include spice/column.sp
.include spice/well_bias.sp

* SUPPLIES
* The well bias has its own source, so its current is read apart from the array and buffers.
vdd vdd 0 {vdd}
vdd_well vdd_well 0 {vdd}
vbench bench 0 {vdd}

* TRIM CODE
* The control block steps the DC levels through codes 0 to 7 for the operating points. The
* transient starts at code 0 and changes to code 7 at once.
vcode0 code0_source 0 dc 0 pulse(0 {vdd} 0 100p 100p 1 2)
vcode1 code1_source 0 dc 0 pulse(0 {vdd} 0 100p 100p 1 2)
vcode2 code2_source 0 dc 0 pulse(0 {vdd} 0 100p 100p 1 2)
xbufcode0 code0_source 0 0 bench bench code0 sky130_fd_sc_hd__buf_2
xbufcode1 code1_source 0 0 bench bench code1 sky130_fd_sc_hd__buf_2
xbufcode2 code2_source 0 0 bench bench code2 sky130_fd_sc_hd__buf_2

* WELL BIAS
xwell code0 code1 code2 vpw vdd_well 0 well_bias
vforward vpw vpw_array 0

* ARRAY
* Idle: word lines off, CLK and WE low, so PRE_N is low and the bitlines sit at VDD.
xcol0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q0 vdd 0 vpw_array column
xcol1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q1 vdd 0 vpw_array column
xcol2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q2 vdd 0 vpw_array column
xcol3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q3 vdd 0 vpw_array column
xcol4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q4 vdd 0 vpw_array column
xcol5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q5 vdd 0 vpw_array column
xcol6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q6 vdd 0 vpw_array column
xcol7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q7 vdd 0 vpw_array column
xcol8 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q8 vdd 0 vpw_array column
xcol9 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q9 vdd 0 vpw_array column
xcol10 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q10 vdd 0 vpw_array column
xcol11 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q11 vdd 0 vpw_array column
xcol12 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q12 vdd 0 vpw_array column
xcol13 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q13 vdd 0 vpw_array column
xcol14 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q14 vdd 0 vpw_array column
xcol15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q15 vdd 0 vpw_array column

* CELL STATES
* Every cell holds 0. Without a nodeset the operating point can leave the symmetric cells
* at their metastable point, with no node near 0 V to forward-bias.
.nodeset v(xcol0.xcell0.q)=0 v(xcol0.xcell1.q)=0 v(xcol0.xcell2.q)=0 v(xcol0.xcell3.q)=0 v(xcol0.xcell4.q)=0 v(xcol0.xcell5.q)=0 v(xcol0.xcell6.q)=0 v(xcol0.xcell7.q)=0
+ v(xcol0.xcell8.q)=0 v(xcol0.xcell9.q)=0 v(xcol0.xcell10.q)=0 v(xcol0.xcell11.q)=0 v(xcol0.xcell12.q)=0 v(xcol0.xcell13.q)=0 v(xcol0.xcell14.q)=0 v(xcol0.xcell15.q)=0
.nodeset v(xcol1.xcell0.q)=0 v(xcol1.xcell1.q)=0 v(xcol1.xcell2.q)=0 v(xcol1.xcell3.q)=0 v(xcol1.xcell4.q)=0 v(xcol1.xcell5.q)=0 v(xcol1.xcell6.q)=0 v(xcol1.xcell7.q)=0
+ v(xcol1.xcell8.q)=0 v(xcol1.xcell9.q)=0 v(xcol1.xcell10.q)=0 v(xcol1.xcell11.q)=0 v(xcol1.xcell12.q)=0 v(xcol1.xcell13.q)=0 v(xcol1.xcell14.q)=0 v(xcol1.xcell15.q)=0
.nodeset v(xcol2.xcell0.q)=0 v(xcol2.xcell1.q)=0 v(xcol2.xcell2.q)=0 v(xcol2.xcell3.q)=0 v(xcol2.xcell4.q)=0 v(xcol2.xcell5.q)=0 v(xcol2.xcell6.q)=0 v(xcol2.xcell7.q)=0
+ v(xcol2.xcell8.q)=0 v(xcol2.xcell9.q)=0 v(xcol2.xcell10.q)=0 v(xcol2.xcell11.q)=0 v(xcol2.xcell12.q)=0 v(xcol2.xcell13.q)=0 v(xcol2.xcell14.q)=0 v(xcol2.xcell15.q)=0
.nodeset v(xcol3.xcell0.q)=0 v(xcol3.xcell1.q)=0 v(xcol3.xcell2.q)=0 v(xcol3.xcell3.q)=0 v(xcol3.xcell4.q)=0 v(xcol3.xcell5.q)=0 v(xcol3.xcell6.q)=0 v(xcol3.xcell7.q)=0
+ v(xcol3.xcell8.q)=0 v(xcol3.xcell9.q)=0 v(xcol3.xcell10.q)=0 v(xcol3.xcell11.q)=0 v(xcol3.xcell12.q)=0 v(xcol3.xcell13.q)=0 v(xcol3.xcell14.q)=0 v(xcol3.xcell15.q)=0
.nodeset v(xcol4.xcell0.q)=0 v(xcol4.xcell1.q)=0 v(xcol4.xcell2.q)=0 v(xcol4.xcell3.q)=0 v(xcol4.xcell4.q)=0 v(xcol4.xcell5.q)=0 v(xcol4.xcell6.q)=0 v(xcol4.xcell7.q)=0
+ v(xcol4.xcell8.q)=0 v(xcol4.xcell9.q)=0 v(xcol4.xcell10.q)=0 v(xcol4.xcell11.q)=0 v(xcol4.xcell12.q)=0 v(xcol4.xcell13.q)=0 v(xcol4.xcell14.q)=0 v(xcol4.xcell15.q)=0
.nodeset v(xcol5.xcell0.q)=0 v(xcol5.xcell1.q)=0 v(xcol5.xcell2.q)=0 v(xcol5.xcell3.q)=0 v(xcol5.xcell4.q)=0 v(xcol5.xcell5.q)=0 v(xcol5.xcell6.q)=0 v(xcol5.xcell7.q)=0
+ v(xcol5.xcell8.q)=0 v(xcol5.xcell9.q)=0 v(xcol5.xcell10.q)=0 v(xcol5.xcell11.q)=0 v(xcol5.xcell12.q)=0 v(xcol5.xcell13.q)=0 v(xcol5.xcell14.q)=0 v(xcol5.xcell15.q)=0
.nodeset v(xcol6.xcell0.q)=0 v(xcol6.xcell1.q)=0 v(xcol6.xcell2.q)=0 v(xcol6.xcell3.q)=0 v(xcol6.xcell4.q)=0 v(xcol6.xcell5.q)=0 v(xcol6.xcell6.q)=0 v(xcol6.xcell7.q)=0
+ v(xcol6.xcell8.q)=0 v(xcol6.xcell9.q)=0 v(xcol6.xcell10.q)=0 v(xcol6.xcell11.q)=0 v(xcol6.xcell12.q)=0 v(xcol6.xcell13.q)=0 v(xcol6.xcell14.q)=0 v(xcol6.xcell15.q)=0
.nodeset v(xcol7.xcell0.q)=0 v(xcol7.xcell1.q)=0 v(xcol7.xcell2.q)=0 v(xcol7.xcell3.q)=0 v(xcol7.xcell4.q)=0 v(xcol7.xcell5.q)=0 v(xcol7.xcell6.q)=0 v(xcol7.xcell7.q)=0
+ v(xcol7.xcell8.q)=0 v(xcol7.xcell9.q)=0 v(xcol7.xcell10.q)=0 v(xcol7.xcell11.q)=0 v(xcol7.xcell12.q)=0 v(xcol7.xcell13.q)=0 v(xcol7.xcell14.q)=0 v(xcol7.xcell15.q)=0
.nodeset v(xcol8.xcell0.q)=0 v(xcol8.xcell1.q)=0 v(xcol8.xcell2.q)=0 v(xcol8.xcell3.q)=0 v(xcol8.xcell4.q)=0 v(xcol8.xcell5.q)=0 v(xcol8.xcell6.q)=0 v(xcol8.xcell7.q)=0
+ v(xcol8.xcell8.q)=0 v(xcol8.xcell9.q)=0 v(xcol8.xcell10.q)=0 v(xcol8.xcell11.q)=0 v(xcol8.xcell12.q)=0 v(xcol8.xcell13.q)=0 v(xcol8.xcell14.q)=0 v(xcol8.xcell15.q)=0
.nodeset v(xcol9.xcell0.q)=0 v(xcol9.xcell1.q)=0 v(xcol9.xcell2.q)=0 v(xcol9.xcell3.q)=0 v(xcol9.xcell4.q)=0 v(xcol9.xcell5.q)=0 v(xcol9.xcell6.q)=0 v(xcol9.xcell7.q)=0
+ v(xcol9.xcell8.q)=0 v(xcol9.xcell9.q)=0 v(xcol9.xcell10.q)=0 v(xcol9.xcell11.q)=0 v(xcol9.xcell12.q)=0 v(xcol9.xcell13.q)=0 v(xcol9.xcell14.q)=0 v(xcol9.xcell15.q)=0
.nodeset v(xcol10.xcell0.q)=0 v(xcol10.xcell1.q)=0 v(xcol10.xcell2.q)=0 v(xcol10.xcell3.q)=0 v(xcol10.xcell4.q)=0 v(xcol10.xcell5.q)=0 v(xcol10.xcell6.q)=0 v(xcol10.xcell7.q)=0
+ v(xcol10.xcell8.q)=0 v(xcol10.xcell9.q)=0 v(xcol10.xcell10.q)=0 v(xcol10.xcell11.q)=0 v(xcol10.xcell12.q)=0 v(xcol10.xcell13.q)=0 v(xcol10.xcell14.q)=0 v(xcol10.xcell15.q)=0
.nodeset v(xcol11.xcell0.q)=0 v(xcol11.xcell1.q)=0 v(xcol11.xcell2.q)=0 v(xcol11.xcell3.q)=0 v(xcol11.xcell4.q)=0 v(xcol11.xcell5.q)=0 v(xcol11.xcell6.q)=0 v(xcol11.xcell7.q)=0
+ v(xcol11.xcell8.q)=0 v(xcol11.xcell9.q)=0 v(xcol11.xcell10.q)=0 v(xcol11.xcell11.q)=0 v(xcol11.xcell12.q)=0 v(xcol11.xcell13.q)=0 v(xcol11.xcell14.q)=0 v(xcol11.xcell15.q)=0
.nodeset v(xcol12.xcell0.q)=0 v(xcol12.xcell1.q)=0 v(xcol12.xcell2.q)=0 v(xcol12.xcell3.q)=0 v(xcol12.xcell4.q)=0 v(xcol12.xcell5.q)=0 v(xcol12.xcell6.q)=0 v(xcol12.xcell7.q)=0
+ v(xcol12.xcell8.q)=0 v(xcol12.xcell9.q)=0 v(xcol12.xcell10.q)=0 v(xcol12.xcell11.q)=0 v(xcol12.xcell12.q)=0 v(xcol12.xcell13.q)=0 v(xcol12.xcell14.q)=0 v(xcol12.xcell15.q)=0
.nodeset v(xcol13.xcell0.q)=0 v(xcol13.xcell1.q)=0 v(xcol13.xcell2.q)=0 v(xcol13.xcell3.q)=0 v(xcol13.xcell4.q)=0 v(xcol13.xcell5.q)=0 v(xcol13.xcell6.q)=0 v(xcol13.xcell7.q)=0
+ v(xcol13.xcell8.q)=0 v(xcol13.xcell9.q)=0 v(xcol13.xcell10.q)=0 v(xcol13.xcell11.q)=0 v(xcol13.xcell12.q)=0 v(xcol13.xcell13.q)=0 v(xcol13.xcell14.q)=0 v(xcol13.xcell15.q)=0
.nodeset v(xcol14.xcell0.q)=0 v(xcol14.xcell1.q)=0 v(xcol14.xcell2.q)=0 v(xcol14.xcell3.q)=0 v(xcol14.xcell4.q)=0 v(xcol14.xcell5.q)=0 v(xcol14.xcell6.q)=0 v(xcol14.xcell7.q)=0
+ v(xcol14.xcell8.q)=0 v(xcol14.xcell9.q)=0 v(xcol14.xcell10.q)=0 v(xcol14.xcell11.q)=0 v(xcol14.xcell12.q)=0 v(xcol14.xcell13.q)=0 v(xcol14.xcell14.q)=0 v(xcol14.xcell15.q)=0
.nodeset v(xcol15.xcell0.q)=0 v(xcol15.xcell1.q)=0 v(xcol15.xcell2.q)=0 v(xcol15.xcell3.q)=0 v(xcol15.xcell4.q)=0 v(xcol15.xcell5.q)=0 v(xcol15.xcell6.q)=0 v(xcol15.xcell7.q)=0
+ v(xcol15.xcell8.q)=0 v(xcol15.xcell9.q)=0 v(xcol15.xcell10.q)=0 v(xcol15.xcell11.q)=0 v(xcol15.xcell12.q)=0 v(xcol15.xcell13.q)=0 v(xcol15.xcell14.q)=0 v(xcol15.xcell15.q)=0

* KLU solves these operating points about 2.5 times faster than the default solver.
.option klu

.control
save vpw vdd i(vdd_well) i(vforward)
let supply = @vdd[dc]
set worst = 0
let code = 0
while code < 8
  let level = supply*(code - 2*floor(code/2))
  alter vcode0 dc = $&level
  let level = supply*(floor(code/2) - 2*floor(code/4))
  alter vcode1 dc = $&level
  let level = supply*floor(code/4)
  alter vcode2 dc = $&level
  op

  let vpw_mv = v(vpw)*1000
  let error_mv = abs(vpw_mv - code*v(vdd)/39*1000)
  set index = "$&code"
  echo "vpw_code{$index}_mv = $&vpw_mv"
  if error_mv > $worst
    set worst = "$&error_mv"
  end
  if code = 0
    let current = -i(vdd_well)*1e9
    set standby = "$&current"
  end
  if code = 7
    set top = "$&vpw_mv"
    let current = -i(vdd_well)*1e6
    set ladder = "$&current"
    let current = i(vforward)*1e6
    set forward = "$&current"
  end
  let code = code + 1
end

* SETTLING
* The operating points cannot see a slow selector, so the well is also read 5 us after a change
* from code 0 to code 7, the widest step and the weakest gate drive of the tree, and the error
* there counts in the step error.
tran 100n 5u
let last = length(time) - 1
let settled_mv = v(vpw)[last]*1000
let error_mv = abs(settled_mv - 7*v(vdd)[last]/39*1000)
echo "vpw_settled_mv = $&settled_mv"
if error_mv > $worst
  set worst = "$&error_mv"
end

echo "vpw_top_mv = $top"
echo "step_error_mv = $worst"
echo "ladder_ua = $ladder"
echo "well_forward_ua = $forward"
echo "standby_na = $standby"
.endc

.end
