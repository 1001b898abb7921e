.subckt sense_amp bl blb sae q vdd vss

* INPUT PAIR
* Two 1.5/0.5 fingers a side, each its own instance so each draws its own mismatch.
* The kit's nfet mismatch factor rises steeply below about 1 um by 0.5 um.
xinbl1 mid_bl bl tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
xinbl2 mid_bl bl tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
xinblb1 mid_blb blb tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
xinblb2 mid_blb blb tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58

* TAIL
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* CROSS-COUPLED PAIRS
xnbl out_bl out_blb mid_bl vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnblb out_blb out_bl mid_blb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpbl out_bl out_blb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpblb out_blb out_bl vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* RESET
xrout_bl out_bl sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrout_blb out_blb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrmid_bl mid_bl sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrmid_blb mid_blb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* SR LATCH
xpset1 latch out_bl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpset2 latch latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnset1 latch out_bl set_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xnset2 set_mid latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpreset1 latch_b out_blb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpreset2 latch_b latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnreset1 latch_b out_blb reset_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xnreset2 reset_mid latch vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88

* OUTPUT
xpq q latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnq q latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
.ends sense_amp

.subckt sae_delay clk we sae vdd vss

* WRITE GATE
xpwe we_b we vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnwe we_b we vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpclk start clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpread start we_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnclk start clk start_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnread start_mid we_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* DELAY
* Long pull-up then long pull-down slow the SAE rising edge and leave its fall fast.
xpslow1 slow1 start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.0 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnslow1 slow1 start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpslow2 slow2 slow1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnslow2 slow2 slow1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* DRIVER
xpsharp sharp slow2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnsharp sharp slow2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdrive_b drive_b sharp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xndrive_b drive_b sharp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 16 sense amplifier gates and 20 fF of wire
xpsae sae drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnsae sae drive_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends sae_delay
