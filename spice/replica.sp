.subckt replica_cell bl blb wl vdd vss vpw
* the bitcell's devices with QB strapped to VDD, so Q holds 0 from power-up
xpg1 bl wl q vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.09075 ad=0.0588 ps=0.925 pd=0.7
xpg2 blb wl vdd vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.09075 ad=0.0588 ps=0.925 pd=0.7
xpd1 q vdd vss vpw sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 as=0.084 ad=0.09075 ps=0.88 pd=0.925
xpd2 vdd q vss vpw sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 as=0.084 ad=0.09075 ps=0.88 pd=0.925
xpu1 q vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.0588 ad=0.1113 ps=0.7 pd=1.37
xpu2 vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.0588 ad=0.1113 ps=0.7 pd=1.37
.ends replica_cell

.subckt replica dwl pre_n rep vdd vss vpw

* CELLS
* Rows 0 and 1 sit on the dummy word line. Two cells rather than four keep more of the SAE delay
* in the cells' own current at low supply, for 0.04 ns more access at ss. The rest are held off and
* load the bitline as a real column's unselected cells do.
xcell0 rbl vdd dwl vdd vss vpw replica_cell
xcell1 rbl vdd dwl vdd vss vpw replica_cell
xcell2 rbl vdd vss vdd vss vpw replica_cell
xcell3 rbl vdd vss vdd vss vpw replica_cell
xcell4 rbl vdd vss vdd vss vpw replica_cell
xcell5 rbl vdd vss vdd vss vpw replica_cell
xcell6 rbl vdd vss vdd vss vpw replica_cell
xcell7 rbl vdd vss vdd vss vpw replica_cell
xcell8 rbl vdd vss vdd vss vpw replica_cell
xcell9 rbl vdd vss vdd vss vpw replica_cell
xcell10 rbl vdd vss vdd vss vpw replica_cell
xcell11 rbl vdd vss vdd vss vpw replica_cell
xcell12 rbl vdd vss vdd vss vpw replica_cell
xcell13 rbl vdd vss vdd vss vpw replica_cell
xcell14 rbl vdd vss vdd vss vpw replica_cell
xcell15 rbl vdd vss vdd vss vpw replica_cell

* PRECHARGE
xpre rbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpeq rbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* BITLINE LOAD
* A real bitline's write pull-down drain and sense-amplifier input fingers, the fingers with their
* tail floating as it does between reads
xwrite rbl vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinput1 vdd rbl tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
xinput2 vdd rbl tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58

* DETECTOR
* L 0.18 because the pfet sits off across the full supply between reads, about 25 nA at L 0.15 at ff, 70 C
xpdet rep rbl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
xndet rep rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends replica
