input pin capacitance: charge drawn by each input pin over a 1 ns edge from 0 to VDD
.include spice/remora_well.sp
.include trim/codes.spice

* Each input comes straight from a source, so its current is the pin's own. WE, A0, D0 and CODE0 rise
* in turn while CLK is low, and CLK rises last, as the start of a write.
vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 60n 0 61n {vdd})
vwe we 0 pwl(0 0 10n 0 11n {vdd})
va0 a0 0 pwl(0 0 20n 0 21n {vdd})
vd0 d0 0 pwl(0 0 30n 0 31n {vdd})
vcode0 code0 0 pwl(0 0 40n 0 41n {vdd})

xdut clk we a0 0 0 0 d0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 code0 0 0 vdd 0 remora_well

.control
tran 10p 70n 0 50p
meas tran charge_we integ i(vwe) from=9.5n to=15n
meas tran charge_a0 integ i(va0) from=19.5n to=25n
meas tran charge_d0 integ i(vd0) from=29.5n to=35n
meas tran charge_code0 integ i(vcode0) from=39.5n to=45n
meas tran charge_clk integ i(vclk) from=59.5n to=65n
let level = v(vdd)[0]
let cin_we_ff = -1e15*charge_we/level
let cin_a0_ff = -1e15*charge_a0/level
let cin_d0_ff = -1e15*charge_d0/level
let cin_code0_ff = -1e15*charge_code0/level
let cin_clk_ff = -1e15*charge_clk/level
echo "cin_we_ff = $&cin_we_ff"
echo "cin_a0_ff = $&cin_a0_ff"
echo "cin_d0_ff = $&cin_d0_ff"
echo "cin_code0_ff = $&cin_code0_ff"
echo "cin_clk_ff = $&cin_clk_ff"
.endc
.end
