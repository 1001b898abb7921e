column_rw bench: one column writes and reads back its first and last cells at 20 MHz
.include spice/column.sp
.include spice/decoder.sp
.include spice/replica.sp
.include spice/read_timing.sp
.include spice/well_bias.sp
.include trim/codes.spice

* SUPPLIES
vsupply supply 0 {vdd}
rsupply supply vdd 1
vbench bench 0 {vdd}

* CLOCK AND CONTROLS
* Cycle 0 reads cell 0 only to set the output latch. Then cell 0 is written 0 and cell 15
* written 1, both are read back, and the same is done with the data inverted.
vclk clk_source 0 pwl(0 0 10n 0 10.1n {vdd} 35n {vdd} 35.1n 0 60n 0 60.1n {vdd} 85n {vdd} 85.1n 0
+ 110n 0 110.1n {vdd} 135n {vdd} 135.1n 0 160n 0 160.1n {vdd} 185n {vdd} 185.1n 0
+ 210n 0 210.1n {vdd} 235n {vdd} 235.1n 0 260n 0 260.1n {vdd} 285n {vdd} 285.1n 0
+ 310n 0 310.1n {vdd} 335n {vdd} 335.1n 0 360n 0 360.1n {vdd} 385n {vdd} 385.1n 0
+ 410n 0 410.1n {vdd} 435n {vdd} 435.1n 0)
xbufclk clk_source 0 0 bench bench clk sky130_fd_sc_hd__buf_2
vwe we_source 0 pwl(0 0 35n 0 35.1n {vdd} 135n {vdd} 135.1n 0 235n 0 235.1n {vdd} 335n {vdd} 335.1n 0)
xbufwe we_source 0 0 bench bench we sky130_fd_sc_hd__buf_2
vd d_source 0 pwl(0 0 86n 0 86.1n {vdd} 286n {vdd} 286.1n 0)
xbufd d_source 0 0 bench bench d sky130_fd_sc_hd__buf_2

* ADDRESS
* Word 15 in cycles 2, 4, 6 and 7, word 0 in the others, changing halfway through the low phase
va a_source 0 pwl(0 0 86n 0 86.1n {vdd} 136n {vdd} 136.1n 0 186n 0 186.1n {vdd} 236n {vdd} 236.1n 0
+ 286n 0 286.1n {vdd} 386n {vdd} 386.1n 0)
xbufa0 a_source 0 0 bench bench a0 sky130_fd_sc_hd__buf_2
xbufa1 a_source 0 0 bench bench a1 sky130_fd_sc_hd__buf_2
xbufa2 a_source 0 0 bench bench a2 sky130_fd_sc_hd__buf_2
xbufa3 a_source 0 0 bench bench a3 sky130_fd_sc_hd__buf_2

* ROW DECODER, REPLICA AND READ TIMING
* The macro's own schematics, so that the word lines, PRE_N and SAE have the macro's edges and the
* read's word line ends when SAE fires.
xdec a0 a1 a2 a3 clk we sae wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vdd 0 decoder
xrep dwl pre_n rep vdd 0 vpw replica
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

* COLUMN
xcol wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 pre_n clk we sae d q vdd 0 vpw column

* REST OF THE MACRO
* The shared lines carry the other fifteen columns and the wire of the top, each group of gates
* drawn as one wide device. CLK gets 24 um of nfet against the stacks' 30 um, because a stack's CLK
* gate sits over an open stack in reads, plus the decoder's clock pfets. That gives the macro's CLK edge.
xrestwl0 0 wl0 0 0 sky130_fd_pr__nfet_01v8 w=16.5 l=0.18 as=4.79 ad=4.79 ps=33.58 pd=33.58
cwirewl0 wl0 0 6f
xrestwl15 0 wl15 0 0 sky130_fd_pr__nfet_01v8 w=16.5 l=0.18 as=4.79 ad=4.79 ps=33.58 pd=33.58
cwirewl15 wl15 0 6f
xrestpre vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=18.9 l=0.15 as=5.48 ad=5.48 ps=38.38 pd=38.38
cwirepre pre_n 0 6f
xrestclkn 0 clk 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58
xrestclkp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 as=1.46 ad=1.46 ps=10.66 pd=10.66
cwireclk clk 0 10f
xrestwe 0 we 0 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 as=8.7 ad=8.7 ps=60.58 pd=60.58
cwirewe we 0 10f
xrestsaen 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 as=4.35 ad=4.35 ps=30.58 pd=30.58
xrestsaep vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 as=7.31 ad=7.31 ps=50.98 pd=50.98
cwiresae sae 0 6f

* OUTPUT LOAD
xload q 0 0 bench bench qb sky130_fd_sc_hd__inv_1
cload q 0 10f

.control
save v(supply) v(clk) v(we) v(d) v(wl0) v(wl15) v(pre_n) v(sae) v(q) v(vpw)
tran 1n 460n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata column.txt v(supply) v(clk) v(we) v(d) v(wl0) v(wl15) v(pre_n) v(sae) v(q) v(vpw)
.endc
.end
