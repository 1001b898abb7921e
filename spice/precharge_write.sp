.subckt precharge_write bl blb pre_n clk we d vdd vss

* PRECHARGE AND EQUALISER
* 0.42 um restores 25 fF of bitline in well under the 25 ns low phase and keeps PRE_N light
xpbl bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpblb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpeq bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* DATA INVERTER
* L 0.18 because this pfet sits off in standby whenever D is high, and the kit's pfet leaks
* 30 nA/um at L 0.15 against 0.64 nA/um at L 0.18 (ff, 1.95 V, 70 C)
xpdb db d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42
xndb db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* WRITE PULL-DOWNS
* CLK sits on top of each stack so the driver lets go the moment CLK falls.
* 1 um per device pulls the bitline through the 3-stack well past the cell trip point.
xnclk0 bl clk s0 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnwe0 s0 we t0 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnd0 t0 db vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnclk1 blb clk s1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnwe1 s1 we t1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnd1 t1 d vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends precharge_write
