replica bench: dummy word line to the replica's trip at codes 0 and 7
.include spice/decoder.sp
.include spice/replica.sp
.include spice/read_timing.sp
.include spice/well_bias.sp
.param code = 0

* SUPPLIES
vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* READ CYCLE
* One read of word 0; the well is solved at each code by the operating point.
vclk clk_source 0 pwl(0 0 1n 0 1.1n {vdd})
xbufclk clk_source 0 0 bench bench clk sky130_fd_sc_hd__buf_2
vwe we 0 0
xdec 0 0 0 0 clk we sae wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vdd 0 decoder
xtiming clk we rep sae vdd 0 read_timing

* REPLICA AND WELL
xrep dwl pre_n rep vdd 0 vpw replica
vcode0 code0_in 0 {vdd*(code - 2*floor(code/2))}
vcode1 code1_in 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2_in 0 {vdd*floor(code/4)}
xbcode0 code0_in 0 0 bench bench code0 sky130_fd_sc_hd__buf_2
xbcode1 code1_in 0 0 bench bench code1 sky130_fd_sc_hd__buf_2
xbcode2 code2_in 0 0 bench bench code2 sky130_fd_sc_hd__buf_2
xwell code0 code1 code2 vpw vdd 0 well_bias

.control
save dwl rep vpw
alterparam code = 0
reset
tran 5p 4n 0 20p
let half = v(vdd)[0]/2
meas tran dwl0 when v(dwl)=half rise=1
meas tran rep0 when v(rep)=half rise=1
let replica = (rep0 - dwl0)*1e9
let vpw_mv = v(vpw)[0]*1000
set code0_ns = "$&replica"
set vpw0_mv = "$&vpw_mv"

* The plot of each run holds its own measures, so the figures are carried in variables.
alterparam code = 7
reset
tran 5p 4n 0 20p
let half = v(vdd)[0]/2
meas tran dwl7 when v(dwl)=half rise=1
meas tran rep7 when v(rep)=half rise=1
let replica = (rep7 - dwl7)*1e9
let vpw_mv = v(vpw)[0]*1000
let ratio = replica/$code0_ns
echo "replica_code0_ns = $code0_ns"
echo "replica_code7_ns = $&replica"
echo "replica_ratio = $&ratio"
echo "vpw_code0_mv = $vpw0_mv"
echo "vpw_code7_mv = $&vpw_mv"
.endc
.end
