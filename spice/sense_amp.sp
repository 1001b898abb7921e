.subckt sense_amp bl blb sae q vdd vss

* INPUT PAIR
* Two 1.5/0.5 fingers a side, each its own instance so each draws its own mismatch. Long and wide
* keeps the kit's nfet mismatch factor near 1.36. A third finger a side lowers the offset but loads
* each bitline with about 6 fF more of gate, and the amplifier already drew about 60 % of a read's
* charge on the extracted column.
xinbl1 mid_bl bl tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
xinbl2 mid_bl bl tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
xinblb1 mid_blb blb tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
xinblb2 mid_blb blb tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58

* TAIL
* Sets the decision time (0.4 ns at ss); a longer tail lowers the offset a little and costs far more time.
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* CROSS-COUPLED PAIRS
* The nfets reach the input about one for one, because the input pair leaves saturation as they turn on.
* Two 2/0.25 fingers a side, wide rather than long, since a longer channel raises that gain more than
* it lowers their mismatch. Fingers of 4 um took under 1 mV off the offset and about 4 uA more supply
* current, most of it the gate and drain charge of the output nodes in every read.
xnbl1 out_bl out_blb mid_bl vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnbl2 out_bl out_blb mid_bl vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnblb1 out_blb out_bl mid_blb vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnblb2 out_blb out_bl mid_blb vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
* The pfets turn on after the split is made, so their mismatch hardly counts.
xpbl out_bl out_blb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpblb out_blb out_bl vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58

* PRECHARGE
* Minimum pfets keep SAE light. On the extracted column at ss they need about 6 ns of SAE low to
* clear the last decision, well inside the clock's low phase.
xrout_bl out_bl sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrout_blb out_blb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrmid_bl mid_bl sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrmid_blb mid_blb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* BUFFERS
* Every pfet from here on is drawn at L 0.18, because it can sit off in
* standby, where the kit's pfet at L 0.15 leaks 30 nA/um at ff, 70 C (0.64 nA/um at L 0.18).
* Two matched inverters a side keep the SR latch off the StrongARM outputs. Driven directly, the
* latch's held state loaded one output more than the other and moved the trip point by tens of mV.
xpbuf_bl set out_bl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnbuf_bl set out_bl vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpbuf_blb reset out_blb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnbuf_blb reset out_blb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpset_n set_n set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnset_n set_n set vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpreset_n reset_n reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnreset_n reset_n reset vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88

* SR LATCH
* NAND pair: set_n or reset_n falls for a decision, and both sit high while SAE is low
* 1 um stacked nfets pull down about as hard as one 0.65 um inverter nfet
xpset latch set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xplatch latch latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnset latch set_n set_mid vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnlatch set_mid latch_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpreset latch_b reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xplatch_b latch_b latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnreset latch_b reset_n reset_mid vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnlatch_b reset_mid latch vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* OUTPUT
xpq q latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnq q latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
.ends sense_amp
