array_rw bench: the array writes a checkerboard and its inverse into two words and reads them back at 20 MHz
.include spice/array.sp
.include spice/decoder.sp
.include spice/read_timing.sp
.include spice/well_bias.sp
.include trim/codes.spice

* SUPPLIES
vsupply supply 0 {vdd}
rsupply supply vdd 1
vbench bench 0 {vdd}

* CLOCK AND CONTROLS
* Cycle 0 reads word 0 only to set the output latches. Then word 0 is written 0x5555 and word 15
* 0xAAAA, both are read back, and the same is done with the data inverted.
vclk clk_source 0 pwl(0 0 10n 0 10.1n {vdd} 35n {vdd} 35.1n 0 60n 0 60.1n {vdd} 85n {vdd} 85.1n 0
+ 110n 0 110.1n {vdd} 135n {vdd} 135.1n 0 160n 0 160.1n {vdd} 185n {vdd} 185.1n 0
+ 210n 0 210.1n {vdd} 235n {vdd} 235.1n 0 260n 0 260.1n {vdd} 285n {vdd} 285.1n 0
+ 310n 0 310.1n {vdd} 335n {vdd} 335.1n 0 360n 0 360.1n {vdd} 385n {vdd} 385.1n 0
+ 410n 0 410.1n {vdd} 435n {vdd} 435.1n 0)
xbufclk clk_source 0 0 bench bench clk sky130_fd_sc_hd__buf_2
vwe we_source 0 pwl(0 0 35n 0 35.1n {vdd} 135n {vdd} 135.1n 0 235n 0 235.1n {vdd} 335n {vdd} 335.1n 0)
xbufwe we_source 0 0 bench bench we sky130_fd_sc_hd__buf_2

* DATA
* The even bits share one source and the odd bits another, each bit with a buffer of its own.
vdeven deven_source 0 pwl(0 {vdd} 86n {vdd} 86.1n 0 286n 0 286.1n {vdd})
vdodd dodd_source 0 pwl(0 0 86n 0 86.1n {vdd} 286n {vdd} 286.1n 0)
xbufd0 deven_source 0 0 bench bench d0 sky130_fd_sc_hd__buf_2
xbufd1 dodd_source 0 0 bench bench d1 sky130_fd_sc_hd__buf_2
xbufd2 deven_source 0 0 bench bench d2 sky130_fd_sc_hd__buf_2
xbufd3 dodd_source 0 0 bench bench d3 sky130_fd_sc_hd__buf_2
xbufd4 deven_source 0 0 bench bench d4 sky130_fd_sc_hd__buf_2
xbufd5 dodd_source 0 0 bench bench d5 sky130_fd_sc_hd__buf_2
xbufd6 deven_source 0 0 bench bench d6 sky130_fd_sc_hd__buf_2
xbufd7 dodd_source 0 0 bench bench d7 sky130_fd_sc_hd__buf_2
xbufd8 deven_source 0 0 bench bench d8 sky130_fd_sc_hd__buf_2
xbufd9 dodd_source 0 0 bench bench d9 sky130_fd_sc_hd__buf_2
xbufd10 deven_source 0 0 bench bench d10 sky130_fd_sc_hd__buf_2
xbufd11 dodd_source 0 0 bench bench d11 sky130_fd_sc_hd__buf_2
xbufd12 deven_source 0 0 bench bench d12 sky130_fd_sc_hd__buf_2
xbufd13 dodd_source 0 0 bench bench d13 sky130_fd_sc_hd__buf_2
xbufd14 deven_source 0 0 bench bench d14 sky130_fd_sc_hd__buf_2
xbufd15 dodd_source 0 0 bench bench d15 sky130_fd_sc_hd__buf_2

* ADDRESS
* Word 15 in cycles 2, 4, 6 and 7, word 0 in the others, changing halfway through the low phase
va a_source 0 pwl(0 0 86n 0 86.1n {vdd} 136n {vdd} 136.1n 0 186n 0 186.1n {vdd} 236n {vdd} 236.1n 0
+ 286n 0 286.1n {vdd} 386n {vdd} 386.1n 0)
xbufa0 a_source 0 0 bench bench a0 sky130_fd_sc_hd__buf_2
xbufa1 a_source 0 0 bench bench a1 sky130_fd_sc_hd__buf_2
xbufa2 a_source 0 0 bench bench a2 sky130_fd_sc_hd__buf_2
xbufa3 a_source 0 0 bench bench a3 sky130_fd_sc_hd__buf_2

* ROW DECODER AND READ TIMING
* The macro's own schematics, so that the word lines, PRE_N and SAE have the macro's edges and the
* read's word line ends when the array's replica fires SAE.
xdec a0 a1 a2 a3 clk we sae wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vdd 0 decoder
xtiming clk we rep sae vdd 0 read_timing

* TRIM CODE
vcode0 code0_source 0 {vdd*(code - 2*floor(code/2))}
xbufcode0 code0_source 0 0 bench bench code0 sky130_fd_sc_hd__buf_2
vcode1 code1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
xbufcode1 code1_source 0 0 bench bench code1 sky130_fd_sc_hd__buf_2
vcode2 code2_source 0 {vdd*floor(code/4)}
xbufcode2 code2_source 0 0 bench bench code2 sky130_fd_sc_hd__buf_2

* WELL BIAS
xwell code0 code1 code2 vpw vdd 0 well_bias

* ARRAY
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl
+ pre_n clk we sae rep d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 vpw array

* OUTPUT LOADS
xload0 q0 0 0 bench bench qb0 sky130_fd_sc_hd__inv_1
xload1 q1 0 0 bench bench qb1 sky130_fd_sc_hd__inv_1
xload2 q2 0 0 bench bench qb2 sky130_fd_sc_hd__inv_1
xload3 q3 0 0 bench bench qb3 sky130_fd_sc_hd__inv_1
xload4 q4 0 0 bench bench qb4 sky130_fd_sc_hd__inv_1
xload5 q5 0 0 bench bench qb5 sky130_fd_sc_hd__inv_1
xload6 q6 0 0 bench bench qb6 sky130_fd_sc_hd__inv_1
xload7 q7 0 0 bench bench qb7 sky130_fd_sc_hd__inv_1
xload8 q8 0 0 bench bench qb8 sky130_fd_sc_hd__inv_1
xload9 q9 0 0 bench bench qb9 sky130_fd_sc_hd__inv_1
xload10 q10 0 0 bench bench qb10 sky130_fd_sc_hd__inv_1
xload11 q11 0 0 bench bench qb11 sky130_fd_sc_hd__inv_1
xload12 q12 0 0 bench bench qb12 sky130_fd_sc_hd__inv_1
xload13 q13 0 0 bench bench qb13 sky130_fd_sc_hd__inv_1
xload14 q14 0 0 bench bench qb14 sky130_fd_sc_hd__inv_1
xload15 q15 0 0 bench bench qb15 sky130_fd_sc_hd__inv_1
cload0 q0 0 10f
cload1 q1 0 10f
cload2 q2 0 10f
cload3 q3 0 10f
cload4 q4 0 10f
cload5 q5 0 10f
cload6 q6 0 10f
cload7 q7 0 10f
cload8 q8 0 10f
cload9 q9 0 10f
cload10 q10 0 10f
cload11 q11 0 10f
cload12 q12 0 10f
cload13 q13 0 10f
cload14 q14 0 10f
cload15 q15 0 10f

.control
save v(supply) v(clk) v(we) v(wl0) v(wl15) v(pre_n) v(sae) v(vpw)
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 1n 460n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata array.txt v(supply) v(clk) v(we) v(wl0) v(wl15) v(pre_n) v(sae) v(vpw) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end